import re

import pytest
from liberty.parser import parse_liberty

from piqrit import cli
from piqrit.characterize.cells import load_cell
from piqrit.corners import get_corner
from piqrit.liberty import LibertyError, load_limit, number_down, write_library
from piqrit.limits import ROUNDING_SLACK, LimitError, bilinear, check_library, limits_main
from conftest import CASES, ROOT

GOOD = (CASES / "limits_good.lib").read_text()

# transitions at max_capacitance 0.14, which lies 0.6 of the way from load 0.05 to 0.2
SLOW = "0.5, 1.0, 2.5"
MIDDLE = "0.4, 0.9, 2.4"
FAST = "0.3, 0.8, 2.3"
LOW = "0.2, 0.6, 1.8"
PAST_MORE = "0.6, 1.1, 2.61"
PAST_LESS = "0.6, 1.1, 2.605"


def values_text(rows):
    return ", \\\n".join(f'"{row}"' for row in rows)


def variant(tmp_path, rise=None, fall=None, swaps=()):
    text = GOOD
    for name, rows in (("rise_transition", rise), ("fall_transition", fall)):
        if rows is not None:
            pattern = rf'({name} \("delay_3x3"\) \{{.*?values \().*?(\);)'
            text, count = re.subn(pattern, lambda match: match.group(1) + values_text(rows) + match.group(2),
                                  text, count=1, flags=re.DOTALL)
            assert count == 1
    for old, new in swaps:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


# bilinear lookup

TABLE_INDEX_1 = [1.0, 2.0, 4.0]
TABLE_INDEX_2 = [10.0, 20.0, 50.0]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 5.0, 8.0],
         [6.0, 9.0, 15.0]]


@pytest.mark.parametrize("x, y, expected", [
    (2.5, 26.0, 6.75),   # last interval of both: 0.75 * (0.8 * 5 + 0.2 * 8) + 0.25 * (0.8 * 9 + 0.2 * 15)
    (1.5, 12.0, 2.3),    # first interval of both: 0.5 * (0.8 * 1 + 0.2 * 2) + 0.5 * (0.8 * 3 + 0.2 * 5)
    (3.0, 12.0, 5.0),    # last slew interval, first load interval: 0.5 * 3.4 + 0.5 * 6.6
    (2.0, 50.0, 8.0),
    (4.0, 35.0, 12.0),
])
def test_bilinear_off_grid(x, y, expected):
    assert bilinear(TABLE_INDEX_1, TABLE_INDEX_2, TABLE, x, y) == pytest.approx(expected, rel=1e-12)


def test_bilinear_extends_end_intervals():
    # slew 5 lies half an interval past 4, on a load of the grid: -0.5 * 8 + 1.5 * 15
    assert bilinear(TABLE_INDEX_1, TABLE_INDEX_2, TABLE, 5.0, 50.0) == pytest.approx(18.5, rel=1e-12)


# library check

def test_good_library_passes_at_its_limit():
    assert check_library(CASES / "limits_good.lib") == pytest.approx(1.0, rel=1e-12)


def test_library_just_past_the_limit_fails():
    # 0.1400004 puts the slowest row at 2.000004, twice the slack past 2
    assert 2.000004 / 2 - 1 > ROUNDING_SLACK
    with pytest.raises(LimitError, match="rise_transition from A at slew 2: transition 2.000004 at "
                                         "max_capacitance 0.1400004 lies past the last index_1 2$"):
        check_library(CASES / "limits_past.lib")


def test_rounding_inside_the_slack_passes(tmp_path):
    path = variant(tmp_path, swaps=[("max_capacitance : 0.14;", "max_capacitance : 0.14000019;")])
    assert check_library(path) == pytest.approx(1.00000095, rel=1e-9)


def test_smaller_max_transition_binds(tmp_path):
    path = variant(tmp_path, swaps=[("max_transition : 2;\n            timing", "max_transition : 1.9;\n"
                                                                          "            timing")])
    with pytest.raises(LimitError, match="transition 2 at max_capacitance 0.14 lies past max_transition 1.9"):
        check_library(path)


@pytest.mark.parametrize("rise, fall", [
    ([SLOW, MIDDLE, FAST], [LOW, LOW, LOW]),
    ([FAST, MIDDLE, SLOW], [LOW, LOW, LOW]),
    ([LOW, LOW, LOW], [SLOW, MIDDLE, FAST]),
    ([LOW, LOW, LOW], [FAST, MIDDLE, SLOW]),
])
def test_greatest_share_in_either_order(tmp_path, rise, fall):
    # the slowest row gives 0.4 * 1.0 + 0.6 * 2.5 = 1.9 against 2
    assert check_library(variant(tmp_path, rise=rise, fall=fall)) == pytest.approx(0.95, rel=1e-12)


