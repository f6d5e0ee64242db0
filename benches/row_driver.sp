row_driver: one word's driver into a row of 16 cells, WLEN to WL delay

* SUPPLIES
Vdd VDD 0 {vdd}
Vdda VDDA 0 {vdd}

* INPUTS  predecode lines up at 1 ns, WLEN high from 3 to 5 ns
Vdec dec_src 0 pwl(0 0 1n 0 1.05n {vdd})
Vwlen wlen_src 0 pwl(0 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0)
Xb_dec01 DEC01 dec_src VDD 0 sg13g2_buf_2
Xb_dec23 DEC23 dec_src VDD 0 sg13g2_buf_2
Xb_wlen WLEN wlen_src VDD 0 sg13g2_buf_2

* DRIVER
Xdriver DEC01 DEC23 WLEN WL VDD 0 row_driver

* WORDLINE  16 cells, bitlines held at the precharge level
Xcell_0 VDDA VDDA WL VDDA 0 dice_cell
Xcell_1 VDDA VDDA WL VDDA 0 dice_cell
Xcell_2 VDDA VDDA WL VDDA 0 dice_cell
Xcell_3 VDDA VDDA WL VDDA 0 dice_cell
Xcell_4 VDDA VDDA WL VDDA 0 dice_cell
Xcell_5 VDDA VDDA WL VDDA 0 dice_cell
Xcell_6 VDDA VDDA WL VDDA 0 dice_cell
Xcell_7 VDDA VDDA WL VDDA 0 dice_cell
Xcell_8 VDDA VDDA WL VDDA 0 dice_cell
Xcell_9 VDDA VDDA WL VDDA 0 dice_cell
Xcell_10 VDDA VDDA WL VDDA 0 dice_cell
Xcell_11 VDDA VDDA WL VDDA 0 dice_cell
Xcell_12 VDDA VDDA WL VDDA 0 dice_cell
Xcell_13 VDDA VDDA WL VDDA 0 dice_cell
Xcell_14 VDDA VDDA WL VDDA 0 dice_cell
Xcell_15 VDDA VDDA WL VDDA 0 dice_cell

* WLEN LOAD  the other 15 words, deselected, and the wire
* 0.2 fF/um x (16 x 3.92 um + 10 um) = 14.5 fF
Xidle_1 0 0 WLEN idle_1 VDD 0 row_driver
Xidle_2 0 0 WLEN idle_2 VDD 0 row_driver
Xidle_3 0 0 WLEN idle_3 VDD 0 row_driver
Xidle_4 0 0 WLEN idle_4 VDD 0 row_driver
Xidle_5 0 0 WLEN idle_5 VDD 0 row_driver
Xidle_6 0 0 WLEN idle_6 VDD 0 row_driver
Xidle_7 0 0 WLEN idle_7 VDD 0 row_driver
Xidle_8 0 0 WLEN idle_8 VDD 0 row_driver
Xidle_9 0 0 WLEN idle_9 VDD 0 row_driver
Xidle_10 0 0 WLEN idle_10 VDD 0 row_driver
Xidle_11 0 0 WLEN idle_11 VDD 0 row_driver
Xidle_12 0 0 WLEN idle_12 VDD 0 row_driver
Xidle_13 0 0 WLEN idle_13 VDD 0 row_driver
Xidle_14 0 0 WLEN idle_14 VDD 0 row_driver
Xidle_15 0 0 WLEN idle_15 VDD 0 row_driver
Xload_wlen WLEN 0 cparasitic c=14.5f

* STORED STATE  alternate words hold 1 and 0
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

* ANALYSIS
.save v(WLEN) v(WL)
.tran 5p 7n 0 10p

* TIMING
.meas tran wlen_to_wl trig v(WLEN) val='vdd/2' rise=1 targ v(WL) val='vdd/2' rise=1
.meas tran wlen_to_wl_ns param='wlen_to_wl*1e9'
.meas tran wl_rise trig v(WL) val='0.1*vdd' rise=1 targ v(WL) val='0.9*vdd' rise=1
.meas tran wl_rise_ps param='wl_rise*1e12'
.meas tran wlen_to_wl_fall trig v(WLEN) val='vdd/2' fall=1 targ v(WL) val='vdd/2' fall=1
.meas tran wlen_to_wl_fall_ns param='wlen_to_wl_fall*1e9'

.end
