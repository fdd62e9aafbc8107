# ---------------------------------------------------------------------------
# spice.py  SPICE netlist parsing and ngspice runs
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .config import SnagError, kit_file, model_lib, tool

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*$",
                    re.IGNORECASE)


def number(text):
    """A SPICE number with its scale suffix ('520000u' is 0.52)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: '{text}'")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIX.get(suffix, 1.0)


# ---------------------------------------------------------------------------
# Subcircuits
# ---------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: str = ""
    line: int = 0


def logical_lines(text):
    """Lines with '+' continuations joined, each with its first line number."""
    out = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and out:
            out[-1][1] += " " + line[1:].strip()
        else:
            out.append([number_, line])
    return out


def parse_subckts(text, path="<text>"):
    """Every .subckt of a netlist, with its X devices. Garbled lines fail with file and line."""
    found = {}
    current = None
    for line_no, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SnagError(f"{path}:{line_no}: .subckt inside {current.name}")
            if len(words) < 2:
                raise SnagError(f"{path}:{line_no}: .subckt without a name")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w], path=path, line=line_no)
        elif head == ".ends":
            if current is None:
                raise SnagError(f"{path}:{line_no}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            if head.startswith("x"):
                current.devices.append(parse_instance(words, path, line_no))
            elif head[0] in "rcl":
                raise SnagError(f"{path}:{line_no}: element '{words[0]}' in a plain cell netlist")
            elif head[0] == "v":
                continue
            elif not head.startswith("."):
                raise SnagError(f"{path}:{line_no}: cannot read '{line}'")
    if current is not None:
        raise SnagError(f"{path}:{current.line}: .subckt {current.name} has no .ends")
    return found


def parse_instance(words, path, line_no):
    nodes = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                params[key.lower()] = number(value)
            except ValueError as err:
                raise SnagError(f"{path}:{line_no}: {err}") from err
    if len(nodes) < 2:
        raise SnagError(f"{path}:{line_no}: instance '{words[0]}' has no model")
    return Device(words[0], nodes[:-1], nodes[-1], params, line_no)


INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def included_files(path):
    """Files named by the .include lines of a netlist, resolved from its folder."""
    path = Path(path)
    found = []
    for line_no, line in logical_lines(path.read_text()):
        if line.lower().startswith(".include"):
            match = INCLUDE.match(line)
            included = path.parent / match.group(1) if match else None
            if included is None or not included.is_file():
                raise SnagError(f"{path}:{line_no}: missing included file in '{line}'")
            found.append(included)
    return found


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing netlist {path}")
    subckts = parse_subckts(path.read_text(), str(path))
    if name not in subckts:
        raise SnagError(f"{path}: no .subckt {name}")
    return subckts[name]


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
# One thread per run and one folder per run. A run is bounded by the time
# points and iteration limits of its deck, not by the clock. The child is
# reaped with os.wait4 so that its own CPU time is known even when several
# runs go at once.

ERRORS = re.compile(r"^(error|.*\berror:|.*timestep too small|.*singular matrix|"
                    r".*no convergence|.*measure .* failed|.*failed to converge)",
                    re.IGNORECASE | re.MULTILINE)


# ---------------------------------------------------------------------------
# Kit models
# ---------------------------------------------------------------------------
# Logic cells need five files of the kit's combined .lib section. The rest of
# the section (bipolars, diodes, resistors, capacitors and the legacy discrete
# models) takes most of its 11 s load, so runs include the five files in place
# after the section's own .param lines.

TRIMMED = ("parameters_fet_{process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
           "models_global.spice", "models_fet.spice")
LIB_SECTION = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
END_SECTION = re.compile(r"^\.endl\b", re.IGNORECASE)


def full_section(process):
    """The whole .lib section of the kit's combined models, as signoff loads it."""
    return f".lib {model_lib()} {process}"


