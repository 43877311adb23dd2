import re
import sys
from pathlib import Path

import pytest

from piqrit import kit
from piqrit.characterize.cells import load_cell
from piqrit.corners import get_corner
from piqrit.liberty import LibertyError, write_library

ROOT = Path(__file__).resolve().parent.parent
GOLDENS = {"sky130_fd_sc_hd__dlxtp_1": ROOT / "tests" / "cases" / "golden_dlxtp_1.lib",
           "keeper_latch": ROOT / "tests" / "cases" / "golden_keeper_latch.lib",
           "storage_6t": ROOT / "tests" / "cases" / "golden_storage_6t.lib"}
COMMAND = "tests/test_liberty_golden.py --write"
# tt_025C_1v80 on the indices at which the goldens are written, whatever corners/sky130.toml gives it
CORNERS = ROOT / "tests" / "cases" / "corner_golden.toml"
# the constraint and pulse-width indices of that corner
CONSTRAINT_POINTS = 7
PULSE_POINTS = 13


def grid(base, step_row, step_column, rows=7, columns=7):
    """A table whose every entry differs, growing along both axes like a delay table."""
    return [[base * (1 + step_row * i) * (1 + step_column * j) for j in range(columns)] for i in range(rows)]


def fixed_results(cell):
    arcs = {}
    for number, arc in enumerate(cell.arcs):
        scale = 1 + 0.5 * number
        arcs[f"arc:{arc.related}:{arc.output}"] = {
            "cell_rise": grid(100e-12 * scale, 0.3, 0.5), "cell_fall": grid(80e-12 * scale, 0.25, 0.4),
            "rise_transition": grid(100e-12 * scale, 0.2, 0.6), "fall_transition": grid(15e-12 * scale, 0.2, 0.55),
            "rise_power": grid(4e-15 * scale, 0.05, 0.1), "fall_power": grid(5e-15 * scale, 0.04, 0.08)}
    constraints = {}
    for kind, sign in (("setup", 1), ("hold", -1)):
        for edge, offset in (("rise", 0.0), ("fall", 5e-12)):
            constraints[f"{kind}_{edge}"] = [[sign * (60e-12 + offset) + 7e-12 * i - 3e-12 * j
                                              for j in range(CONSTRAINT_POINTS)] for i in range(CONSTRAINT_POINTS)]
    input_power = {(entry.pin, entry.when): {"rise_power": [(2e-15 + number * 1e-16) * (1 + 0.03 * i)
                                                            for i in range(7)],
                                             "fall_power": [(3e-15 + number * 1e-16) * (1 + 0.02 * i)
                                                            for i in range(7)]}
                   for number, entry in enumerate(cell.input_power)}
    return {
        "arcs": arcs, "constraints": constraints,
        "capacitance": {pin: {"rise": 1.7e-15 + 0.1e-15 * number, "fall": 1.6e-15 + 0.1e-15 * number}
                        for number, pin in enumerate(cell.inputs)},
        "leakage": {state: 1e-12 * (number + 1) for number, state in enumerate(cell.leakage)},
        "pulse": {"min_pulse_width_high": [300e-12 + 20e-12 * i ** 2 for i in range(PULSE_POINTS)],
                  "min_pulse_width_high:S": [200e-12 + 30e-12 * i ** 2 for i in range(PULSE_POINTS)],
                  "min_pulse_width_high:R": [210e-12 + 35e-12 * i ** 2 for i in range(PULSE_POINTS)]},
        "input_power": input_power}


def written(name, results=None, left_out=()):
    headers = kit.shipped_headers()
    header = next(item for item in headers if item.corner == "tt_025C_1v80")
    cell = load_cell(ROOT / "cells" / "sky130" / f"{name}.toml")
    corner = get_corner("tt_025C_1v80", CORNERS, headers)
    assert (len(corner.constraint_slews_ns), len(corner.pulse_slews_ns)) == (CONSTRAINT_POINTS, PULSE_POINTS)
    return write_library(cell, corner, header, results or fixed_results(cell), COMMAND,
                         source="the fixed results of that file, not from a simulation", left_out=left_out)


@pytest.mark.parametrize("name", sorted(GOLDENS))
def test_writer_matches_the_committed_library(name):
    # a change of the writer shows as a diff of this file; write it again with --write once the change is meant
    assert written(name) == GOLDENS[name].read_text()


def test_preset_and_clear_arcs_carry_their_one_edge():
    text = written("keeper_latch")
    assert 'clear : "R";' in text and 'preset : "S";' in text and "enable" not in text
    assert text.count('timing_type : "preset";') == 2 and text.count('timing_type : "clear";') == 2
    assert text.count("cell_rise (") == 2 and text.count("cell_fall (") == 2
    assert text.count('timing_type : "min_pulse_width";') == 2 and "setup_falling" not in text


