"""Delay and transition of one arc at its fastest grid corner for several ngspice maximum steps."""
import argparse
import dataclasses
import time

from piqrit import kit
from piqrit.characterize import arcs, leakage, testbench
from piqrit.characterize.cells import find_cell
from piqrit.characterize.run import conditions_for, kit_thresholds, new_run_folder
from piqrit.corners import get_corner

parser = argparse.ArgumentParser()
parser.add_argument("--cell", default="clock_buffer")
parser.add_argument("--corner", default="tt_025C_1v80")
parser.add_argument("--steps-ps", default="0.1,0.5,1,2,5")
parser.add_argument("--arc", type=int, default=0, help="index of the arc in the cell description")
parser.add_argument("--point", default="0,0", help="slew and load index of the grid point")
arguments = parser.parse_args()

headers = kit.shipped_headers()
corner = get_corner(arguments.corner, headers=headers)
cell = find_cell(arguments.cell)
base = conditions_for(corner, kit_thresholds(headers))
slew, load = (int(value) for value in arguments.point.split(","))
run_folder = new_run_folder()
arc = cell.arcs[arguments.arc]
table = arcs.enable_table if arc.kind == "enable" else arcs.combinational_table
print(f"{'step (ps)':>9} {'cell_rise':>11} {'cell_fall':>11} {'rise_tr':>11} {'fall_tr':>11} {'seconds':>8}"
      f"  (ps, {arc.related} to {arc.output} at slew {base.slews[slew] * 1e9:g} ns, load {base.loads[load] * 1e12:g} pF)")
for step in (float(value) for value in arguments.steps_ps.split(",")):
    conditions = dataclasses.replace(base, slews=base.slews[slew:slew + 1],
                                     loads=base.loads[load:load + 1], max_step=step * 1e-12)
    started = time.monotonic()
    bench = testbench.Bench(cell, conditions, run_folder / f"arc{arguments.arc}_{slew}_{load}_{step:g}ps")
    try:
        tables = table(bench, arc, leakage.leakage_states(bench)["leakage"])["tables"]
    finally:
        bench.close()
    values = [tables[name][0][0] * 1e12 for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    print(f"{step:9g} " + " ".join(f"{value:11.3f}" for value in values) + f" {time.monotonic() - started:8.1f}")
