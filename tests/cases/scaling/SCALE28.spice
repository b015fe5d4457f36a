* SCALE28: 28 devices, mirror full adder (carry and sum mirror stages, two output inverters)
.subckt SCALE28 A B CI SUM COUT VDD VSS
* carry mirror stage, pull-down
XN0 CO_N A PD_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN1 PD_AB B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN2 CO_N CI PD_C VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN3 PD_C A VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN4 PD_C B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* carry mirror stage, pull-up
XP0 CO_N A PU_AB VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP1 PU_AB B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP2 CO_N CI PU_C VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP3 PU_C A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP4 PU_C B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
* sum mirror stage, pull-down
XN5 S_N A SD_A VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN6 SD_A B SD_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN7 SD_AB CI VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN8 S_N CO_N SD_CO VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN9 SD_CO A VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN10 SD_CO B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN11 SD_CO CI VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* sum mirror stage, pull-up
XP5 S_N A SU_A VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP6 SU_A B SU_AB VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP7 SU_AB CI VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP8 S_N CO_N SU_CO VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP9 SU_CO A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP10 SU_CO B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP11 SU_CO CI VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
* carry output inverter
XN12 COUT CO_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP12 COUT CO_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* sum output inverter
XN13 SUM S_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP13 SUM S_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