@pytest.mark.parametrize("pin", ["S", "R"])
def test_missing_pulse_width_of_a_preset_or_clear_pin_stops_the_writer(pin):
    cell = load_cell(ROOT / "cells" / "sky130" / "keeper_latch.toml")
    results = fixed_results(cell)
    del results["pulse"][f"min_pulse_width_high:{pin}"]
    with pytest.raises(LibertyError, match=f"min_pulse_width of {pin} was not measured"):
        written("keeper_latch", results)


def table_rows(text, pin, timing_type, table):
    """The value rows of one table of a pin's timing group, as written."""
    block = text.split(f'pin ("{pin}")')[1].split("pin (")[0]
    group = block.split(f'timing_type : "{timing_type}";')[1]
    values = group.split(f"{table} (")[1].split("values (")[1].split(");")[0]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]


def test_storage_cell_writes_its_own_load_index_and_both_bit_lines():
    text = written("storage_6t")
    cell = load_cell(ROOT / "cells" / "sky130" / "storage_6t.toml")
    index = ", ".join(f"{value:.7g}" for value in cell.loads_pf)
    assert f'index_2 ("{index}");' in text and "0.1602" not in text
    limits = [float(value) for value in re.findall(r"max_capacitance : ([^;]+);", text)]
    assert len(limits) == 2 and max(limits) <= cell.loads_pf[-1]
    assert 'enable : "WL";' in text and 'data_in : "BL";' in text

    # BL_N switches with BL, so its rising edge is BL's falling one
    for kind in ("setup_falling", "hold_falling"):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            bit_line = table_rows(text, "BL", kind, f"{edge}_constraint")
            complement = table_rows(text, "BL_N", kind, f"{other}_constraint")
            assert bit_line == complement
            assert len({value for row in bit_line for value in row}) == CONSTRAINT_POINTS ** 2
    assert table_rows(text, "BL", "setup_falling", "rise_constraint") != \
        table_rows(text, "BL", "setup_falling", "fall_constraint")


def test_left_out_setup_keeps_hold_on_both_bit_lines():
    text = written("storage_6t", left_out=["setup"])
    assert "setup_falling" not in text and text.count('timing_type : "hold_falling";') == 2
    assert "constraint_7x7" in text and text.count('timing_type : "min_pulse_width";') == 1


def test_left_out_setup_and_hold_drop_the_constraint_template():
    text = written("sky130_fd_sc_hd__dlxtp_1", left_out=["setup", "hold"])
    assert "_falling" not in text and "constraint_7x7" not in text
    assert 'timing_type : "min_pulse_width";' in text and "pulse_13" in text


@pytest.mark.parametrize("left_out, kept", [(["pulse:S"], "R"), (["pulse:R"], "S")])
def test_left_out_pulse_width_of_one_pin(left_out, kept):
    text = written("keeper_latch", left_out=left_out)
    assert text.count('timing_type : "min_pulse_width";') == 1
    assert f'related_pin : "{kept}";\n                timing_type : "min_pulse_width";' in text


def test_every_pulse_width_left_out_drops_its_template():
    text = written("keeper_latch", left_out=["pulse:S", "pulse:R"])
    assert "min_pulse_width" not in text and "pulse_13" not in text


@pytest.mark.parametrize("kind, shape", [("setup_rise", (7, 6)), ("hold_fall", (6, 7))])
def test_constraint_table_of_another_shape_stops_the_writer(kind, shape):
    cell = load_cell(ROOT / "cells" / "sky130" / "sky130_fd_sc_hd__dlxtp_1.toml")
    results = fixed_results(cell)
    results["constraints"][kind] = [[1e-12] * shape[1] for _ in range(shape[0])]
    with pytest.raises(LibertyError, match="has the shape"):
        written("sky130_fd_sc_hd__dlxtp_1", results)


def test_pulse_table_of_another_length_stops_the_writer():
    cell = load_cell(ROOT / "cells" / "sky130" / "sky130_fd_sc_hd__dlxtp_1.toml")
    results = fixed_results(cell)
    results["pulse"]["min_pulse_width_high"] = [1e-10] * CONSTRAINT_POINTS
    with pytest.raises(LibertyError, match="has the shape"):
        written("sky130_fd_sc_hd__dlxtp_1", results)


def test_missing_data_constraint_stops_the_storage_writer():
    cell = load_cell(ROOT / "cells" / "sky130" / "storage_6t.toml")
    results = fixed_results(cell)
    del results["constraints"]["hold_fall"]
    with pytest.raises(LibertyError, match="table hold_fall was not measured"):
        written("storage_6t", results)


if __name__ == "__main__" and sys.argv[1:] == ["--write"]:
    for name, path in GOLDENS.items():
        path.write_text(written(name))
