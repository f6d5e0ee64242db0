.subckt write_driver BL BLB D WDEN VDD VSS

* DATA BUFFER
XP_inv1 dn D VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; small D pin load
XN_inv1 dn D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP_inv2 dp dn VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN_inv2 dp dn VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* BL PULL-DOWN FOR D=0
XN_bl BL dn mid_bl VSS sg13_lv_nmos w=1.00u l=0.13u  ; pulls a 25 fF bitline and two access devices to ground in about 100 ps
XN_bl_en mid_bl WDEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u

* BLB PULL-DOWN FOR D=1
XN_blb BLB dp mid_blb VSS sg13_lv_nmos w=1.00u l=0.13u
XN_blb_en mid_blb WDEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u
.ends write_driver
