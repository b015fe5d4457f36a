# The Liberty of both corners in this folder is lib/ as committed at 6b00d89, whose grids were too coarse
# for the tables to hold between their points. benches/between.py must find each of these tables past its
# limit at the first probe (the Makefile's between target).

[[past]]
cell = "CMPR42_1"
corner = "typ_1p20V_27C"
probe = "first"
arc = "CIN to CARRY rise"
figure = "delay"

[[past]]
cell = "CMPR42_1"
corner = "typ_1p20V_27C"
probe = "first"
arc = "X1 to COUT rise"
figure = "slew"

[[past]]
cell = "CMPR42_1"
corner = "slow_1p08V_125C"
probe = "first"
arc = "X1 to COUT rise"
figure = "slew"

[[past]]
cell = "MUX2T_1"
corner = "typ_1p20V_27C"
probe = "first"
arc = "S to X fall when A0&!A1"
figure = "delay"

[[past]]
cell = "XX2_1"
corner = "slow_1p08V_125C"
probe = "first"
arc = "A to XN rise when B"
figure = "slew"
