write_driver: a 0 and a 1 written over the opposite held value through one write driver into its column

* SUPPLIES
Vdd VDD 0 {vdd}
Vdda VDDA 0 {vdd}

* CONTROLS  precharge off, then WDEN and the wordline together for 2 ns, and D changes between the writes
Vpchb pchb_src 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0)
Vwden wden_src 0 pwl(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0 6.2n 0 6.25n {vdd} 8.2n {vdd} 8.25n 0)
Vwl wl_src 0 pwl(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0 6.2n 0 6.25n {vdd} 8.2n {vdd} 8.25n 0)
Vd d_src 0 pwl(0 0 5n 0 5.05n {vdd})
Vlow low 0 0
Xb_pchb PCHB pchb_src VDD 0 sg13g2_buf_2
Xb_wden WDEN wden_src VDD 0 sg13g2_buf_2
Xb_wl WL wl_src VDD 0 sg13g2_buf_2
Xb_d D d_src VDD 0 sg13g2_buf_2
Xb_sae SAE low VDD 0 sg13g2_buf_2

* COLUMN  the written cell, 15 held cells, the precharge and the sense amplifier
Xdriver BL BLB D WDEN VDD 0 write_driver
Xcell_0 BL BLB WL VDDA 0 dice_cell
Xcell_1 BL BLB 0 VDDA 0 dice_cell
Xcell_2 BL BLB 0 VDDA 0 dice_cell
Xcell_3 BL BLB 0 VDDA 0 dice_cell
Xcell_4 BL BLB 0 VDDA 0 dice_cell
Xcell_5 BL BLB 0 VDDA 0 dice_cell
Xcell_6 BL BLB 0 VDDA 0 dice_cell
Xcell_7 BL BLB 0 VDDA 0 dice_cell
Xcell_8 BL BLB 0 VDDA 0 dice_cell
Xcell_9 BL BLB 0 VDDA 0 dice_cell
Xcell_10 BL BLB 0 VDDA 0 dice_cell
Xcell_11 BL BLB 0 VDDA 0 dice_cell
Xcell_12 BL BLB 0 VDDA 0 dice_cell
Xcell_13 BL BLB 0 VDDA 0 dice_cell
Xcell_14 BL BLB 0 VDDA 0 dice_cell
Xcell_15 BL BLB 0 VDDA 0 dice_cell
Xprecharge BL BLB PCHB VDDA precharge
Xsense BL BLB SAE Q VDD 0 sense_amp
Xq_load q_load Q VDD 0 sg13g2_inv_1

