# ---------------------------------------------------------------------------
# aged_model.py  kit device subcircuits with a threshold shift
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from .config import NETLISTS, PREFIX, SnagError, kit_file
from .report import commit

SUFFIX       = "__nbti"
PARAMETER    = "nbti_delvto"
MODEL_FOLDER = NETLISTS / "nbti"
MODEL_FILE   = MODEL_FOLDER / "nbti_models.spice"

DEFAULT   = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")
AGED_NAME = re.compile(rf"(?P<kit>.+?){SUFFIX}(?:_\w+)?")
DELVTO    = re.compile(r"^\+\s*delvto\s*=\s*\{(?P<expression>.*)\}\s*$", re.IGNORECASE)


def kit_models():
    return kit_file("libs.tech", "combined", "continuous", "models_fet.spice")


# The shared file holds the cell-less names for the threshold sweeps. Every
# aged cell includes a file of its own with names of its own, because
# ngspice-45 stops on a deck that includes one copy through two cells when one
# of them sets m ("Too few parameters for subcircuit type").

def aged_name(model, cell=None):
    if cell is None:
        return model + SUFFIX
    return f"{model}{SUFFIX}_{cell.removeprefix(PREFIX)}"


def kit_name(model):
    """The kit subcircuit behind a model name; kit names come back unchanged."""
    match = AGED_NAME.fullmatch(model)
    return match.group("kit") if match else model


def cell_file(cell, folder=MODEL_FOLDER):
    return Path(folder) / f"{cell}.spice"


# ---------------------------------------------------------------------------
# Copy of one subcircuit
# ---------------------------------------------------------------------------
# The kit's subcircuit sets its inner device's delvto from the corner's
# threshold parameters. The copy adds PARAMETER to that expression, so the
# shift sits in the model exactly where the kit's own corners move VTH0.
# ngspice dies when a subcircuit with inner .param lines is included twice,
# so the copy moves the kit's .param defaults onto its .subckt line.

def copy_text(text, model, path="<text>", cell=None):
    """The renamed copy of .subckt model in the kit's text, with lines of the kit file in errors."""
    lines = text.splitlines()
    start = re.compile(rf"^\.subckt\s+{re.escape(model)}\s", re.IGNORECASE)
    end = re.compile(rf"^\.ends\s+{re.escape(model)}\s*$", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if start.match(line)]
    if len(starts) != 1:
        raise SnagError(f"{path}: expected one '.subckt {model}', found {len(starts)}")
    first = starts[0]
    last = next((index for index in range(first + 1, len(lines)) if end.match(lines[index])), None)
    if last is None:
        raise SnagError(f"{path}:{first + 1}: .subckt {model} has no '.ends {model}'")

    # header and its continuation lines
    header = [lines[first].strip()]
    index = first + 1
    while lines[index].startswith("+"):
        header.append(lines[index])
        index += 1

    # .param statements move up, the delvto line gains the shift
    defaults, body, delvto_lines = [], [], []
    while index < last:
        line = lines[index]
        if line.lower().startswith(".param"):
            defaults.append(line[len(".param"):])
            index += 1
            while index < last and (lines[index].startswith("+") or lines[index].startswith("*")):
                if lines[index].startswith("+"):
                    defaults.append(lines[index][1:])
                index += 1
            continue
        if line.lower().startswith(".") and not line.lower().startswith(".model"):
            raise SnagError(f"{path}:{index + 1}: unexpected '{line.split()[0]}' in .subckt {model}")
        if re.match(r"^\+\s*delvto\b", line, re.IGNORECASE):
            match = DELVTO.match(line)
            if not match:
                raise SnagError(f"{path}:{index + 1}: delvto of {model} is not one braced expression")
            delvto_lines.append(index + 1)
            line = f"+ delvto = {{{match.group('expression')}+{PARAMETER}}}"
        body.append(line)
        index += 1
    if len(delvto_lines) != 1:
        where = ", ".join(map(str, delvto_lines)) or "none"
        raise SnagError(f"{path}:{first + 1}: expected one delvto line in .subckt {model}, "
                        f"found {len(delvto_lines)} (lines {where})")
    if any(PARAMETER in line for line in lines[first:last]):
        raise SnagError(f"{path}:{first + 1}: .subckt {model} already uses {PARAMETER}")

    # ngspice misreads a .subckt line default that holds a comma when the
    # subcircuit is included twice, so such a default (the NMOS mismatch
    # term) is written into the delvto expression instead
    pairs = DEFAULT.findall(" ".join(defaults))
    leftover = DEFAULT.sub("", " ".join(defaults)).strip()
    if leftover:
        raise SnagError(f"{path}:{first + 1}: cannot read the .param defaults of {model} near '{leftover}'")
    kept = []
    for name, value in pairs:
        if "," not in value:
            kept.append(f"{name}={value}")
            continue
        use = re.compile(rf"\b{re.escape(name)}\b")
        users = [line for line in body if use.search(line) and not line.startswith("*")]
        others = [other for other, text in pairs if other != name and use.search(text)]
        if others or any(not line.startswith("+ delvto") for line in users):
            raise SnagError(f"{path}:{first + 1}: default {name} of {model} holds a comma and is used "
                            f"outside delvto")
        body = [use.sub(f"({value.strip('{}')})", line) if line.startswith("+ delvto") else line
                for line in body]

    name = aged_name(model, cell)
    words = header[0].split()
    head = " ".join([words[0], name] + words[2:])
    out = [head] + [line for line in header[1:] if line.strip() != "+"]
    out += ["+ " + " ".join(kept[index:index + 6]) for index in range(0, len(kept), 6)]
    out += [f"+ {PARAMETER}=0"]
    out += body
    out.append(f".ends {name}")
    return "\n".join(out), (first + 1, last + 1)


# ---------------------------------------------------------------------------
# Generated file
# ---------------------------------------------------------------------------

def write(models, target=None, source=None, cell=None):
    """Write the aged copies of models, named for cell if given, into target; returns target."""
    source = Path(source) if source else kit_models()
    if not source.is_file():
        raise SnagError(f"missing kit model file {source}")
    target = Path(target) if target else (MODEL_FILE if cell is None else cell_file(cell))
    text = source.read_text()
    users = "the threshold sweeps" if cell is None else f"the aged netlists of {cell}"
    parts = [f"* Generated by python3 -m snag age at commit {commit()} from {source}.",
             f"* Each subcircuit is the kit's own with {PARAMETER} added to its delvto and",
             "* its .param defaults moved onto the .subckt line. Not a kit file, not committed.",
             f"* Used by {users}."]
    for model in sorted(set(models)):
        copied, (first, last) = copy_text(text, model, str(source), cell)
        parts += ["", f"* {aged_name(model, cell)}: lines {first} to {last} of {source.name}", copied]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(parts) + "\n")
    return target


def defined(path):
    """Names of the .subckt lines of a generated model file."""
    return {line.split()[1] for line in Path(path).read_text().splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}
