* SCALE14: 14 devices, three-input majority mirror stage, output inverter and a second inverter for the complement
.subckt SCALE14 A B C X XN VDD VSS
* majority mirror stage, pull-down
XN0 MAJ_N A PD_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN1 PD_AB B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN2 MAJ_N C PD_C VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN3 PD_C A VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN4 PD_C B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* majority mirror stage, pull-up
XP0 MAJ_N A PU_AB VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP1 PU_AB B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP2 MAJ_N C PU_C VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP3 PU_C A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP4 PU_C B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
* output inverter
XN5 X MAJ_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP5 X MAJ_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* complement inverter
XN6 XN X VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP6 XN X VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
