# tt_025C_1v80 with the indices at which tests/test_liberty_golden.py writes its goldens: the corner of
# corners/sky130.toml, with the 7-point constraint index that the corner file held when they were written,
# so that a denser index in the corner file leaves the writer's goldens as they are

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
params = {tau_rise = 5e-12, tau_fall = 50e-12, qcrit_window = 2e-9}
use = "shipped typical corner, anchors against the kit's tables"

[grid.tt_025C_1v80]
slew_ns = [0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5]
constraint_slew_ns = [0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5]
pulse_slew_ns = [0.01, 0.01518, 0.02305, 0.03499, 0.05313, 0.08067, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5]
load_pf = [0.0005, 0.001308, 0.003422, 0.008951, 0.02341, 0.06125, 0.1602]
max_step_ps = 1
