* PASS18: 18 devices, XX2_1 with XN0's drain on XNOR instead of XOR, a wrong circuit but a legal netlist (X = NAND of A and B at DC, XN = XNOR)
.subckt PASS18 A B X XN VDD VSS
* input inverters; XOR and XNOR are unchanged when both inputs are inverted
XN7 A_N A VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XP7 A_N A VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XN8 B_N B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XP8 B_N B VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
* XOR node: PMOS pass pair, series NMOS pair
XP0 XOR A_N B_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP1 XOR B_N A_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN0 XNOR A_N PD_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN1 PD_AB B_N VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* XNOR node: NMOS pass pair, series PMOS pair
XN2 XNOR A_N B_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN3 XNOR B_N A_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP2 PU_AB A_N VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XP3 XNOR B_N PU_AB VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
* feedback pair
XP4 XNOR XOR VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XN4 XOR XNOR VSS VSS sg13_lv_nmos w=320.00n l=130.00n ng=1 m=1
* output inverters
XN5 X XNOR VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP5 X XNOR VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN6 XN XOR VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP6 XN XOR VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
