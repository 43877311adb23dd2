name = "switch_6t"
netlist = "tests/cases/switch_6t.spice"
source = "schematic"
ports = ["WL", "BL", "BL_N", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]
area = 1.0
area_source = "test cell"
load_pf = [0.002, 0.010]
rest = {BL = 1, BL_N = 1}
leakage = ["!WL&Q", "!WL&!Q", "WL&BL&!BL_N&Q", "WL&!BL&BL_N&!Q"]

[pins]
WL = {direction = "input"}
BL = {direction = "input"}
BL_N = {direction = "input", complement = "BL"}
Q = {direction = "output", function = "IQ"}
Q_N = {direction = "output", function = "IQ_N"}

[latch]
enable = "WL"
data_in = "BL"
output = "Q"
state = ["IQ", "IQ_N"]
storage = ["Q", "Q_N"]

[[arc]]
kind = "combinational"
related = "BL"
output = "Q"
sense = "positive_unate"
side = {WL = 1}

[[arc]]
kind = "combinational"
related = "BL"
output = "Q_N"
sense = "negative_unate"
side = {WL = 1}

[[arc]]
kind = "combinational"
related = "BL_N"
output = "Q"
sense = "negative_unate"
side = {WL = 1}

[[arc]]
kind = "combinational"
related = "BL_N"
output = "Q_N"
sense = "positive_unate"
side = {WL = 1}

[[arc]]
kind = "enable"
related = "WL"
output = "Q"
sense = "non_unate"

[[arc]]
kind = "enable"
related = "WL"
output = "Q_N"
sense = "non_unate"

[[input_power]]
pin = "WL"
when = "BL&!BL_N&Q"

[[input_power]]
pin = "WL"
when = "!BL&BL_N&!Q"

[[input_power]]
pin = "BL"
when = "!WL&Q"

[[input_power]]
pin = "BL"
when = "!WL&!Q"

[[input_power]]
pin = "BL_N"
when = "!WL&Q"

[[input_power]]
pin = "BL_N"
when = "!WL&!Q"
