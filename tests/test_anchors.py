import json
import shutil
import tomllib

import pytest

from piqrit import anchors, report
from piqrit.anchors import AnchorError
from conftest import CASES, ROOT

LATCH = "sky130_fd_sc_hd__dlxtp_1"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v28", "ff_n40C_1v95")


def pooled(csv):
    rows = report.rated_rows(report.read_reference(csv), csv)
    return report.median_abs_error_pct(report.relative_errors(rows))


def make_run(folder, csvs, figures=None, items=None, rebuilt="pass"):
    """A signoff reference run: report.json and one CSV a corner, with signoff's figure taken from the CSV."""
    (folder / "models").mkdir(parents=True)
    figures = dict(figures or {})
    for corner, name in csvs.items():
        shutil.copy(CASES / name, folder / "models" / f"reference.{corner}.csv")
        if report.FIGURE.format(corner=corner) not in figures and name != "anchors_garbled.csv":
            figures[report.FIGURE.format(corner=corner)] = pooled(CASES / name)
    listed = [{"name": f"{corner}/extracted", "status": "pass", "text": ""} for corner in csvs]
    checks = {"reference": {"status": "pass", "items": listed + (items or [])},
              "rebuilt": {"status": rebuilt, "items": [{"name": "older", "status": rebuilt, "text": "differs"}]}}
    (folder / "report.json").write_text(json.dumps({"verdict": "FAIL", "figures": figures, "checks": checks}))
    return folder


def project(tmp_path, cells=(LATCH, FLOP), kit=None, older=None, pending="", left_out=(), written=None,
            **options):
    tmp_path.mkdir(parents=True, exist_ok=True)
    configs = {}
    for model_set in anchors.SETS:
        path = tmp_path / f"{model_set}.toml"
        path.write_text(f"[library]\ncells = {json.dumps(list(cells))}\n")
        configs[model_set] = path
    kit = kit or {corner: "anchors_good.csv" for corner in CORNERS}
    older = older or {"ff_n40C_1v95": "anchors_good.csv"}
    folders = {"combined": make_run(tmp_path / "kit", kit, **options.get("kit_run", {})),
               "older": make_run(tmp_path / "older", older, **options.get("older_run", {}))}
    (tmp_path / "pending").write_text(pending)
    for corner, cell in left_out:
        (tmp_path / "left_out" / corner).mkdir(parents=True, exist_ok=True)
        (tmp_path / "left_out" / corner / f"{cell}.lib").write_text("")
    for corner in CORNERS:
        (tmp_path / "written" / corner).mkdir(parents=True)
        for cell in (written or {}).get(corner, ()):
            (tmp_path / "written" / corner / f"{cell}.lib").write_text("")
    return anchors.check_anchors(folders, configs, tmp_path / "pending", tmp_path / "written",
                                 tmp_path / "left_out")


def check_again(tmp_path):
    """The check once more on a project that a test has changed after it was made."""
    configs = {model_set: tmp_path / f"{model_set}.toml" for model_set in anchors.SETS}
    folders = {"combined": tmp_path / "kit", "older": tmp_path / "older"}
    return anchors.check_anchors(folders, configs, tmp_path / "pending", tmp_path / "written", tmp_path / "left_out")


def medians(lines):
    return {(line[0], line[1], line[2]): round(line[4], 4) for line in lines}


def test_good_runs_pass(tmp_path):
    lines, faults = project(tmp_path)
    assert faults == []
    # by hand: dlxtp_1 |4, -6, 5| gives 5 %, dfrtp_1 |1, 2, 3| gives 2 %
    assert medians(lines)[("combined", "tt_025C_1v80", LATCH)] == 5.0
    assert medians(lines)[("older", "ff_n40C_1v95", FLOP)] == 2.0
    assert len(lines) == 8


def test_anchor_just_past_hides_under_pooled_median(tmp_path):
    # pooled over both anchors the median is 2.75 %, yet dlxtp_1 alone lies 10.02 % from the kit
    assert pooled(CASES / "anchors_pooled.csv") == pytest.approx(2.75)
    lines, faults = project(tmp_path, kit={"tt_025C_1v80": "anchors_pooled.csv", "ss_n40C_1v28": "anchors_good.csv",
                                           "ff_n40C_1v95": "anchors_good.csv"})
    assert medians(lines)[("combined", "tt_025C_1v80", LATCH)] == 10.02
    assert len(faults) == 1 and LATCH in faults[0] and "10.02 %" in faults[0] and "tt_025C_1v80" in faults[0]


