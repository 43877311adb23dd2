import re
from pathlib import Path

import pytest

from piqrit.accuracy import TOLERANCE_FLOOR, TOLERANCE_SHARE, agrees
from piqrit.replay import replay_main
from conftest import CASES, CORNER_SLEEP

OLDER_LIBRARY = Path("liberty/older/sky130/ff_n40C_1v95/sky130_fd_sc_hd__dlxtp_1.lib")
NUMBER = re.compile(r"-?\d+(\.\d*)?([eE][-+]?\d+)?")


def test_share_of_five_percent_on_both_sides():
    ngspice = 1e-9
    for sign in (1, -1):
        assert agrees(ngspice * (1 + sign * TOLERANCE_SHARE * (1 - 1e-6)), ngspice)
        assert not agrees(ngspice * (1 + sign * TOLERANCE_SHARE * (1 + 1e-6)), ngspice)


def test_floor_of_two_picoseconds_on_both_sides():
    ngspice = 10e-12
    assert TOLERANCE_SHARE * ngspice < TOLERANCE_FLOOR
    for sign in (1, -1):
        assert agrees(ngspice + sign * TOLERANCE_FLOOR * (1 - 1e-6), ngspice)
        assert not agrees(ngspice + sign * TOLERANCE_FLOOR * (1 + 1e-6), ngspice)


def test_value_that_is_not_finite_never_agrees():
    assert not agrees(float("nan"), 1e-9)
    assert not agrees(1e-9, float("inf"))


def scaled(text, related, table, factor):
    """The library text with the values of one table in the timing group from related multiplied by factor."""
    timing = re.search(rf'timing \(\) \{{\s*related_pin : "{related}";', text)
    assert timing, f"no timing group from {related}"
    start = text.index(f"{table} (", timing.end())
    values = text.index("values (", start)
    stop = text.index(");", values)
    block = NUMBER.sub(lambda match: f"{float(match.group()) * factor:.7g}", text[values:stop])
    return text[:values] + block + text[stop:]


def replay(capsys, *arguments):
    code = replay_main(["--jobs", "3", *map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def test_fresh_library_replays(energy_library, tmp_path, capsys):
    code, lines, _ = replay(capsys, "--spec", CORNER_SLEEP, "--cells", CASES, "--runs", tmp_path, energy_library)
    assert code == 0
    assert [line.split()[0] for line in lines[:-1]] == ["pass"] * 4
    assert lines[-1] == "replay: pass, 4 table points of 1 library agree"


def test_scaled_delay_table_fails_and_is_named(energy_library, tmp_path, capsys):
    copy = tmp_path / "energy_cell.lib"
    copy.write_text(scaled(energy_library.read_text(), "A", "cell_rise", 1.1))
    code, lines, _ = replay(capsys, "--spec", CORNER_SLEEP, "--cells", CASES, "--runs", tmp_path, copy)
    assert code == 1
    failed = [line for line in lines if line.startswith("FAIL")]
    assert len(failed) == 1 and " A to X cell_rise " in failed[0]
    assert lines[-1] == "replay: FAIL, 3 of 4 table points agree, 1 miss"


def test_older_set_library_and_a_scaled_copy(tmp_path, capsys):
    assert OLDER_LIBRARY.is_file(), f"the committed older-set library {OLDER_LIBRARY} is missing"
    text = OLDER_LIBRARY.read_text()
    kept, changed = tmp_path / "kept.lib", tmp_path / "changed.lib"
    kept.write_text(text)
    changed.write_text(scaled(text, "D", "cell_rise", 1.1))
    code, lines, _ = replay(capsys, "--models", "older", "--runs", tmp_path, kept, changed)
    assert code == 1
    verdicts = {path: [line.split()[0] for line in lines[:-1] if line.split()[1] == str(path)]
                for path in (kept, changed)}
    assert verdicts[kept] == ["pass"] * 8 and sorted(verdicts[changed]) == ["FAIL"] + ["pass"] * 7
    failed = [line for line in lines if line.startswith("FAIL")]
    assert failed[0].startswith(f"FAIL {changed} sky130_fd_sc_hd__dlxtp_1 D to Q cell_rise ")
    assert lines[-1] == "replay: FAIL, 15 of 16 table points agree, 1 miss"


@pytest.mark.parametrize("options, library, message", [
    ((), CASES / "replay_absent.lib", "cannot read it: [Errno 2] No such file or directory"),
    ((), CASES / "replay_garbled.lib", "does not parse"),
    ((), CASES / "replay_no_delay.lib", "cell energy_cell has no delay or transition table"),
    (("--spec", CASES / "corner_hot.toml"), CASES / "replay_stuck_cell.lib",
     "its corner sensor_sleep is not in the corner file"),
    ((), CASES / "replay_stuck_cell.lib", "no cell description cells/sky130/stuck_cell.toml"),
])
def test_library_that_cannot_be_replayed_fails(options, library, message, tmp_path, capsys):
    code, lines, _ = replay(capsys, *options, "--runs", tmp_path, library)
    assert code == 1
    assert lines[0].startswith(f"FAIL {library}: ") and message in lines[0]
    assert lines[-1] == "replay: FAIL, 0 of 0 table points agree, 1 of 1 library could not be replayed"
    assert not any(tmp_path.iterdir())


def test_unknown_model_set_fails(tmp_path, capsys):
    code, lines, error = replay(capsys, "--models", "nokit", "--runs", tmp_path, CASES / "replay_stuck_cell.lib")
    assert code == 1 and lines == []
    assert "unknown model set 'nokit'" in error


def test_bench_failure_passes_on_its_run_folder_and_probe(tmp_path, capsys):
    code, lines, _ = replay(capsys, "--spec", CORNER_SLEEP, "--cells", CASES, "--runs", tmp_path,
                            CASES / "replay_stuck_cell.lib")
    assert code == 1
    assert lines[0].startswith(f"FAIL {CASES / 'replay_stuck_cell.lib'} stuck_cell A to X at slew 0.5956 ns ")
    folder = re.search(r"run folder (\S+),", lines[0]).group(1)
    assert lines[0].endswith("replay the failing probe there with ngspice probe.sp")
    assert (Path(folder) / "probe.sp").is_file()
    assert lines[-1] == "replay: FAIL, 0 of 4 table points agree, 4 were not replayed"
