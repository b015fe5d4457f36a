# Scaling test cases for the layout synthesiser, not library cells. Ports in subcircuit order
# (inputs, outputs, then VDD VSS) and one Liberty function per output.

[SCALE14]
description = "Three-input majority mirror stage with output inverter and a complement inverter"
inputs = ["A", "B", "C"]
outputs = ["X", "XN"]
function = { X = "(A&B)|(B&C)|(C&A)", XN = "!((A&B)|(B&C)|(C&A))" }

[SCALE28]
description = "Mirror full adder, carry and sum mirror stages with two output inverters"
inputs = ["A", "B", "CI"]
outputs = ["SUM", "COUT"]
function = { SUM = "A^B^CI", COUT = "(A&B)|(B&CI)|(CI&A)" }

[SCALE42]
description = "Mirror full adder whose carry feeds a majority mirror stage with output and complement inverters"
inputs = ["A", "B", "CI", "D", "E"]
outputs = ["SUM", "COUT", "X", "XN"]
function = { SUM = "A^B^CI", COUT = "(A&B)|(B&CI)|(CI&A)", X = "(((A&B)|(B&CI)|(CI&A))&D)|(D&E)|(E&((A&B)|(B&CI)|(CI&A)))", XN = "!((((A&B)|(B&CI)|(CI&A))&D)|(D&E)|(E&((A&B)|(B&CI)|(CI&A))))" }

[SCALE56]
description = "Two-bit ripple-carry adder from two mirror full adders"
inputs = ["A0", "B0", "A1", "B1", "CI"]
outputs = ["S0", "S1", "CO"]
function = { S0 = "A0^B0^CI", S1 = "A1^B1^((A0&B0)|(B0&CI)|(CI&A0))", CO = "(A1&B1)|(B1&((A0&B0)|(B0&CI)|(CI&A0)))|(((A0&B0)|(B0&CI)|(CI&A0))&A1)" }

[PASS20]
description = "Four-input transmission-gate multiplexer, six gates in two levels, with select inverters and a two-inverter output buffer"
inputs = ["A0", "A1", "A2", "A3", "S0", "S1"]
outputs = ["X"]
function = { X = "(!S1&!S0&A0)|(!S1&S0&A1)|(S1&!S0&A2)|(S1&S0&A3)" }

[PASS26]
description = "Transmission-gate full adder: XOR-XNOR module, sum and carry gate multiplexers, input and output inverters"
inputs = ["A", "B", "CI"]
outputs = ["SUM", "COUT"]
function = { SUM = "A^B^CI", COUT = "(A&B)|(B&CI)|(CI&A)" }

[PASS58]
description = "4-2 compressor in XOR-MUX form: input inverters, three XOR-XNOR modules, three transmission-gate multiplexers, output inverters"
inputs = ["X1", "X2", "X3", "X4", "CIN"]
outputs = ["SUM", "CARRY", "COUT"]
function = { SUM = "X1^X2^X3^X4^CIN", CARRY = "(X1^X2^X3^X4)&CIN|!(X1^X2^X3^X4)&X4", COUT = "(X1^X2)&X3|!(X1^X2)&X1" }

[PASS20S]
description = "Three 2:1 transmission-gate multiplexers on one select, each with an output inverter, and the select inverter"
inputs = ["A0", "A1", "B0", "B1", "C0", "C1", "S"]
outputs = ["X", "Y", "Z"]
function = { X = "!((S&A1)|(!S&A0))", Y = "!((S&B1)|(!S&B0))", Z = "!((S&C1)|(!S&C0))" }

[PASS18]
description = "XX2_1 with XN0's drain moved from XOR to XNOR: no longer an XOR, but a legal netlist whose NMOS contacts sit beside split gates"
inputs = ["A", "B"]
outputs = ["X", "XN"]
function = { X = "!(A&B)", XN = "!(A^B)" }
