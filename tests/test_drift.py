import shutil

import pytest

from piqrit import drift
from piqrit.drift import DriftError
from piqrit.report import ReportError
from conftest import CASES

COMBINED = CASES / "drift_report_combined.json"


def figures(name, corner="ss_n40C_1v28", signoff_report=COMBINED):
    return drift.corner_figures(CASES / name, signoff_report, corner)


def test_rise_transition_leads_by_hand():
    # errors: cell_rise +2 -4, cell_fall +1 +3, rise_transition -20 -30, fall_transition +5 -6 %, and a
    # setup entry that is left out; sorted absolute 1 2 3 4 5 6 20 30
    result = figures("drift_rise_leads.csv")
    assert result.entries == 8
    assert result.median == pytest.approx(4.5)
    assert result.kinds == pytest.approx({"cell_rise": 3, "cell_fall": 2, "rise_transition": 25,
                                          "fall_transition": 5.5})
    assert result.arcs == pytest.approx({"D-Q": 3.5, "GATE-Q": 5})
    assert result.signed == pytest.approx(-25)
    assert result.signoff == pytest.approx(11.1)
    assert drift.leading_kinds(result.kinds) == ["rise_transition"]


def test_cell_fall_leads_by_hand():
    # errors: cell_rise +1 -3, cell_fall +30 +12, rise_transition +9 +2, fall_transition -4 +16 %;
    # sorted absolute 1 2 3 4 9 12 16 30
    result = figures("drift_fall_leads.csv", "ss_n40C_1v44")
    assert result.median == pytest.approx(6.5)
    assert result.kinds == pytest.approx({"cell_rise": 2, "cell_fall": 21, "rise_transition": 5.5,
                                          "fall_transition": 10})
    assert result.arcs == pytest.approx({"D-Q": 6.5, "GATE-Q": 7.5})
    assert result.signed == pytest.approx(5.5)
    assert result.signoff == pytest.approx(6.6)
    assert drift.leading_kinds(result.kinds) == ["cell_fall"]


def test_leading_kinds_either_order_and_tie():
    assert drift.leading_kinds({"cell_rise": 3.0, "rise_transition": 7.0}) == ["rise_transition"]
    assert drift.leading_kinds({"cell_rise": 7.0, "rise_transition": 3.0}) == ["cell_rise"]
    assert drift.leading_kinds({"cell_rise": 7.0, "rise_transition": 7.0}) == ["cell_rise", "rise_transition"]


@pytest.mark.parametrize("name, error, match", [
    ("drift_missing.csv", ReportError, "cannot read"),
    ("drift_garbled.csv", ReportError, "not a finite number"),
    ("drift_empty.csv", ReportError, "no data rows"),
    ("drift_constraints_only.csv", ReportError, "no delay or transition entries"),
    ("drift_other_cell.csv", DriftError, "no rows of sky130_fd_sc_hd__dlxtp_1"),
    ("drift_no_rise_transition.csv", DriftError, "no tables rise_transition"),
])
def test_bad_reference_fails(name, error, match):
    with pytest.raises(error, match=match):
        figures(name)


def test_missing_figure_fails():
    with pytest.raises(DriftError, match="kit_median_error_ss_n40C_1v28_extracted_pct"):
        figures("drift_rise_leads.csv", signoff_report=CASES / "drift_report_no_figure.json")


def test_corners_by_supply(headers):
    corners = drift.study_corners(CASES / "drift_corners.toml", headers)
    assert [corner.name for corner in corners] == ["ss_n40C_1v76", "ss_n40C_1v44", "ss_n40C_1v28"]


@pytest.mark.parametrize("name, match", [("drift_corners_no_1v28.toml", "lacks ss_n40C_1v28"),
                                         ("drift_corners_unshipped.toml", "sensor_coldstart")])
def test_corner_file_fails(headers, name, match):
    with pytest.raises(DriftError, match=match):
        drift.study_corners(CASES / name, headers)


def study_tree(tmp_path):
    cases = {"combined": {"ss_n40C_1v76": "drift_rise_leads.csv", "ss_n40C_1v44": "drift_fall_leads.csv",
                          "ss_n40C_1v28": "drift_rise_leads.csv"},
             "older": {"ss_n40C_1v76": "drift_fall_leads.csv", "ss_n40C_1v44": "drift_fall_leads.csv",
                       "ss_n40C_1v28": "drift_rise_leads.csv"}}
    for model_set, corners in cases.items():
        folder = tmp_path / model_set
        folder.mkdir()
        shutil.copy(CASES / f"drift_report_{model_set}.json", folder / "report.json")
        for corner, name in corners.items():
            shutil.copy(CASES / name, folder / f"reference.{corner}.csv")
    return ["--spec", str(CASES / "drift_corners.toml"), "--reference", str(tmp_path / "{set}/reference.{corner}.csv"),
            "--signoff-report", str(tmp_path / "{set}/report.json"), "--out", str(tmp_path / "drift.md")]


def test_study_report(tmp_path):
    assert drift.drift_main(study_tree(tmp_path)) == 0
    text = (tmp_path / "drift.md").read_text()
    assert "not a gate" in text and "piqrit/drift.py (`piqrit drift`)" in text
    assert "\n# The kit's drift across its ss_n40C corners\n" in text

    # every table lists the corners from the highest supply down
    rows = [line for line in text.splitlines() if line.startswith("| ss_n40C_")]
    assert [row.split(" | ")[0][2:] for row in rows] == (["ss_n40C_1v76"] * 2 + ["ss_n40C_1v44"] * 2
                                                         + ["ss_n40C_1v28"] * 2) * 3
    assert ("| ss_n40C_1v76 | libs.tech/combined | 1.76 | 8 | 4.50 | 4.40 | -25.00 | rise_transition |"
            in text)
    assert "| ss_n40C_1v44 | libs.tech/ngspice | 1.44 | 8 | 6.50 | 7.70 | +5.50 | cell_fall |" in text
    assert "| ss_n40C_1v44 | libs.tech/combined | 2.00 | 21.00 | 5.50 | 10.00 |" in text
    assert "| ss_n40C_1v28 | libs.tech/ngspice | 3.50 | 5.00 |" in text
    assert "--corner ss_n40C_1v76 --corner ss_n40C_1v44 --corner ss_n40C_1v28 --models older" in text
    assert "is 11.10 % on libs.tech/combined and 22.20 % on libs.tech/ngspice" in text


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_study_fails_on_bad_csv(tmp_path, damage):
    argv = study_tree(tmp_path)
    target = tmp_path / "older" / "reference.ss_n40C_1v44.csv"
    if damage == "missing":
        target.unlink()
    else:
        shutil.copy(CASES / "drift_garbled.csv", target)
    assert drift.drift_main(argv) == 1
    assert not (tmp_path / "drift.md").exists()


def test_study_fails_without_report_json(tmp_path):
    argv = study_tree(tmp_path)
    (tmp_path / "combined" / "report.json").unlink()
    assert drift.drift_main(argv) == 1


def test_pattern_without_set_fails(tmp_path):
    argv = study_tree(tmp_path)
    argv[argv.index("--reference") + 1] = str(tmp_path / "combined/reference.{corner}.csv")
    assert drift.drift_main(argv) == 1
    assert not (tmp_path / "drift.md").exists()
