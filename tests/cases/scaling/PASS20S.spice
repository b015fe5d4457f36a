* PASS20S: 20 devices, three 2:1 transmission-gate multiplexers on one select, with a select inverter and an output inverter each
.subckt PASS20S A0 A1 B0 B1 C0 C1 S X Y Z VDD VSS
XN0 S_N S VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 S_N S VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 MA S_N A0 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP1 MA S A0 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN2 MA S A1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP2 MA S_N A1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN3 X MA VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP3 X MA VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN4 MB S_N B0 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP4 MB S B0 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN5 MB S B1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP5 MB S_N B1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN6 Y MB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP6 Y MB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN7 MC S_N C0 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP7 MC S C0 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN8 MC S C1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP8 MC S_N C1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN9 Z MC VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP9 Z MC VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
