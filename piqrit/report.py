import argparse
import bisect
import csv
import json
import math
import shlex
import statistics
import subprocess
import sys
from pathlib import Path

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLE_ORDER = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# setup, hold and pulse width values are signed and cross zero, so they are compared in ps, not in percent
SIGNED_TABLES = ("rise_constraint", "fall_constraint")
EDGES_PCT = (-math.inf, -25, -10, -5, -2, 0, 2, 5, 10, 25, math.inf)
PERCENTILE = 90
LIMITS_PCT = (("extracted netlists (the gate)", 10), ("plain netlists (acceptance line)", 25))
REFERENCE = "build/signoff/piqrit_sky130_kit/models/reference.{corner}.csv"
OLDER = "build/signoff/piqrit_sky130_older/models/reference.{corner}.csv"
SIGNOFF_REPORT = "build/signoff/piqrit_sky130_kit/report.json"
FIGURE = "kit_median_error_{corner}_extracted_pct"
REPORT = "reports/kit_error_{corner}.md"
PLOTS = "build/report"
PLOT = "kit_error_{corner}_{table}.png"
GENERATOR = "piqrit/report.py (`piqrit report`)"


class ReportError(RuntimeError):
    pass


def read_reference(path):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None:
                raise ReportError(f"{path}: empty file, no header")
            missing = [name for name in COLUMNS if name not in reader.fieldnames]
            if missing:
                raise ReportError(f"{path}: missing columns {', '.join(missing)}")
            rows = [parse_row(row, f"{path}:{reader.line_num}") for row in reader]
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path}: not UTF-8 text") from None
    if not rows:
        raise ReportError(f"{path}: no data rows")
    return rows