def section_lines(process, path=None):
    """(line number, text) of one .lib section of the combined model file."""
    path = Path(path or model_lib())
    lines, inside = [], False
    for line_no, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        match = LIB_SECTION.match(text)
        if match and match.group(1).lower() == process.lower():
            inside = True
        elif inside and END_SECTION.match(text):
            return lines
        elif inside:
            lines.append((line_no, text))
    raise SnagError(f"{path}: no complete .lib section '{process}'")


def model_include(process, path=None):
    """The section's .param lines and the five files that logic cells need, in the order of TRIMMED."""
    path = Path(path or model_lib())
    wanted = [name.format(process=process) for name in TRIMMED]
    params, found = [], {}
    for line_no, text in section_lines(process, path):
        words = text.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".param":
            params.append(text)
        elif head == ".include":
            target = (path.parent / words[-1].strip('"')).resolve()
            if target.name in wanted and target.name not in found:
                if not target.is_file():
                    raise SnagError(f"{path}:{line_no}: missing included file {target}")
                found[target.name] = target
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SnagError(f"{path}: section {process} includes no {', '.join(missing)}")
    if not params:
        raise SnagError(f"{path}: section {process} has no .param line")
    return "\n".join(params + [f'.include "{found[name]}"' for name in wanted])


def model_names(process="tt", path=None):
    """Subcircuits that the trimmed include defines, which are all a netlist may use."""
    include = model_include(process, path)
    names = set()
    for line in include.splitlines():
        if line.startswith(".include") and line.endswith('models_fet.spice"'):
            fet = Path(line.split('"')[1])
            for line_no, text in logical_lines(fet.read_text()):
                words = text.split()
                if len(words) > 1 and words[0].lower() == ".subckt":
                    names.add(words[1])
    if not names:
        raise SnagError(f"no .subckt in the models_fet.spice of section {process}")
    return names


def kit_init():
    """The kit's own ngspice settings (HSPICE compatibility, no model check), one thread."""
    lines = [line.strip() for line in kit_file("libs.tech", "ngspice", "spinit").read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def ngspice_env(folder):
    """Write the run folder's .spiceinit and point ngspice at it.

    The kit's models are written for ngbehavior=hsa. Without it a size of
    W = 1 um lands in another model bin, and |Vth| moves by several mV.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text(kit_init())
    return dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))


@dataclass
class Run:
    log: str
    core_seconds: float


def run_deck(folder, texts, deck="run.sp"):
    """Write texts ({file name: text}) into folder and run one of them in ngspice.

    The log goes to the deck's name with .log. A non-zero exit or an error
    line in the log fails with the log's path and line.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
    log_path = folder / (Path(deck).stem + ".log")
    env = ngspice_env(folder)
    with open(log_path, "w") as log:
        process = subprocess.Popen([tool("ngspice"), "-b", deck], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SnagError(f"ngspice exited with {process.returncode}: {log_path}")
    match = ERRORS.search(text)
    if match:
        line_no = text.count("\n", 0, match.start()) + 1
        line = text[match.start():].splitlines()[0].strip()
        raise SnagError(f"{log_path}:{line_no}: ngspice reported '{line}'")
    return Run(text, usage.ru_utime + usage.ru_stime)


def run_ngspice(deck, folder, name="run"):
    """Run one deck text in its folder; returns the log text."""
    return run_deck(folder, {f"{name}.sp": deck}, f"{name}.sp").log


def read_table(path, columns):
    """Whitespace columns written by wrdata or echo; garbled rows fail with file and line."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing ngspice output {path}")
    rows = []
    for line_no, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise SnagError(f"{path}:{line_no}: expected {columns} columns, found {len(words)}")
        try:
            values = [float(w) for w in words]
        except ValueError as err:
            raise SnagError(f"{path}:{line_no}: {err}") from err
        if not all(math.isfinite(v) for v in values):
            raise SnagError(f"{path}:{line_no}: value that is not finite in '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise SnagError(f"{path}: no data")
    return rows
