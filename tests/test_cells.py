import dataclasses
import re
from pathlib import Path

import pytest

from piqrit.characterize import cells
from conftest import CASES, ROOT

AND2 = CASES / "cell_and2.toml"
DLXTP = ROOT / "cells/sky130/sky130_fd_sc_hd__dlxtp_1.toml"


def derived(tmp_path, old, new, base=AND2):
    text = base.read_text()
    assert old in text
    path = tmp_path / base.name
    path.write_text(text.replace(old, new))
    return path


def refused(path, message):
    with pytest.raises(cells.CellError, match=re.escape(f"{path}: {message}")):
        cells.load_cell(path)


@pytest.mark.parametrize("path", sorted((ROOT / "cells/sky130").glob("*.toml")), ids=lambda path: path.stem)
def test_project_cells_load_and_match_their_netlists(path):
    cells.check_netlist(cells.load_cell(path.relative_to(ROOT)))


def test_and2_case_loads_and_matches_its_netlist():
    cell = cells.load_cell(AND2)
    assert cell.arcs[0].side == {"B": 1}
    cells.check_netlist(cell)


def test_swapped_bulk_ports_are_refused():
    cell = cells.load_cell(CASES / "cell_ports_swapped.toml")
    message = (f"tests/cases/cell_ports_swapped.spice: subcircuit cell_ports_swapped has the ports "
               f"A VGND VPB VNB VPWR Y, but its description lists A VGND VNB VPB VPWR Y")
    with pytest.raises(cells.CellError, match=re.escape(message)):
        cells.check_netlist(cell)


def netlist_cell(tmp_path, header):
    path = tmp_path / "cell_and2.spice"
    path.write_text(f"{header}\n.ends\n")
    return dataclasses.replace(cells.load_cell(AND2), netlist=str(path)), path


@pytest.mark.parametrize("header", [
    ".SUBCKT CELL_AND2 a b vgnd vnb vpb vpwr x",
    ".subckt cell_and2 A B VGND VNB VPB VPWR X params: wn=0.42",
    ".subckt cell_and2 A B VGND VNB VPB VPWR X wn = 0.42",
    ".subckt cell_and2 A B VGND\n* bulk and supply\n+ VNB VPB VPWR X",
    "* .subckt cell_and2 X A B VGND VNB VPB VPWR\n.subckt cell_and2 A B VGND VNB VPB VPWR X $ and gate",
])
def test_netlist_ports_in_order_are_accepted(tmp_path, header):
    cells.check_netlist(netlist_cell(tmp_path, header)[0])


@pytest.mark.parametrize("header, ports", [
    (".subckt cell_and2 A B VGND VNB VPB VPWR", "A B VGND VNB VPB VPWR"),
    (".subckt cell_and2 A B VGND VNB VPB VPWR X Y", "A B VGND VNB VPB VPWR X Y"),
    (".subckt cell_and2 B A VGND VNB VPB VPWR X", "B A VGND VNB VPB VPWR X"),
])
def test_netlist_ports_out_of_order_are_refused(tmp_path, header, ports):
    cell, path = netlist_cell(tmp_path, header)
    message = f"{path}: subcircuit cell_and2 has the ports {ports}, but its description lists A B VGND VNB VPB VPWR X"
    with pytest.raises(cells.CellError, match=re.escape(message)):
        cells.check_netlist(cell)


def test_netlist_without_the_subcircuit_is_refused(tmp_path):
    cell, path = netlist_cell(tmp_path, ".subckt cell_or2 A B VGND VNB VPB VPWR X")
    with pytest.raises(cells.CellError, match=re.escape(f"{path} has no subcircuit cell_and2")):
        cells.check_netlist(cell)


def test_missing_netlist_is_refused():
    cell = dataclasses.replace(cells.load_cell(AND2), netlist="tests/cases/cell_no_such.spice")
    with pytest.raises(cells.CellError, match=re.escape("the netlist tests/cases/cell_no_such.spice of cell_and2 "
                                                        "is missing")):
        cells.check_netlist(cell)


def test_unknown_side_pin_is_refused():
    refused(CASES / "cell_side_unknown.toml", "arc A to X has side pin C, which is not an input of the cell")


