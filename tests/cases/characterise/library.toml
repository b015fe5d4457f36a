# Cells for the characteriser's tests: an inverter, a static XOR whose arcs are non-unate,
# and an inverter declared as a buffer, which no run can agree with.

[INVT_1]
description = "Inverter at the kit's inv_1 size"
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[XORT_1]
description = "Static XOR: input inverters and a complex gate"
inputs = ["A", "B"]
outputs = ["X"]
function = { X = "A^B" }

[WRONGT_1]
description = "Inverter declared as a buffer"
inputs = ["A"]
outputs = ["Y"]
function = { Y = "A" }
