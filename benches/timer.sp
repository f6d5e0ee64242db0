timer: read, write, read after write and CE-low cycles into the full control-line loads

* SUPPLY
Vdd VDD 0 {vdd}

* INPUTS
* Rising CLK edges at 5, 25, 45, 65 and 85 ns: CE low, read, write, read, CE low with WE high.
* CE and WE change on the falling edges, so WE falls with CLK between the write and the read.
Vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
Vce ce_src 0 pwl(0 0 15n 0 15.05n {vdd} 75n {vdd} 75.05n 0)
Vwe we_src 0 pwl(0 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd})
Xb_clk CLK clk_src VDD 0 sg13g2_buf_2
Xb_ce CE ce_src VDD 0 sg13g2_buf_2
Xb_we WE we_src VDD 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xtimer CLK CE WE PCHB WLEN WDEN SAE VDD 0 timer

* LOADS
* Gate charge at l=0.13u comes to about 1.7 fF/um for NMOS and 1.4 fF/um for PMOS at tt.
* Wire is 0.2 fF/um x (16 x 9.29 um + 10 um) = 31.7 fF across the columns and
* 0.2 fF/um x (16 x 2.995 um + 10 um) = 11.6 fF down the decoder rows. Each drawn row
* driver adds 1.08 fF of its own WLEN stub (extracted).
* PCHB  16 x (0.6 + 0.6 + 0.3 um PMOS) x 1.4 = 34.3 fF, + 31.7 = 66 fF
* WDEN  16 x (2 x 1.0 um NMOS x 1.7 + 0.3 um PMOS x 1.4 + 0.15 um NMOS x 1.7) = 65.2 fF, + 31.7 = 97 fF
* SAE   16 x (2.0 um NMOS x 1.7 + 1.0 um PMOS x 1.4) = 77.0 fF, + 31.7 = 109 fF
* WLEN  16 x (0.6 um NMOS x 1.7 + 0.15 um PMOS x 1.4 + 1.08 fF stub) = 37.0 fF, + 11.6 = 49 fF
Xc_pchb PCHB 0 cparasitic c=66f
Xc_wden WDEN 0 cparasitic c=97f
Xc_sae SAE 0 cparasitic c=109f
Xc_wlen WLEN 0 cparasitic c=49f

.save v(CLK) v(PCHB) v(WLEN) v(WDEN) v(SAE)
.save v(xtimer.clk_d) v(xtimer.ce_q) v(xtimer.we_q) v(xtimer.start)
.tran 5p 100n 0 20p

* READ CYCLE
.meas tran clk_to_wlen trig v(CLK) val='vdd/2' rise=1 td=24n targ v(WLEN) val='vdd/2' rise=1 td=24n
.meas tran window trig v(WLEN) val='vdd/2' rise=1 td=24n targ v(WLEN) val='vdd/2' fall=1 td=24n
.meas tran pchb_lead trig v(PCHB) val='vdd/2' rise=1 td=24n targ v(WLEN) val='vdd/2' rise=1 td=24n
.meas tran sae_after_window trig v(WLEN) val='vdd/2' fall=1 td=24n targ v(SAE) val='vdd/2' rise=1 td=24n
.meas tran sae_fall_after_clk trig v(CLK) val='vdd/2' fall=1 td=24n targ v(SAE) val='vdd/2' fall=1 td=24n
.meas tran pchb_fall_after_clk trig v(CLK) val='vdd/2' fall=1 td=24n targ v(PCHB) val='vdd/2' fall=1 td=24n
.meas tran wden_read_max_v max v(WDEN) from=24n to=44n
.meas tran clk_to_wlen_ns param='clk_to_wlen*1e9'
.meas tran window_ns param='window*1e9'
.meas tran pchb_lead_ns param='pchb_lead*1e9'
.meas tran sae_after_window_ns param='sae_after_window*1e9'
.meas tran sae_fall_after_clk_ns param='sae_fall_after_clk*1e9'
.meas tran pchb_fall_after_clk_ns param='pchb_fall_after_clk*1e9'

