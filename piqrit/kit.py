import os
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LIBRARY_PREFIX = "sky130_fd_sc_hd__"
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"the PDK folder {path} is missing")
    return path


# combined is the set that signoff re-simulates; older is the set in libs.tech/ngspice, which some of the
# kit's shipped tables agree with better
MODEL_SETS = {"combined": "libs.tech/combined/sky130.lib.spice", "older": "libs.tech/ngspice/sky130.lib.spice"}


def model_library(model_set="combined"):
    if model_set not in MODEL_SETS:
        raise KitError(f"unknown model set {model_set!r}; known sets: {', '.join(MODEL_SETS)}")
    path = pdk_root() / MODEL_SETS[model_set]
    if not path.is_file():
        raise KitError(f"the model library {path} is missing")
    return path


# the PDK's own ngspice settings, which both model sets are written for. Without ngbehavior=hsa the combined
# set's pfet_01v8 takes the tt parameters at ff (221.0 uA against 233.0 uA at W/L 1/0.15, 1.95 V, 25 C)
NGSPICE_INIT = "libs.tech/ngspice/spinit"


def ngspice_init():
    """The set commands of the PDK's ngspice start-up file, which a run's .spiceinit must carry."""
    path = pdk_root() / NGSPICE_INIT
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read the PDK's ngspice start-up file {path}: {error}") from None
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not lines or not all(line.split()[0] == "set" for line in lines):
        raise KitError(f"{path} holds {lines!r:.100}, not only set commands")
    return tuple(lines)


def liberty_dir():
    return pdk_root() / "libs.ref/sky130_fd_sc_hd/lib"


@dataclass(frozen=True)
class LibertyHeader:
    path: str
    library: str
    corner: str
    process: str
    nom_process: float
    voltage: float
    temperature: float
    attributes: dict
    capacitive_load_unit: tuple


def header_text(path):
    """The library's text before its first cell group, closed so that it parses alone."""
    text = Path(path).read_text(errors="replace")
    cut = text.find("cell (")
    if cut < 0:
        cut = text.find("cell(")
    if cut < 0:
        raise KitError(f"{path} has no cell group, so its header cannot be cut out")
    return text[:cut] + "\n}\n"


def _text(value):
    return str(value).strip().strip('"')


def _number(group, key, path):
    try:
        return float(group[key])
    except (KeyError, TypeError, ValueError):
        raise KitError(f"{path}: the header lacks a numeric {key}") from None


def _string(group, key, path):
    value = group[key] if key in group else None
    if value is None:
        raise KitError(f"{path}: the header lacks {key}")
    return _text(value)


def process_of(corner, path):
    prefix = corner.split("_")[0]
    if prefix not in PROCESSES:
        raise KitError(f"{path}: operating conditions {corner} start with no known process "
                       f"({', '.join(PROCESSES)})")
    return prefix


def read_header(path):
    try:
        library = parse_liberty(header_text(path))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: the header does not parse: {error}") from None
    name = _text(library.args[0]) if library.args else ""
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"{path}: the header has {len(conditions)} operating_conditions groups, not one")
    group = conditions[0]
    corner = _text(group.args[0]) if group.args else ""
    process = process_of(corner, path)
    if name != LIBRARY_PREFIX + corner:
        raise KitError(f"{path}: library {name} does not match its operating conditions {corner}")
    attributes = {key: _number(library, key, path) for key in THRESHOLDS}
    attributes.update({key: _string(library, key, path) for key in UNITS})
    load_unit = library["capacitive_load_unit"] if "capacitive_load_unit" in library else None
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"{path}: the header lacks capacitive_load_unit")
    return LibertyHeader(
        path=str(path), library=name, corner=corner, process=process,
        nom_process=_number(group, "process", path), voltage=_number(group, "voltage", path),
        temperature=_number(group, "temperature", path), attributes=attributes,
        capacitive_load_unit=(float(load_unit[0]), _text(load_unit[1])))


def shipped_headers(folder=None):
    folder = Path(folder) if folder else liberty_dir()
    paths = sorted(path for path in folder.glob(f"{LIBRARY_PREFIX}*.lib") if "ccsnoise" not in path.name)
    if not paths:
        raise KitError(f"no shipped Liberty file in {folder}")
    return [read_header(path) for path in paths]


def lowest_shipped_supply(headers):
    if not headers:
        raise KitError("no shipped header was read")
    return min(headers, key=lambda header: header.voltage)
