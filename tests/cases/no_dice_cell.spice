.subckt precharge BL BLB PCHB VDDA
XP_bl BL PCHB VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XP_blb BLB PCHB VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XP_eq BL PCHB BLB VDDA sg13_lv_pmos w=0.30u l=0.13u
.ends precharge
