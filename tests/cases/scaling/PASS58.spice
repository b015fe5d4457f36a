* PASS58: 58 devices, 4-2 compressor in XOR-MUX form (three XOR-XNOR modules, inverters between the module levels, three transmission-gate multiplexers, output buffers)
.subckt PASS58 X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS
* XOR-XNOR module on X1 and X2
XPA0 P12 X1 X2 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XPA1 P12 X2 X1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNA0 P12 X1 PD_A VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNA1 PD_A X2 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNA2 P12_N X1 X2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XNA3 P12_N X2 X1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPA2 PU_A X1 VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPA3 P12_N X2 PU_A VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPA4 P12_N P12 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNA4 P12 P12_N VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
* XOR-XNOR module on X3 and X4
XPB0 P34 X3 X4 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XPB1 P34 X4 X3 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNB0 P34 X3 PD_B VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNB1 PD_B X4 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNB2 P34_N X3 X4 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XNB3 P34_N X4 X3 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPB2 PU_B X3 VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPB3 P34_N X4 PU_B VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPB4 P34_N P34 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNB4 P34 P34_N VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
* the last module's inputs driven by inverters
XNQ0 Q12 P12_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPQ0 Q12 P12_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XNQ1 Q34 P34_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPQ1 Q34 P34_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* XOR-XNOR module on Q12 and Q34
XPC0 P Q12 Q34 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XPC1 P Q34 Q12 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNC0 P Q12 PD_C VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNC1 PD_C Q34 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNC2 P_N Q12 Q34 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XNC3 P_N Q34 Q12 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPC2 PU_C Q12 VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPC3 P_N Q34 PU_C VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPC4 P_N P VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNC4 P P_N VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
* CIN inverter
XNI0 CIN_N CIN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPI0 CIN_N CIN VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* COUT = P12 ? X3 : X1, buffered
XNM0 COUT_M P12 X3 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPM0 COUT_M P12_N X3 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNM1 COUT_M P12_N X1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPM1 COUT_M P12 X1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNBM0 COUT_B COUT_M VSS VSS sg13_lv_nmos w=370.00n l=130.00n ng=1 m=1
XPBM0 COUT_B COUT_M VDD VDD sg13_lv_pmos w=560.00n l=130.00n ng=1 m=1
XNBM1 COUT COUT_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPBM1 COUT COUT_B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* CARRY = P ? CIN : X4, buffered
XNK0 CARRY_M P CIN VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPK0 CARRY_M P_N CIN VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNK1 CARRY_M P_N X4 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPK1 CARRY_M P X4 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNBK0 CARRY_B CARRY_M VSS VSS sg13_lv_nmos w=370.00n l=130.00n ng=1 m=1
XPBK0 CARRY_B CARRY_M VDD VDD sg13_lv_pmos w=560.00n l=130.00n ng=1 m=1
XNBK1 CARRY CARRY_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPBK1 CARRY CARRY_B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* SUM_N = P ? CIN : CIN_N, and its inverter
XNS0 SUM_N P CIN VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPS0 SUM_N P_N CIN VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNS1 SUM_N P_N CIN_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPS1 SUM_N P CIN_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNO SUM SUM_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPO SUM SUM_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
