import re
from pathlib import Path

import pytest

from piqrit import cli
from piqrit.compare import DELAY_PCT, ENERGY_PCT, TRANSITION_PCT, compare_main
from conftest import CASES

# a copy of the sensor_sleep library of commit 4dd429e, so that a rebuild of the committed tree leaves the
# values that these tests edit where they are
SAMPLE_NAME = "sky130_fd_sc_hd__dlxtp_1.lib"
SAMPLE = CASES / "compare" / SAMPLE_NAME
TEXT = SAMPLE.read_text()

# groups of the sample, each named by a line that occurs once in it
D_TO_Q = 'timing_sense : "positive_unate";'
GATE_TO_Q = 'timing_sense : "non_unate";'
SETUP = 'timing_type : "setup_falling";'
HOLD = 'timing_type : "hold_falling";'
PULSE = 'timing_type : "min_pulse_width";'
D_POWER = 'when : "!GATE&Q";'


def table_span(text, after, table):
    start = text.index(f"{table} (", text.index(after))
    return start, text.index("}", start)


def value_rows(text, after, table):
    start, stop = table_span(text, after, table)
    block = text[text.index("values (", start):stop]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]


def value_at(text, after, table, row, column):
    return value_rows(text, after, table)[row][column]


def with_value(text, after, table, row, column, value):
    """The text with entry [row][column] of the first table named table, after the line after, set to value."""
    start, stop = table_span(text, after, table)
    values = text.index("values (", start)
    rows = value_rows(text, after, table)
    rows[row][column] = value
    block = "values (" + ", \\\n".join('"' + ", ".join(f"{item:.10g}" for item in values_row) + '"'
                                       for values_row in rows) + ");\n"
    end = text.index(");", values) + 3
    return text[:values] + block + text[end:]


def scaled(text, after, table, row, column, pct):
    return with_value(text, after, table, row, column, value_at(text, after, table, row, column) * (1 + pct / 100))


def shifted(text, after, table, row, column, amount):
    return with_value(text, after, table, row, column, value_at(text, after, table, row, column) + amount)


def in_table(text, after, table, old, new):
    start, stop = table_span(text, after, table)
    assert text.count(old, start, stop) >= 1
    return text[:start] + text[start:stop].replace(old, new, 1) + text[stop:]


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def written(tmp_path, text, name="new.lib"):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run(capsys, old, new):
    code = compare_main([str(old), str(new)])
    return code, capsys.readouterr().out


def kind_line(out, kind):
    [line] = [line for line in out.splitlines() if line.startswith(f"{kind}: ")]
    return line


def difference(line):
    return float(re.search(r"largest difference ([-+][0-9.]+|[-+]inf) ", line).group(1))


# the sample against itself

def test_sample_against_itself_passes_with_no_difference(capsys):
    code, out = run(capsys, SAMPLE, SAMPLE)
    assert code == 0
    for kind in ("delay", "transition", "energy", "constraint"):
        line = kind_line(out, kind)
        assert line.startswith(f"{kind}: pass, largest difference +0.0000 ")
    for kind in ("capacitance", "leakage", "max_capacitance"):
        assert kind_line(out, kind).startswith(f"{kind}: no bound, largest difference +0.0000 % ")
    assert "have no bound and take no part in the verdict" in out
    assert "FAIL" not in out
    assert out.splitlines()[-1] == "compare: pass, every bounded kind within its bound over 1 library"


def test_committed_tree_against_itself_through_the_command_line(capsys):
    assert cli.main(["compare", "liberty/sky130", "liberty/sky130"]) == 0
    count = len(list(Path("liberty/sky130").glob("*/*.lib")))
    assert count > 1 and f"over {count} libraries" in capsys.readouterr().out


# one entry on either side of each bound

RELATIVE_CASES = [
    ("delay", DELAY_PCT, D_TO_Q, "cell_rise", 3, 4),
    ("delay", DELAY_PCT, GATE_TO_Q, "cell_fall", 6, 0),
    ("transition", TRANSITION_PCT, GATE_TO_Q, "fall_transition", 2, 5),
    ("energy", ENERGY_PCT, D_POWER, "fall_power", 0, 3),
    ("energy", ENERGY_PCT, 'related_pin : "GATE";\n                rise_power', "rise_power", 5, 1),
]


@pytest.mark.parametrize("kind, bound, after, table, row, column", RELATIVE_CASES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.29 / 0.3, True), (0.31 / 0.3, False)])
def test_relative_bound(kind, bound, after, table, row, column, sign, share, passes, tmp_path, capsys):
    new = written(tmp_path, scaled(TEXT, after, table, row, column, sign * share * bound))
    code, out = run(capsys, SAMPLE, new)
    line = kind_line(out, kind)
    assert code == (0 if passes else 1)
    assert line.startswith(f"{kind}: {'pass' if passes else 'FAIL'},")
    assert difference(line) == pytest.approx(sign * share * bound, abs=2e-4)
    assert f" {table} " in line


