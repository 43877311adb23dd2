name = "switch_set_reset"
netlist = "tests/cases/switch_set_reset.spice"
source = "schematic"
ports = ["S", "R", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]
area = 1.0
area_source = "test cell"
leakage = ["!S&!R&Q", "!S&!R&!Q", "S&!R&Q", "!S&R&!Q"]

[pins]
S = {direction = "input"}
R = {direction = "input"}
Q = {direction = "output", function = "IQ"}
Q_N = {direction = "output", function = "IQ_N"}

[latch]
preset = "S"
clear = "R"
output = "Q"
state = ["IQ", "IQ_N"]
storage = ["sense", "sense_n"]

[[arc]]
kind = "preset"
related = "S"
output = "Q"
sense = "positive_unate"

[[arc]]
kind = "clear"
related = "R"
output = "Q"
sense = "negative_unate"

[[arc]]
kind = "clear"
related = "S"
output = "Q_N"
sense = "negative_unate"

[[arc]]
kind = "preset"
related = "R"
output = "Q_N"
sense = "positive_unate"

[[input_power]]
pin = "S"
when = "!R&Q"

[[input_power]]
pin = "R"
when = "!S&!Q"
