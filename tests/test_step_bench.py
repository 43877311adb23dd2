import importlib.util
import json

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("step_bench", ROOT / "scripts" / "step_bench.py")
step_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_bench)

CELL, CORNER = "latch", "sensor_sleep"


def write_results(root, results):
    for folder, result in results.items():
        path = root / CELL / CORNER / folder
        path.mkdir(parents=True)
        (path / "result.json").write_text(result if isinstance(result, str) else json.dumps(result))


def job(table, transients, steps, seconds, points=None):
    points = steps // 2 if points is None else points
    return {"table": table, "transients": transients, "steps": steps, "time_points": points, "seconds": seconds}


def test_costs_add_up_by_table_kind(tmp_path):
    write_results(tmp_path, {
        "setup_rise": job("setup:rise", 100, 2_000_000, 50.0),
        "hold_fall": job("hold:fall", 120, 3_000_000, 70.0),
        "pulse": job("pulse", 30, 500_000, 10.0),
        "arc_GATE_Q": job("arc:GATE:Q", 68, 2_700_000, 90.0),
        "arc_D_Q": job("arc:D:Q", 69, 1_100_000, 40.0),
        "power_GATE_D_Q": job("power:GATE:D&Q", 10, 100_000, 5.0),
        "leakage": job("leakage", 4, 4000, 6.0),
    })
    costs = step_bench.job_costs(tmp_path, CELL, CORNER)
    assert costs == {"constraints": [250, 5_500_000, 2_750_000, 130.0],
                     "GATE to Q": [68, 2_700_000, 1_350_000, 90.0],
                     "D to Q": [69, 1_100_000, 550_000, 40.0], "input power": [10, 100_000, 50_000, 5.0],
                     "leakage": [4, 4000, 2000, 6.0]}


@pytest.mark.parametrize("result", [
    "{", json.dumps({"transients": 1, "steps": 1, "time_points": 1, "seconds": 1.0}),
    json.dumps(job("setup:rise", 1, -1, 1.0)), json.dumps(job("setup:rise", 1, 1, float("nan"))),
    json.dumps(job("noise:A", 1, 1, 1.0)), json.dumps(job(7, 1, 1, 1.0)),
    json.dumps(job("setup:rise", 1, 1, 1.0, points=-1)),
    json.dumps({"table": "setup:rise", "transients": 1, "steps": 1, "seconds": 1.0}),
], ids=["garbled", "no table", "negative steps", "nan seconds", "unknown kind", "table not a name",
        "negative time points", "no time points"])
def test_garbled_job_result_fails(tmp_path, result):
    write_results(tmp_path, {"job": result})
    with pytest.raises(step_bench.BenchmarkError):
        step_bench.job_costs(tmp_path, CELL, CORNER)


def test_run_without_results_fails(tmp_path):
    with pytest.raises(step_bench.BenchmarkError, match="no job results"):
        step_bench.job_costs(tmp_path, CELL, CORNER)


def test_printed_rows_and_totals_add_up(capsys):
    by_rule = {"corner": {"D to Q": [69, 1_100_000, 1_200_000, 90.0],
                          "constraints": [691, 5_360_000, 5_500_000, 437.0]},
               "edge": {"D to Q": [73, 740_000, 300_000, 64.0], "constraints": [691, 5_360_000, 1_000_000, 450.0]}}
    totals = step_bench.print_costs(by_rule, None)
    assert totals == {"corner": [760, 6_460_000, 6_700_000, 527.0], "edge": [764, 6_100_000, 1_300_000, 514.0]}
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["D", "to", "Q", "69", "73", "1.10", "0.74", "1.20", "0.30", "90", "64"]
    assert lines[-1].split() == ["total", "760", "764", "6.46", "6.10", "6.70", "1.30", "527", "514"]
