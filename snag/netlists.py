# ---------------------------------------------------------------------------
# netlists.py  plain cell netlists from the kit's SPICE view
# ---------------------------------------------------------------------------
from pathlib import Path

from .config import NETLISTS, SnagError, kit_spice
from .spice import parse_subckts

FRESH = NETLISTS / "fresh"


def node(name):
    return name.replace("#", "")


def device_line(device, model=None, nodes=None):
    """One X line. The kit writes W=520000u, which is 0.52 in the models' micrometre units."""
    nodes = nodes or [node(n) for n in device.nodes]
    params = " ".join(f"{key}={value:.6g}" for key, value in device.params.items())
    return f"{device.name} {' '.join(nodes)} {model or device.model} {params}"


def write_fresh(subckt, folder=FRESH):
    names = {}
    for device in subckt.devices:
        for original in device.nodes:
            clean = node(original)
            if names.setdefault(clean, original) != original:
                raise SnagError(f"{subckt.path}:{device.line}: nodes {original} and "
                                f"{names[clean]} both become {clean}")
    lines = [f"* {subckt.name}: kit SPICE view, sizes in um",
             f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    lines += [device_line(device) for device in subckt.devices]
    lines += [".ends", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{subckt.name}.spice"
    path.write_text("\n".join(lines))
    return path


def build(cells, folder=FRESH):
    source = kit_spice()
    subckts = parse_subckts(source.read_text(), str(source))
    paths = []
    for cell in cells:
        if cell not in subckts:
            raise SnagError(f"{source}: no .subckt {cell}")
        paths.append(write_fresh(subckts[cell], folder))
    return paths