@pytest.mark.parametrize("side, message", [
    ("{X = 1}", "arc A to X has side pin X, which is not an input of the cell"),
    ("{A = 1}", "arc A to X holds its own related pin A in side"),
    ("{B = 2}", "arc A to X has side B = 2, which is not 0 or 1"),
    ("{B = -1}", "arc A to X has side B = -1, which is not 0 or 1"),
    ("{B = true}", "arc A to X has side B = True, which is not 0 or 1"),
    ("{B = 1.0}", "arc A to X has side B = 1.0, which is not 0 or 1"),
    ('{B = "1"}', "arc A to X has side B = '1', which is not 0 or 1"),
    ('"B"', "side = 'B' is not a table of pin levels"),
])
def test_bad_side_is_refused(tmp_path, side, message):
    refused(derived(tmp_path, "side = {B = 1}", f"side = {side}"), message)


@pytest.mark.parametrize("level", [0, 1])
def test_side_level_zero_or_one_is_accepted(tmp_path, level):
    cell = cells.load_cell(derived(tmp_path, "side = {B = 1}", f"side = {{B = {level}}}"))
    assert cell.arcs[0].side == {"B": level}


def test_empty_leakage_is_refused():
    refused(CASES / "cell_leakage_empty.toml", "leakage = [] is not a list of one or more states")


@pytest.mark.parametrize("leakage, message", [
    ('["A&C"]', "leakage state A&C of cell_and2 names an unknown pin C"),
    ('["A"]', "leakage state A of cell_and2 leaves an input open"),
    ('["A&!A&B"]', "leakage state A&!A&B of cell_and2 names A twice"),
    ('["!!A&B"]', "leakage state !!A&B of cell_and2 names an unknown pin !A"),
    ('["VPWR&A&B"]', "leakage state VPWR&A&B of cell_and2 names an unknown pin VPWR"),
    ('["A&B", "!A&B", "A&B"]', "leakage state A&B repeats A&B"),
    ('["A&B", "B&A"]', "leakage state B&A repeats A&B"),
    ('"A&B"', "leakage = 'A&B' is not a list of one or more states"),
    ("[1]", "leakage = [1] is not a list of one or more states"),
])
def test_bad_leakage_is_refused(tmp_path, leakage, message):
    refused(derived(tmp_path, 'leakage = ["!A&!B", "!A&B", "A&!B", "A&B"]', f"leakage = {leakage}"), message)


def test_one_leakage_state_is_accepted(tmp_path):
    cell = cells.load_cell(derived(tmp_path, 'leakage = ["!A&!B", "!A&B", "A&!B", "A&B"]', 'leakage = ["A&B"]'))
    assert cell.leakage == ("A&B",)


def test_latch_leakage_without_stored_level_is_refused(tmp_path):
    path = derived(tmp_path, '"D&GATE&Q"', '"D&GATE"', base=DLXTP)
    refused(path, "leakage state D&GATE does not give the stored level of Q")


def test_latch_leakage_that_cannot_hold_is_refused(tmp_path):
    path = derived(tmp_path, '"D&GATE&Q"', '"D&GATE&!Q"', base=DLXTP)
    refused(path, "leakage state D&GATE&!Q cannot hold, since the open latch passes D to Q")


def test_latch_state_not_a_pair_is_refused(tmp_path):
    refused(derived(tmp_path, 'state = ["IQ", "IQ_N"]', 'state = ["IQ"]', base=DLXTP),
            "latch state = ['IQ'] is not a pair of names")


def test_latch_storage_pair_is_read():
    cell = cells.load_cell(DLXTP)
    assert cell.latch.storage == ("a_560_47", "a_713_21")
    cells.check_netlist(cell)


def test_latch_without_storage_pair_is_refused(tmp_path):
    refused(derived(tmp_path, 'storage = ["a_560_47", "a_713_21"]\n', "", base=DLXTP), "latch has no storage")