def test_anchor_miss_found_in_either_order(tmp_path):
    lines, faults = project(tmp_path, kit={"tt_025C_1v80": "anchors_pooled_swapped.csv",
                                           "ss_n40C_1v28": "anchors_good.csv", "ff_n40C_1v95": "anchors_good.csv"})
    assert medians(lines)[("combined", "tt_025C_1v80", FLOP)] == 10.02
    assert medians(lines)[("combined", "tt_025C_1v80", LATCH)] == 2.0
    assert len(faults) == 1 and FLOP in faults[0]


def test_widened_ff_bound_just_inside_and_just_past(tmp_path):
    good = {"tt_025C_1v80": "anchors_good.csv", "ss_n40C_1v28": "anchors_good.csv"}
    lines, faults = project(tmp_path / "inside", kit={**good, "ff_n40C_1v95": "anchors_ff_inside.csv"})
    assert faults == [] and medians(lines)[("combined", "ff_n40C_1v95", LATCH)] == 19.99
    lines, faults = project(tmp_path / "past", kit={**good, "ff_n40C_1v95": "anchors_ff_past.csv"})
    assert len(faults) == 1 and "20.01 %" in faults[0] and "past its 20 %" in faults[0]


def test_widened_figure_is_not_the_older_sets(tmp_path):
    _, faults = project(tmp_path, older={"ff_n40C_1v95": "anchors_ff_inside.csv"})
    assert len(faults) == 1 and faults[0].startswith("older ff_n40C_1v95") and "past its 10 %" in faults[0]


def test_widened_figure_is_only_at_ff(tmp_path):
    good = {"tt_025C_1v80": "anchors_good.csv", "ff_n40C_1v95": "anchors_good.csv"}
    _, faults = project(tmp_path, kit={**good, "ss_n40C_1v28": "anchors_ff_inside.csv"})
    assert len(faults) == 1 and "ss_n40C_1v28" in faults[0]


def test_missing_csv_fails(tmp_path):
    project_folder = tmp_path / "one"
    _, faults = project(project_folder)
    assert faults == []
    (project_folder / "kit" / "models" / "reference.ss_n40C_1v28.csv").unlink()
    _, faults = check_again(project_folder)
    assert len(faults) == 1 and "cannot read" in faults[0]


def test_garbled_csv_fails(tmp_path):
    _, faults = project(tmp_path, older={"ff_n40C_1v95": "anchors_garbled.csv"})
    assert len(faults) == 1 and "own_ps" in faults[0] and "not a finite number" in faults[0]


def test_missing_report_fails(tmp_path):
    project_folder = tmp_path / "one"
    project(project_folder)
    (project_folder / "older" / "report.json").unlink()
    _, faults = check_again(project_folder)
    assert len(faults) == 1 and "report.json" in faults[0]


def test_reference_error_item_fails(tmp_path):
    crash = [{"name": "run", "status": "error", "text": "lib of corner ss_n40C_1v28: there is no file"}]
    _, faults = project(tmp_path, kit_run={"items": crash})
    assert len(faults) == 1 and "'run'" in faults[0] and "no file" in faults[0]


def test_corner_without_reference_item_fails(tmp_path):
    _, faults = project(tmp_path, kit={"tt_025C_1v80": "anchors_good.csv", "ff_n40C_1v95": "anchors_good.csv"})
    assert len(faults) == 1 and "ss_n40C_1v28" in faults[0] and "no reference item" in faults[0]


def test_older_figure_missing_fails(tmp_path):
    # the older run must carry its figure at ff_n40C_1v95, which a declaration unlike the kit would drop
    _, faults = project(tmp_path, older_run={"figures": {"kit_median_error_ff_n40C_1v95_extracted_pct": None}})
    assert len(faults) == 1 and "kit_median_error_ff_n40C_1v95_extracted_pct" in faults[0]


def test_figure_unlike_csv_fails(tmp_path):
    figure = {report.FIGURE.format(corner="tt_025C_1v80"): 5.0 * 2}
    _, faults = project(tmp_path, kit_run={"figures": figure})
    assert len(faults) == 1 and "signoff's figure 10.0000 %" in faults[0]


def test_figure_within_slack_passes(tmp_path):
    figure = {report.FIGURE.format(corner="tt_025C_1v80"): 3.5 + 0.009}
    _, faults = project(tmp_path, kit_run={"figures": figure})
    assert faults == []


def test_failed_rebuilt_check_fails(tmp_path):
    _, faults = project(tmp_path, older_run={"rebuilt": "fail"})
    assert len(faults) == 1 and "rebuilt" in faults[0] and "differs" in faults[0]


def test_anchor_missing_from_csv_fails(tmp_path):
    _, faults = project(tmp_path, cells=(LATCH, FLOP, "sky130_fd_sc_hd__sdfxtp_1"))
    assert len(faults) == 4 and all("sdfxtp_1 has no delay or transition entry" in fault for fault in faults)


