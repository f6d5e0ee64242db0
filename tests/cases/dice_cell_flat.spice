* flat extraction of dice_cell with renamed devices and wiring capacitance
.subckt dice_cell BL BLB WL VDDA VSS
X0 VSS x2 x1 VSS sg13_lv_nmos ad=0.0684p pd=1.1u as=0.0684p ps=1.1u w=0.36u l=0.13u
X1 x3 WL BLB VSS sg13_lv_nmos ad=0.0456p pd=0.86u as=0.0456p ps=0.86u w=0.24u l=0.13u
X2 x2 x1 VDDA VDDA sg13_lv_pmos ad=0.0285p pd=0.68u
+ as=0.0285p ps=0.68u w=0.15u l=0.3u
X3 VDDA x3 x0 VDDA sg13_lv_pmos ad=0.0285p pd=0.68u as=0.0285p ps=0.68u w=0.15u l=0.3u
X4 x0 x1 VSS VSS sg13_lv_nmos ad=0.0684p pd=1.1u as=0.0684p ps=1.1u w=0.36u l=0.13u
X5 BL WL x0 VSS sg13_lv_nmos ad=0.0456p pd=0.86u as=0.0456p ps=0.86u w=0.24u l=0.13u
X6 x1 x0 VDDA VDDA sg13_lv_pmos ad=0.0285p pd=0.68u as=0.0285p ps=0.68u w=0.15u l=0.3u
X7 VSS x3 x2 VSS sg13_lv_nmos ad=0.0684p pd=1.1u as=0.0684p ps=1.1u w=0.36u l=0.13u
X8 x2 WL BL VSS sg13_lv_nmos ad=0.0456p pd=0.86u as=0.0456p ps=0.86u w=0.24u l=0.13u
X9 x3 x0 VSS VSS sg13_lv_nmos ad=0.0684p pd=1.1u as=0.0684p ps=1.1u w=0.36u l=0.13u
X10 x1 WL BLB VSS sg13_lv_nmos ad=0.0456p pd=0.86u as=0.0456p ps=0.86u w=0.24u l=0.13u
X11 x3 x2 VDDA VDDA sg13_lv_pmos ad=0.0285p pd=0.68u as=0.0285p ps=0.68u w=0.15u l=0.3u
C0 x0 VSS 0.21f
C1 x1 VSS 0.19f
C2 x2 VSS 0.2f
C3 x3 VSS 0.22f
C4 x1 x3 0.04f
C5 BL VSS 0.35f
C6 BLB VSS 0.34f
C7 WL VSS 0.41f
.ends