@pytest.mark.parametrize("storage, message", [
    ('"a_560_47"', "latch storage = 'a_560_47' is not a pair of node names"),
    ('["a_560_47"]', "latch storage = ['a_560_47'] is not a pair of node names"),
    ('["a_560_47", "a_713_21", "a_27_47"]',
     "latch storage = ['a_560_47', 'a_713_21', 'a_27_47'] is not a pair of node names"),
    ('["a_560_47", 21]', "latch storage = ['a_560_47', 21] is not a pair of node names"),
    ('["a_560_47", ""]', "latch storage = ['a_560_47', ''] is not a pair of node names"),
    ('["a_560_47", "A_560_47"]', "latch storage names a_560_47 twice"),
    ('["a_560_47", "a_999_21"]', "latch storage a_999_21 is not an internal node of sky130_fd_sc_hd__dlxtp_1"),
    ('["Q", "a_713_21"]', "latch storage Q is not an internal node"),
    ('["a_560_47", "X7"]', "latch storage X7 is not an internal node"),
    ('["a_560_47", "sky130_fd_pr__nfet_01v8"]', "latch storage sky130_fd_pr__nfet_01v8 is not an internal node"),
])
def test_bad_latch_storage_is_refused(tmp_path, storage, message):
    refused(derived(tmp_path, 'storage = ["a_560_47", "a_713_21"]', f"storage = {storage}", base=DLXTP), message)


def test_netlist_without_the_storage_node_is_refused(tmp_path):
    cell = cells.load_cell(DLXTP)
    path = tmp_path / "dlxtp_1.spice"
    text = Path(cell.netlist).read_text()
    path.write_text(text.replace("a_713_21", "a_713_22"))
    with pytest.raises(cells.CellError, match="latch storage a_713_21 is not an internal node"):
        cells.check_netlist(dataclasses.replace(cell, netlist=str(path)))


@pytest.mark.parametrize("ports, message", [
    ('["A", "A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]', "ports name A more than once"),
    ('["A", "B", "b", "VGND", "VNB", "VPB", "VPWR", "X"]', "ports name B, b more than once"),
    ('"A B VGND VNB VPB VPWR X"', "ports = 'A B VGND VNB VPB VPWR X' is not a list of names"),
])
def test_bad_ports_are_refused(tmp_path, ports, message):
    refused(derived(tmp_path, 'ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]', f"ports = {ports}"), message)


@pytest.mark.parametrize("old, new, message", [
    ("area = 3.75", "area = 0", "area = 0 is not a positive number"),
    ("area = 3.75", "area = nan", "area = nan is not a positive number"),
    ("area = 3.75", 'area = "big"', "area = 'big' is not a positive number"),
    ('name = "cell_and2"', "name = 2", "name = 2 is not a string"),
    ('netlist = "tests/cases/cell_and2.spice"', "netlist = 2", "netlist = 2 is not a string"),
    ("[pins]\nA = {", "[pins]\nA = 3 #", "pins = {'A': 3, "),
    ("[[arc]]", "[arc.A]", "arc = {'A': {"),
    ('related = "A"', 'related = ["A"]', "related = ['A'] is not a string"),
])
def test_garbled_description_is_refused(tmp_path, old, new, message):
    refused(derived(tmp_path, old, new), message)


def test_small_area_is_accepted(tmp_path):
    assert cells.load_cell(derived(tmp_path, "area = 3.75", "area = 1e-6")).area == 1e-6


def test_binary_description_is_refused(tmp_path):
    path = tmp_path / "cell_and2.toml"
    path.write_bytes(b"\xff\xfe\x00name")
    with pytest.raises(cells.CellError, match=re.escape(f"cannot read cell description {path}")):
        cells.load_cell(path)


# own latches

KEEPER = ROOT / "cells/sky130/keeper_latch.toml"
TG_LATCH = ROOT / "cells/sky130/tg_latch.toml"


def test_keeper_latch_reads_as_a_set_reset_latch():
    cell = cells.load_cell(KEEPER.relative_to(ROOT))
    assert (cell.latch.preset, cell.latch.clear, cell.latch.gated) == ("S", "R", False)
    assert {(arc.related, arc.output): (arc.kind, arc.sense) for arc in cell.arcs} == {
        ("S", "Q"): ("preset", "positive_unate"), ("R", "Q"): ("clear", "negative_unate"),
        ("S", "Q_N"): ("clear", "negative_unate"), ("R", "Q_N"): ("preset", "positive_unate")}


@pytest.mark.parametrize("state", ["S&R&Q", "S&R&!Q"])
def test_keeper_leakage_with_set_and_reset_high_is_refused(tmp_path, state):
    path = derived(tmp_path, '"S&!R&Q"', f'"{state}"', base=KEEPER)
    refused(path, f"leakage state {state} has S and R both high, which the cell never sees")


