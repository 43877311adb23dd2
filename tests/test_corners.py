import dataclasses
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
