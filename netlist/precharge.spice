.subckt precharge BL BLB PCHB VDDA

* PULL-UPS
XP_bl BL PCHB VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u  ; restores about 25 fF from 0 V in well under the 10 ns low phase
XP_blb BLB PCHB VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u

* EQUALISER
XP_eq BL PCHB BLB VDDA sg13_lv_pmos w=0.30u l=0.13u
.ends precharge
