import pytest

from piqrit import kit
from piqrit.characterize import constraints, testbench
from piqrit.characterize.cells import find_cell
from piqrit.characterize.run import conditions_for, kit_thresholds
from piqrit.corners import get_corner

LATCH = "sky130_fd_sc_hd__dlxtp_1"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    headers = kit.shipped_headers()
    conditions = conditions_for(get_corner("tt_025C_1v80", headers=headers), kit_thresholds(headers))
    bench = testbench.Bench(find_cell(LATCH), conditions, tmp_path_factory.mktemp("latch"))
    yield bench
    bench.close()


def probe(bench, edge):
    steep = bench.conditions.slews[0]
    return constraints.LatchProbe(bench, edge, steep, steep)


def test_data_taken_before_close_fails_hold(bench):
    # D falls 200 ps before GATE closes, so the latch stores the new 0 and the hold probe must fail
    assert not probe(bench, "fall").hold_passes(-200e-12)
    assert probe(bench, "fall").hold_passes(1e-9)


def test_late_data_on_open_latch_passes_setup(bench):
    # GATE has been open for the whole run, so only the D to Q delay may count as push-out
    latch = probe(bench, "rise")
    _, reference_delay = latch.reference()
    assert latch.setup_passes(-1e-9, reference_delay)
    assert not latch.setup_passes(200e-12, reference_delay)
