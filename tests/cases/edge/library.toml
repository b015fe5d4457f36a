# Test case, not a library cell: two gates on the same inputs, built with the lower layers
# cut between them so that the inputs cross on Metal2 beside the top and bottom edges.

[EDGE_1]
description = "NAND2 and NOR2 of the same two inputs"
inputs = ["A", "B"]
outputs = ["Y1", "Y2"]
function = { Y1 = "!(A&B)", Y2 = "!(A|B)" }
