# ---------------------------------------------------------------------------
# aged_model.py  kit device subcircuits with a threshold shift
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from .config import NETLISTS, SnagError, kit_file
from .report import commit

SUFFIX     = "__nbti"
PARAMETER  = "nbti_delvto"
MODEL_FILE = NETLISTS / "nbti" / "nbti_models.spice"

DEFAULT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")
DELVTO  = re.compile(r"^\+\s*delvto\s*=\s*\{(?P<expression>.*)\}\s*$", re.IGNORECASE)


def kit_models():
    return kit_file("libs.tech", "combined", "continuous", "models_fet.spice")


def aged_name(model):
    return model + SUFFIX


def kit_name(model):
    """The kit subcircuit behind a model name; kit names come back unchanged."""
    return model[:-len(SUFFIX)] if model.endswith(SUFFIX) else model


# ---------------------------------------------------------------------------
# Copy of one subcircuit
# ---------------------------------------------------------------------------
# The kit's subcircuit sets its inner device's delvto from the corner's
# threshold parameters. The copy adds PARAMETER to that expression, so the
# shift sits in the model exactly where the kit's own corners move VTH0.
# ngspice dies when a subcircuit with inner .param lines is included twice,
# which a deck through two aged cells does, so the copy moves the kit's
# .param defaults onto its .subckt line.

def copy_text(text, model, path="<text>"):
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

    words = header[0].split()
    head = " ".join([words[0], aged_name(model)] + words[2:])
    out = [head] + [line for line in header[1:] if line.strip() != "+"]
    out += ["+ " + " ".join(kept[index:index + 6]) for index in range(0, len(kept), 6)]
    out += [f"+ {PARAMETER}=0"]
    out += body
    out.append(f".ends {aged_name(model)}")
    return "\n".join(out), (first + 1, last + 1)


# ---------------------------------------------------------------------------
# Generated file
# ---------------------------------------------------------------------------

def write(models, target=MODEL_FILE, source=None):
    """Write the aged copies of models into target; returns target."""
    source = Path(source) if source else kit_models()
    if not source.is_file():
        raise SnagError(f"missing kit model file {source}")
    text = source.read_text()
    parts = [f"* Generated by python3 -m snag age at commit {commit()} from {source}.",
             f"* Each subcircuit is the kit's own with {PARAMETER} added to its delvto and",
             "* its .param defaults moved onto the .subckt line. Not a kit file, not committed."]
    for model in sorted(set(models)):
        copied, (first, last) = copy_text(text, model, str(source))
        parts += ["", f"* {aged_name(model)}: lines {first} to {last} of {source.name}", copied]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(parts) + "\n")
    return target
