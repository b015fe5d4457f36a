* STANDIN: five MAJ3_1 in three levels; benches/budget.py puts the extracted MAJ3_1 ahead of it
.subckt STANDIN X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS
xu1 X1 X2 X3 COUT VDD VSS MAJ3_1
xu2 X4 CIN COUT N2 VDD VSS MAJ3_1
xu3 X1 X4 CIN N3 VDD VSS MAJ3_1
xu4 N2 N3 X2 CARRY VDD VSS MAJ3_1
xu5 N2 X3 N3 SUM VDD VSS MAJ3_1
.ends
