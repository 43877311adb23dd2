import importlib.util
import math

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("edge_step_study", ROOT / "scripts" / "edge_step_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

judge = study.judge


def scaled(name, factor):
    return {name: 1e-10 * factor}, {name: 1e-10}


# bounds

@pytest.mark.parametrize("name, bound", [("cell_rise", 0.002), ("cell_fall", 0.002), ("rise_transition", 0.007),
                                         ("fall_transition", 0.007), ("rise_power", 0.01),
                                         ("fall_power", 0.01)])
@pytest.mark.parametrize("sign", [1, -1])
def test_figure_just_inside_its_bound_is_within(name, bound, sign):
    judgement = judge(*scaled(name, 1 + sign * bound * 0.99))
    assert judgement.past == []
    assert judgement.differences[name] == pytest.approx(sign * bound * 0.99)


@pytest.mark.parametrize("name, bound", [("cell_rise", 0.002), ("cell_fall", 0.002), ("rise_transition", 0.007),
                                         ("fall_transition", 0.007), ("rise_power", 0.01),
                                         ("fall_power", 0.01)])
@pytest.mark.parametrize("sign", [1, -1])
def test_figure_just_past_its_bound_is_past(name, bound, sign):
    assert judge(*scaled(name, 1 + sign * bound * 1.01)).past == [name]


def test_energy_of_a_negative_reference_is_judged_on_its_size():
    judgement = judge({"rise_power": -1.005e-13}, {"rise_power": -1e-13})
    assert judgement.past == []
    assert judgement.differences["rise_power"] == pytest.approx(-0.005)


# largest difference

@pytest.mark.parametrize("first, second", [("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")])
def test_larger_of_two_unequal_differences_in_either_order(first, second):
    at_rule = {first: 1.001e-10, second: 0.9985e-10}
    at_tenth = {first: 1e-10, second: 1e-10}
    name, difference = judge(at_rule, at_tenth).largest["delay"]
    assert name == second
    assert difference == pytest.approx(-0.0015)


def test_largest_is_kept_for_each_kind():
    at_rule = {"cell_rise": 1.001, "rise_transition": 1.005, "fall_transition": 1.002, "fall_power": 0.992}
    at_tenth = dict.fromkeys(at_rule, 1.0)
    largest = judge(at_rule, at_tenth).largest
    assert {kind: name for kind, (name, _) in largest.items()} == {
        "delay": "cell_rise", "transition": "rise_transition", "energy": "fall_power"}


# missing figures

@pytest.mark.parametrize("value", [None, math.nan, math.inf, "1e-10", True])
def test_missing_or_garbled_figure_is_past(value):
    judgement = judge({"cell_rise": value, "cell_fall": 1e-10}, {"cell_rise": 1e-10, "cell_fall": 1e-10})
    assert judgement.past == ["cell_rise"]
    assert math.isnan(judgement.differences["cell_rise"])
    assert judgement.largest["delay"][0] == "cell_rise"


def test_figure_missing_from_either_run_is_past():
    assert judge({"cell_rise": 1e-10}, {}).past == ["cell_rise"]
    assert judge({}, {"fall_transition": 1e-11}).past == ["fall_transition"]


def test_zero_reference_is_past():
    assert judge({"rise_power": 1e-15}, {"rise_power": 0.0}).past == ["rise_power"]


def test_unknown_figure_stops():
    with pytest.raises(ValueError, match="unknown figure"):
        judge({"cell_rse": 1e-10}, {"cell_rse": 1e-10})



# constraint points at the final brackets

def constraint_point(checks):
    job = study.Job(cell=None, corner="sensor_sleep", what="constraints", point="hold:rise", conditions=None,
                    folder=None, table="hold:rise")
    point = study.Point(job)
    study.settle(point, {"checks": checks}, None)
    return point


def check(label, verdicts):
    return {"point": label, "step": 1e-12, "passing": 0.0, "failing": 1e-12, "verdicts": verdicts,
            "same": verdicts == [True, False]}


def test_point_decided_otherwise_is_past():
    point = constraint_point([check("[0][0]", [True, False]), check("[0][1]", [False, False]),
                              check("[0][2]", [True, True])])
    assert point.error is None
    assert point.past == ["[0][1]", "[0][2]"]


def test_constraint_job_without_checks_is_an_error():
    assert constraint_point([]).error is not None
    assert constraint_point(None).error is not None
