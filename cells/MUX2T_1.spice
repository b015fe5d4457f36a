* MUX2T_1: select inverter, data inverters, two transmission gates and an output inverter
.subckt MUX2T_1 A0 A1 S X VDD VSS
* select inverter
XN0 S_N S VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 S_N S VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* data inverters, so that the pins see only gates
XN1 A0_N A0 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 A0_N A0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN2 A1_N A1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP2 A1_N A1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* A0_N passes while S is low, A1_N while S is high
XN3 M_N S_N A0_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP3 M_N S A0_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN4 M_N S A1_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP4 M_N S_N A1_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
* output inverter
XN5 X M_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP5 X M_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