def test_input_pin_energy_is_placed_by_its_when(tmp_path, capsys):
    new = written(tmp_path, scaled(TEXT, D_POWER, "fall_power", 0, 3, 1.2))
    _, out = run(capsys, SAMPLE, new)
    assert f"{SAMPLE} cell sky130_fd_sc_hd__dlxtp_1 pin D when !GATE&Q fall_power [3]," in kind_line(out, "energy")


# constraints in bisection resolutions

def constraint_case(text, after, table, row, column, resolutions, step_ps):
    return shifted(text, after, table, row, column, resolutions * step_ps * 1e-3)


# setup rise_constraint [0][2] has the data slew 11.81 ns, where D to Q cell_rise at the first load is 8.535068 ns,
# so one resolution is 0.5 % of it; the enable slew 0.03 ns would give 3.398143 ns instead
SETUP_STEP_PS = 0.005 * 8535.068

# hold fall_constraint [2][1] has the data slew 0.5956 ns and takes D to Q cell_fall, 2.348068 ns there
HOLD_STEP_PS = 0.005 * 2348.068

# min_pulse_width [1] has the enable slew 0.5956 ns and takes GATE to Q cell_rise, 3.439145 ns there
PULSE_STEP_PS = 0.005 * 3439.145


@pytest.mark.parametrize("after, table, row, column, step_ps", [
    (SETUP, "rise_constraint", 0, 2, SETUP_STEP_PS),
    (HOLD, "fall_constraint", 2, 1, HOLD_STEP_PS),
    (PULSE, "rise_constraint", 0, 1, PULSE_STEP_PS),
])
@pytest.mark.parametrize("resolutions, passes", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False)])
def test_constraint_bound_in_resolutions(after, table, row, column, step_ps, resolutions, passes, tmp_path,
                                         capsys):
    new = written(tmp_path, constraint_case(TEXT, after, table, row, column, resolutions, step_ps))
    code, out = run(capsys, SAMPLE, new)
    line = kind_line(out, "constraint")
    assert code == (0 if passes else 1)
    assert line.startswith(f"constraint: {'pass' if passes else 'FAIL'},")
    assert difference(line) == pytest.approx(resolutions, abs=1e-3)
    assert f"resolution {step_ps:.4g} ps" in line


def test_constraint_resolution_has_a_floor_of_one_picosecond(tmp_path, capsys):
    # a D to Q cell_rise of 100 ps at the first slew and load makes 0.5 % of it 0.5 ps, under the floor
    fast = with_value(TEXT, D_TO_Q, "cell_rise", 0, 0, 0.1)
    old = written(tmp_path, fast, "old.lib")
    new = written(tmp_path, shifted(fast, SETUP, "rise_constraint", 1, 0, 1.5e-3))
    code, out = run(capsys, old, new)
    line = kind_line(out, "constraint")
    assert code == 0
    assert difference(line) == pytest.approx(1.5, abs=1e-3)
    assert "resolution 1 ps from the reference cell_rise of 100 ps at slew 30 ps" in line
    assert line.startswith("constraint: pass,")


def test_constraint_slew_between_arc_slews_is_interpolated(tmp_path, capsys):
    # data slew 0.4078 ns lies midway between 0.22 and 0.5956 ns, where D to Q cell_rise is 3.511783 and 3.739842 ns
    between = in_table(TEXT, SETUP, "rise_constraint", 'index_2 ("0.03, 0.5956, 11.81")',
                       'index_2 ("0.03, 0.4078, 11.81")')
    step_ps = 0.005 * (3511.783 + 3739.842) / 2
    old = written(tmp_path, between, "old.lib")
    new = written(tmp_path, constraint_case(between, SETUP, "rise_constraint", 2, 1, 1.5, step_ps))
    code, out = run(capsys, old, new)
    assert code == 0
    assert difference(kind_line(out, "constraint")) == pytest.approx(1.5, abs=1e-3)


# the largest difference

@pytest.mark.parametrize("first, second", [(0.1, -0.2), (-0.2, 0.1), (0.2, -0.1), (-0.1, 0.2)])
def test_largest_difference_is_picked_in_either_order(first, second, tmp_path, capsys):
    text = scaled(TEXT, D_TO_Q, "cell_rise", 1, 2, first)
    new = written(tmp_path, scaled(text, GATE_TO_Q, "cell_fall", 4, 5, second))
    code, out = run(capsys, SAMPLE, new)
    line = kind_line(out, "delay")
    assert code == 0
    larger, place = max((first, "related_pin D timing_type combinational cell_rise [1][2]"),
                        (second, "related_pin GATE timing_type rising_edge cell_fall [4][5]"),
                        key=lambda item: abs(item[0]))
    assert difference(line) == pytest.approx(larger, abs=1e-5)
    assert place in line


