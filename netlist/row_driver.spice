.subckt row_driver DEC01 DEC23 WLEN WL VDD VSS

* NAND3
* WLEN sits next to the output because it arrives last.
XN_sela sel_b WLEN sel_n1 VSS sg13_lv_nmos w=0.60u l=0.13u  ; three in series; kept small so WLEN sees about 1.2 fF of gate a word
XN_selb sel_n1 DEC23 sel_n2 VSS sg13_lv_nmos w=0.80u l=0.13u  ; wider than the WLEN device to cut the stack's resistance; the predecode lines settle long before WLEN
XN_selc sel_n2 DEC01 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XP_sela sel_b WLEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum: its edge only closes the wordline, and a wider one slows the opening
XP_selb sel_b DEC23 VDD VDD sg13_lv_pmos w=0.24u l=0.13u  ; holds sel_b of a deselected word when WLEN rises and the stack shares charge with it
XP_selc sel_b DEC01 VDD VDD sg13_lv_pmos w=0.24u l=0.13u

* TAPERED DRIVER
XP_drivea drive_1 sel_b VDD VDD sg13_lv_pmos w=1.00u l=0.13u  ; skewed toward the rising edge that opens WL
XN_drivea drive_1 sel_b VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XP_driveb drive_2 drive_1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u  ; skewed toward its falling edge
XN_driveb drive_2 drive_1 VSS VSS sg13_lv_nmos w=1.80u l=0.13u  ; about a quarter of the last stage's gate
XP_drivec WL drive_2 VDD VDD sg13_lv_pmos w=9.00u l=0.13u  ; 68 fF of extracted wordline rises in 80 ps at ss, cold; ten fingers of 0.9 um at the 2.995 um row
XN_drivec WL drive_2 VSS VSS sg13_lv_nmos w=1.40u l=0.13u  ; only holds and closes the wordline
.ends row_driver
