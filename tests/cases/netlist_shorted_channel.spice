* MAJ3_1 with XN4 given its source net as its drain
.subckt netlist_shorted_channel A B C X VDD VSS
* pull-down, A series B
XN0 MAJ_N A PD_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN1 PD_AB B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* pull-down, C series (A parallel B)
XN2 MAJ_N C PD_C VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN3 PD_C A VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN4 PD_C B PD_C VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* pull-up, mirrored
XP0 MAJ_N A PU_AB VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP1 PU_AB B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP2 MAJ_N C PU_C VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP3 PU_C A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP4 PU_C B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
* output inverter
XN5 X MAJ_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP5 X MAJ_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
