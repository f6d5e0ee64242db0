.subckt timer CLK CE WE PCHB WLEN WDEN SAE VDD VSS

* CLOCK BUFFER
XP_clk_b clk_b CLK VDD VDD sg13_lv_pmos w=2.40u l=0.13u  ; CLK pin load about 5 fF
XN_clk_b clk_b CLK VSS VSS sg13_lv_nmos w=1.20u l=0.13u  ; half the PMOS
XP_clk_buf clk_buf clk_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u  ; eight TG gates and the delay chain
XN_clk_buf clk_buf clk_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; half the PMOS

* CE FLIP-FLOP, MASTER
XN_ce_in ce_m clk_b CE VSS sg13_lv_nmos w=0.30u l=0.13u  ; setup is half a cycle, minimum
XP_ce_in ce_m clk_buf CE VDD sg13_lv_pmos w=0.30u l=0.13u  ; setup is half a cycle, minimum
XP_ce_m ce_mb ce_m VDD VDD sg13_lv_pmos w=1.60u l=0.13u  ; drives ce_s through the pass gate
XN_ce_m ce_mb ce_m VSS VSS sg13_lv_nmos w=0.80u l=0.13u  ; half the PMOS
XP_ce_mkeep ce_mf ce_mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; keeper, minimum
XN_ce_mkeep ce_mf ce_mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; keeper, minimum
XN_ce_mhold ce_m clk_buf ce_mf VSS sg13_lv_nmos w=0.15u l=0.13u  ; closes the loop while CLK is high, minimum
XP_ce_mhold ce_m clk_b ce_mf VDD sg13_lv_pmos w=0.15u l=0.13u  ; closes the loop while CLK is high, minimum

* CE FLIP-FLOP, SLAVE
XN_ce_pass ce_s clk_buf ce_mb VSS sg13_lv_nmos w=0.80u l=0.13u  ; open while CLK is high, sets clk-to-q
XP_ce_pass ce_s clk_b ce_mb VDD sg13_lv_pmos w=0.80u l=0.13u  ; passes the 1 that makes ce_q fall
XP_ce_q ce_q ce_s VDD VDD sg13_lv_pmos w=1.20u l=0.13u  ; two NAND inputs, 10 fF
XN_ce_q ce_q ce_s VSS VSS sg13_lv_nmos w=1.00u l=0.13u  ; strong for the fall that the delayed clock races
XP_ce_skeep ce_sf ce_q VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; keeper, minimum
XN_ce_skeep ce_sf ce_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; keeper, minimum
XN_ce_shold ce_s clk_b ce_sf VSS sg13_lv_nmos w=0.15u l=0.13u  ; closes the loop while CLK is low, minimum
XP_ce_shold ce_s clk_buf ce_sf VDD sg13_lv_pmos w=0.15u l=0.13u  ; closes the loop while CLK is low, minimum

* WE FLIP-FLOP, MASTER
XN_we_in we_m clk_b WE VSS sg13_lv_nmos w=0.30u l=0.13u  ; as the CE flip-flop
XP_we_in we_m clk_buf WE VDD sg13_lv_pmos w=0.30u l=0.13u  ; as the CE flip-flop
XP_we_m we_mb we_m VDD VDD sg13_lv_pmos w=1.60u l=0.13u  ; as the CE flip-flop
XN_we_m we_mb we_m VSS VSS sg13_lv_nmos w=0.80u l=0.13u  ; as the CE flip-flop
XP_we_mkeep we_mf we_mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; keeper, minimum
XN_we_mkeep we_mf we_mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; keeper, minimum
XN_we_mhold we_m clk_buf we_mf VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum
XP_we_mhold we_m clk_b we_mf VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum

