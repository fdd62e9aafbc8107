# ---------------------------------------------------------------------------
# age.py  aged netlists with gate-shifted PMOS wrappers
# ---------------------------------------------------------------------------
from . import law
from .config import NETLISTS, SnagError
from .netlists import FRESH
from .spice import logical_lines, parse_subckts


# The source raises the internal gate by dvth, which for a PMOS raises |Vth|
# by exactly dvth as far as the channel current is concerned. The kit device
# gets literal sizes, one wrapper per size, because under the kit's ngspice
# settings a size passed as {w} can fall in another model bin than the same
# literal (W = 1 um at ff moved |Vth| by 3.9 mV).
WRAPPER = """\
.subckt {name} d g s b w={w} l={l} dvth=0
vshift gi g dc {{dvth}}
xdev d gi s b {model} w={w} l={l}
.ends {name}"""


def wrapper_name(cell, model, w, l):
    def size(value):
        return f"{value:g}".replace(".", "p")
    return f"{cell}__nbti_{model}_w{size(w)}_l{size(l)}"


def shifts_for(process, scheme, life, vth_path=law.VTH_CSV):
    """{(model, w_um, l_um): dvth_v} for every swept device of one process."""
    rows = law.process_rows(law.read_vth(vth_path), process, vth_path)
    return {law.size_key(row["model"], row["w_um"], row["l_um"]):
            law.shift(row["vth_v"], scheme, process, life) if law.ages(row["model"]) else 0.0
            for row in rows}


def age_text(fresh_text, cell, shifts, notes, path="<text>"):
    """Aged netlist text of one cell; notes are (label, value) pairs for the comment lines."""
    subckts = parse_subckts(fresh_text, path)
    if cell not in subckts:
        raise SnagError(f"{path}: no .subckt {cell}")
    subckt = subckts[cell]

    # shifts of the wrapped instances
    aged = {}
    for device in subckt.devices:
        w, l = device.params.get("w"), device.params.get("l")
        if w is None or l is None:
            raise SnagError(f"{path}:{device.line}: {device.name} has no w or l")
        key = law.size_key(device.model, w, l)
        if key not in shifts:
            raise SnagError(f"{path}:{device.line}: no swept threshold for {device.name} "
                            f"({device.model}, w={w:g} um, l={l:g} um)")
        if law.ages(device.model):
            extra = sorted(set(device.params) - {"w", "l"})
            if extra:
                raise SnagError(f"{path}:{device.line}: {device.name} carries {', '.join(extra)}, "
                                f"which the ageing wrapper does not pass on")
            aged[device.line] = (device, shifts[key])

    sizes = sorted({(device.model, device.params["w"], device.params["l"])
                    for device, _ in aged.values()})
    lines = [f"* {cell} aged by python3 -m snag age"]
    lines += [f"* {label}: {value}" for label, value in notes]
    inside = False
    for line_no, line in logical_lines(fresh_text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1] == cell:
            lines += [WRAPPER.format(name=wrapper_name(cell, model, w, l), model=model, w=f"{w:g}",
                                     l=f"{l:g}") for model, w, l in sizes]
            inside = True
        elif head == ".ends":
            inside = False
        if inside and line_no in aged:
            device, dvth = aged[line_no]
            w, l = device.params["w"], device.params["l"]
            lines.append(f"{device.name} {' '.join(device.nodes)} "
                         f"{wrapper_name(cell, device.model, w, l)} w={w:g} l={l:g} dvth={dvth:.9g}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def notes_for(corner):
    return [("corner", corner.name), ("process", corner.process), ("scheme", corner.scheme),
            ("life_s", f"{corner.life:.6g}"), ("duty", f"{law.DUTY:g}"), ("A", f"{law.A:.6g}"),
            ("n", f"{law.N:.6g}"), ("B", f"{law.B:.6g}")]


def build(cells, corners):
    table = None
    written = []
    for corner in corners.values():
        folder = NETLISTS / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        if not corner.fresh:
            table = table or law.read_shifts(law.SHIFT_CSV)
            if corner.name not in table:
                raise SnagError(f"{law.SHIFT_CSV}: no rows for corner {corner.name} (run snag law)")
        for cell in cells:
            source = FRESH / f"{cell}.spice"
            if not source.is_file():
                raise SnagError(f"missing netlist {source} (run snag netlists)")
            text = source.read_text()
            if not corner.fresh:
                text = age_text(text, cell, table[corner.name], notes_for(corner), str(source))
            target = folder / f"{cell}.spice"
            target.write_text(text)
            written.append(target)
    return written
