* XORT_1: X = A ^ B, input inverters and an AOI22-style complex gate
.subckt XORT_1 A B X VDD VSS
XN0 A_N A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 A_N A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 B_N B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 B_N B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* pull-down: A.B or A_N.B_N pulls X low
XN2 X A N1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 N1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN4 X A_N N2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN5 N2 B_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
* pull-up: (A_N or B_N) and (A or B)
XP2 N3 A_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 N3 B_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 X A N3 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP5 X B N3 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
