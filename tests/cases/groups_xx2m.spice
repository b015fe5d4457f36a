* groups_xx2m: the XOR-XNOR module of XX2_1 with its pins on the pass sources, as before the input inverters
.subckt groups_xx2m A B X XN VDD VSS
* XOR node: PMOS pass pair, series NMOS pair
XP0 XOR A B VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP1 XOR B A VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN0 XOR A PD_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN1 PD_AB B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* XNOR node: NMOS pass pair, series PMOS pair
XN2 XNOR A B VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN3 XNOR B A VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP2 PU_AB A VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XP3 XNOR B PU_AB VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
* feedback pair
XP4 XNOR XOR VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN4 XOR XNOR VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
* output inverters
XN5 X XNOR VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP5 X XNOR VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN6 XN XOR VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP6 XN XOR VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