def parse_row(row, where):
    if None in row or None in row.values():
        raise ReportError(f"{where}: the row and the header differ in length")
    parsed = dict(row)
    for name in ("own_ps", "kit_ps"):
        try:
            value = float(row[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{where}: {name} {row[name]!r} is not a finite number")
        parsed[name] = value
    if parsed["kit_ps"] <= 0 and row["table"] not in SIGNED_TABLES:
        raise ReportError(f"{where}: kit_ps {row['kit_ps']} in a {row['table']} table must be positive")
    return parsed


def relative_errors(rows):
    errors = []
    for row in rows:
        if row["kit_ps"] <= 0:
            raise ReportError(f"{row['cell']} {row['arc']} {row['table']} ({row['index']}): "
                              f"kit_ps {row['kit_ps']:g} gives no relative error")
        errors.append((row["own_ps"] - row["kit_ps"]) / row["kit_ps"])
    return errors


def histogram(errors, edges):
    if any(low >= high for low, high in zip(edges, edges[1:])):
        raise ReportError(f"bin edges must increase: {list(edges)}")
    counts = [0] * (len(edges) - 1)
    for error in errors:
        # round to 1e-9 % because binary rounding would put an error of exactly -2 % (0.98 against 1.00) below its edge
        percent = round(100 * error, 9)
        position = bisect.bisect_right(edges, percent) - 1
        if not 0 <= position < len(counts):
            raise ReportError(f"error {percent:g} % lies outside the bins {edges[0]:g} to {edges[-1]:g} %")
        counts[position] += 1
    return counts


def median_abs_error_pct(errors):
    if not errors:
        raise ReportError("no errors to take the median of")
    return 100 * statistics.median(abs(error) for error in errors)


def percentile(values, share):
    if not values:
        raise ReportError("no values to take a percentile of")
    if not 0 <= share <= 100:
        raise ReportError(f"percentile {share} lies outside 0 to 100")
    ordered = sorted(values)
    position = (len(ordered) - 1) * share / 100
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (position - low) * (ordered[high] - ordered[low])


def percentile_abs_error_pct(errors, share=PERCENTILE):
    return 100 * percentile([abs(error) for error in errors], share)


def bin_label(low, high):
    if low == -math.inf:
        return f"below {high:g}"
    if high == math.inf:
        return f"{low:g} and above"
    return f"{low:g} to {high:g}"


def error_table(rows, older=None, median=True):
    errors = relative_errors(rows)
    counts = histogram(errors, EDGES_PCT)
    if older is None:
        lines = ["| error (%) | entries |", "|---|--:|"]
        lines += [f"| {bin_label(low, high)} | {count} |" for low, high, count in zip(EDGES_PCT, EDGES_PCT[1:], counts)]
    else:
        older_counts = histogram(relative_errors(older), EDGES_PCT)
        lines = ["| error (%) | entries | older set entries |", "|---|--:|--:|"]
        lines += [f"| {bin_label(low, high)} | {count} | {older_count} |"
                  for low, high, count, older_count in zip(EDGES_PCT, EDGES_PCT[1:], counts, older_counts)]
    summary = f"{len(rows)} entries"
    if median:
        summary += f", median absolute error {median_abs_error_pct(errors):.2f} %"
    summary += "."
    if older is not None and median:
        summary += (f" Older set: {len(older)} entries, median absolute error "
                    f"{median_abs_error_pct(relative_errors(older)):.2f} %.")
    elif older is not None:
        summary += f" Older set: {len(older)} entries."
    return lines + ["", summary]


def group(rows, key):
    groups = {}
    for row in rows:
        groups.setdefault(key(row), []).append(row)
    return groups


def table_kinds(kinds):
    return [kind for kind in TABLE_ORDER if kind in kinds] + sorted(set(kinds) - set(TABLE_ORDER))


def rated_rows(rows, path):
    rated = [row for row in rows if row["table"] not in SIGNED_TABLES]
    if not rated:
        raise ReportError(f"{path}: no delay or transition entries to compare in percent")
    return rated


def signoff_figure(path, corner):
    key = FIGURE.format(corner=corner)
    if path is None:
        return None, f"{SIGNOFF_REPORT} does not exist, so signoff's figure {key} is not known to this report."
    try:
        data = json.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror or error}") from None
    except (UnicodeDecodeError, ValueError) as error:
        raise ReportError(f"{path}: not a JSON report ({error})") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise ReportError(f"{path}: no figures object")
    if key not in figures:
        return None, f"{path} holds no figure {key}, so signoff's median is not known to this report."
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: figure {key} is {value!r}, not a finite number")
    return float(value), None


def limit_lines(corner, figure, missing, signoff_path):
    """The specification's two lines against signoff's median, pooled over every anchor of the corner."""
    key = FIGURE.format(corner=corner)
    lines = ["## Median against the specification", "",
             "The specification sets two lines for the median absolute error of the delay and transition "
             f"entries against the kit's shipped tables. Signoff computes the median over every anchor of the "
             f"corner as its figure {key}, which this report reads and does not compute."]
    if figure is not None:
        lines[-1] += f" It was read from {signoff_path}."
    else:
        lines += ["", missing]
    lines += ["", "| line | limit (%) | pooled median (%) | meets |", "|---|--:|--:|---|"]
    for name, limit in LIMITS_PCT:
        if figure is None:
            lines.append(f"| {name} | {limit} | not known | not known |")
        else:
            lines.append(f"| {name} | {limit} | {figure:.2f} | {'yes' if figure <= limit else 'no'} |")
    return lines


def anchor_lines(corner, rated, older):
    """Each anchor's own median against its bound at this corner, the gate of piqrit anchors."""
    from piqrit.anchors import BOUNDS

    lines = ["## Each anchor against its bound", "",
             "A pooled median can hide one anchor's miss behind the others, so `piqrit anchors` holds each "
             "anchor to its own median, computed as here from the reference CSV."]
    bounds = {model_set: BOUNDS[model_set].get(corner) for model_set in BOUNDS}
    if bounds["combined"] is None:
        lines[-1] += f" It sets no bound at {corner}."

    def verdict(median, bound):
        return "no bound" if bound is None else ("yes" if median <= bound else "no")

    def bound_text(bound):
        return "none" if bound is None else f"{bound:g}"

    header = "| anchor | combined set's median (%) | bound (%) | meets |"
    rule = "|---|--:|--:|---|"
    if older is not None:
        header += " older set's median (%) | bound (%) | meets |"
        rule += "--:|--:|---|"
    lines += ["", header, rule]
    ours = group(rated, lambda row: row["cell"])
    theirs = group(older or [], lambda row: row["cell"])
    for cell, members in ours.items():
        median = median_abs_error_pct(relative_errors(members))
        line = f"| {cell} | {median:.2f} | {bound_text(bounds['combined'])} | {verdict(median, bounds['combined'])} |"
        if older is not None:
            older_median = median_abs_error_pct(relative_errors(theirs[cell]))
            line += (f" {older_median:.2f} | {bound_text(bounds['older'])} | "
                     f"{verdict(older_median, bounds['older'])} |")
        lines.append(line)
    return lines


def check_same_groups(rated, older, reference_path, older_path):
    ours = set(group(rated, lambda row: (row["cell"], row["table"])))
    theirs = set(group(older, lambda row: (row["cell"], row["table"])))
    if ours != theirs:
        only = [f"{cell} {table}" for cell, table in sorted(ours - theirs)]
        extra = [f"{cell} {table}" for cell, table in sorted(theirs - ours)]
        raise ReportError(f"{older_path} and {reference_path} hold different cell and table groups "
                          f"(only in the combined set: {', '.join(only) or 'none'}; "
                          f"only in the older set: {', '.join(extra) or 'none'})")


def summary_lines(rated, older):
    header = "| cell | table | entries | median (%) |"
    rule = "|---|---|--:|--:|"
    if older is not None:
        header = "| cell | table | entries | combined set median (%) | older set median (%) |"
        rule += "--:|"
    header += f" {PERCENTILE}th percentile (%) |"
    rule += "--:|"
    if older is not None:
        header += " older set entries |"
        rule += "--:|"
    lines = [header, rule]
    ours = group(rated, lambda row: (row["cell"], row["table"]))
    theirs = group(older or [], lambda row: (row["cell"], row["table"]))
    cells = list(dict.fromkeys(row["cell"] for row in rated))
    keys = [(cell, kind) for cell in cells for kind in table_kinds({table for name, table in ours if name == cell})]
    keys.append(("all cells", "all delay and transition"))
    ours[keys[-1]] = rated
    theirs[keys[-1]] = older or []
    for key in keys:
        errors = relative_errors(ours[key])
        line = f"| {key[0]} | {key[1]} | {len(errors)} | {median_abs_error_pct(errors):.2f} |"
        if older is not None:
            line += f" {median_abs_error_pct(relative_errors(theirs[key])):.2f} |"
        line += f" {percentile_abs_error_pct(errors):.2f} |"
        if older is not None:
            line += f" {len(theirs[key])} |"
        lines.append(line)
    return lines


def draw_histograms(kinds, older_kinds, corner, folder):
    # Agg draws straight to the file, so no display or pyplot state is needed
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise ReportError(f"cannot make {folder}: {error}") from None
    drawn = {}
    for kind in table_kinds(kinds):
        errors = [100 * error for error in relative_errors(kinds[kind])]
        older = [100 * error for error in relative_errors(older_kinds.get(kind, []))]
        low = math.floor(min(errors + older))
        high = max(math.ceil(max(errors + older)), low + 1)
        width = max(1, math.ceil((high - low) / 100))
        bins = list(range(low, high + width, width))

        figure = Figure(figsize=(6.4, 4.0))
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()
        axes.hist(errors, bins=bins, color="tab:blue", label=f"libs.tech/combined, {len(errors)} entries")
        if older:
            axes.hist(older, bins=bins, histtype="step", linewidth=1.5, color="tab:orange",
                      label=f"libs.tech/ngspice, {len(older)} entries")
        axes.axvline(0, color="grey", linewidth=0.8)
        axes.set_xlabel("(own - kit) / kit (%)")
        axes.set_ylabel("entries")
        axes.set_title(f"{kind} against the kit at {corner}")
        axes.legend()
        figure.tight_layout()

        path = folder / PLOT.format(corner=corner, table=kind)
        try:
            figure.savefig(path, dpi=100)
        except OSError as error:
            raise ReportError(f"cannot write {path}: {error}") from None
        drawn[kind] = path

    # a group that is gone must not leave an old picture under its name
    for kind in TABLE_ORDER:
        stale = folder / PLOT.format(corner=corner, table=kind)
        if kind not in drawn and stale.exists():
            stale.unlink()
    return drawn


def write_report(csv_path, corner, out_path, command, plots, older_path=None, signoff_path=None):
    rows = read_reference(csv_path)
    rated = rated_rows(rows, csv_path)
    signed = [row for row in rows if row["table"] in SIGNED_TABLES]
    older = None
    if older_path is not None:
        older = rated_rows(read_reference(older_path), older_path)
        check_same_groups(rated, older, csv_path, older_path)
    figure, missing = signoff_figure(signoff_path, corner)
    kinds = group(rated, lambda row: row["table"])
    older_kinds = group(older or [], lambda row: row["table"])
    drawn = draw_histograms(kinds, older_kinds, corner, plots)

    # header and sources
    lines = [f"Generated by {GENERATOR} from {csv_path} with `{command}`.", "",
             f"# Error against the shipped kit at {corner}", "",
             "Every delay and transition entry of the anchor cells is compared with the same entry of the "
             "kit's shipped table. The error of an entry is (own - kit) / kit, and the figures below are taken "
             f"over its absolute value. The {PERCENTILE}th percentile is interpolated linearly between order "
             f"statistics, so for n sorted values x(0) to x(n - 1) it lies at position {PERCENTILE / 100:g} (n - 1). "
             "Bins are half-open, so an error that falls on an edge is counted in the bin above it.", "",
             "| model set | reference CSV |", "|---|---|",
             f"| libs.tech/combined, re-simulated by signoff | {csv_path} |"]
    if older is not None:
        lines.append(f"| libs.tech/ngspice, the older set | {older_path} |")
    else:
        lines += ["", f"The older model set (libs.tech/ngspice) was not run at {corner}, because "
                      f"{OLDER.format(corner=corner)} does not exist."]

    # per cell and table
    lines += ["", "## Cells and tables", ""]
    if older is not None:
        lines += ["The median of the combined set and that of the older set stand side by side.", ""]
    lines += summary_lines(rated, older)
    lines += ["", "These figures are computed here from the CSV, whose values are rounded, so the median over "
                  "all entries can differ from signoff's figure in the last digits."]
    lines += [""] + anchor_lines(corner, rated, older)
    lines += [""] + limit_lines(corner, figure, missing, signoff_path)

    # arcs covered
    lines += ["", "## Cells and arcs", "",
              "| cell | arc | timing type | tables | entries |", "|---|---|---|---|--:|"]
    arcs = group(rows, lambda row: (row["cell"], row["arc"], row["timing_type"]))
    for (cell, arc, timing_type), members in arcs.items():
        tables = ", ".join(dict.fromkeys(row["table"] for row in members))
        lines.append(f"| {cell} | {arc} | {timing_type} | {tables} | {len(members)} |")

    # one histogram per table kind
    for kind in [*TABLE_ORDER, *sorted(set(kinds) - set(TABLE_ORDER))]:
        lines += ["", f"## {kind}", ""]
        if kind in kinds:
            lines += error_table(kinds[kind], None if older is None else older_kinds[kind])
            lines += ["", f"The histogram is drawn in {drawn[kind]}."]
        else:
            lines.append(f"The CSV contains no {kind} entries, so no histogram is drawn.")
    lines += ["", "## All delay and transition entries", "",
              f"The median over these entries of the combined set is signoff's figure "
              f"kit_median_error_{corner}_extracted_pct.", ""] + error_table(rated, older, median=False)

    # constraints in ps
    if signed:
        lines += ["", "## Constraint tables", "",
                  "Setup, hold and pulse width values are signed and can pass through zero, where a relative "
                  "error has no meaning. These entries are compared in ps and are not counted above.", "",
                  "| cell | arc | timing type | table | entries | median absolute difference (ps) |",
                  "|---|---|---|---|--:|--:|"]
        tables = group(signed, lambda row: (row["cell"], row["arc"], row["timing_type"], row["table"]))
        for (cell, arc, timing_type, table), members in tables.items():
            difference = statistics.median(abs(row["own_ps"] - row["kit_ps"]) for row in members)
            lines.append(f"| {cell} | {arc} | {timing_type} | {table} | {len(members)} | {difference:.1f} |")

    text = "\n".join(lines) + "\n"
    try:
        Path(out_path).parent.mkdir(parents=True, exist_ok=True)
        Path(out_path).write_text(text)
    except OSError as error:
        raise ReportError(f"cannot write {out_path}: {error}") from None
    return text


def source_commit():
    """The commit of this checkout, marked -dirty when a tracked file outside reports/ differs from it."""
    # a report written earlier in the same make run changes reports/, which must not mark the next one dirty
    try:
        commit = subprocess.run(["git", "describe", "--always"], capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "diff", "HEAD", "--quiet", "--", ".", ":(exclude)reports"],
                                 capture_output=True, text=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot name the commit of this checkout: {error}") from None
    if changed.returncode not in (0, 1):
        raise ReportError(f"cannot compare this checkout with its commit: {changed.stderr.strip()}")
    return commit.stdout.strip() + ("-dirty" if changed.returncode == 1 else "")


def existing_or_none(given, default):
    # a path given on the command line must be there, the default one may be absent
    if given is not None:
        return given
    return default if Path(default).exists() else None


def report_main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="piqrit report")
    parser.add_argument("--corner", required=True, help="corner name, for example tt_025C_1v80")
    parser.add_argument("--reference", help=f"signoff's reference CSV (default: {REFERENCE.format(corner='CORNER')})")
    parser.add_argument("--older", help="signoff's reference CSV of the older model set "
                                        f"(default: {OLDER.format(corner='CORNER')}, not run where it is absent)")
    parser.add_argument("--signoff-report", help=f"signoff's report.json (default: {SIGNOFF_REPORT})")
    parser.add_argument("--plots", default=PLOTS, help=f"folder of the drawn histograms (default: {PLOTS})")
    parser.add_argument("--out", help=f"written report (default: {REPORT.format(corner='CORNER')})")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    reference = arguments.reference or REFERENCE.format(corner=corner)
    older = existing_or_none(arguments.older, OLDER.format(corner=corner))
    signoff_report = existing_or_none(arguments.signoff_report, SIGNOFF_REPORT)
    out = arguments.out or REPORT.format(corner=corner)
    try:
        command = f"{shlex.join(['piqrit', 'report', *argv])}` at commit `{source_commit()}"
        write_report(reference, corner, out, command, arguments.plots, older, signoff_report)
    except ReportError as error:
        print(f"piqrit report: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0