* EDGES INTO THE LOADS
.meas tran pchb_rise trig v(PCHB) val='0.1*vdd' rise=1 td=24n targ v(PCHB) val='0.9*vdd' rise=1 td=24n
.meas tran wlen_rise trig v(WLEN) val='0.1*vdd' rise=1 td=24n targ v(WLEN) val='0.9*vdd' rise=1 td=24n
.meas tran wlen_fall trig v(WLEN) val='0.9*vdd' fall=1 td=24n targ v(WLEN) val='0.1*vdd' fall=1 td=24n
.meas tran sae_rise trig v(SAE) val='0.1*vdd' rise=1 td=24n targ v(SAE) val='0.9*vdd' rise=1 td=24n
.meas tran wden_rise trig v(WDEN) val='0.1*vdd' rise=1 td=44n targ v(WDEN) val='0.9*vdd' rise=1 td=44n
.meas tran pchb_rise_ps param='pchb_rise*1e12'
.meas tran wlen_rise_ps param='wlen_rise*1e12'
.meas tran wlen_fall_ps param='wlen_fall*1e12'
.meas tran sae_rise_ps param='sae_rise*1e12'
.meas tran wden_rise_ps param='wden_rise*1e12'

* WRITE CYCLE
* The SAE span runs through the falling edge where WE drops, up to the next rising edge.
.meas tran window_write trig v(WLEN) val='vdd/2' rise=1 td=44n targ v(WLEN) val='vdd/2' fall=1 td=44n
.meas tran wden_after_wlen trig v(WLEN) val='vdd/2' rise=1 td=44n targ v(WDEN) val='vdd/2' rise=1 td=44n
.meas tran wden_fall_after_wlen trig v(WLEN) val='vdd/2' fall=1 td=44n targ v(WDEN) val='vdd/2' fall=1 td=44n
.meas tran sae_write_max_v max v(SAE) from=44n to=64.9n
.meas tran window_write_ns param='window_write*1e9'
.meas tran wden_after_wlen_ns param='wden_after_wlen*1e9'
.meas tran wden_fall_after_wlen_ns param='wden_fall_after_wlen*1e9'

* PRECHARGE AGAINST WRITE DRIVER
* Both margins are positive when precharge and write driver are never on together.
.meas tran pchb_to_wden trig v(PCHB) val='vdd/2' rise=1 td=44n targ v(WDEN) val='vdd/2' rise=1 td=44n
.meas tran wden_to_pchb trig v(WDEN) val='vdd/2' fall=1 td=44n targ v(PCHB) val='vdd/2' fall=1 td=44n
.meas tran pchb_to_wden_ns param='pchb_to_wden*1e9'
.meas tran wden_to_pchb_ns param='wden_to_pchb*1e9'

* READ AFTER WRITE
.meas tran window_after_write trig v(WLEN) val='vdd/2' rise=1 td=64n targ v(WLEN) val='vdd/2' fall=1 td=64n
.meas tran wden_after_write_max_v max v(WDEN) from=64.9n to=84n
.meas tran window_after_write_ns param='window_after_write*1e9'

* CE-LOW CYCLES
.meas tran startup_max_v max par('max(max(v(PCHB), v(WLEN)), max(v(WDEN), v(SAE)))') from=0 to=24n
.meas tran idle_max_v max par('max(max(v(PCHB), v(WLEN)), max(v(WDEN), v(SAE)))') from=84n to=100n

* FLIP-FLOP AGAINST DELAYED CLOCK
* Margins from captured CE or WE settling to the delayed clock or start edge, both at half supply.
.meas tran ce_rise_margin trig v(xtimer.ce_q) val='vdd/2' rise=1 td=24n targ v(xtimer.clk_d) val='vdd/2' rise=1 td=24n
.meas tran ce_fall_margin trig v(xtimer.ce_q) val='vdd/2' fall=1 td=84n targ v(xtimer.clk_d) val='vdd/2' rise=1 td=84n
.meas tran we_fall_margin trig v(xtimer.we_q) val='vdd/2' fall=1 td=64n targ v(xtimer.start) val='vdd/2' rise=1 td=64n
.meas tran ce_rise_margin_ns param='ce_rise_margin*1e9'
.meas tran ce_fall_margin_ns param='ce_fall_margin*1e9'
.meas tran we_fall_margin_ns param='we_fall_margin*1e9'
.end
