import re

import pytest

from piqrit import pending
from piqrit.between import read_tables
from piqrit.characterize.cells import find_cell
from piqrit.characterize.run import constraint_kinds
from conftest import CASES, ROOT


def test_project_list_reads_and_holds_no_gate():
    rows = pending.read_pending()
    assert rows and not pending.accuracy_gates(rows)


@pytest.mark.parametrize("name, gate", [("pending_gate.txt", "piqrit_sky130:reference:tt_025C_1v80"),
                                        ("pending_paths.txt", "piqrit:timed_paths")])
def test_accuracy_gate_on_list_fails(name, gate):
    assert pending.accuracy_gates(pending.read_pending(CASES / name)) == [gate]
    assert pending.pending_main([str(CASES / name)]) == 1


def test_row_without_reason_fails():
    with pytest.raises(pending.PendingError, match="needs a NAME:CHECK key and a reason"):
        pending.read_pending(CASES / "pending_garbled.txt")


def test_missing_list_fails():
    assert pending.pending_main([str(CASES / "no_such_pending")]) == 1


@pytest.mark.parametrize("key, gate", [
    ("piqrit_sky130:arcs:storage_6t/*/setup/*", False),
    ("piqrit_sky130:arcs:storage_6t/sensor_sleep/pulse/WL-WL/rise", False),
    ("piqrit_sky130:arcs:storage_6t/*/delay/*", True),
    ("piqrit_sky130:arcs:storage_6t/*/slew/BL-Q/rise", True),
    ("piqrit_sky130:arcs:storage_6t/*/*/*", True),
    ("piqrit_sky130:arcs:storage_6t/*", True),
    ("piqrit_sky130:arcs:storage_6t/sensor_sleep/setup", True),
    ("piqrit_sky130:arcs", True),
    ("piqrit_sky130:arcs:*", True),
    ("piqrit:between:tg_latch/sensor_sleep/setup", True),
    ("piqrit:between", True),
    ("piqrit:left_out:tg_latch/sensor_sleep/setup", False),
])
def test_only_roughly_compared_arcs_items_may_stand(key, gate):
    assert pending.accuracy_gates([(key, "reason")]) == ([key] if gate else [])


def makefile_list(name):
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    match = re.search(rf"^{name} :=(.*)$", text, re.MULTILINE)
    assert match, f"the Makefile sets no {name}"
    return set(match.group(1).split())


def test_left_out_tables_are_those_of_the_pending_list():
    listed = {key.split(":", 2)[2] for key, _ in pending.read_pending() if key.startswith("piqrit:left_out:")}
    assert makefile_list("LEAVE_OUT") == listed


def test_written_setup_and_hold_are_those_not_left_out():
    # a latch's library at a corner carries its setup and hold unless a piqrit:left_out row stands for them
    left_out = makefile_list("LEAVE_OUT")
    checked = 0
    for library in sorted((ROOT / "liberty" / "sky130").glob("*/*.lib")):
        corner, cell = library.parent.name, find_cell(library.stem)
        kinds = {kind for kind in constraint_kinds(cell) if kind in ("setup", "hold")}
        if not kinds:
            continue
        written = {table.kind for table in read_tables(library, cell)} & {"setup", "hold"}
        assert written == {kind for kind in kinds if f"{cell.name}/{corner}/{kind}" not in left_out}, library
        checked += 1
    assert checked == 17
