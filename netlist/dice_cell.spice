* DICE bitcell: x(i) is pulled up by P(i) gated from x(i-1) and pulled down by N(i) gated from x(i+1)
.subckt dice_cell BL BLB WL VDDA VSS

* PULL-UPS
XP0 x0 x3 VDDA VDDA sg13_lv_pmos w=0.42u l=0.30u  ; restores a 1-node struck during a read; wider slows the write past half the window
XP1 x1 x0 VDDA VDDA sg13_lv_pmos w=0.42u l=0.30u
XP2 x2 x1 VDDA VDDA sg13_lv_pmos w=0.42u l=0.30u
XP3 x3 x2 VDDA VDDA sg13_lv_pmos w=0.42u l=0.30u

* PULL-DOWNS
XN0 x0 x1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u  ; out-drives the on pull-up 3 to 1 at sf, so a struck neighbour cannot lift its node
XN1 x1 x2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XN2 x2 x3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XN3 x3 x0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u

* ACCESS
XA0 BL WL x0 VSS sg13_lv_nmos w=0.24u l=0.13u  ; must beat P0 when BL is pulled low
XA1 BLB WL x1 VSS sg13_lv_nmos w=0.24u l=0.13u
XA2 BL WL x2 VSS sg13_lv_nmos w=0.24u l=0.13u
XA3 BLB WL x3 VSS sg13_lv_nmos w=0.24u l=0.13u
.ends dice_cell