@pytest.mark.parametrize("rise, fall, named", [
    ([PAST_MORE, MIDDLE, FAST], [LOW, LOW, LOW], "rise_transition from A at slew 0.1: transition 2.006 "),
    ([FAST, MIDDLE, PAST_MORE], [LOW, LOW, LOW], "rise_transition from A at slew 2: transition 2.006 "),
    ([LOW, LOW, LOW], [PAST_MORE, MIDDLE, FAST], "fall_transition from A at slew 0.1: transition 2.006 "),
    ([LOW, LOW, LOW], [FAST, MIDDLE, PAST_MORE], "fall_transition from A at slew 2: transition 2.006 "),
    ([PAST_MORE, MIDDLE, FAST], [LOW, LOW, PAST_LESS], "rise_transition from A at slew 0.1: transition 2.006 "),
    ([FAST, MIDDLE, PAST_LESS], [PAST_MORE, LOW, LOW], "fall_transition from A at slew 0.1: transition 2.006 "),
])
def test_worst_miss_is_named_in_either_order(tmp_path, rise, fall, named):
    with pytest.raises(LimitError) as error:
        check_library(variant(tmp_path, rise=rise, fall=fall))
    assert named in str(error.value)
    assert str(error.value).endswith("(and 1 more)") == (PAST_LESS in rise + fall)


@pytest.mark.parametrize("name, message", [
    ("limits_no_max_capacitance.lib", "cell limits_cell pin X: no max_capacitance$"),
    ("limits_no_max_transition.lib", "cell limits_cell pin X: no max_transition$"),
    ("limits_garbled.lib", "rise_transition from A values: '0.4, 0.9, 2.4e' is not a list of numbers"),
    ("limits_absent.lib", "cannot read it"),
])
def test_bad_library_fails(name, message):
    with pytest.raises(LimitError, match=message):
        check_library(CASES / name)


@pytest.mark.parametrize("old, new, message", [
    ('index_2 ("0.01, 0.05, 0.2");\n                    values ("0.3', 'values ("0.3', "no index_2"),
    ('"0.6, 1.1, 2.6");', '"0.6, 1.1");', "values are not 3 rows of 3"),
    ('"0.4, 0.9, 2.4", \\\n', "", "values are not 3 rows of 3"),
    # the indent picks the rise table, not the template
    (" " * 20 + 'index_1 ("0.1, 0.5, 2");', " " * 20 + 'index_1 ("0.1, 2, 0.5");', "index_1 does not increase"),
    ("max_capacitance : 0.14;", "max_capacitance : 0.2000001;", "max_capacitance 0.2000001 lies past the last "
                                                                 "index_2 0.2"),
    ("max_capacitance : 0.14;", "max_capacitance : big;", "max_capacitance big is not a positive number"),
    ("max_capacitance : 0.14;", "max_capacitance : 0.14;\n max_capacitance : 0.1;", "max_capacitance is given 2"),
    ('variable_1 : "input_net_transition";', 'variable_1 : "total_output_net_capacitance";', "indexed by"),
    ('lu_table_template ("delay_3x3")', 'lu_table_template ("delay_4x4")', "no lu_table_template delay_3x3"),
    ('    }\n}\n', '', "does not parse"),
    ('direction : "output";', 'direction : "input";', "no output pin with a transition table"),
    ('direction : "output";', 'direction : "outptu";', "direction outptu is not one of"),
    ('direction : "output";', 'function : "A";', "pin X: no direction"),
    ('cell ("limits_cell")', 'group ("limits_cell")', "no cell group"),
])
def test_broken_library_fails(tmp_path, old, new, message):
    path = variant(tmp_path, swaps=[(old, new)])
    with pytest.raises(LimitError, match=message):
        check_library(path)


def test_timing_without_transition_fails(tmp_path):
    path = variant(tmp_path, swaps=[("rise_transition (", "cell_rise ("), ("fall_transition (", "cell_fall (")])
    with pytest.raises(LimitError, match="timing groups without a rise_transition or fall_transition table"):
        check_library(path)


# command

