core_read: two reads of column 0 of sram_core through its own sense amplifier

* SUPPLIES
Vdd VDD 0 {vdd}
Vdda VDDA 0 {vdd}

* CONTROLS  precharge off, wordline for 1.5 ns, SAE as the wordline falls
* Word 0 holds 1 and word 1 holds 0 in column 0, so Q0 rises on the first read and falls on the second.
Vpchb pchb_src 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0)
Vwl0 wl0_src 0 pwl(0 0 2.2n 0 2.25n {vdd} 3.7n {vdd} 3.75n 0)
Vwl1 wl1_src 0 pwl(0 0 8.2n 0 8.25n {vdd} 9.7n {vdd} 9.75n 0)
Vsae sae_src 0 pwl(0 0 3.7n 0 3.75n {vdd} 6n {vdd} 6.05n 0 9.7n 0 9.75n {vdd} 12n {vdd} 12.05n 0)
Vlow low 0 0
Xb_pchb PCHB pchb_src VDD 0 sg13g2_buf_4
Xb_wl0 WL0 wl0_src VDD 0 sg13g2_buf_2
Xb_wl1 WL1 wl1_src VDD 0 sg13g2_buf_2
Xb_wl2 WL2 low VDD 0 sg13g2_buf_2
Xb_wl3 WL3 low VDD 0 sg13g2_buf_2
Xb_sae SAE sae_src VDD 0 sg13g2_buf_4

* CORE AND COLUMN 1 PRECHARGE
Xcore WL0 WL1 WL2 WL3 BL0 BLB0 BL1 BLB1 PCHB SAE Q0 VDD VDDA 0 sram_core
Xprecharge1 BL1 BLB1 PCHB VDDA precharge
Xq_load q_load Q0 VDD 0 sg13g2_inv_1

* OTHER TWELVE ROWS  held cells on both columns, wordlines low
Xcell_4_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_4_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_5_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_5_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_6_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_6_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_7_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_7_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_8_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_8_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_9_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_9_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_10_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_10_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_11_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_11_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_12_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_12_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_13_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_13_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_14_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_14_1 BL1 BLB1 0 VDDA 0 dice_cell
Xcell_15_0 BL0 BLB0 0 VDDA 0 dice_cell
Xcell_15_1 BL1 BLB1 0 VDDA 0 dice_cell

* WORDLINE LOAD OF THE OTHER 14 COLUMNS  56 access gates x 0.36 fF + 16 x 4.0 um x 0.2 fF/um = 33.0 fF
Xload_wl0 WL0 0 cparasitic c=33.0f
Xload_wl1 WL1 0 cparasitic c=33.0f
Xload_wl2 WL2 0 cparasitic c=33.0f
Xload_wl3 WL3 0 cparasitic c=33.0f

