* groups_mixed: a transmission gate from A to Y, an NMOS pass pair on P, and an inverter from Y to Z
.subckt groups_mixed A B S S_N Y P Z VDD VSS
XN0 Y S A VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y S_N A VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 P A B VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN2 P B A VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN3 Z Y VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP3 Z Y VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