@pytest.mark.parametrize("pin, when", [("S", "R&!Q"), ("R", "S&Q")])
def test_keeper_when_with_set_and_reset_high_is_refused(tmp_path, pin, when):
    old = f'pin = "{pin}"\nwhen = "{"!R&Q" if pin == "S" else "!S&!Q"}"'
    path = derived(tmp_path, old, f'pin = "{pin}"\nwhen = "{when}"', base=KEEPER)
    with pytest.raises(cells.CellError, match="has S and R both high, which the cell never sees"):
        cells.load_cell(path)


@pytest.mark.parametrize("related, output", [("S", "Q_N"), ("R", "Q")])
def test_keeper_without_every_preset_and_clear_arc_is_refused(tmp_path, related, output):
    text = KEEPER.read_text()
    block = next(block for block in text.split("[[arc]]")[1:]
                 if f'related = "{related}"\noutput = "{output}"\n' in block)
    path = tmp_path / KEEPER.name
    path.write_text(text.replace("[[arc]]" + block, ""))
    with pytest.raises(cells.CellError, match=re.escape(f"lacks {related} to {output}")):
        cells.load_cell(path)


@pytest.mark.parametrize("pin, when, message", [
    ("S", "!R&!Q", "S high drives Q to 1"),
    ("R", "!S&Q", "R high drives Q to 0"),
])
def test_keeper_when_whose_edge_would_switch_q_is_refused(tmp_path, pin, when, message):
    old = f'pin = "{pin}"\nwhen = "{"!R&Q" if pin == "S" else "!S&!Q"}"'
    path = derived(tmp_path, old, f'pin = "{pin}"\nwhen = "{when}"', base=KEEPER)
    with pytest.raises(cells.CellError, match=message):
        cells.load_cell(path)


@pytest.mark.parametrize("state, message", [
    ("S&!R&!Q", "cannot hold, since S high drives Q to 1"),
    ("!S&R&Q", "cannot hold, since R high drives Q to 0"),
    ("!S&!R&Q&Q_N", "gives Q_N=1, which its function IQ_N does not allow beside Q=1"),
])
def test_keeper_leakage_that_cannot_hold_is_refused(tmp_path, state, message):
    path = derived(tmp_path, '"S&!R&Q"', f'"{state}"', base=KEEPER)
    with pytest.raises(cells.CellError, match=re.escape(message)):
        cells.load_cell(path)


@pytest.mark.parametrize("old, new, message", [
    ('kind = "preset"\nrelated = "S"\noutput = "Q"\nsense = "positive_unate"',
     'kind = "preset"\nrelated = "S"\noutput = "Q"\nsense = "negative_unate"',
     "must be preset and positive_unate, not preset and negative_unate"),
    ('kind = "clear"\nrelated = "S"\noutput = "Q_N"',
     'kind = "preset"\nrelated = "S"\noutput = "Q_N"',
     "must be clear and negative_unate, not preset and negative_unate"),
    ('kind = "preset"\nrelated = "R"',
     'kind = "enable"\nrelated = "R"',
     "is an enable arc, but R is not the enable of a latch"),
    ('preset = "S"\nclear = "R"', 'preset = "S"', "a latch names enable with data_in, and preset with clear"),
    ('preset = "S"', 'preset = "S"\nreset = "R"', "latch has unknown keys ['reset']"),
    ('preset = "S"', 'preset = "S"\nenable = "R"\ndata_in = "S"', "not both or neither"),
])
def test_keeper_description_faults_are_refused(tmp_path, old, new, message):
    path = derived(tmp_path, old, new, base=KEEPER)
    with pytest.raises(cells.CellError, match=re.escape(message)):
        cells.load_cell(path)


def test_gated_latch_with_preset_and_clear_is_refused(tmp_path):
    path = derived(tmp_path, 'data_in = "D"', 'data_in = "D"\npreset = "D"\nclear = "GATE"', base=TG_LATCH)
    with pytest.raises(cells.CellError, match="not both or neither"):
        cells.load_cell(path)


def test_preset_arc_on_a_gated_latch_is_refused(tmp_path):
    path = derived(tmp_path, 'kind = "enable"', 'kind = "preset"', base=TG_LATCH)
    with pytest.raises(cells.CellError, match="is a preset arc, but GATE is not the preset or clear of a latch"):
        cells.load_cell(path)


@pytest.mark.parametrize("ports", ["GATE D VGND VNB VPB VPWR Q", "D GATE VGND VNB VPB VPWR",
                                   "D GATE VGND VNB VPWR VPB Q"])
