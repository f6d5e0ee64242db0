.subckt write_driver BL BLB D WDEN VDD VSS

* DATA BUFFER
XP_inv1 dn D VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; small D pin load
XN_inv1 dn D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP_inv2 dp dn VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN_inv2 dp dn VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ENABLE INVERTER
XP_en wden_b WDEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; two hold gates, 3 fF, small WDEN load
XN_en wden_b WDEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* BL PULL-DOWN FOR D=0
XN_bl BL dn mid_bl VSS sg13_lv_nmos w=1.00u l=0.13u  ; pulls a 25 fF bitline and two access devices to ground in about 100 ps
XN_bl_en mid_bl WDEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u

* BLB HOLD FOR D=0
* The undriven bitline is held at the supply for the window. Left floating, the cell's
* held 0-nodes discharge it, and the access devices then drag the rising nodes back.
XP_blb_hold hold_blb dp VDD VDD sg13_lv_pmos w=1.00u l=0.13u  ; stack of two, BLB back within 10% of the rail as the write ends at ss, and wider gains no write time
XP_blb_en BLB wden_b hold_blb VDD sg13_lv_pmos w=1.00u l=0.13u  ; off in a read, so only its drain loads BLB

* BLB PULL-DOWN FOR D=1
XN_blb BLB dp mid_blb VSS sg13_lv_nmos w=1.00u l=0.13u
XN_blb_en mid_blb WDEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u

* BL HOLD FOR D=1
XP_bl_hold hold_bl dn VDD VDD sg13_lv_pmos w=1.00u l=0.13u  ; as the BLB hold
XP_bl_en BL wden_b hold_bl VDD sg13_lv_pmos w=1.00u l=0.13u  ; as the BLB hold
.ends write_driver
