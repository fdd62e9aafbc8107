# ---------------------------------------------------------------------------
# bench.py  signoff command bench for the ageing transform
# ---------------------------------------------------------------------------
import math
import os
from dataclasses import dataclass
from pathlib import Path

from . import age, aged_model, law
from .config import SnagError
from .spice import INCLUDE, included_files, logical_lines, parse_instance
from .vth import sweep, threshold

# ---------------------------------------------------------------------------
# Expected shifts
# ---------------------------------------------------------------------------
# The bench keeps its own corner table and closed form, so that a fault in
# the law or in the ageing step cannot move the expected value with it.

YEAR_S = 365.25 * 86400.0
STRESS_10Y = 0.100
STRESS_5Y = 0.089
RECOVERY_5Y = 0.03
HAND_10Y = STRESS_5Y * (1.0 - RECOVERY_5Y)
SECOND_LIFE_S = 1e8

CORNER_FACTOR = {
    "tt":         0.0,
    "ss":         0.0,
    "ff":         0.0,
    "tt_10y":     1.0,
    "ss_cdm_10y": 1.0,
    "ss_vdm_10y": 0.3,
    "ff_cdm_10y": 1.0,
    "ff_vdm_10y": 3.0,
}

SCHEME_FACTOR = {
    "cdm": {"ss": 1.0, "tt": 1.0, "ff": 1.0},
    "vdm": {"ss": 0.3, "tt": 1.0, "ff": 3.0},
}


def hand_fraction(life):
    """Dynamic degradation at duty 0.5 from the stated points, as a fraction of |Vth0|."""
    n = math.log(STRESS_10Y / STRESS_5Y) / math.log(2.0)
    a = STRESS_10Y / (10 * YEAR_S) ** n
    b = RECOVERY_5Y / math.log10(5 * YEAR_S)
    stress, rest = 0.5 * life, 0.5 * life
    recovery = 1.0 if rest < 1.0 else 1.0 - b * math.log10(rest)
    return a * stress ** n * recovery


def corner_factor(corner):
    if corner not in CORNER_FACTOR:
        raise SnagError(f"unknown corner '{corner}'; known corners: {', '.join(CORNER_FACTOR)}")
    return CORNER_FACTOR[corner]


# ---------------------------------------------------------------------------
# Inputs from signoff
# ---------------------------------------------------------------------------

SETTINGS = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")


def settings(environ=None):
    environ = os.environ if environ is None else environ
    values = {}
    for name in SETTINGS:
        key = f"SIGNOFF_{name}"
        if not environ.get(key):
            raise SnagError(f"{key} is not set; the bench runs under signoff or with every "
                            f"SIGNOFF_ variable given")
        values[name.lower()] = environ[key]
    try:
        values["vdd"] = float(values["vdd"])
    except ValueError as err:
        raise SnagError(f"SIGNOFF_VDD is not a number: {values['vdd']}") from err
    if values["process"] not in SCHEME_FACTOR["vdm"]:
        raise SnagError(f"SIGNOFF_PROCESS '{values['process']}' is not one of ss, tt, ff")
    for key in ("header", "netlist"):
        if not Path(values[key]).is_file():
            raise SnagError(f"missing SIGNOFF_{key.upper()} file {values[key]}")
    corner_factor(values["corner"])
    return values


