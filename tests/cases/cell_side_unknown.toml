name = "cell_and2"
netlist = "tests/cases/cell_and2.spice"
source = "schematic"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
area = 3.75
area_source = "test cell"
leakage = ["!A&!B", "!A&B", "A&!B", "A&B"]

[pins]
A = {direction = "input"}
B = {direction = "input"}
X = {direction = "output", function = "A&B"}

[[arc]]
kind = "combinational"
related = "A"
output = "X"
sense = "positive_unate"
side = {C = 1}
