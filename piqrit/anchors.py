import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from piqrit.pending import PENDING, PendingError, read_pending
from piqrit.report import (FIGURE, ReportError, median_abs_error_pct, rated_rows, read_reference,
                           relative_errors)

# the specification's median line for extracted netlists
KIT_LINE_PCT = 10.0
# one widened figure for the anchors' delay and transition tables at ff_n40C_1v95, whose shipped tables follow
# the older model set; the measured reason is the older set's median there, held to KIT_LINE_PCT below
FF_WIDENED_PCT = 20.0
BOUNDS = {
    "combined": {"tt_025C_1v80": KIT_LINE_PCT, "ff_n40C_1v95": FF_WIDENED_PCT, "ss_n40C_1v28": KIT_LINE_PCT},
    "older": {"ff_n40C_1v95": KIT_LINE_PCT},
}
# the CSV holds rounded values, so its pooled median can differ from signoff's figure in the last digits
FIGURE_SLACK_PCT = 0.01
SETS = ("combined", "older")
CONFIGS = {"combined": Path("signoff/piqrit_sky130_kit.toml"), "older": Path("signoff/piqrit_sky130_older.toml")}
# checks that a run must have made besides reference, and the ones that must pass outright
REQUIRED = {"combined": (), "older": ("rebuilt",)}
WRITTEN = Path("liberty/sky130")
LEFT_OUT = Path("liberty/left_out/sky130")
PENDING_KEY = "piqrit_sky130:liberty:{cell}/{corner}/present"


class AnchorError(RuntimeError):
    pass


def run_folder(config):
    """signoff's output folder of a configuration: build/signoff/NAME, NAME defaulting to the file's stem."""
    data = read_config(config)
    return Path("build/signoff") / data.get("name", Path(config).stem)