* WE FLIP-FLOP, SLAVE
XN_we_pass we_s clk_buf we_mb VSS sg13_lv_nmos w=0.80u l=0.13u  ; as the CE flip-flop, so both settle alike
XP_we_pass we_s clk_b we_mb VDD sg13_lv_pmos w=0.80u l=0.13u  ; as the CE flip-flop
XP_we_q we_q we_s VDD VDD sg13_lv_pmos w=1.20u l=0.13u  ; as the CE flip-flop
XN_we_q we_q we_s VSS VSS sg13_lv_nmos w=1.00u l=0.13u  ; as the CE flip-flop
XP_we_skeep we_sf we_q VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; keeper, minimum
XN_we_skeep we_sf we_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; keeper, minimum
XN_we_shold we_s clk_b we_sf VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum
XP_we_shold we_s clk_buf we_sf VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum
XP_we_qb we_qb we_q VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; SAE and window end inputs, settle long before read_late
XN_we_qb we_qb we_q VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; half the PMOS

* DELAYED CLOCK
* clk_d must rise only after ce_q and we_q have settled at every corner, so the gates
* below never see last cycle's CE or WE. Keep these stages slower than the flip-flops.
XP_clk_d1 clk_d1 clk_buf VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; small for delay
XN_clk_d1 clk_d1 clk_buf VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; small for delay
XP_clk_d2 clk_d2 clk_d1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u  ; unit inverter
XN_clk_d2 clk_d2 clk_d1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u  ; unit inverter
XP_clk_d3 clk_d3 clk_d2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u  ; drives the clk_d inverter
XN_clk_d3 clk_d3 clk_d2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; half the PMOS
XP_clk_d clk_d clk_d3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u  ; NAND2 and NAND3 inputs, 11 fF
XN_clk_d clk_d clk_d3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u  ; half the PMOS

* ACCESS START
XN_start_b1 start_b clk_d start_mid VSS sg13_lv_nmos w=2.40u l=0.13u  ; stack of two, drives 18 fF
XN_start_b2 start_mid ce_q VSS VSS sg13_lv_nmos w=2.40u l=0.13u  ; stack of two
XP_start_b1 start_b clk_d VDD VDD sg13_lv_pmos w=1.20u l=0.13u  ; drops PCHB soon after CLK falls
XP_start_b2 start_b ce_q VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; only holds start_b with CE low
XP_start start start_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u  ; window chain and two NAND inputs, 17 fF
XN_start start start_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; half the PMOS

* PRECHARGE RELEASE
XP_pchb PCHB start_b VDD VDD sg13_lv_pmos w=8.00u l=0.13u  ; 49 fF, rises ahead of WLEN
XN_pchb PCHB start_b VSS VSS sg13_lv_nmos w=2.50u l=0.13u  ; restores precharge, not timed

* WINDOW DELAY
* Each stage falls through a long NMOS and rises through a short PMOS, so the windows
* lean on NMOS drive as the cells' read current does, and the chain resets quickly.
* A read ends at read_late, after the first stage. A write runs on through all three.
XN_slow1 slow1 start VSS VSS sg13_lv_nmos w=0.30u l=0.90u  ; long: SAE 3.6 times the 120 mV split time after WL at ss
XP_slow1 slow1 start VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; short: fast reset
XN_slow2 slow2 slow1 VSS VSS sg13_lv_nmos w=0.30u l=3.40u  ; long: gate loads slow1
XP_slow2 slow2 slow1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; short: fast reset
XN_slow3 slow3 slow2 VSS VSS sg13_lv_nmos w=0.30u l=3.40u  ; long: write window 2.8 times the write time at sf
XP_slow3 slow3 slow2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; short: fast reset
XP_read_late read_late slow1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u  ; strong PMOS trips early on the slow fall
XN_read_late read_late slow1 VSS VSS sg13_lv_nmos w=0.20u l=0.13u  ; weak, reset edge only
XP_late late slow3 VDD VDD sg13_lv_pmos w=0.80u l=0.13u  ; strong PMOS trips early on the slow fall
XN_late late slow3 VSS VSS sg13_lv_nmos w=0.30u l=3.40u  ; long: gate loads slow3, reset edge only

