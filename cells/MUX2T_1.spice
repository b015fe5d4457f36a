* MUX2T_1: two transmission gates, select inverter, two-inverter output buffer
.subckt MUX2T_1 A0 A1 S X VDD VSS
* select inverter
XN0 S_N S VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XP0 S_N S VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
* A0 passes while S is low, A1 while S is high
XN1 M S_N A0 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP1 M S A0 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN2 M S A1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP2 M S_N A1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
* output buffer, first inverter half the size of the second
XN3 M_N M VSS VSS sg13_lv_nmos w=370.00n l=130.00n ng=1 m=1
XP3 M_N M VDD VDD sg13_lv_pmos w=560.00n l=130.00n ng=1 m=1
XN4 X M_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP4 X M_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
