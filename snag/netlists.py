# ---------------------------------------------------------------------------
# netlists.py  plain cell netlists from the kit's SPICE view
# ---------------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

from .config import NETLISTS, SnagError, kit_spice
from .spice import model_names, parse_subckts

FRESH = NETLISTS / "fresh"


def node(name):
    return name.replace("#", "")


def device_line(device, model=None, nodes=None):
    """One X line. The kit writes W=520000u, which is 0.52 in the models' micrometre units."""
    nodes = nodes or [node(n) for n in device.nodes]
    params = " ".join(f"{key}={value:.6g}" for key, value in device.params.items())
    return f"{device.name} {' '.join(nodes)} {model or device.model} {params}"


def merge(devices):
    """Parallel devices as one instance each, with the count in m."""
    merged, order = {}, []
    for device in devices:
        if len(device.nodes) != 4:
            raise SnagError(f"{device.name} at line {device.line} has {len(device.nodes)} nodes, expected 4")
        drain, gate, source, bulk = (node(n) for n in device.nodes)
        size = tuple(sorted((k, v) for k, v in device.params.items() if k != "m"))
        key = (device.model, size, gate, bulk, frozenset((drain, source)))
        count = device.params.get("m", 1.0)
        if key in merged:
            first = merged[key]
            merged[key] = replace(first, params={**first.params, "m": first.params.get("m", 1.0) + count})
        else:
            merged[key] = device
            order.append(key)
    return [merged[key] for key in order]


def check_models(subckt, known):
    for device in subckt.devices:
        if device.model not in known:
            raise SnagError(f"{subckt.path}:{device.line}: {device.name} of {subckt.name} uses "
                            f"{device.model}, which the five model files of the kit do not define")


def write_fresh(subckt, folder=FRESH):
    names = {}
    for device in subckt.devices:
        for original in device.nodes:
            clean = node(original)
            if names.setdefault(clean, original) != original:
                raise SnagError(f"{subckt.path}:{device.line}: nodes {original} and "
                                f"{names[clean]} both become {clean}")
    lines = [f"* {subckt.name}: kit SPICE view, sizes in um, parallel devices merged with m",
             f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    lines += [device_line(device) for device in merge(subckt.devices)]
    lines += [".ends", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{subckt.name}.spice"
    path.write_text("\n".join(lines))
    return path


def build(cells, folder=FRESH):
    source = kit_spice()
    subckts = parse_subckts(source.read_text(), str(source))
    known = model_names()
    paths = []
    for cell in cells:
        if cell not in subckts:
            raise SnagError(f"{source}: no .subckt {cell}")
        check_models(subckts[cell], known)
        paths.append(write_fresh(subckts[cell], folder))
    return paths