* WINDOW END
* late_b falls at read_late in a read and at late in a write.
XN_end_read late_b read_late end_mid VSS sg13_lv_nmos w=1.20u l=0.13u  ; stack of two, ends a read
XN_end_we end_mid we_qb VSS VSS sg13_lv_nmos w=1.20u l=0.13u  ; stack of two
XN_end_write late_b late VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; ends a write, one device as strong as the stack
XP_end_write end_up late VDD VDD sg13_lv_pmos w=1.20u l=0.13u  ; restores late_b after CLK falls, not timed
XP_end_read late_b read_late end_up VDD sg13_lv_pmos w=1.20u l=0.13u  ; reset only
XP_end_we late_b we_qb end_up VDD sg13_lv_pmos w=1.20u l=0.13u  ; holds late_b high in a write

* WORDLINE ENABLE
XN_wlen_b1 wlen_b clk_d wlen_mid1 VSS sg13_lv_nmos w=2.40u l=0.13u  ; stack of three, last arrival on top
XN_wlen_b2 wlen_mid1 ce_q wlen_mid2 VSS sg13_lv_nmos w=2.40u l=0.13u  ; stack of three
XN_wlen_b3 wlen_mid2 late_b VSS VSS sg13_lv_nmos w=2.40u l=0.13u  ; stack of three
XP_wlen_b1 wlen_b clk_d VDD VDD sg13_lv_pmos w=0.60u l=0.13u  ; restores wlen_b after CLK falls
XP_wlen_b2 wlen_b ce_q VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; only holds wlen_b with CE low
XP_wlen_b3 wlen_b late_b VDD VDD sg13_lv_pmos w=1.60u l=0.13u  ; ends the window, drives 12 fF
XP_wlen WLEN wlen_b VDD VDD sg13_lv_pmos w=6.00u l=0.13u  ; 40 fF of NAND3 inputs and wire
XN_wlen WLEN wlen_b VSS VSS sg13_lv_nmos w=2.00u l=0.13u  ; closes the wordline in under 150 ps

* WRITE DRIVER ENABLE
* WDEN ends with the write window, well before CLK falls and PCHB restores precharge,
* so the precharge never pulls against a write driver.
XN_wden_b1 wden_b start wden_mid1 VSS sg13_lv_nmos w=2.00u l=0.13u  ; stack of three, last arrival on top
XN_wden_b2 wden_mid1 we_q wden_mid2 VSS sg13_lv_nmos w=2.00u l=0.13u  ; stack of three
XN_wden_b3 wden_mid2 late_b VSS VSS sg13_lv_nmos w=2.00u l=0.13u  ; stack of three
XP_wden_b1 wden_b start VDD VDD sg13_lv_pmos w=0.80u l=0.13u  ; holds WDEN low between accesses
XP_wden_b2 wden_b we_q VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; only holds wden_b in a read
XP_wden_b3 wden_b late_b VDD VDD sg13_lv_pmos w=0.80u l=0.13u  ; ends the write
XP_wden WDEN wden_b VDD VDD sg13_lv_pmos w=8.00u l=0.13u  ; 80 fF of write driver gates and wire
XN_wden WDEN wden_b VSS VSS sg13_lv_nmos w=2.50u l=0.13u  ; drops WDEN at the window end

* SENSE ENABLE
XN_sae_b1 sae_b read_late sae_mid1 VSS sg13_lv_nmos w=2.40u l=0.13u  ; stack of three, last arrival on top
XN_sae_b2 sae_mid1 we_qb sae_mid2 VSS sg13_lv_nmos w=2.40u l=0.13u  ; stack of three
XN_sae_b3 sae_mid2 start VSS VSS sg13_lv_nmos w=2.40u l=0.13u  ; stack of three
XP_sae_b1 sae_b start VDD VDD sg13_lv_pmos w=1.00u l=0.13u  ; drops SAE after CLK falls
XP_sae_b2 sae_b we_qb VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; only holds sae_b in a write
XP_sae_b3 sae_b read_late VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; only holds sae_b before the window ends
XP_sae SAE sae_b VDD VDD sg13_lv_pmos w=11.00u l=0.13u  ; 92 fF of sense amplifier gates and wire
XN_sae SAE sae_b VSS VSS sg13_lv_nmos w=3.00u l=0.13u  ; not timed
.ends timer