def read_config(path):
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise AnchorError(f"cannot read {path}: {error.strerror or error}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AnchorError(f"{path}: not a TOML file ({error})") from None


def config_anchors(path):
    cells = read_config(path).get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise AnchorError(f"{path}: [library] cells must list the anchors")
    return cells


def read_run(folder, required):
    """report.json of a reference run; anything but a measured pass or fail of a corner's median stops."""
    path = Path(folder) / "report.json"
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise AnchorError(f"cannot read {path}: {error.strerror or error}") from None
    except (UnicodeDecodeError, ValueError) as error:
        raise AnchorError(f"{path}: not a JSON report ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict):
        raise AnchorError(f"{path}: no checks object")
    if not isinstance(data.get("figures"), dict):
        raise AnchorError(f"{path}: no figures object")
    checks = data["checks"]

    # reference items: one measured median a corner
    reference = checks.get("reference")
    if not isinstance(reference, dict) or not isinstance(reference.get("items"), list):
        raise AnchorError(f"{path}: the reference check was not run")
    judged = []
    for item in reference["items"]:
        name, status = item.get("name"), item.get("status")
        if not isinstance(name, str) or not name.endswith("/extracted") or status not in ("pass", "fail"):
            raise AnchorError(f"{path}: reference item {name!r} is {status!r}: {item.get('text', '')}")
        judged.append(name.removesuffix("/extracted"))
    if not judged:
        raise AnchorError(f"{path}: the reference check judged no corner")

    for name in required:
        check = checks.get(name)
        if not isinstance(check, dict):
            raise AnchorError(f"{path}: the {name} check was not run")
        if check.get("status") != "pass":
            texts = "; ".join(f"{item.get('name')}: {item.get('text', '')}" for item in check.get("items", [])
                              if item.get("status") != "pass")
            raise AnchorError(f"{path}: the {name} check is {check.get('status')!r}: {texts}")
    return data["figures"], judged


def anchor_medians(rows):
    cells = {}
    for row in rows:
        cells.setdefault(row["cell"], []).append(row)
    return {cell: (len(members), median_abs_error_pct(relative_errors(members))) for cell, members in cells.items()}


def signoff_median(figures, corner, where):
    key = FIGURE.format(corner=corner)
    value = figures.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AnchorError(f"{where}: figure {key} is {value!r}, not a finite number")
    return float(value)


def left_out(root, corner):
    folder = Path(root) / corner
    return {path.stem for path in folder.glob("*.lib")} if folder.is_dir() else set()


def judge_set(model_set, folder, anchors, bounds, left, written):
    """Lines of the verdict table and the faults found, for one model set."""
    figures, judged = read_run(folder, REQUIRED[model_set])
    lines, faults = [], []
    for corner, bound in bounds.items():
        if corner not in judged:
            faults.append(f"{model_set} {corner}: {folder}/report.json holds no reference item for this corner")
            continue
        csv_path = Path(folder) / "models" / f"reference.{corner}.csv"
        rows = rated_rows(read_reference(csv_path), csv_path)

        # the pooled median against signoff's own figure
        pooled = median_abs_error_pct(relative_errors(rows))
        figure = signoff_median(figures, corner, f"{folder}/report.json")
        if abs(pooled - figure) > FIGURE_SLACK_PCT:
            faults.append(f"{model_set} {corner}: the pooled median of {csv_path} is {pooled:.4f} %, signoff's "
                          f"figure {figure:.4f} %")

        medians = anchor_medians(rows)
        for cell in anchors:
            if cell not in medians:
                faults.append(f"{model_set} {corner}: {cell} has no delay or transition entry in {csv_path}")
                continue
            count, median = medians[cell]
            out = cell in left[corner]
            meets = median <= bound
            if not out:
                verdict = "meets" if meets else "misses"
                if not meets:
                    faults.append(f"{model_set} {corner}: {cell} lies {median:.2f} % from the kit at the median, "
                                  f"past its {bound:g} %; leave it out at {corner} and list it")
            else:
                verdict = "left out"
                if cell in written[corner]:
                    faults.append(f"{corner}: {cell} is both written and left out")
            lines.append((model_set, corner, cell, count, median, bound, verdict))
        extra = sorted(set(medians) - set(anchors))
        if extra:
            faults.append(f"{model_set} {corner}: {csv_path} holds cells that are no anchor: {', '.join(extra)}")
    return lines, faults


def check_left_out(lines, left, pending):
    """Each anchor left out must miss a bound there and stand on the pending list with its median."""
    faults = []
    for corner, cells in left.items():
        for cell in sorted(cells):
            mine = [line for line in lines if line[1] == corner and line[2] == cell]
            if not mine:
                faults.append(f"{corner}: {cell} is left out but none of its medians was measured")
                continue
            if all(line[4] <= line[5] for line in mine):
                faults.append(f"{corner}: {cell} is left out but meets every bound there; write it back")
            key = PENDING_KEY.format(cell=cell, corner=corner)
            reason = pending.get(key)
            if reason is None:
                faults.append(f"{corner}: {cell} is left out and has no pending row {key}")
                continue
            combined = [line for line in mine if line[0] == "combined"]
            for line in combined:
                if f"{line[4]:.2f} %" not in reason:
                    faults.append(f"{corner}: the pending row {key} does not give the measured median "
                                  f"{line[4]:.2f} %")
    return faults


def check_anchors(folders, configs=CONFIGS, pending_path=PENDING, written_root=WRITTEN, left_out_root=LEFT_OUT,
                  bounds=BOUNDS):
    anchors = config_anchors(configs["combined"])
    if config_anchors(configs["older"]) != anchors:
        raise AnchorError(f"{configs['older']} and {configs['combined']} list different anchors")
    try:
        pending = dict(read_pending(pending_path))
    except PendingError as error:
        raise AnchorError(str(error)) from None
    corners = sorted({corner for model_set in SETS for corner in bounds[model_set]})
    left = {corner: left_out(left_out_root, corner) & set(anchors) for corner in corners}
    written = {corner: {path.stem for path in (Path(written_root) / corner).glob("*.lib")} for corner in corners}

    lines, faults = [], []
    for model_set in SETS:
        try:
            set_lines, set_faults = judge_set(model_set, folders[model_set], anchors, bounds[model_set], left,
                                              written)
        except (AnchorError, ReportError) as error:
            set_lines, set_faults = [], [f"{model_set}: {error}"]
        lines += set_lines
        faults += set_faults
    faults += check_left_out(lines, left, pending)
    return lines, faults


def table(lines):
    text = ["| model set | corner | anchor | entries | median (%) | bound (%) | verdict |",
            "|---|---|---|--:|--:|--:|---|"]
    text += [f"| {model_set} | {corner} | {cell} | {count} | {median:.2f} | {bound:g} | {verdict} |"
             for model_set, corner, cell, count, median, bound, verdict in lines]
    return text


def anchors_main(argv=None):
    parser = argparse.ArgumentParser(prog="piqrit anchors",
                                     description="each anchor's median error against the kit at every shipped "
                                                 "corner, from the reference runs of the project's kit "
                                                 "configurations, held to its bound")
    parser.add_argument("--kit-run", help="signoff's folder of the combined set's run "
                                          f"(default: from {CONFIGS['combined']})")
    parser.add_argument("--older-run", help=f"signoff's folder of the older set's run (default: from {CONFIGS['older']})")
    parser.add_argument("--pending", default=str(PENDING), help=f"pending list (default: {PENDING})")
    parser.add_argument("--written", default=str(WRITTEN), help=f"written Liberty tree (default: {WRITTEN})")
    parser.add_argument("--left-out", default=str(LEFT_OUT), help=f"tree of left-out anchors (default: {LEFT_OUT})")
    arguments = parser.parse_args(argv)
    try:
        folders = {"combined": Path(arguments.kit_run or run_folder(CONFIGS["combined"])),
                   "older": Path(arguments.older_run or run_folder(CONFIGS["older"]))}
        lines, faults = check_anchors(folders, CONFIGS, arguments.pending, arguments.written, arguments.left_out)
    except (AnchorError, ReportError) as error:
        print(f"piqrit anchors: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(lines)))
    for fault in faults:
        print(f"piqrit anchors: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"{len(lines)} anchor medians, each within its bound or left out and listed")
    return 0
