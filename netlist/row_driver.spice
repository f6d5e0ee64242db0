.subckt row_driver DEC01 DEC23 WLEN WL VDD VSS

* NAND3
* WLEN sits next to the output because it arrives last.
XN_sela sel_b WLEN sel_n1 VSS sg13_lv_nmos w=0.60u l=0.13u  ; three in series; kept small so WLEN sees about 1.4 fF a word
XN_selb sel_n1 DEC23 sel_n2 VSS sg13_lv_nmos w=0.60u l=0.13u
XN_selc sel_n2 DEC01 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XP_sela sel_b WLEN VDD VDD sg13_lv_pmos w=0.24u l=0.13u  ; weak: its edge only closes the wordline
XP_selb sel_b DEC23 VDD VDD sg13_lv_pmos w=0.24u l=0.13u
XP_selc sel_b DEC01 VDD VDD sg13_lv_pmos w=0.24u l=0.13u

* TAPERED DRIVER
XP_drivea drive_1 sel_b VDD VDD sg13_lv_pmos w=0.80u l=0.13u  ; skewed toward the rising edge that opens WL
XN_drivea drive_1 sel_b VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XP_driveb drive_2 drive_1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u  ; skewed toward its falling edge
XN_driveb drive_2 drive_1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XP_drivec WL drive_2 VDD VDD sg13_lv_pmos w=4.50u l=0.13u  ; 36 fF rises in about 110 ps at ss, cold; the NMOS only holds and closes
XN_drivec WL drive_2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u
.ends row_driver
