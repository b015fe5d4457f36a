* PASS26: 26 devices, transmission-gate full adder (XOR-XNOR module, two gate multiplexers, input and output inverters)
.subckt PASS26 A B CI SUM COUT VDD VSS
* inverted multiplexer data
XN0 A_N A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 A_N A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 CI_N CI VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 CI_N CI VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* XOR-XNOR module on A and B
XP2 XOR A B VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP3 XOR B A VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN2 XOR A PD_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN3 PD_AB B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN4 XNOR A B VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN5 XNOR B A VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP4 PU_AB A VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XP5 XNOR B PU_AB VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XP6 XNOR XOR VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN6 XOR XNOR VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
* sum multiplexer: SUM_N = XOR ? CI : CI_N
XN7 SUM_N XOR CI VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP7 SUM_N XNOR CI VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN8 SUM_N XNOR CI_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP8 SUM_N XOR CI_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
* carry multiplexer: COUT_N = XOR ? CI_N : A_N
XN9 COUT_N XOR CI_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP9 COUT_N XNOR CI_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN10 COUT_N XNOR A_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP10 COUT_N XOR A_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
* output inverters
XN11 SUM SUM_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP11 SUM SUM_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN12 COUT COUT_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP12 COUT COUT_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
