# ---------------------------------------------------------------------------
# config.py  cells, corners, kit paths and tools
# ---------------------------------------------------------------------------
import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SnagError(Exception):
    """A stop with a message for the user (missing file, bad name, failed run)."""


LIMITS = Path("signoff/snag.limits.toml")
BUILD = Path("build")
NETLISTS = BUILD / "netlists"
CHAR = BUILD / "char"
PREFIX = "sky130_fd_sc_hd__"

# Units of the characterisation results and of every written library
UNITS = {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "nW"}

# Largest slew of the library: the top of the input slew axis, the output
# slew that sets the top load, and default_max_transition
MAX_TRANSITION_NS = 1.5

YEAR_S = 365.25 * 86400.0
DUTY = 0.5
SCHEMES = {"cdm": "constant-degradation model", "vdm": "variation-dependent model"}

# Second life of the ageing bench at each fresh corner, off the law's stated points
SECOND_LIFE_S = 1e8


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
# Functions are written in Liberty's syntax. Output pins not listed are none.

@dataclass(frozen=True)
class Cell:
    name: str
    role: str
    functions: dict
    three_state: dict


CELLS = {
    cell.name: cell
    for cell in [
        Cell(PREFIX + "mux2i_1", "graded", {"Y": "!((A0&!S)|(A1&S))"}, {}),
        Cell(PREFIX + "a2bb2o_4", "graded", {"X": "(!A1_N&!A2_N)|(B1&B2)"}, {}),
        Cell(PREFIX + "fa_1", "graded",
             {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "(A^B)^CIN"}, {}),
        Cell(PREFIX + "o311ai_2", "graded", {"Y": "!((A1|A2|A3)&B1&C1)"}, {}),
        Cell(PREFIX + "ebufn_8", "graded", {"Z": "A"}, {"Z": "TE_B"}),
        Cell(PREFIX + "nand3b_1", "graded", {"Y": "!(!A_N&B&C)"}, {}),
        Cell(PREFIX + "inv_1", "support", {"Y": "!A"}, {}),
        Cell(PREFIX + "buf_1", "support", {"X": "A"}, {}),
        Cell(PREFIX + "nand2_1", "support", {"Y": "!(A&B)"}, {}),
    ]
}

# The CI sample and the whole default library, also named on the command
# line as "ci" and "library"
CI_CELLS = [PREFIX + name for name in ("inv_1", "buf_1", "nand2_1", "nand3b_1", "ebufn_8")]
DEFAULT_CELLS = CI_CELLS + [PREFIX + name for name in ("mux2i_1", "a2bb2o_4", "fa_1", "o311ai_2")]
CELL_SETS = {"ci": CI_CELLS, "library": DEFAULT_CELLS}

# Every written library holds these, because mapping and the grading and path
# designs need them
SUPPORT_CELLS = [name for name, cell in CELLS.items() if cell.role == "support"]
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


def cell_names(names):
    """Full cell names for short or full names, refusing unknown ones."""
    out = []
    for name in names:
        if name in CELL_SETS:
            out += [cell for cell in CELL_SETS[name] if cell not in out]
            continue
        full = name if name.startswith(PREFIX) else PREFIX + name
        if full not in CELLS:
            known = ", ".join(sorted(CELLS))
            raise SnagError(f"unknown cell '{name}'; known cells: {known}; sets: {', '.join(CELL_SETS)}")
        if full not in out:
            out.append(full)
    return out


def with_support(cells):
    """(cells with every support cell that they lack added at the end, the cells added)."""
    added = [cell for cell in SUPPORT_CELLS if cell not in cells]
    return list(cells) + added, added


def cell_set(cells):
    """"ci" when every cell is in the CI sample, else "library"."""
    return "ci" if all(cell in CI_CELLS for cell in cells) else "library"


def short(cell):
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# Process, supply and temperature come from the locked specification. The
# ageing of each corner (scheme and life) is the project's own table.

TEN_YEARS = 10 * YEAR_S

AGEING = {
    "tt":         None,
    "ss":         None,
    "ff":         None,
    "tt_10y":     ("cdm", TEN_YEARS),
    "ss_cdm_10y": ("cdm", TEN_YEARS),
    "ss_vdm_10y": ("vdm", TEN_YEARS),
    "ff_cdm_10y": ("cdm", TEN_YEARS),
    "ff_vdm_10y": ("vdm", TEN_YEARS),
}

DEFAULT_CORNERS = list(AGEING)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    scheme: str | None
    life: float | None

    @property
    def fresh(self):
        return self.scheme is None


def load_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing specification file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise SnagError(f"{path}: {err}") from err
    corners = {}
    for entry in data.get("corner", []):
        name = entry["name"]
        if name not in AGEING:
            raise SnagError(f"{path}: corner '{name}' has no ageing entry in snag.config")
        scheme, life = AGEING[name] or (None, None)
        corners[name] = Corner(name, entry["process"], float(entry["vdd"]),
                               float(entry["temp"]), scheme, life)
    if not corners:
        raise SnagError(f"{path}: no [[corner]] entries")
    return corners


def corner_names(names, corners=None):
    corners = corners or load_corners()
    for name in names:
        if name not in corners:
            known = ", ".join(corners)
            raise SnagError(f"unknown corner '{name}'; known corners: {known}")
    return list(names)


def fresh_corner(corner, corners):
    """The fresh corner of the same process as an aged corner."""
    for other in corners.values():
        if other.fresh and other.process == corner.process:
            return other
    raise SnagError(f"no fresh corner for process {corner.process}")


# ---------------------------------------------------------------------------
# Kit and tools
# ---------------------------------------------------------------------------

def pdk_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SnagError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise SnagError(f"missing PDK folder {path}")
    return path


def kit_file(*parts):
    path = pdk_path().joinpath(*parts)
    if not path.exists():
        raise SnagError(f"missing PDK file {path}")
    return path


def kit_spice():
    return kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def kit_lef():
    return kit_file("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")


def model_lib():
    return kit_file("libs.tech", "combined", "sky130.lib.spice")


def replace_file(path, text):
    """Write text through a temporary file, so that no reader sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise SnagError(f"missing tool '{name}' on PATH")
    return path
