"""Cost and largest change of one cell-corner under the corner step and the edge step, run one after the other."""
import argparse
import json
import math
import sys
import time
from pathlib import Path

from piqrit import kit
from piqrit.characterize.cells import find_cell
from piqrit.characterize.run import characterize
from piqrit.compare import compare_main
from piqrit.corners import CORNER_FILE, load_corners
from piqrit.liberty import library_path
from piqrit.pool import worker_count

KINDS = (("setup", "constraints"), ("hold", "constraints"), ("pulse", "constraints"), ("power", "input power"),
         ("leakage", "leakage"))


class BenchmarkError(RuntimeError):
    pass


def table_kind(cell, table):
    """The row of the benchmark that a job's table belongs to: an arc by its pins, or a kind of bench."""
    kind, *rest = table.split(":")
    if kind == "arc":
        related, output = rest
        return f"{related} to {output}"
    for prefix, name in KINDS:
        if kind == prefix:
            return name
    raise BenchmarkError(f"{cell}: unknown table {table}")


def job_costs(run_folder, cell, corner):
    """Transients, ngspice steps (stop over largest step), time points that ngspice computed and core-seconds
    of each table kind, from the result.json of every job."""
    folder = Path(run_folder) / cell / corner
    results = sorted(folder.glob("*/result.json"))
    if not results:
        raise BenchmarkError(f"no job results in {folder}")
    costs = {}
    for path in results:
        try:
            result = json.loads(path.read_text())
            table = result["table"]
            figures = [result[key] for key in ("transients", "steps", "time_points", "seconds")]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise BenchmarkError(f"{path}: unreadable job result ({error})") from None
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value >= 0 for value in figures):
            raise BenchmarkError(f"{path}: transients, steps, time points and seconds must be finite and not "
                                 "negative")
        if not isinstance(table, str):
            raise BenchmarkError(f"{path}: the table {table!r} is not a name")
        row = costs.setdefault(table_kind(cell, table), [0, 0, 0, 0.0])
        for index, value in enumerate(figures):
            row[index] += value
    return costs


def print_costs(by_rule, stream):
    kinds = sorted(set().union(*(costs.keys() for costs in by_rule.values())))
    print(f"{'table kind':<16} {'transients':>21} {'steps (M)':>21} {'time points (M)':>21} {'core-seconds':>21}",
          file=stream)
    print(f"{'':<16}" + f" {'corner':>10} {'edge':>10}" * 4, file=stream)

    def print_row(name, rows):
        print(f"{name:<16} {rows['corner'][0]:>10} {rows['edge'][0]:>10} {rows['corner'][1] / 1e6:>10.2f} "
              f"{rows['edge'][1] / 1e6:>10.2f} {rows['corner'][2] / 1e6:>10.2f} {rows['edge'][2] / 1e6:>10.2f} "
              f"{rows['corner'][3]:>10.0f} {rows['edge'][3]:>10.0f}", file=stream)

    totals = {rule: [0, 0, 0, 0.0] for rule in by_rule}
    for kind in kinds:
        rows = {rule: costs.get(kind, [0, 0, 0, 0.0]) for rule, costs in by_rule.items()}
        for rule, row in rows.items():
            totals[rule] = [total + value for total, value in zip(totals[rule], row)]
        print_row(kind, rows)
    print_row("total", totals)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dlxtp_1")
    parser.add_argument("--corner", default="sensor_sleep")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--out", default="build/bench")
    arguments = parser.parse_args(argv)

    headers = kit.shipped_headers()
    corner = next((item for item in load_corners(CORNER_FILE, headers) if item.name == arguments.corner), None)
    if corner is None:
        raise BenchmarkError(f"{CORNER_FILE} has no corner {arguments.corner}")
    cell = find_cell(arguments.cell)
    workers = worker_count(arguments.jobs)

    # both rules run one after the other on the same machine, so their core-seconds compare
    by_rule, libraries, walls = {}, {}, {}
    for rule in ("corner", "edge"):
        root = Path(arguments.out) / rule
        started = time.monotonic()
        outcome = characterize([cell], [corner], workers, root / "liberty", str(CORNER_FILE), root / "runs",
                               step_rule=rule)
        walls[rule] = time.monotonic() - started
        if outcome.stopped:
            raise BenchmarkError(f"the {rule} rule run stopped: {outcome.stopped}")
        by_rule[rule] = job_costs(outcome.run_folder, cell.name, corner.name)
        libraries[rule] = library_path(cell.name, corner.name, root / "liberty")

    print(f"{cell.name} at {corner.name}, {workers} jobs")
    totals = print_costs(by_rule, sys.stdout)
    ratio = totals["corner"][3] / totals["edge"][3]
    print(f"core-seconds ratio, corner over edge: {ratio:.2f}; steps ratio: "
          f"{totals['corner'][1] / totals['edge'][1]:.2f}; time points ratio: "
          f"{totals['corner'][2] / totals['edge'][2]:.2f}; wall time {walls['corner']:.0f} s and "
          f"{walls['edge']:.0f} s")
    print()
    print("largest change of each table kind, edge rule against corner rule:")
    return compare_main([str(libraries["corner"]), str(libraries["edge"])])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchmarkError, kit.KitError) as error:
        print(f"step_bench: {error}", file=sys.stderr)
        sys.exit(1)
