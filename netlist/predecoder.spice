.subckt predecoder A0 A1 A2 A3 DEC01_0 DEC01_1 DEC01_2 DEC01_3 DEC23_0 DEC23_1 DEC23_2 DEC23_3 VDD VSS

* ADDRESS COMPLEMENTS
XP_a0 A0_b A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u  ; drives two NOR2 inputs
XN_a0 A0_b A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP_a1 A1_b A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN_a1 A1_b A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP_a2 A2_b A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN_a2 A2_b A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP_a3 A3_b A3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN_a3 A3_b A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* PREDECODE A1:A0
* A NOR2 output is high only when both inputs are low, so a 1 in the code takes the complement.
XP_dec01_0a dec01_0_mid A1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u  ; series pair at about three times the NMOS; four NAND3 inputs, settled long before WLEN
XP_dec01_0b DEC01_0 A0 dec01_0_mid VDD sg13_lv_pmos w=0.84u l=0.13u
XN_dec01_0a DEC01_0 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN_dec01_0b DEC01_0 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP_dec01_1a dec01_1_mid A1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_dec01_1b DEC01_1 A0_b dec01_1_mid VDD sg13_lv_pmos w=0.84u l=0.13u
XN_dec01_1a DEC01_1 A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN_dec01_1b DEC01_1 A0_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP_dec01_2a dec01_2_mid A1_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_dec01_2b DEC01_2 A0 dec01_2_mid VDD sg13_lv_pmos w=0.84u l=0.13u
XN_dec01_2a DEC01_2 A1_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN_dec01_2b DEC01_2 A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP_dec01_3a dec01_3_mid A1_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_dec01_3b DEC01_3 A0_b dec01_3_mid VDD sg13_lv_pmos w=0.84u l=0.13u
XN_dec01_3a DEC01_3 A1_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN_dec01_3b DEC01_3 A0_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* PREDECODE A3:A2
XP_dec23_0a dec23_0_mid A3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_dec23_0b DEC23_0 A2 dec23_0_mid VDD sg13_lv_pmos w=0.84u l=0.13u
XN_dec23_0a DEC23_0 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN_dec23_0b DEC23_0 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP_dec23_1a dec23_1_mid A3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_dec23_1b DEC23_1 A2_b dec23_1_mid VDD sg13_lv_pmos w=0.84u l=0.13u
XN_dec23_1a DEC23_1 A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN_dec23_1b DEC23_1 A2_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP_dec23_2a dec23_2_mid A3_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_dec23_2b DEC23_2 A2 dec23_2_mid VDD sg13_lv_pmos w=0.84u l=0.13u
XN_dec23_2a DEC23_2 A3_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN_dec23_2b DEC23_2 A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP_dec23_3a dec23_3_mid A3_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_dec23_3b DEC23_3 A2_b dec23_3_mid VDD sg13_lv_pmos w=0.84u l=0.13u
XN_dec23_3a DEC23_3 A3_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XN_dec23_3b DEC23_3 A2_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends predecoder
