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
