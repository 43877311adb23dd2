from piqrit.characterize import measure
from piqrit.characterize.testbench import LEAD, RETRIES, BenchError, empty_table, grid_points
from piqrit.characterize.waveform import Pwl


def output_edges(sense):
    if sense == "positive_unate":
        return "rise", "fall"
    if sense == "negative_unate":
        return "fall", "rise"
    raise BenchError(f"a combinational bench needs a unate arc, not {sense}")


def edge_figures(bench, waves, related, output, in_edge, out_edge, start, stop, load, leak_before):
    """Delay, transition and internal energy of one output edge inside [start, stop]."""
    what = f"{related} to {output} ({out_edge})"
    in_level = bench.level("input", in_edge)
    out_level = bench.level("output", out_edge)
    t_in = measure.require_crossing(waves.time, waves.v(related), in_level, in_edge, after=start,
                                    what=f"{what} input")
    t_out = measure.require_crossing(waves.time, waves.v(output), out_level, out_edge, after=start,
                                     before=stop, what=f"{what} output")
    lower, upper = bench.slew_levels(out_edge)
    slew = measure.transition(waves.time, waves.v(output), lower, upper, out_edge, after=start, what=what)
    slew /= bench.thresholds["slew_derate_from_library"]
    leak_after = waves.static_current(stop)
    leakage = 0.5 * (leak_before + leak_after) * bench.vdd * (stop - start)
    energy = waves.energy(start, stop) - leakage
    if out_edge == "rise":
        energy -= load * bench.vdd ** 2
    return t_out - t_in, slew, energy


def combinational_table(bench, arc):
    conditions = bench.conditions
    rows, columns = len(conditions.slews), len(conditions.loads)
    first, second = output_edges(arc.sense)
    tables = {name: empty_table(rows, columns) for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    capacitance = {}
    waits = [conditions.wait] * columns
    for i, j, slew, load in grid_points(conditions):
        ramp_rise, ramp_fall = bench.ramp(slew, "rise"), bench.ramp(slew, "fall")
        wait = waits[j]
        for _ in range(RETRIES):
            related = Pwl(0.0)
            middle_rise = LEAD + ramp_rise
            related.ramp_at(middle_rise, ramp_rise, bench.vdd)
            middle_fall = middle_rise + ramp_rise / 2 + wait + ramp_fall / 2
            related.ramp_at(middle_fall, ramp_fall, 0.0)
            stop = middle_fall + ramp_fall / 2 + wait
            waves_in = {arc.related: related}
            for pin, value in arc.side.items():
                waves_in[pin] = Pwl(value * bench.vdd)
            waves = bench.run(waves_in, {arc.output: load}, stop)
            rise_start, fall_start = middle_rise - ramp_rise / 2, middle_fall - ramp_fall / 2
            if waves.settled(arc.output, fall_start, first == "rise") and \
                    waves.settled(arc.output, stop, second == "rise"):
                waits[j] = wait
                break
            wait *= 2
        else:
            raise BenchError(f"{arc.output} of {bench.cell.name} did not settle at slew {slew} load {load}")
        leak_start = waves.static_current(waves.time[0])
        for in_edge, out_edge, start, end in (("rise", first, rise_start, fall_start),
                                              ("fall", second, fall_start, stop)):
            delay, transition, energy = edge_figures(bench, waves, arc.related, arc.output, in_edge, out_edge,
                                                     start, end, load, leak_start)
            tables[f"cell_{out_edge}"][i][j] = delay
            tables[f"{out_edge}_transition"][i][j] = transition
            tables[f"{out_edge}_power"][i][j] = energy
            leak_start = waves.static_current(end)
        if i == rows // 2 and j == 0:
            capacitance = {"rise": waves.charge(arc.related, rise_start, fall_start) / bench.vdd,
                           "fall": -waves.charge(arc.related, fall_start, stop) / bench.vdd}
    return {"tables": tables, "capacitance": {arc.related: capacitance}}


def enable_table(bench, arc):
    """Latch enable to output: the enable opens on data already changed, in both directions."""
    conditions = bench.conditions
    latch = bench.cell.latch
    if latch is None or arc.related != latch.enable:
        raise BenchError(f"{bench.cell.name}: an enable arc needs a latch whose enable is {arc.related}")
    rows, columns = len(conditions.slews), len(conditions.loads)
    tables = {name: empty_table(rows, columns) for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    capacitance = {}
    steep = bench.ramp(conditions.slews[0])
    waits = [conditions.wait] * columns
    for i, j, slew, load in grid_points(conditions):
        ramp = bench.ramp(slew)
        wait = waits[j]
        for _ in range(RETRIES):
            # only the opening edges are measured, so the enable closes on the steepest slew
            enable, data = Pwl(bench.vdd), Pwl(0.0)
            close_first = LEAD + steep
            enable.ramp_at(close_first, steep, 0.0)
            data_rise = close_first + steep + wait
            data.ramp_at(data_rise, steep, bench.vdd)
            open_rise = data_rise + steep / 2 + wait + ramp / 2
            enable.ramp_at(open_rise, ramp, bench.vdd)
            close_second = open_rise + ramp / 2 + wait + steep / 2
            enable.ramp_at(close_second, steep, 0.0)
            data_fall = close_second + steep + wait
            data.ramp_at(data_fall, steep, 0.0)
            open_fall = data_fall + steep / 2 + wait + ramp / 2
            enable.ramp_at(open_fall, ramp, bench.vdd)
            stop = open_fall + ramp / 2 + wait
            waves = bench.run({latch.enable: enable, latch.data_in: data}, {arc.output: load}, stop)
            marks = {"rise": (open_rise - ramp / 2, close_second - steep / 2),
                     "fall": (open_fall - ramp / 2, stop)}
            if waves.settled(arc.output, data_rise - steep / 2, False) and \
                    waves.settled(arc.output, marks["rise"][1], True) and \
                    waves.settled(arc.output, stop, False):
                waits[j] = wait
                break
            wait *= 2
        else:
            raise BenchError(f"{arc.output} of {bench.cell.name} did not settle at slew {slew} load {load}")
        for out_edge, (start, end) in marks.items():
            delay, transition, energy = edge_figures(bench, waves, arc.related, arc.output, "rise", out_edge,
                                                     start, end, load, waves.static_current(start))
            tables[f"cell_{out_edge}"][i][j] = delay
            tables[f"{out_edge}_transition"][i][j] = transition
            tables[f"{out_edge}_power"][i][j] = energy
        if i == rows // 2 and j == 0:
            close_start = close_second - steep / 2
            capacitance = {"rise": waves.charge(arc.related, marks["rise"][0], close_start) / bench.vdd,
                           "fall": -waves.charge(arc.related, close_start, data_fall - steep / 2) / bench.vdd}
    return {"tables": tables, "capacitance": {arc.related: capacitance}}


