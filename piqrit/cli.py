import argparse
import json
import sys
from pathlib import Path

from piqrit import kit
from piqrit.characterize.cells import CellError, find_cell
from piqrit.characterize.run import CharacterizeError, characterize
from piqrit.corners import CORNER_FILE, CornerError, corners_main, load_corners
from piqrit.liberty import LIBERTY_ROOT, LibertyError, library_path, write_library
from piqrit.pending import pending_main
from piqrit.pool import JobError, worker_count
from piqrit.report import report_main


def characterize_main(argv):
    parser = argparse.ArgumentParser(prog="piqrit characterize")
    parser.add_argument("--cell", action="append", required=True, help="cell name; repeat for more")
    parser.add_argument("--corner", action="append", required=True, help="corner name; repeat for more")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: nproc)")
    parser.add_argument("--spec", default=str(CORNER_FILE))
    parser.add_argument("--out", default=str(LIBERTY_ROOT), help="root of the written Liberty tree")
    arguments = parser.parse_args(argv)
    try:
        headers = kit.shipped_headers()
        corners = {corner.name: corner for corner in load_corners(arguments.spec, headers)}
        unknown = [name for name in arguments.corner if name not in corners]
        if unknown:
            raise CornerError(f"unknown corners {unknown}; {arguments.spec} defines {sorted(corners)}")
        chosen = [corners[name] for name in arguments.corner]
        cells = {name: find_cell(name) for name in arguments.cell}
        header = next(item for item in headers if item.corner == "tt_025C_1v80")
        results = characterize(list(cells), chosen, worker_count(arguments.jobs))
        summary = {}
        for (cell_name, corner_name), result in sorted(results.items()):
            command = f"piqrit characterize --cell {cell_name} --corner {corner_name}"
            text = write_library(cells[cell_name], corners[corner_name], header, result, command)
            path = library_path(cell_name, corner_name, arguments.out)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            summary[f"{cell_name}/{corner_name}"] = {"transients": result["transients"],
                                                     "core_seconds": round(result["seconds"], 1)}
            print(f"wrote {path} ({result['transients']} transients, {result['seconds'] / 60:.1f} core-minutes)")
        Path("build").mkdir(exist_ok=True)
        Path("build/characterize_summary.json").write_text(json.dumps(summary, indent=1))
    except (kit.KitError, CornerError, CellError, CharacterizeError, LibertyError, JobError) as error:
        print(f"piqrit characterize: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"corners": corners_main, "characterize": characterize_main, "pending": pending_main,
                "report": report_main}
    if not argv or argv[0] not in commands:
        print("usage: piqrit {corners,characterize,pending,report} [options]", file=sys.stderr)
        return 2
    return commands[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
