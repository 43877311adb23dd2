name = "cell_ports_swapped"
netlist = "tests/cases/cell_ports_swapped.spice"
source = "schematic"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
area = 3.75
area_source = "test cell"
leakage = ["!A", "A"]

[pins]
A = {direction = "input"}
Y = {direction = "output", function = "!A"}

[[arc]]
kind = "combinational"
related = "A"
output = "Y"
sense = "negative_unate"