* STORED STATE  checkerboard but for column 0 of words 0 and 1
.ic v(xcore.xcell_0_0.x0)={1*vdd} v(xcore.xcell_0_0.x1)={0*vdd} v(xcore.xcell_0_0.x2)={1*vdd} v(xcore.xcell_0_0.x3)={0*vdd}
.ic v(xcore.xcell_0_1.x0)={1*vdd} v(xcore.xcell_0_1.x1)={0*vdd} v(xcore.xcell_0_1.x2)={1*vdd} v(xcore.xcell_0_1.x3)={0*vdd}
.ic v(xcore.xcell_1_0.x0)={0*vdd} v(xcore.xcell_1_0.x1)={1*vdd} v(xcore.xcell_1_0.x2)={0*vdd} v(xcore.xcell_1_0.x3)={1*vdd}
.ic v(xcore.xcell_1_1.x0)={0*vdd} v(xcore.xcell_1_1.x1)={1*vdd} v(xcore.xcell_1_1.x2)={0*vdd} v(xcore.xcell_1_1.x3)={1*vdd}
.ic v(xcore.xcell_2_0.x0)={0*vdd} v(xcore.xcell_2_0.x1)={1*vdd} v(xcore.xcell_2_0.x2)={0*vdd} v(xcore.xcell_2_0.x3)={1*vdd}
.ic v(xcore.xcell_2_1.x0)={1*vdd} v(xcore.xcell_2_1.x1)={0*vdd} v(xcore.xcell_2_1.x2)={1*vdd} v(xcore.xcell_2_1.x3)={0*vdd}
.ic v(xcore.xcell_3_0.x0)={1*vdd} v(xcore.xcell_3_0.x1)={0*vdd} v(xcore.xcell_3_0.x2)={1*vdd} v(xcore.xcell_3_0.x3)={0*vdd}
.ic v(xcore.xcell_3_1.x0)={0*vdd} v(xcore.xcell_3_1.x1)={1*vdd} v(xcore.xcell_3_1.x2)={0*vdd} v(xcore.xcell_3_1.x3)={1*vdd}
.ic v(xcell_4_0.x0)={0*vdd} v(xcell_4_0.x1)={1*vdd} v(xcell_4_0.x2)={0*vdd} v(xcell_4_0.x3)={1*vdd}
.ic v(xcell_4_1.x0)={1*vdd} v(xcell_4_1.x1)={0*vdd} v(xcell_4_1.x2)={1*vdd} v(xcell_4_1.x3)={0*vdd}
.ic v(xcell_5_0.x0)={1*vdd} v(xcell_5_0.x1)={0*vdd} v(xcell_5_0.x2)={1*vdd} v(xcell_5_0.x3)={0*vdd}
.ic v(xcell_5_1.x0)={0*vdd} v(xcell_5_1.x1)={1*vdd} v(xcell_5_1.x2)={0*vdd} v(xcell_5_1.x3)={1*vdd}
.ic v(xcell_6_0.x0)={0*vdd} v(xcell_6_0.x1)={1*vdd} v(xcell_6_0.x2)={0*vdd} v(xcell_6_0.x3)={1*vdd}
.ic v(xcell_6_1.x0)={1*vdd} v(xcell_6_1.x1)={0*vdd} v(xcell_6_1.x2)={1*vdd} v(xcell_6_1.x3)={0*vdd}
.ic v(xcell_7_0.x0)={1*vdd} v(xcell_7_0.x1)={0*vdd} v(xcell_7_0.x2)={1*vdd} v(xcell_7_0.x3)={0*vdd}
.ic v(xcell_7_1.x0)={0*vdd} v(xcell_7_1.x1)={1*vdd} v(xcell_7_1.x2)={0*vdd} v(xcell_7_1.x3)={1*vdd}
.ic v(xcell_8_0.x0)={0*vdd} v(xcell_8_0.x1)={1*vdd} v(xcell_8_0.x2)={0*vdd} v(xcell_8_0.x3)={1*vdd}
.ic v(xcell_8_1.x0)={1*vdd} v(xcell_8_1.x1)={0*vdd} v(xcell_8_1.x2)={1*vdd} v(xcell_8_1.x3)={0*vdd}
.ic v(xcell_9_0.x0)={1*vdd} v(xcell_9_0.x1)={0*vdd} v(xcell_9_0.x2)={1*vdd} v(xcell_9_0.x3)={0*vdd}
.ic v(xcell_9_1.x0)={0*vdd} v(xcell_9_1.x1)={1*vdd} v(xcell_9_1.x2)={0*vdd} v(xcell_9_1.x3)={1*vdd}
.ic v(xcell_10_0.x0)={0*vdd} v(xcell_10_0.x1)={1*vdd} v(xcell_10_0.x2)={0*vdd} v(xcell_10_0.x3)={1*vdd}
.ic v(xcell_10_1.x0)={1*vdd} v(xcell_10_1.x1)={0*vdd} v(xcell_10_1.x2)={1*vdd} v(xcell_10_1.x3)={0*vdd}
.ic v(xcell_11_0.x0)={1*vdd} v(xcell_11_0.x1)={0*vdd} v(xcell_11_0.x2)={1*vdd} v(xcell_11_0.x3)={0*vdd}
.ic v(xcell_11_1.x0)={0*vdd} v(xcell_11_1.x1)={1*vdd} v(xcell_11_1.x2)={0*vdd} v(xcell_11_1.x3)={1*vdd}
.ic v(xcell_12_0.x0)={0*vdd} v(xcell_12_0.x1)={1*vdd} v(xcell_12_0.x2)={0*vdd} v(xcell_12_0.x3)={1*vdd}
.ic v(xcell_12_1.x0)={1*vdd} v(xcell_12_1.x1)={0*vdd} v(xcell_12_1.x2)={1*vdd} v(xcell_12_1.x3)={0*vdd}
.ic v(xcell_13_0.x0)={1*vdd} v(xcell_13_0.x1)={0*vdd} v(xcell_13_0.x2)={1*vdd} v(xcell_13_0.x3)={0*vdd}
.ic v(xcell_13_1.x0)={0*vdd} v(xcell_13_1.x1)={1*vdd} v(xcell_13_1.x2)={0*vdd} v(xcell_13_1.x3)={1*vdd}
.ic v(xcell_14_0.x0)={0*vdd} v(xcell_14_0.x1)={1*vdd} v(xcell_14_0.x2)={0*vdd} v(xcell_14_0.x3)={1*vdd}
.ic v(xcell_14_1.x0)={1*vdd} v(xcell_14_1.x1)={0*vdd} v(xcell_14_1.x2)={1*vdd} v(xcell_14_1.x3)={0*vdd}
.ic v(xcell_15_0.x0)={1*vdd} v(xcell_15_0.x1)={0*vdd} v(xcell_15_0.x2)={1*vdd} v(xcell_15_0.x3)={0*vdd}
.ic v(xcell_15_1.x0)={0*vdd} v(xcell_15_1.x1)={1*vdd} v(xcell_15_1.x2)={0*vdd} v(xcell_15_1.x3)={1*vdd}

.save v(Q0) v(BL0) v(BLB0) v(SAE)
.tran 10p 13n 0 20p

* READS
.meas tran q_read1 find v(Q0) at=5.8n
.meas tran q_read0 find v(Q0) at=11.8n
.meas tran vdd_level find v(VDD) at=0
.meas tran read_errors param='(q_read1 < vdd_level/2) + (q_read0 > vdd_level/2)'
.meas tran bl0_read1 find v(BL0) when v(SAE)='vdd/2' rise=1
.meas tran blb0_read1 find v(BLB0) when v(SAE)='vdd/2' rise=1
.meas tran bl0_read0 find v(BL0) when v(SAE)='vdd/2' rise=2
.meas tran blb0_read0 find v(BLB0) when v(SAE)='vdd/2' rise=2
.meas tran split_mv param='min(bl0_read1 - blb0_read1, blb0_read0 - bl0_read0)*1e3'
* Q0 may power up high, so the delay is taken on the second read, where Q0 must fall.
.meas tran sae_rise2 when v(SAE)='vdd/2' rise=2
.meas tran q_fall when v(Q0)='vdd/2' fall=1 td=9n
.meas tran sae_to_q_ns param='(q_fall - sae_rise2)*1e9'
.end
