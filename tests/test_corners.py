import dataclasses
import re
import tomllib

import pytest

from piqrit import corners
from conftest import CASES, ROOT


@pytest.fixture
def project(headers):
    return corners.load_corners(corners.CORNER_FILE, headers)


def test_corner_file_equals_lock():
    own = tomllib.loads((ROOT / "corners/sky130.toml").read_text())["corner"]
    locked = tomllib.loads((ROOT / "signoff/piqrit_sky130.limits.toml").read_text())["corner"]
    keys = ("name", "process", "vdd", "temp", "params")
    assert [{key: entry[key] for key in keys} for entry in own] == [{key: entry[key] for key in keys} for entry in locked]


def test_project_corners_load(project):
    names = [corner.name for corner in project]
    assert names[:3] == ["sensor_sleep", "sensor_burst", "sensor_coldstart"]
    assert [corner.shipped for corner in project] == [False, False, False, True, True, True]


def replace(project, name, **changes):
    return [dataclasses.replace(corner, **changes) if corner.name == name else corner for corner in project]


def test_supply_just_below_lowest_is_accepted(project, headers):
    lowest = min(header.voltage for header in headers)
    corners.validate(replace(project, "sensor_burst", vdd=lowest - 1e-6), headers)


def test_supply_at_lowest_is_rejected(project, headers):
    lowest = min(header.voltage for header in headers)
    with pytest.raises(corners.CornerError, match="not below the lowest"):
        corners.validate(replace(project, "sensor_burst", vdd=lowest), headers)


def test_tau_rise_just_shorter_is_accepted(project, headers):
    corners.validate(replace(project, "sensor_sleep", tau_rise=50e-12 * (1 - 1e-9)), headers)


@pytest.mark.parametrize("changes", [{"tau_rise": 50e-12}, {"tau_rise": 0.0}, {"tau_rise": 60e-12},
                                     {"tau_rise": -1e-12, "tau_fall": 0.0}])
def test_bad_pulse_constants_are_rejected(project, headers, changes):
    with pytest.raises(corners.CornerError, match="tau_rise"):
        corners.validate(replace(project, "sensor_sleep", **changes), headers)


def test_unknown_process_is_rejected(project, headers):
    with pytest.raises(corners.CornerError, match="process"):
        corners.validate(replace(project, "sensor_sleep", process="nokit"), headers)


def test_repeated_name_is_rejected(project, headers):
    with pytest.raises(corners.CornerError, match="twice"):
        corners.validate(project + [project[0]], headers)


def test_shipped_corner_must_match_its_header(project, headers):
    with pytest.raises(corners.CornerError, match="differs"):
        corners.validate(replace(project, "tt_025C_1v80", temp=27.0), headers)


@pytest.mark.parametrize("temperature, flagged", [(-40.0, False), (125.0, False), (-40.1, True), (125.1, True)])
def test_temperature_flag_limits(temperature, flagged):
    assert bool(corners.temperature_flag(temperature)) == flagged


def test_hot_corner_is_flagged_in_report(headers):
    hot = corners.load_corners(CASES / "corner_hot.toml", headers)
    report = corners.corner_report(hot, headers)
    line = next(text for text in report.splitlines() if text.startswith("sensor_hot"))
    assert "outside -40 to 125 C" in line
    assert "lowest shipped supply: 1.28 V" in report.splitlines()[-1]


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = 1", "cannot read"),
    ('[[corner]]\nname = "sensor_sleep"\nprocess = "tt"\nvdd = 1.0\ntemp = 25\n', "params"),
])
def test_garbled_or_incomplete_corner_file_fails(tmp_path, headers, text, message):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.load_corners(path, headers)


def test_corners_command_prints_table(capsys):
    assert corners.corners_main([]) == 0
    assert "sensor_coldstart" in capsys.readouterr().out


def test_corners_command_fails_on_bad_file(capsys):
    assert corners.corners_main(["--spec", str(CASES / "no_such_corners.toml")]) == 1


def test_short_time_step_is_accepted(project, headers):
    corners.validate(replace(project, "sensor_sleep", max_step_ps=1e-6), headers)


def test_zero_time_step_is_rejected(project, headers):
    with pytest.raises(corners.CornerError, match="max_step_ps"):
        corners.validate(replace(project, "sensor_sleep", max_step_ps=0.0), headers)


@pytest.mark.parametrize("case, message", [
    ("corner_temp_text.toml", "temp = 'hot' is not a number"),
    ("corner_vdd_nan.toml", "vdd = nan is not a finite number"),
    ("corner_vdd_negative.toml", "vdd = -1 is not positive"),
    ("corner_vdd_zero.toml", "vdd = 0 is not positive"),
    ("corner_slew_nan.toml", "slew_ns[2] = nan is not a finite number"),
    ("corner_step_nan.toml", "max_step_ps = nan is not a finite number"),
])
def test_bad_corner_value_is_refused(headers, case, message):
    path = CASES / case
    with pytest.raises(corners.CornerError, match=re.escape(f"{path} corner sensor_sleep: {message}")):
        corners.load_corners(path, headers)


