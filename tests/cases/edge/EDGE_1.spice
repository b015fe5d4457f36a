* EDGE_1: NAND2 (devices XNA, XPA) and NOR2 (devices XNO, XPO) on the same inputs
.subckt EDGE_1 A B Y1 Y2 VDD VSS
XNA0 Y1 A NA VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XNA1 NA B VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XPA0 Y1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XPA1 Y1 B VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
XNO0 Y2 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XNO1 Y2 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XPO0 Y2 A PO VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XPO1 PO B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