* STORED STATE  the written cell holds 1 before the first write, the others alternate
.ic v(xcell_0.x0)={1*vdd} v(xcell_0.x1)={0*vdd} v(xcell_0.x2)={1*vdd} v(xcell_0.x3)={0*vdd}
.ic v(xcell_1.x0)={0*vdd} v(xcell_1.x1)={1*vdd} v(xcell_1.x2)={0*vdd} v(xcell_1.x3)={1*vdd}
.ic v(xcell_2.x0)={1*vdd} v(xcell_2.x1)={0*vdd} v(xcell_2.x2)={1*vdd} v(xcell_2.x3)={0*vdd}
.ic v(xcell_3.x0)={0*vdd} v(xcell_3.x1)={1*vdd} v(xcell_3.x2)={0*vdd} v(xcell_3.x3)={1*vdd}
.ic v(xcell_4.x0)={1*vdd} v(xcell_4.x1)={0*vdd} v(xcell_4.x2)={1*vdd} v(xcell_4.x3)={0*vdd}
.ic v(xcell_5.x0)={0*vdd} v(xcell_5.x1)={1*vdd} v(xcell_5.x2)={0*vdd} v(xcell_5.x3)={1*vdd}
.ic v(xcell_6.x0)={1*vdd} v(xcell_6.x1)={0*vdd} v(xcell_6.x2)={1*vdd} v(xcell_6.x3)={0*vdd}
.ic v(xcell_7.x0)={0*vdd} v(xcell_7.x1)={1*vdd} v(xcell_7.x2)={0*vdd} v(xcell_7.x3)={1*vdd}
.ic v(xcell_8.x0)={1*vdd} v(xcell_8.x1)={0*vdd} v(xcell_8.x2)={1*vdd} v(xcell_8.x3)={0*vdd}
.ic v(xcell_9.x0)={0*vdd} v(xcell_9.x1)={1*vdd} v(xcell_9.x2)={0*vdd} v(xcell_9.x3)={1*vdd}
.ic v(xcell_10.x0)={1*vdd} v(xcell_10.x1)={0*vdd} v(xcell_10.x2)={1*vdd} v(xcell_10.x3)={0*vdd}
.ic v(xcell_11.x0)={0*vdd} v(xcell_11.x1)={1*vdd} v(xcell_11.x2)={0*vdd} v(xcell_11.x3)={1*vdd}
.ic v(xcell_12.x0)={1*vdd} v(xcell_12.x1)={0*vdd} v(xcell_12.x2)={1*vdd} v(xcell_12.x3)={0*vdd}
.ic v(xcell_13.x0)={0*vdd} v(xcell_13.x1)={1*vdd} v(xcell_13.x2)={0*vdd} v(xcell_13.x3)={1*vdd}
.ic v(xcell_14.x0)={1*vdd} v(xcell_14.x1)={0*vdd} v(xcell_14.x2)={1*vdd} v(xcell_14.x3)={0*vdd}
.ic v(xcell_15.x0)={0*vdd} v(xcell_15.x1)={1*vdd} v(xcell_15.x2)={0*vdd} v(xcell_15.x3)={1*vdd}

.save v(WL) v(WDEN) v(BL) v(BLB) v(xcell_0.x0) v(xcell_0.x1) v(xcell_0.x2) v(xcell_0.x3)
.tran 5p 10n 0 10p

* WRITE  wordline rise to the last node within 10% of its rail
.meas tran wl_write0 when v(WL)='vdd/2' rise=1
.meas tran write0_x0 when v(xcell_0.x0)='0.1*vdd' fall=1 td=1n
.meas tran write0_x1 when v(xcell_0.x1)='0.9*vdd' rise=1 td=1n
.meas tran write0_x2 when v(xcell_0.x2)='0.1*vdd' fall=1 td=1n
.meas tran write0_x3 when v(xcell_0.x3)='0.9*vdd' rise=1 td=1n
.meas tran write0_ns param='(max(max(write0_x0, write0_x1), max(write0_x2, write0_x3)) - wl_write0)*1e9'
.meas tran wl_write1 when v(WL)='vdd/2' rise=2
.meas tran write1_x0 when v(xcell_0.x0)='0.9*vdd' rise=1 td=6n
.meas tran write1_x1 when v(xcell_0.x1)='0.1*vdd' fall=1 td=6n
.meas tran write1_x2 when v(xcell_0.x2)='0.9*vdd' rise=1 td=6n
.meas tran write1_x3 when v(xcell_0.x3)='0.1*vdd' fall=1 td=6n
.meas tran write1_ns param='(max(max(write1_x0, write1_x1), max(write1_x2, write1_x3)) - wl_write1)*1e9'
.meas tran write_ns param='max(write0_ns, write1_ns)'

* BITLINES  WDEN rise to the driven line at 10%, and the lowest level of the held line in the window
.meas tran wden_write0 when v(WDEN)='vdd/2' rise=1
.meas tran bl_low when v(BL)='0.1*vdd' fall=1 td=1n
.meas tran wden_write1 when v(WDEN)='vdd/2' rise=2
.meas tran blb_low when v(BLB)='0.1*vdd' fall=1 td=6n
.meas tran bitline_fall_ns param='max(bl_low - wden_write0, blb_low - wden_write1)*1e9'
.meas tran blb_held_min min v(BLB) from=1.25n to=3.2n
.meas tran bl_held_min min v(BL) from=6.25n to=8.2n
.meas tran held_min_v param='min(blb_held_min, bl_held_min)'
.end
