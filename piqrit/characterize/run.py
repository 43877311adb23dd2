import json
import time
from dataclasses import dataclass
from pathlib import Path

from piqrit import kit
from piqrit.characterize import benches
from piqrit.characterize.cells import find_cell
from piqrit.pool import run_jobs

RUN_ROOT = Path("build/runs")
THRESHOLD_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class CharacterizeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    table: str
    conditions: benches.Conditions

    @property
    def folder(self):
        return RUN_ROOT / self.cell / self.corner / self.table.replace(":", "_")


def kit_thresholds(headers):
    """Thresholds and derate shared by every shipped header; a disagreement stops the run."""
    values = {}
    for header in headers:
        for key in THRESHOLD_KEYS:
            value = float(header.attributes[key])
            if values.setdefault(key, value) != value:
                raise CharacterizeError(f"shipped headers disagree on {key}: {values[key]} and {value} "
                                        f"in {header.library}")
    if not values:
        raise CharacterizeError("no shipped header was read")
    return values


def settle_wait(vdd):
    """First guess of the settling time after an edge; benches double it where it falls short."""
    return 0.5e-9 * (1.8 / vdd) ** 4


def conditions_for(corner, thresholds):
    return benches.Conditions(
        corner=corner.name, section=corner.process, vdd=corner.vdd, temp=corner.temp,
        thresholds=thresholds, slews=tuple(value * 1e-9 for value in corner.slews_ns),
        loads=tuple(value * 1e-12 for value in corner.loads_pf), max_step=corner.max_step_ps * 1e-12,
        wait=settle_wait(corner.vdd), models=str(kit.model_library()))


def tables_of(cell):
    tables = [f"arc:{arc.related}:{arc.output}" for arc in cell.arcs]
    if cell.latch is not None:
        tables += ["setup:rise", "setup:fall", "hold:rise", "hold:fall", "pulse"]
    tables.append("leakage")
    return tables


def run_job(job):
    cell = find_cell(job.cell)
    started = time.monotonic()
    bench = benches.Bench(cell, job.conditions, job.folder)
    try:
        kind, *rest = job.table.split(":")
        if kind == "arc":
            arc = next(arc for arc in cell.arcs if [arc.related, arc.output] == rest)
            table = benches.enable_table if arc.kind == "enable" else benches.combinational_table
            result = table(bench, arc)
        elif kind in ("setup", "hold"):
            result = benches.constraint_table(bench, kind, rest[0])
        elif kind == "pulse":
            result = benches.pulse_width_table(bench)
        elif kind == "leakage":
            result = benches.leakage_states(bench)
        else:
            raise CharacterizeError(f"unknown table {job.table}")
    finally:
        bench.close()
    result["transients"] = bench.transients
    result["seconds"] = time.monotonic() - started
    (job.folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def merge(results):
    merged = {"arcs": {}, "constraints": {}, "capacitance": {}, "leakage": {}, "pulse": {},
              "transients": 0, "seconds": 0.0}
    for table, result in results.items():
        merged["transients"] += result["transients"]
        merged["seconds"] += result["seconds"]
        kind = table.split(":")[0]
        if kind == "arc":
            merged["arcs"][table] = result["tables"]
            for pin, values in result["capacitance"].items():
                merged["capacitance"][pin] = values
        elif kind in ("setup", "hold"):
            merged["constraints"].update(result["tables"])
        elif kind == "pulse":
            merged["pulse"].update(result["tables"])
        else:
            merged["leakage"].update(result["leakage"])
    return merged


def characterize(cell_names, corners, workers, stream=None):
    """Characterize every cell at every corner; returns {(cell, corner): merged results}."""
    headers = kit.shipped_headers()
    thresholds = kit_thresholds(headers)
    jobs = []
    for corner in corners:
        conditions = conditions_for(corner, thresholds)
        for name in cell_names:
            cell = find_cell(name)
            if not Path(cell.netlist).is_file():
                raise CharacterizeError(f"netlist {cell.netlist} of {name} is missing "
                                        "(anchor netlists come from signoff extract)")
            jobs += [Job(name, corner.name, table, conditions) for table in tables_of(cell)]
    jobs.sort(key=lambda job: job.table.startswith("leakage"))
    arguments = {} if stream is None else {"stream": stream}
    results = run_jobs(run_job, jobs, workers, label=lambda job: f"{job.cell} {job.corner} {job.table}",
                       **arguments)
    grouped = {}
    for job, result in zip(jobs, results):
        grouped.setdefault((job.cell, job.corner), {})[job.table] = result
    return {key: merge(value) for key, value in grouped.items()}