def test_cell_that_is_no_anchor_fails(tmp_path):
    _, faults = project(tmp_path, cells=(LATCH,))
    assert len(faults) == 4 and all("no anchor: " + FLOP in fault for fault in faults)


def test_left_out_anchor_listed_with_its_median_passes(tmp_path):
    row = f"piqrit_sky130:liberty:{LATCH}/ss_n40C_1v28/present  left out: 10.02 % from the kit\n"
    good = {"tt_025C_1v80": "anchors_good.csv", "ff_n40C_1v95": "anchors_good.csv"}
    lines, faults = project(tmp_path, kit={**good, "ss_n40C_1v28": "anchors_pooled.csv"}, pending=row,
                            left_out=[("ss_n40C_1v28", LATCH)])
    assert faults == []
    assert ("combined", "ss_n40C_1v28", LATCH, 3, pytest.approx(10.02), 10.0, "left out") in lines


def test_left_out_anchor_needs_its_row(tmp_path):
    good = {"tt_025C_1v80": "anchors_good.csv", "ff_n40C_1v95": "anchors_good.csv"}
    _, faults = project(tmp_path, kit={**good, "ss_n40C_1v28": "anchors_pooled.csv"},
                        left_out=[("ss_n40C_1v28", LATCH)])
    assert len(faults) == 1 and "no pending row" in faults[0]


def test_left_out_row_needs_the_measured_median(tmp_path):
    row = f"piqrit_sky130:liberty:{LATCH}/ss_n40C_1v28/present  left out: 10.90 % from the kit\n"
    good = {"tt_025C_1v80": "anchors_good.csv", "ff_n40C_1v95": "anchors_good.csv"}
    _, faults = project(tmp_path, kit={**good, "ss_n40C_1v28": "anchors_pooled.csv"}, pending=row,
                        left_out=[("ss_n40C_1v28", LATCH)])
    assert len(faults) == 1 and "10.02 %" in faults[0]


def test_left_out_anchor_that_meets_fails(tmp_path):
    row = f"piqrit_sky130:liberty:{LATCH}/ss_n40C_1v28/present  left out: 5.00 % from the kit\n"
    _, faults = project(tmp_path, pending=row, left_out=[("ss_n40C_1v28", LATCH)])
    assert len(faults) == 1 and "write it back" in faults[0]


def test_anchor_both_written_and_left_out_fails(tmp_path):
    row = f"piqrit_sky130:liberty:{LATCH}/ss_n40C_1v28/present  left out: 10.02 % from the kit\n"
    good = {"tt_025C_1v80": "anchors_good.csv", "ff_n40C_1v95": "anchors_good.csv"}
    _, faults = project(tmp_path, kit={**good, "ss_n40C_1v28": "anchors_pooled.csv"}, pending=row,
                        left_out=[("ss_n40C_1v28", LATCH)], written={"ss_n40C_1v28": [LATCH]})
    assert len(faults) == 1 and "both written and left out" in faults[0]


def test_configs_list_different_anchors_fails(tmp_path):
    configs = {"combined": tmp_path / "a.toml", "older": tmp_path / "b.toml"}
    configs["combined"].write_text(f'[library]\ncells = ["{LATCH}"]\n')
    configs["older"].write_text(f'[library]\ncells = ["{FLOP}"]\n')
    with pytest.raises(AnchorError, match="different anchors"):
        anchors.check_anchors({}, configs)


def test_garbled_config_fails(tmp_path):
    path = tmp_path / "kit.toml"
    path.write_text("[library\ncells = 3\n")
    with pytest.raises(AnchorError, match="not a TOML file"):
        anchors.config_anchors(path)


def test_own_kit_configurations_declare_the_locked_corners():
    locked = {entry["name"]: entry for entry in
              tomllib.loads((ROOT / "signoff/piqrit_sky130.limits.toml").read_text())["corner"]}
    keys = ("process", "vdd", "temp", "params")
    for model_set, path in anchors.CONFIGS.items():
        data = tomllib.loads((ROOT / path).read_text())
        assert "include" not in data
        own = {entry["name"]: entry for entry in data["corner"]}
        assert sorted(own) == sorted(CORNERS)
        for name, entry in own.items():
            assert {key: entry[key] for key in keys} == {key: locked[name][key] for key in keys}
            assert "unlike_kit" not in entry
        assert sorted(corner for corner in own if own[corner].get("lib")) == sorted(anchors.BOUNDS[model_set])


def test_bounds_name_the_shipped_corners():
    locked = {entry["name"] for entry in
              tomllib.loads((ROOT / "signoff/piqrit_sky130.limits.toml").read_text())["corner"]}
    assert set(anchors.BOUNDS["combined"]) <= locked
    assert max(anchors.BOUNDS["combined"].values()) <= 2 * anchors.KIT_LINE_PCT