def test_main_passes_good_library(capsys):
    assert limits_main([str(CASES / "limits_good.lib")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"pass {CASES / 'limits_good.lib'}: the slowest transition at max_capacitance is "
                     "100.0000 % of its limit", "limits: pass, 1 checked"]


def test_main_fails_on_any_bad_library(tmp_path, capsys):
    for name in ("limits_good.lib", "limits_past.lib"):
        (tmp_path / name).write_text((CASES / name).read_text())
    assert limits_main([str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"pass {tmp_path / 'limits_good.lib'}: ")
    assert lines[1].startswith(f"FAIL {tmp_path / 'limits_past.lib'}: cell limits_cell pin X")
    assert lines[-1] == "limits: FAIL, 1 of 2 checked fail"


@pytest.mark.parametrize("make, message", [
    (lambda path: path.mkdir(), "no .lib file under it"),
    (lambda path: None, "no such file or folder"),
    (lambda path: path.write_text(GOOD), "not a .lib file"),
])
def test_main_fails_on_a_path_without_library(tmp_path, capsys, make, message):
    path = tmp_path / "given"
    make(path)
    assert limits_main([str(CASES / "limits_good.lib"), str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert f"FAIL {path}: {message}" in lines
    assert lines[-1] == "limits: FAIL, 0 of 1 checked fail, 1 of the given paths hold no library"


# max_capacitance of the writer

LOADS = [1.0, 2.0, 3.0]
TABLE_FAST = [[2.0, 6.0, 14.0], [3.0, 7.0, 12.0]]
TABLE_SLOW = [[1.0, 8.0, 11.0]]


@pytest.mark.parametrize("tables", [
    [TABLE_FAST, TABLE_SLOW],
    [TABLE_SLOW, TABLE_FAST],
    [TABLE_FAST[::-1], TABLE_SLOW],
    [TABLE_SLOW, TABLE_FAST[::-1]],
])
def test_load_limit_inside_the_grid(tables):
    # column maxima 3, 8 and 14 from three rows; 10 is reached a third of the way from load 2 to 3
    assert load_limit(tables, LOADS, 10.0, "cell at corner, pin X") == pytest.approx(7 / 3, rel=1e-12)


def test_load_limit_at_the_last_load():
    assert load_limit([TABLE_FAST, TABLE_SLOW], LOADS, 14.0, "x") == 3.0
    assert load_limit([TABLE_FAST, TABLE_SLOW], LOADS, 20.0, "x") == 3.0


def test_load_limit_where_the_maxima_touch_the_limit():
    assert load_limit([TABLE_FAST, TABLE_SLOW], LOADS, 8.0, "x") == 2.0


def test_load_limit_refuses_a_first_load_past_the_last_slew():
    with pytest.raises(LibertyError, match="cell at corner, pin X: transition 3 at the first load 1 lies past "
                                           "the last slew index 2.5"):
        load_limit([TABLE_FAST, TABLE_SLOW], LOADS, 2.5, "cell at corner, pin X")


@pytest.mark.parametrize("tables, message", [
    ([], "no transition table"),
    ([[[1.0, 2.0]]], "does not have 3 loads"),
    ([[[1.0, float("nan"), 2.0], [1.0, 2.0, 3.0]]], "not a finite number"),
    ([[[1.0, 2.0, 3.0], [1.0, float("nan"), 2.0]]], "not a finite number"),
])
def test_load_limit_refuses_bad_tables(tables, message):
    with pytest.raises(LibertyError, match=message):
        load_limit(tables, LOADS, 10.0, "x")


@pytest.mark.parametrize("value, text", [(2 / 3, "0.6666666"), (0.1602, "0.1602"), (0.0975, "0.0975"),
                                         (0.09344999999999999, "0.09344999"), (11.81, "11.81")])
def test_number_down(value, text):
    assert number_down(value) == text
    assert float(text) <= value


def written_max_capacitance(text):
    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    pin = next(pin for pin in cell.get_groups("pin") if pin.args[0] == "X")
    return pin["max_capacitance"], pin["max_transition"]


def test_written_library_passes_the_check(tmp_path, headers):
    header = next(header for header in headers if header.corner == "tt_025C_1v80")
    corner = get_corner("sensor_sleep", headers=headers)
    cell = load_cell(ROOT / "cells/sky130/clock_buffer.toml")

    # transitions grow 125 ns per pF and by 10 ps a row, so the slowest row reaches 11.81 ns at 0.09344 pF
    transition = [[(0.07 + 0.01 * row + 125 * load) * 1e-9 for load in corner.loads_pf]
                  for row in range(len(corner.slews_ns))]
    flat = [[1e-10] * len(corner.loads_pf) for _ in corner.slews_ns]
    tables = {"cell_rise": flat, "cell_fall": flat, "rise_transition": transition,
              "fall_transition": [[value / 2 for value in values_row] for values_row in transition],
              "rise_power": flat, "fall_power": flat}
    results = {"arcs": {"arc:A:X": tables}, "capacitance": {"A": {"rise": 2e-15, "fall": 2e-15}},
               "leakage": {"!A": 1e-12, "A": 1e-12}, "constraints": {}, "pulse": {}}
    text = write_library(cell, corner, header, results, "test_limits")

    capacitance, max_transition = written_max_capacitance(text)
    assert max_transition == 11.81
    # one step of the seventh digit below, at most
    assert 0.09344 - 1e-8 <= capacitance <= 0.09344
    path = tmp_path / "sensor_sleep" / "clock_buffer.lib"
    path.parent.mkdir()
    path.write_text(text)
    assert check_library(path) == pytest.approx(1.0, abs=ROUNDING_SLACK)


def test_command_is_listed_and_run(capsys):
    assert cli.main(["--help"]) == 0
    assert "limits" in capsys.readouterr().out
    assert cli.main(["limits", str(CASES / "limits_past.lib")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "limits: FAIL, 1 of 1 checked fail"
    with pytest.raises(SystemExit) as stop:
        cli.main(["limits"])
    assert stop.value.code == 2
