* DICE bitcell: x(i) is pulled up by P(i) gated from x(i-1) and pulled down by N(i) gated from x(i+1)
.subckt dice_cell BL BLB WL VDDA VSS

* PULL-UPS
XP0 x0 x3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u  ; long and narrow: cuts hold leakage and loses every fight with an NMOS
XP1 x1 x0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u
XP2 x2 x1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u
XP3 x3 x2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.30u

* PULL-DOWNS
XN0 x0 x1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u  ; cell ratio 1.5 over the access device
XN1 x1 x2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XN2 x2 x3 VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XN3 x3 x0 VSS VSS sg13_lv_nmos w=0.36u l=0.13u

.ends dice_cell
