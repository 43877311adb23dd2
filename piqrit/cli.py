import argparse
import signal
import sys

from piqrit import kit
from piqrit.anchors import anchors_main
from piqrit.characterize import testbench
from piqrit.characterize.cells import CELL_DIR, CellError, find_cell
from piqrit.characterize.run import RUNS_ROOT, SUMMARY, CharacterizeError, characterize
from piqrit.compare import compare_main
from piqrit.corners import CORNER_FILE, CornerError, corners_main, load_corners, temperature_flag
from piqrit.drift import drift_main
from piqrit.liberty import LIBERTY_ROOT
from piqrit.limits import limits_main
from piqrit.pending import pending_main
from piqrit.pool import Interrupted, JobError, worker_count
from piqrit.replay import replay_main
from piqrit.report import report_main

COMMANDS = {
    "corners": "list the shipped and project corners, with temperatures outside the kit's range flagged",
    "characterize": "characterize cells at corners and write one Liberty library per cell and corner",
    "pending": "print signoff/pending and fail where an accuracy gate stands on it",
    "report": "error histograms of the anchors against the kit's tables",
    "limits": "check every output's transition at max_capacitance against the slew index of written libraries",
    "anchors": "each anchor's median error against the kit at every shipped corner, held to its bound",
    "replay": "one point of every delay and transition table of written libraries, run again in ngspice",
    "drift": "the anchor's medians against the kit's ss_n40C files on both model sets (reports/kit_drift_ss.md)",
    "compare": "compare two written libraries or folders of them, each table kind held to its bound",
}


def unique(names):
    return list(dict.fromkeys(names))


def characterize_main(argv):
    parser = argparse.ArgumentParser(prog="piqrit characterize", description=COMMANDS["characterize"] + ".")
    parser.add_argument("--cell", action="append", required=True, help="cell name; repeat for more")
    parser.add_argument("--corner", action="append", required=True, help="corner name; repeat for more")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: nproc)")
    parser.add_argument("--spec", default=str(CORNER_FILE), help=f"corner file (default: {CORNER_FILE})")
    parser.add_argument("--cells", default=str(CELL_DIR), help=f"folder of cell descriptions (default: {CELL_DIR})")
    parser.add_argument("--out", default=str(LIBERTY_ROOT),
                        help=f"root of the written Liberty tree, OUT/CORNER/CELL.lib (default: {LIBERTY_ROOT})")
    parser.add_argument("--runs", default=str(RUNS_ROOT),
                        help=f"folder that receives this run's own run folder (default: {RUNS_ROOT})")
    parser.add_argument("--models", default="combined", choices=sorted(kit.MODEL_SETS),
                        help="device model set (default: combined, the set that signoff re-simulates)")
    parser.add_argument("--step-rule", default="edge", choices=testbench.STEP_RULES,
                        help="largest ngspice step of each transient: set by its fastest measured edge (edge, the "
                             "default) or the corner's max_step_ps for every transient (corner), for comparison")
    arguments = parser.parse_args(argv)
    try:
        workers = worker_count(arguments.jobs)
        headers = kit.shipped_headers()
        corners = {corner.name: corner for corner in load_corners(arguments.spec, headers)}
        names = unique(arguments.corner)
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise CornerError(f"unknown corners {unknown}; {arguments.spec} defines {sorted(corners)}")
        chosen = [corners[name] for name in names]
        cells = [find_cell(name, arguments.cells) for name in unique(arguments.cell)]
        for corner in chosen:
            flag = temperature_flag(corner.temp)
            if flag:
                print(f"corner {corner.name}: {flag}")
        outcome = characterize(cells, chosen, workers, arguments.out, arguments.spec, arguments.runs,
                               model_set=arguments.models, step_rule=arguments.step_rule)
    except Interrupted as error:
        print(f"piqrit characterize: {error}; libraries finished before it were written whole, "
              f"see {arguments.out}/{SUMMARY}", file=sys.stderr)
        return 128 + error.signal_number
    except KeyboardInterrupt:
        print("piqrit characterize: interrupted before any simulation", file=sys.stderr)
        return 128 + signal.SIGINT
    except (kit.KitError, CornerError, CellError, CharacterizeError, JobError, OSError) as error:
        print(f"piqrit characterize: {error}", file=sys.stderr)
        return 1
    print(f"run folder {outcome.run_folder}")
    if outcome.stopped:
        for key, errors in sorted(outcome.stopped.items()):
            print(f"piqrit characterize: {key} stopped, its library was not written:", file=sys.stderr)
            for error in errors:
                print(f"  {error}", file=sys.stderr)
        return 1
    return 0


def usage():
    width = max(len(name) for name in COMMANDS)
    lines = ["usage: piqrit COMMAND [options]", "", "commands:"]
    lines += [f"  {name.ljust(width)}  {text}" for name, text in COMMANDS.items()]
    lines += ["", "piqrit COMMAND --help prints the options of each command."]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    handlers = {"corners": corners_main, "characterize": characterize_main, "pending": pending_main,
                "report": report_main, "limits": limits_main, "anchors": anchors_main, "replay": replay_main,
                "drift": drift_main, "compare": compare_main}
    if argv and argv[0] in ("-h", "--help"):
        print(usage())
        return 0
    if not argv or argv[0] not in handlers:
        print(usage(), file=sys.stderr)
        return 2
    return handlers[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
