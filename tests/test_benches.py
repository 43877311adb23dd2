import pytest

from piqrit.characterize import arcs, leakage, testbench
from piqrit.characterize.cells import load_cell
from conftest import CASES

THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1.0,
}
VDD = 1.8
LOAD = 20e-15


def test_ramp_is_index_over_0p6():
    assert testbench.full_ramp(0.3e-9, THRESHOLDS) == pytest.approx(0.5e-9)
    assert testbench.full_ramp(0.3e-9, THRESHOLDS, "fall") == pytest.approx(0.5e-9)


@pytest.fixture(scope="module")
def switch_cell(tmp_path_factory):
    cell = load_cell(CASES / "energy_cell.toml")
    conditions = testbench.Conditions(
        corner="test", section="tt", vdd=VDD, temp=25, thresholds=THRESHOLDS,
        slews=(20e-12, 100e-12), loads=(LOAD,), max_step=1e-12, wait=1e-9,
        models=str(CASES / "models_empty.lib"))
    bench = testbench.Bench(cell, conditions, tmp_path_factory.mktemp("switch"))
    try:
        states = leakage.leakage_states(bench)
        yield cell, bench, arcs.combinational_table(bench, cell.arcs[0], states["leakage"]), states
    finally:
        bench.close()


def test_pin_capacitance_of_10ff(switch_cell):
    _, _, result, _ = switch_cell
    capacitance = result["capacitance"]["A"]
    assert capacitance["rise"] == pytest.approx(10e-15, rel=0.01)
    assert capacitance["fall"] == pytest.approx(10e-15, rel=0.01)


def test_leakage_of_resistor(switch_cell):
    _, _, _, result = switch_cell
    for state in ("!A", "A"):
        assert result["leakage"][state] == pytest.approx(VDD ** 2 / 1e6, rel=0.01)


def test_supply_energy_of_load_is_cv2(switch_cell):
    _, _, result, _ = switch_cell
    tables = result["tables"]
    # the ideal switches draw nothing themselves, so all supply energy is the load's C V^2
    for row in tables["rise_power"] + tables["fall_power"]:
        assert abs(row[0]) <= 0.01 * LOAD * VDD ** 2
    assert tables["cell_rise"][0][0] > 0 and tables["cell_fall"][0][0] > 0


def test_leakage_drift_limit():
    assert leakage.leakage_settled(100.0 * (1 + 0.01 * (1 - 1e-6)), 100.0)
    assert leakage.leakage_settled(100.0 * (1 - 0.01 * (1 - 1e-6)), 100.0)
    assert not leakage.leakage_settled(100.0 * (1 + 0.01 * (1 + 1e-6)), 100.0)
    assert not leakage.leakage_settled(100.0 * (1 - 0.01 * (1 + 1e-6)), 100.0)


def test_run_settled_doubles_the_wait_until_long_enough():
    waits = []

    def run(wait):
        waits.append(wait)
        return wait, None if len(waits) == testbench.RETRIES else "too short"

    assert testbench.run_settled(run, 1.0, "x") == (2.0 ** (testbench.RETRIES - 1), 2.0 ** (testbench.RETRIES - 1))
    assert waits == [2.0 ** n for n in range(testbench.RETRIES)]


def test_run_settled_stops_after_its_count():
    waits = []

    def run(wait):
        waits.append(wait)
        return wait, "output still moving"

    with pytest.raises(testbench.BenchError, match=f"cell A: output still moving after {testbench.RETRIES} runs"):
        testbench.run_settled(run, 1.0, "cell A")
    assert len(waits) == testbench.RETRIES
