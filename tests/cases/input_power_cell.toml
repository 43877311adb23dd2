name = "input_power_cell"
netlist = "tests/cases/input_power_cell.spice"
source = "schematic"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
area = 1.0
area_source = "test cell"
leakage = ["!A&!B", "A&!B", "!A&B", "A&B"]

[pins]
A = {direction = "input"}
B = {direction = "input"}
X = {direction = "output", function = "B"}

[[arc]]
kind = "combinational"
related = "B"
output = "X"
sense = "positive_unate"
side = {A = 0}

[[input_power]]
pin = "A"
when = "B"

[[input_power]]
pin = "A"
when = "!B"