def derived(tmp_path, old, new):
    text = (CASES / "corner_sleep.toml").read_text()
    assert old in text
    path = tmp_path / "corner_sleep.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("vdd = 1.00", "vdd = inf", "vdd = inf is not a finite number"),
    ("vdd = 1.00", "vdd = true", "vdd = True is not a number"),
    ("vdd = 1.00", 'vdd = "1.0"', "vdd = '1.0' is not a number"),
    ("temp = 25", "temp = nan", "temp = nan is not a finite number"),
    ("temp = 25", "temp = -inf", "temp = -inf is not a finite number"),
    ("temp = 25", "temp = false", "temp = False is not a number"),
    ("tau_rise = 5e-12", 'tau_rise = "5ps"', "params.tau_rise = '5ps' is not a number"),
    ("tau_fall = 50e-12", "tau_fall = inf", "params.tau_fall = inf is not a finite number"),
    ("qcrit_window = 20e-9", "qcrit_window = true", "params.qcrit_window = True is not a number"),
    ("qcrit_window = 20e-9", "qcrit_window = 0", "qcrit_window = 0 is not positive"),
    ("0.003422,", '"0.003422",', "load_pf[2] = '0.003422' is not a number"),
    ("max_step_ps = 4", "max_step_ps = 0", "max_step_ps = 0 is not positive"),
    ("max_step_ps = 4", "max_step_ps = [4]", "max_step_ps = [4] is not a number"),
    ('process = "tt"', "process = 1", "process = 1 is not a string"),
    ('process = "tt"', 'process = "nokit"', "process nokit is not one of"),
    ("use = ", "use = 3 #", "use = 3 is not a string"),
    ("params = {", "params = 3 #", "params = 3 is not a table"),
])
def test_corner_value_just_past_limit_is_refused(tmp_path, headers, old, new, message):
    path = derived(tmp_path, old, new)
    with pytest.raises(corners.CornerError, match=re.escape(f"{path} corner sensor_sleep: {message}")):
        corners.load_corners(path, headers)


@pytest.mark.parametrize("old, new, key, value", [
    ("vdd = 1.00", "vdd = 1e-6", "vdd", 1e-6),
    ("vdd = 1.00", "vdd = 1", "vdd", 1.0),
    ("temp = 25", "temp = 1.7e308", "temp", 1.7e308),
    ("temp = 25", "temp = -300", "temp", -300.0),
    ("qcrit_window = 20e-9", "qcrit_window = 1e-30", "qcrit_window", 1e-30),
    ("max_step_ps = 4", "max_step_ps = 1e-6", "max_step_ps", 1e-6),
])
def test_corner_value_just_inside_limit_is_accepted(tmp_path, headers, old, new, key, value):
    [corner] = corners.load_corners(derived(tmp_path, old, new), headers)
    assert getattr(corner, key) == value


def test_corner_name_not_text_is_refused(tmp_path, headers):
    path = derived(tmp_path, 'name = "sensor_sleep"', "name = 7")
    with pytest.raises(corners.CornerError, match=re.escape(f"{path} corner 1: name = 7 is not a string")):
        corners.load_corners(path, headers)


def test_grid_entry_not_table_is_refused(tmp_path, headers):
    text = (CASES / "corner_sleep.toml").read_text()
    path = tmp_path / "corner_sleep.toml"
    path.write_text(text[:text.index("[grid.sensor_sleep]")] + "[grid]\nsensor_sleep = 3\n")
    with pytest.raises(corners.CornerError, match=re.escape(f"{path} grid: grid.sensor_sleep = 3 is not a table")):
        corners.load_corners(path, headers)


@pytest.mark.parametrize("text, message", [
    ("corner = 5", "corner = 5 is not a list of [[corner]] tables"),
    ("corner = []", "corner = [] is not a list of [[corner]] tables"),
    ('corner = ["sensor_sleep"]', "corner = ['sensor_sleep'] is not a list of [[corner]] tables"),
    ("grid = 3\n[[corner]]\nname = 'sensor_sleep'", "grid = 3 is not a table"),
])
def test_corner_file_of_wrong_shape_is_refused(tmp_path, headers, text, message):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=re.escape(f"{path}: {message}")):
        corners.load_corners(path, headers)


def test_binary_corner_file_is_refused(tmp_path, headers):
    path = tmp_path / "corners.toml"
    path.write_bytes(b"\xff\xfe\x00vdd")
    with pytest.raises(corners.CornerError, match=re.escape(f"cannot read corner file {path}")):
        corners.load_corners(path, headers)


def test_corners_command_reports_bad_value(capsys):
    assert corners.corners_main(["--spec", str(CASES / "corner_temp_text.toml")]) == 1
    assert "temp = 'hot' is not a number" in capsys.readouterr().err