def test_tg_latch_netlist_with_ports_out_of_order_is_refused(tmp_path, ports):
    cell = cells.load_cell(TG_LATCH.relative_to(ROOT))
    text = Path(cell.netlist).read_text()
    header = ".subckt tg_latch D GATE VGND VNB VPB VPWR Q"
    assert header in text
    path = tmp_path / "tg_latch.spice"
    path.write_text(text.replace(header, f".subckt tg_latch {ports}"))
    with pytest.raises(cells.CellError, match=re.escape(f"subcircuit tg_latch has the ports {ports}, but its "
                                                        "description lists D GATE VGND VNB VPB VPWR Q")):
        cells.check_netlist(dataclasses.replace(cell, netlist=str(path)))


@pytest.mark.parametrize("name", ["tg_latch", "keeper_latch"])
def test_own_latch_storage_nodes_are_internal(name):
    cell = cells.find_cell(name)
    _, nodes = cells._subckt(cell.netlist, name)
    assert set(cell.latch.storage) <= nodes
    assert not {node.lower() for node in cell.latch.storage} & {port.lower() for port in cell.ports}


# storage cell

STORAGE = ROOT / "cells/sky130/storage_6t.toml"
LOADS = "load_pf = [0.0005, 0.0008237, 0.001357, 0.002236, 0.003684, 0.006070, 0.010]"


def test_storage_6t_reads_as_a_latch_on_its_own_outputs():
    cell = cells.load_cell(STORAGE.relative_to(ROOT))
    cells.check_netlist(cell)
    assert cell.storage_outputs and cell.latch.storage == ("Q", "Q_N")
    assert cell.complements == {"BL": "BL_N", "BL_N": "BL"}
    assert cell.partners("BL_N") == ("BL_N", "BL") and cell.partners("WL") == ("WL",)
    assert cell.loads_pf[-1] == cells.SENSE_LOAD_PF
    assert cells.state_levels("!WL&Q", cell) == {"WL": 0, "BL": 1, "BL_N": 1, "Q": 1}


def test_storage_6t_pull_down_length_is_one_parameter():
    text = Path(cells.load_cell(STORAGE.relative_to(ROOT)).netlist).read_text()
    assert text.count(".param pull_down_length=0.15") == 1
    pull_downs = [line for line in text.splitlines() if line.startswith(("xn1 ", "xn2 "))]
    assert len(pull_downs) == 2 and all(line.endswith("l={pull_down_length}") for line in pull_downs)


@pytest.mark.parametrize("last, accepted", [(0.010, True), (0.0100001, False)])
def test_storage_load_index_stops_at_a_sense_stage(tmp_path, last, accepted):
    path = derived(tmp_path, LOADS, LOADS.replace("0.010]", f"{last}]"), base=STORAGE)
    if accepted:
        assert cells.load_cell(path).loads_pf[-1] == last
    else:
        refused(path, f"load_pf reaches {last} pF, past the {cells.SENSE_LOAD_PF} pF of a sense stage that the "
                      "storage nodes Q and Q_N may drive")


@pytest.mark.parametrize("loads, message", [
    ("", "the outputs are the storage nodes, so the description must give load_pf"),
    ("load_pf = [0.001, 0.0005, 0.01]", "load_pf = [0.001, 0.0005, 0.01] is not positive and increasing"),
    ("load_pf = [0.0, 0.01]", "load_pf = [0.0, 0.01] is not positive and increasing"),
    ("load_pf = [0.01]", "load_pf = [0.01] is not a list of two or more numbers"),
    ('load_pf = ["0.01", 0.02]', "load_pf = ['0.01', 0.02] is not a list of two or more numbers"),
])
def test_bad_storage_load_index_is_refused(tmp_path, loads, message):
    refused(derived(tmp_path, LOADS, loads, base=STORAGE), message)


@pytest.mark.parametrize("state", ["!WL&BL&BL_N&Q", "WL&!BL&!BL_N&!Q"])
def test_storage_leakage_with_equal_bit_lines_is_refused(tmp_path, state):
    path = derived(tmp_path, '"!WL&Q"', f'"{state}"', base=STORAGE)
    refused(path, f"leakage state {state} of storage_6t gives BL and BL_N one level, but they are a complement pair")


