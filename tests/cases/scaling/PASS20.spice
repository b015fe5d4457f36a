* PASS20: 20 devices, 4:1 transmission-gate multiplexer (six gates in two levels, two select inverters, two-inverter output buffer)
.subckt PASS20 A0 A1 A2 A3 S0 S1 X VDD VSS
* select inverters
XN0 S0_N S0 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 S0_N S0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 S1_N S1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 S1_N S1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* first level: M0 = S0 ? A1 : A0 and M1 = S0 ? A3 : A2
XN2 M0 S0_N A0 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP2 M0 S0 A0 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN3 M0 S0 A1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP3 M0 S0_N A1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN4 M1 S0_N A2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP4 M1 S0 A2 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN5 M1 S0 A3 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP5 M1 S0_N A3 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
* second level: M = S1 ? M1 : M0
XN6 M S1_N M0 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP6 M S1 M0 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XN7 M S1 M1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP7 M S1_N M1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
* output buffer
XN8 M_N M VSS VSS sg13_lv_nmos w=370.00n l=130.00n ng=1 m=1
XP8 M_N M VDD VDD sg13_lv_pmos w=560.00n l=130.00n ng=1 m=1
XN9 X M_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP9 X M_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
