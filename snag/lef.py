# ---------------------------------------------------------------------------
# lef.py  cell sizes and pins from the kit LEF
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

from .config import SnagError, kit_lef


@dataclass
class Macro:
    name: str
    line: int
    width: float = None
    height: float = None
    pins: dict = field(default_factory=dict)
    uses: dict = field(default_factory=dict)

    @property
    def area(self):
        # Sizes sit on a 5 nm grid, so six decimals keep the product exact
        return round(self.width * self.height, 6)

    def signal_pins(self):
        return {name: direction for name, direction in self.pins.items()
                if self.uses.get(name, "SIGNAL") not in ("POWER", "GROUND")}


def statements(text):
    """Words of each line with any closing semicolon removed, and whether it had one."""
    for line_no, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        closed = words[-1].endswith(";")
        if words[-1] == ";":
            words.pop()
        elif closed:
            words[-1] = words[-1][:-1]
        if words:
            yield line_no, words, closed


def parse(text, path="<text>"):
    macros = {}
    macro = None
    pin = None
    for line_no, words, closed in statements(text):
        head = words[0]
        if head == "MACRO":
            if macro is not None:
                raise SnagError(f"{path}:{line_no}: MACRO inside MACRO {macro.name} (line {macro.line})")
            if len(words) != 2:
                raise SnagError(f"{path}:{line_no}: MACRO needs exactly one name")
            macro = Macro(words[1], line_no)
        elif macro is None:
            continue
        elif head == "PIN" and pin is None:
            if len(words) != 2:
                raise SnagError(f"{path}:{line_no}: PIN needs exactly one name")
            pin = words[1]
            macro.pins[pin] = None
        elif head == "SIZE" and pin is None:
            if len(words) != 4 or words[2] != "BY" or not closed:
                raise SnagError(f"{path}:{line_no}: SIZE must read 'SIZE W BY H ;'")
            try:
                macro.width, macro.height = float(words[1]), float(words[3])
            except ValueError as err:
                raise SnagError(f"{path}:{line_no}: bad SIZE number ({err})") from err
            if macro.width <= 0 or macro.height <= 0:
                raise SnagError(f"{path}:{line_no}: SIZE of {macro.name} is not positive")
        elif head == "DIRECTION" and pin is not None:
            macro.pins[pin] = " ".join(words[1:])
        elif head == "USE" and pin is not None and len(words) == 2:
            macro.uses[pin] = words[1]
        elif head == "END" and len(words) == 2:
            if pin is not None and words[1] == pin:
                pin = None
            elif pin is None and words[1] == macro.name:
                if macro.width is None:
                    raise SnagError(f"{path}:{macro.line}: MACRO {macro.name} has no SIZE")
                macros[macro.name] = macro
                macro = None
    if macro is not None:
        raise SnagError(f"{path}:{macro.line}: MACRO {macro.name} has no END {macro.name}")
    return macros


_cache = {}


def read(path=None):
    path = Path(path) if path else kit_lef()
    if not path.is_file():
        raise SnagError(f"missing LEF file {path}")
    key = (str(path.resolve()), path.stat().st_mtime_ns)
    if key not in _cache:
        _cache[key] = parse(path.read_text(), str(path))
    return _cache[key]


def macro(cell, path=None):
    macros = read(path)
    if cell not in macros:
        raise SnagError(f"{path or kit_lef()}: no MACRO {cell}")
    return macros[cell]


def area(cell, path=None):
    """Cell area in um^2, SIZE W BY H of the cell's MACRO."""
    return macro(cell, path).area