@pytest.mark.parametrize("pin, when", [("WL", "BL&BL_N&Q"), ("WL", "!BL&!BL_N&!Q")])
def test_storage_when_with_equal_bit_lines_is_refused(tmp_path, pin, when):
    old = 'pin = "WL"\nwhen = "BL&!BL_N&Q"'
    path = derived(tmp_path, old, f'pin = "{pin}"\nwhen = "{when}"', base=STORAGE)
    refused(path, f"input_power of {pin} when {when} of storage_6t gives BL and BL_N one level")


@pytest.mark.parametrize("when", ["!WL&BL_N&Q", "!WL&!BL_N&Q"])
def test_storage_when_that_holds_the_measured_pin_complement_is_refused(tmp_path, when):
    old = 'pin = "BL"\nwhen = "!WL&Q"'
    path = derived(tmp_path, old, f'pin = "BL"\nwhen = "{when}"', base=STORAGE)
    refused(path, f"input_power of BL when {when}: the condition must set every other input and not BL or its "
                  "complement BL_N")


def test_storage_leakage_without_a_rest_level_is_refused(tmp_path):
    path = derived(tmp_path, "rest = {BL = 1, BL_N = 1}", "rest = {BL = 1}", base=STORAGE)
    refused(path, "leakage state !WL&Q of storage_6t leaves an input open")


@pytest.mark.parametrize("old, new, message", [
    ('BL_N = {direction = "input", complement = "BL"}', 'BL_N = {direction = "input", complement = "BL_N"}',
     "pin BL_N has complement = 'BL_N', but a complement pairs two inputs"),
    ('BL_N = {direction = "input", complement = "BL"}', 'BL_N = {direction = "input", complement = "Q"}',
     "pin BL_N has complement = 'Q', but a complement pairs two inputs"),
    ('BL = {direction = "input"}', 'BL = {direction = "input", complement = "BL_N"}',
     "pin BL_N and BL pair more than once"),
    ('WL = {direction = "input"}', 'WL = {direction = "input", complement = "BL_N"}',
     "pin BL_N and BL pair more than once"),
    ('BL_N = {direction = "input", complement = "BL"}', 'BL_N = {direction = "input", complement = "WL"}',
     "the latch's WL has a complement pin"),
    ("rest = {BL = 1, BL_N = 1}", "rest = {BL = 1, BL_N = 2}", "rest gives BL_N = 2, which is not 0 or 1"),
    ("rest = {BL = 1, BL_N = 1}", "rest = {BL = 1, BL_N = 1, Q = 1}", "rest names Q, which is not an input"),
    ("rest = {BL = 1, BL_N = 1}", 'rest = "high"', "rest = 'high' is not a table of pin levels"),
    ("side = {WL = 1}", "side = {WL = 1, BL_N = 0}", "arc BL to Q holds BL_N in side"),
])
def test_storage_description_faults_are_refused(tmp_path, old, new, message):
    path = derived(tmp_path, old, new, base=STORAGE)
    with pytest.raises(cells.CellError, match=re.escape(message)):
        cells.load_cell(path)


def test_complement_on_a_cell_without_an_enable_is_refused(tmp_path):
    path = derived(tmp_path, 'R = {direction = "input"}', 'R = {direction = "input", complement = "S"}', base=KEEPER)
    with pytest.raises(cells.CellError, match="the latch's S has a complement pin"):
        cells.load_cell(path)


def test_implied_levels_give_the_complement_and_the_stored_value():
    cell = cells.load_cell(STORAGE.relative_to(ROOT))
    assert cells.implied(cell, {"BL_N": 1, "Q_N": 1}) == {"BL_N": 1, "BL": 0, "Q_N": 1, "Q": 0}
    assert cells.implied(cell, {"BL": 1, "Q": 1, "BL_N": 0}) == {"BL": 1, "Q": 1, "BL_N": 0}
    assert cells.other_output(cell, "Q") == "Q_N" and cells.other_output(cell, "Q_N") == "Q"
    assert cells.other_output(cells.load_cell(TG_LATCH.relative_to(ROOT)), "Q") is None


def test_arc_is_found_by_its_pins_and_a_missing_one_fails():
    cell = cells.load_cell(STORAGE)
    assert (cell.arc("BL", "Q").related, cell.arc("BL", "Q").output) == ("BL", "Q")
    assert (cell.arc("WL", "Q_N").related, cell.arc("WL", "Q_N").output) == ("WL", "Q_N")
    with pytest.raises(cells.CellError, match="storage_6t has no arc from Q to BL"):
        cell.arc("Q", "BL")
