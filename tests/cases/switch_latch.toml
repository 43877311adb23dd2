name = "switch_latch"
netlist = "tests/cases/switch_latch.spice"
source = "schematic"
ports = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
area = 1.0
area_source = "test cell"
leakage = ["D&GATE&Q", "!D&!GATE&!Q", "!D&GATE&!Q", "D&!GATE&Q", "D&!GATE&!Q", "!D&!GATE&Q"]

[pins]
D = {direction = "input"}
GATE = {direction = "input"}
Q = {direction = "output", function = "IQ"}

[latch]
enable = "GATE"
data_in = "D"
output = "Q"
state = ["IQ", "IQ_N"]
storage = ["sense", "sense_n"]

[[arc]]
kind = "combinational"
related = "D"
output = "Q"
sense = "positive_unate"
side = {GATE = 1}

[[arc]]
kind = "enable"
related = "GATE"
output = "Q"
sense = "non_unate"
