.subckt sense_amp BL BLB SAE Q VDD VSS

* ISOLATION
XP_iso_t sense_t SAE BL VDD sg13_lv_pmos w=0.50u l=0.13u  ; cuts the bitlines off once SAE rises
XP_iso_c sense_c SAE BLB VDD sg13_lv_pmos w=0.50u l=0.13u

* LATCH
XP_latch_t sense_t sense_c VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN_latch_t sense_t sense_c tail VSS sg13_lv_nmos w=0.60u l=0.13u  ; gain from the NMOS pair, drawn mirror-symmetric
XP_latch_c sense_c sense_t VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN_latch_c sense_c sense_t tail VSS sg13_lv_nmos w=0.60u l=0.13u
XN_tail tail SAE VSS VSS sg13_lv_nmos w=1.00u l=0.13u  ; resolves in about 100 ps at ss

* LATCH NODE INVERTERS
XP_out_t low_t sense_t VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN_out_t low_t sense_t VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP_out_c low_c sense_c VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN_out_c low_c sense_c VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SET AND RESET, ONLY WHILE SAE IS HIGH
* With SAE low the latch nodes follow the bitlines, and a write takes one of them down to
* about |Vtp|, so the output latch must not listen to them then.
XN_set_data set_mid low_c VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_set_en held_b SAE set_mid VSS sg13_lv_nmos w=0.50u l=0.13u  ; overpowers the long keeper PMOS
XN_reset_data reset_mid low_t VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_reset_en held SAE reset_mid VSS sg13_lv_nmos w=0.50u l=0.13u

* OUTPUT LATCH
XP_keep held held_b VDD VDD sg13_lv_pmos w=0.15u l=0.40u  ; weak so the set and reset stacks win
XN_keep held held_b VSS VSS sg13_lv_nmos w=0.15u l=0.40u
XP_keep_b held_b held VDD VDD sg13_lv_pmos w=0.15u l=0.40u
XN_keep_b held_b held VSS VSS sg13_lv_nmos w=0.15u l=0.40u

* Q DRIVER
XP_q Q held_b VDD VDD sg13_lv_pmos w=0.80u l=0.13u  ; kit gate input plus about 20 fF of route
XN_q Q held_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends sense_amp
