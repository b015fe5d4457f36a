* SCALE56: 56 devices, two-bit ripple-carry adder from two mirror full adders
.subckt SCALE56 A0 B0 A1 B1 CI S0 S1 CO VDD VSS
* bit 0 carry mirror stage, pull-down
XN0 CO0_N A0 PD0_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN1 PD0_AB B0 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN2 CO0_N CI PD0_C VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN3 PD0_C A0 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN4 PD0_C B0 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* bit 0 carry mirror stage, pull-up
XP0 CO0_N A0 PU0_AB VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP1 PU0_AB B0 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP2 CO0_N CI PU0_C VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP3 PU0_C A0 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP4 PU0_C B0 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
* bit 0 sum mirror stage, pull-down
XN5 S0_N A0 SD0_A VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN6 SD0_A B0 SD0_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN7 SD0_AB CI VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN8 S0_N CO0_N SD0_CO VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN9 SD0_CO A0 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN10 SD0_CO B0 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN11 SD0_CO CI VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* bit 0 sum mirror stage, pull-up
XP5 S0_N A0 SU0_A VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP6 SU0_A B0 SU0_AB VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP7 SU0_AB CI VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP8 S0_N CO0_N SU0_CO VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP9 SU0_CO A0 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP10 SU0_CO B0 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP11 SU0_CO CI VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
* bit 0 carry output inverter
XN12 C1 CO0_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP12 C1 CO0_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* bit 0 sum output inverter
XN13 S0 S0_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP13 S0 S0_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* bit 1 carry mirror stage, pull-down
XN14 CO1_N A1 PD1_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN15 PD1_AB B1 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN16 CO1_N C1 PD1_C VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN17 PD1_C A1 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN18 PD1_C B1 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* bit 1 carry mirror stage, pull-up
XP14 CO1_N A1 PU1_AB VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP15 PU1_AB B1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP16 CO1_N C1 PU1_C VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP17 PU1_C A1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP18 PU1_C B1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
* bit 1 sum mirror stage, pull-down
XN19 S1_N A1 SD1_A VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN20 SD1_A B1 SD1_AB VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN21 SD1_AB C1 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN22 S1_N CO1_N SD1_CO VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN23 SD1_CO A1 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN24 SD1_CO B1 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XN25 SD1_CO C1 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
* bit 1 sum mirror stage, pull-up
XP19 S1_N A1 SU1_A VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP20 SU1_A B1 SU1_AB VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP21 SU1_AB C1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP22 S1_N CO1_N SU1_CO VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP23 SU1_CO A1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP24 SU1_CO B1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XP25 SU1_CO C1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
* bit 1 carry output inverter
XN26 CO CO1_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP26 CO CO1_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* bit 1 sum output inverter
XN27 S1 S1_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP27 S1 S1_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
