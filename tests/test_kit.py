import pytest

from piqrit import kit
from conftest import CASES


def test_every_shipped_header_reads(headers):
    assert len(headers) >= 6
    for header in headers:
        assert header.library == kit.LIBRARY_PREFIX + header.corner
        assert header.process == header.corner.split("_")[0]
        assert header.nom_process == 1.0


def test_ccsnoise_copies_are_skipped(headers):
    assert not any("ccsnoise" in header.path for header in headers)


def test_lowest_supply_is_least_voltage(headers):
    lowest = kit.lowest_shipped_supply(headers)
    assert all(lowest.voltage <= header.voltage for header in headers)
    assert lowest.process == "ss"


def test_lowest_supply_picks_least_in_either_order(headers):
    high = max(headers, key=lambda header: header.voltage)
    low = min(headers, key=lambda header: header.voltage)
    assert kit.lowest_shipped_supply([high, low]) is low
    assert kit.lowest_shipped_supply([low, high]) is low


def test_case_header_reads():
    header = kit.read_header(CASES / "header_good.lib")
    assert (header.corner, header.process, header.voltage, header.temperature) == ("tt_025C_1v80", "tt", 1.8, 25)
    assert header.attributes["slew_lower_threshold_pct_rise"] == 20
    assert header.capacitive_load_unit == (1.0, "pf")


@pytest.mark.parametrize("name, message", [
    ("header_garbled.lib", "does not parse"),
    ("header_nokit.lib", "no known process"),
    ("header_mismatch.lib", "does not match"),
    ("header_no_threshold.lib", "input_threshold_pct_rise"),
])
def test_bad_header_fails(name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.read_header(CASES / name)


def test_missing_header_file_fails():
    with pytest.raises(kit.KitError, match="no_such_header"):
        kit.read_header(CASES / "no_such_header.lib")


def test_model_sets_name_existing_libraries():
    assert kit.model_library().parts[-3:] == ("libs.tech", "combined", "sky130.lib.spice")
    assert kit.model_library("older").parts[-3:] == ("libs.tech", "ngspice", "sky130.lib.spice")


def test_unknown_model_set_fails():
    with pytest.raises(kit.KitError, match="unknown model set 'nokit'"):
        kit.model_library("nokit")


def test_ngspice_init_is_the_pdks_set_commands():
    lines = kit.ngspice_init()
    assert "set ngbehavior=hsa" in lines
    assert all(line.startswith("set ") for line in lines)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "not only set commands"),
    ("set ngbehavior=hsa\noption scale=1e-6\n", "not only set commands"),
])
def test_missing_or_garbled_ngspice_init_fails(tmp_path, monkeypatch, text, message):
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "spinit").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(kit.KitError, match=message):
        kit.ngspice_init()


def pfet_current(tmp_path, section):
    from piqrit import spice
    deck = (f'* pfet drive\n.lib "{kit.model_library()}" {section}\n.temp 25\nvs s 0 1.95\nvg g 0 0\nvd d 0 0\n'
            "xp d g s s sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.end\n")
    with spice.Session(deck, tmp_path / section, init=kit.ngspice_init()) as session:
        output = session.send(["op", "print i(vd)"])
    return float(next(line for line in output if line.startswith("i(vd) =")).split("=")[1])


def test_pfet_takes_the_ff_corner_under_the_pdks_settings(tmp_path):
    # without ngbehavior=hsa the combined set gives pfet_01v8 its tt drive at ff (221.0 uA against 233.0 uA)
    typical, fast = pfet_current(tmp_path, "tt"), pfet_current(tmp_path, "ff")
    assert typical == pytest.approx(221.0e-6, rel=2e-3)
    assert fast == pytest.approx(233.0e-6, rel=2e-3)
    assert (tmp_path / "ff" / ".spiceinit").read_text().splitlines() == list(kit.ngspice_init())
