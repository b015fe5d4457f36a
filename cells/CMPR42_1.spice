* CMPR42_1: 4-2 compressor in XOR-MUX form, an inverter on every pin, three XOR-XNOR modules, three transmission-gate multiplexers
.subckt CMPR42_1 X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS
* input inverters; each pin feeds a module or a multiplexer
XNI1 X1_N X1 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XPI1 X1_N X1 VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XNI2 X2_N X2 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XPI2 X2_N X2 VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XNI3 X3_N X3 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XPI3 X3_N X3 VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XNI4 X4_N X4 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XPI4 X4_N X4 VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XNI5 CIN_N CIN VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XPI5 CIN_N CIN VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
* CIN again, for the sum's multiplexer
XNI6 CIN_P CIN_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPI6 CIN_P CIN_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* XOR-XNOR module on X1_N and X2_N: P12 = X1 ^ X2
XPA0 P12 X1_N X2_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XPA1 P12 X2_N X1_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNA0 P12 X1_N PD_A VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNA1 PD_A X2_N VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNA2 P12_N X1_N X2_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XNA3 P12_N X2_N X1_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPA2 PU_A X1_N VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPA3 P12_N X2_N PU_A VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPA4 P12_N P12 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XNA4 P12 P12_N VSS VSS sg13_lv_nmos w=320.00n l=130.00n ng=1 m=1
* XOR-XNOR module on X3_N and X4_N: P34 = X3 ^ X4
XPB0 P34 X3_N X4_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XPB1 P34 X4_N X3_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNB0 P34 X3_N PD_B VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNB1 PD_B X4_N VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNB2 P34_N X3_N X4_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XNB3 P34_N X4_N X3_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPB2 PU_B X3_N VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPB3 P34_N X4_N PU_B VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPB4 P34_N P34 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XNB4 P34 P34_N VSS VSS sg13_lv_nmos w=320.00n l=130.00n ng=1 m=1
* the last module's inputs, driven by inverters from the first two modules' XNOR nodes
XNQ0 Q12 P12_N VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XPQ0 Q12 P12_N VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XNQ1 Q34 P34_N VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XPQ1 Q34 P34_N VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
* XOR-XNOR module on Q12 and Q34: P = X1 ^ X2 ^ X3 ^ X4
XPC0 P Q12 Q34 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XPC1 P Q34 Q12 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNC0 P Q12 PD_C VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNC1 PD_C Q34 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNC2 P_N Q12 Q34 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XNC3 P_N Q34 Q12 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPC2 PU_C Q12 VDD VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPC3 P_N Q34 PU_C VDD sg13_lv_pmos w=1.24u l=130.00n ng=1 m=1
XPC4 P_N P VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 m=1
XNC4 P P_N VSS VSS sg13_lv_nmos w=320.00n l=130.00n ng=1 m=1
* COUT_N = P12 ? X3_N : X1_N, and its inverter
XNM0 COUT_N P12 X3_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPM0 COUT_N P12_N X3_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNM1 COUT_N P12_N X1_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPM1 COUT_N P12 X1_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNM2 COUT COUT_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPM2 COUT COUT_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* CARRY_N = P ? CIN_N : X4_N, and its inverter
XNK0 CARRY_N P CIN_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPK0 CARRY_N P_N CIN_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNK1 CARRY_N P_N X4_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPK1 CARRY_N P X4_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNK2 CARRY CARRY_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPK2 CARRY CARRY_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* SUM_N = P ? CIN_P : CIN_N, and its inverter
XNS0 SUM_N P CIN_P VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPS0 SUM_N P_N CIN_P VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNS1 SUM_N P_N CIN_N VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XPS1 SUM_N P CIN_N VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XNS2 SUM SUM_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPS2 SUM SUM_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
