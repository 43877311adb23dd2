name = "tail_cell"
netlist = "tests/cases/tail_cell.spice"
source = "schematic"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
area = 1.0
area_source = "test cell"
leakage = ["!A", "A"]

[pins]
A = {direction = "input"}
X = {direction = "output", function = "A"}

[[arc]]
kind = "combinational"
related = "A"
output = "X"
sense = "positive_unate"