def netlist_folder(path):
    """The one folder named by the .include lines of signoff's netlist file."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing netlist file {path}")
    folders = set()
    for line_no, line in logical_lines(path.read_text()):
        if not line or line.startswith("*"):
            continue
        match = INCLUDE.match(line)
        if not match:
            raise SnagError(f"{path}:{line_no}: expected an .include line, found '{line}'")
        included = Path(match.group(1))
        if not included.is_file():
            raise SnagError(f"{path}:{line_no}: missing included netlist {included}")
        folders.add(included.parent)
    if not folders:
        raise SnagError(f"{path}: no .include line")
    if len(folders) > 1:
        raise SnagError(f"{path}: includes from several folders {sorted(map(str, folders))}")
    return folders.pop()


# ---------------------------------------------------------------------------
# Device instances
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    kind: str
    model: str
    kit_model: str
    params: str
    w: float
    l: float
    delvto: float
    where: str

    @property
    def key(self):
        return (self.model, round(self.w, 6), round(self.l, 6), round(self.delvto, 12))


def kind_of(model):
    name = model.lower()
    if "pfet" in name:
        return "pmos"
    if "nfet" in name:
        return "nmos"
    raise SnagError(f"device model '{model}' is neither an nfet nor a pfet")


def instances(path):
    """Device instances of the cell subcircuits in one netlist file, with the kit model behind each.

    An aged instance names the cell's aged copy of a kit subcircuit, which the
    file includes; the plain device that it is compared with is the kit's own.
    """
    path = Path(path)
    included_files(path)
    found = []
    current = None
    for line_no, line in logical_lines(path.read_text()):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2 and current is None:
            current = words[1]
        elif head == ".ends" and current is not None:
            current = None
        elif head == ".include" and current is None:
            continue
        elif current is not None and head[0] == "x":
            found.append(instance(path, line_no, words))
        else:
            raise SnagError(f"{path}:{line_no}: cannot read '{line}'")
    if current is not None:
        raise SnagError(f"{path}: .subckt {current} has no .ends")
    return found


def instance(path, line_no, words):
    device = parse_instance(words, path, line_no)
    if len(device.nodes) != 4:
        raise SnagError(f"{path}:{line_no}: {words[0]} has {len(device.nodes)} nodes, expected 4")
    if "w" not in device.params or "l" not in device.params:
        raise SnagError(f"{path}:{line_no}: {words[0]} has no w or l")
    kit_model = aged_model.kit_name(device.model)
    aged = aged_model.PARAMETER in device.params
    if (device.model != kit_model) != aged:
        raise SnagError(f"{path}:{line_no}: {words[0]} is {device.model} with "
                        f"{'' if aged else 'no '}{aged_model.PARAMETER}")
    # the multiplier scales current, not the threshold, so the device is swept alone
    params = [word for word in words[1:] if "=" in word and word.partition("=")[0].lower() != "m"]
    return Instance(kind_of(kit_model), device.model, kit_model, " ".join(params),
                    device.params["w"], device.params["l"], device.params.get(aged_model.PARAMETER, 0.0),
                    f"{path.name}:{line_no} {words[0]}")


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure(files, header, vdd, folder, name):
    """Sweep every distinct instance of the files beside a plain kit device of its size.

    Returns [(instance, |Vth| of the plain device, shift in V)].
    """
    distinct = {}
    for path in files:
        for item in instances(path):
            distinct.setdefault(item.key, item)
    items = list(distinct.values())
    if not items:
        raise SnagError(f"no device instances in {', '.join(map(str, files))}")
    plain = sorted({(item.kit_model, round(item.w, 6), round(item.l, 6)) for item in items})

    sign = {"pmos": -1, "nmos": 1}
    tests = [(sign[kind_of(model)], model, f"w={w:g} l={l:g}") for model, w, l in plain]
    tests += [(sign[item.kind], item.model, item.params) for item in items]
    includes = [f'.include "{Path(header).resolve()}"']
    includes += [f'.include "{Path(path).resolve()}"' for path in files]
    curves = sweep("\n".join(includes), tests, vdd, folder, name)

    fresh = {}
    for (model, w, l), (vgs, ids) in zip(plain, curves):
        fresh[(model, w, l)] = threshold(vgs, ids, w, l)
    out = []
    for item, (vgs, ids) in zip(items, curves[len(plain):]):
        vth0 = fresh[(item.kit_model, round(item.w, 6), round(item.l, 6))]
        out.append((item, vth0, threshold(vgs, ids, item.w, item.l) - vth0))
    return out


def describe(item, vth0, dvth, expected):
    text = f"* {item.where} {item.model} {item.params}: |Vth0| {vth0:.5f} V, shift {dvth * 1e3:.3f} mV"
    return text + (f", expected {expected * 1e3:.3f} mV" if expected is not None else "")


def ageing(values):
    corner, process = values["corner"], values["process"]
    folder = Path(values["dir"])
    files = sorted(netlist_folder(values["netlist"]).glob("*.spice"))
    if not files:
        raise SnagError(f"no .spice files beside the netlists named in {values['netlist']}")
    k = corner_factor(corner)
    lines, figures = [], []

    # corner netlists
    for item, vth0, dvth in measure(files, values["header"], values["vdd"], folder, "ageing"):
        if item.kind == "pmos":
            expected = HAND_10Y * k * vth0
            figures.append(f"pmos_dvth_error_mv = {(dvth - expected) * 1e3:.6f}")
        else:
            expected = None
            figures.append(f"nmos_dvth_mv = {dvth * 1e3:.6f}")
        lines.append(describe(item, vth0, dvth, expected))

    # fresh netlists aged to the second life by the ageing step
    if k == 0.0:
        table = law.read_shifts(law.SHIFT_CSV)
        for scheme in SCHEME_FACTOR:
            shifts = law.shifts_of(table, corner, scheme, SECOND_LIFE_S)
            aged_folder = folder / f"aged_1e8s_{scheme}"
            aged = []
            for path in files:
                notes = [("scheme", scheme), ("life_s", f"{SECOND_LIFE_S:g}"), ("process", process)]
                aged.append(age.write_aged(path, aged_folder / path.name, path.stem, shifts, notes))
            scale = hand_fraction(SECOND_LIFE_S) * SCHEME_FACTOR[scheme][process]
            for item, vth0, dvth in measure(aged, values["header"], values["vdd"], folder,
                                            f"ageing_1e8s_{scheme}"):
                if item.kind != "pmos":
                    continue
                expected = scale * vth0
                figures.append(f"pmos_dvth_1e8s_error_mv = {(dvth - expected) * 1e3:.6f}")
                lines.append(describe(item, vth0, dvth, expected) + f" ({scheme}, 1e8 s)")
    return lines, figures


def main(name):
    if name != "ageing":
        raise SnagError(f"unknown bench '{name}'; known benches: ageing")
    lines, figures = ageing(settings())
    print("\n".join(lines + figures))
    return 0