def test_unbounded_kinds_are_reported_and_never_fail(tmp_path, capsys):
    text = replaced(TEXT, "rise_capacitance : 0.001811446;", "rise_capacitance : 0.002717169;")
    text = replaced(text, "value : 0.008451119;", "value : 0.004225560;")
    text = replaced(text, "max_capacitance : 0.09603408;", "max_capacitance : 0.1;")
    code, out = run(capsys, SAMPLE, written(tmp_path, text))
    assert code == 0
    assert difference(kind_line(out, "capacitance")) == pytest.approx(50.0, abs=1e-3)
    assert "pin D rise_capacitance" in kind_line(out, "capacitance")
    assert difference(kind_line(out, "leakage")) == pytest.approx(-50.0, abs=1e-3)
    assert "when D&GATE&Q leakage_power value" in kind_line(out, "leakage")
    assert kind_line(out, "max_capacitance").startswith("max_capacitance: no bound,")


# failures

def test_missing_file_on_either_side_fails(tmp_path, capsys):
    missing = tmp_path / "missing.lib"
    for old, new in ((SAMPLE, missing), (missing, SAMPLE)):
        code, out = run(capsys, old, new)
        assert code == 1
        assert f"FAIL {missing}: no such file or folder" in out


def test_library_on_one_side_of_two_folders_fails(tmp_path, capsys):
    for side in ("old", "new"):
        written(tmp_path, TEXT, f"old/sensor_sleep/{SAMPLE_NAME}")
        written(tmp_path, TEXT, f"new/sensor_sleep/{SAMPLE_NAME}")
        extra = written(tmp_path, TEXT, f"{side}/sensor_burst/{SAMPLE_NAME}")
        code, out = run(capsys, tmp_path / "old", tmp_path / "new")
        assert code == 1
        assert f"FAIL sensor_burst/{SAMPLE_NAME}: only in {tmp_path / side}" in out
        assert "over 1 library" in out
        extra.unlink()


def test_garbled_library_fails(tmp_path, capsys):
    new = written(tmp_path, TEXT[:len(TEXT) // 2])
    code, out = run(capsys, SAMPLE, new)
    assert code == 1
    assert f"FAIL {new}: does not parse" in out


def test_unreadable_number_fails(tmp_path, capsys):
    start, _ = table_span(TEXT, GATE_TO_Q, "cell_rise")
    new = written(tmp_path, TEXT[:start] + TEXT[start:].replace("3.09784", "3.09x84", 1))
    code, out = run(capsys, SAMPLE, new)
    assert code == 1
    assert "is not a list of numbers" in out
    assert "pin Q related_pin GATE timing_type rising_edge cell_rise" in out


def test_unreadable_scalar_fails(tmp_path, capsys):
    new = written(tmp_path, replaced(TEXT, "max_capacitance : 0.09603408;", "max_capacitance : 0.09x03408;"))
    code, out = run(capsys, SAMPLE, new)
    assert code == 1
    assert "max_capacitance 0.09x03408 is not a finite number" in out


def test_mismatched_index_fails(tmp_path, capsys):
    new = written(tmp_path, in_table(TEXT, GATE_TO_Q, "rise_transition", 'index_2 ("0.0005,', 'index_2 ("0.0006,'))
    code, out = run(capsys, SAMPLE, new)
    assert code == 1
    assert "FAIL " in out
    assert "pin Q related_pin GATE timing_type rising_edge rise_transition: index_2 differs" in out


def test_values_of_another_shape_fail(tmp_path, capsys):
    start, stop = table_span(TEXT, D_POWER, "rise_power")
    block = TEXT[start:stop].replace(', 0.0004839252"', '"')
    new = written(tmp_path, TEXT[:start] + block + TEXT[stop:])
    code, out = run(capsys, SAMPLE, new)
    assert code == 1
    assert "when !GATE&Q rise_power: values are not 1 rows of 7" in out


def test_table_on_one_side_fails(tmp_path, capsys):
    new = written(tmp_path, replaced(TEXT, 'rise_constraint ("pulse_3")', 'fall_constraint ("pulse_3")'))
    code, out = run(capsys, SAMPLE, new)
    assert code == 1
    assert "timing_type min_pulse_width rise_constraint: only in the old library" in out
    assert "timing_type min_pulse_width fall_constraint: only in the new library" in out


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns";', 'time_unit : "1000ps";'),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";'),
    ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");'),
])
def test_mismatched_units_fail(old, new, tmp_path, capsys):
    path = written(tmp_path, replaced(TEXT, old, new))
    code, out = run(capsys, SAMPLE, path)
    assert code == 1
    assert f"FAIL {SAMPLE}: the units differ" in out


def test_constraint_without_data_to_output_arc_fails(tmp_path, capsys):
    # the D to Q timing group is renamed on both sides, so D keeps its setup and hold tables without an arc
    text = replaced(TEXT, 'related_pin : "D";\n                timing_sense',
                    'related_pin : "E";\n                timing_sense')
    old = written(tmp_path, text, "old.lib")
    code, out = run(capsys, old, written(tmp_path, text))
    assert code == 1
    assert ("rise_constraint: the old library has no cell_rise table from D to an output, which gives its "
            "reference delay") in out
    assert "fall_constraint: the old library has no cell_fall table from D to an output" in out
