# ---------------------------------------------------------------------------
# deck.py  batch decks rendered from the templates
# ---------------------------------------------------------------------------
import hashlib
import string
from functools import lru_cache
from dataclasses import dataclass
from pathlib import Path

from . import grid, logic
from .config import SnagError, pdk_path
from .plan import (Point, capacitance_states, leakage_states, need_netlist, off_capacitance_states, point_arc,
                   point_sense, state_key)
from .spice import INCLUDE, included_files, kit_init, model_include

DECKS   = Path(__file__).resolve().parent / "decks"
COMMAND = "python3 -m snag characterize"

# Transients, in ns
NS              = 1e-9
PF              = 1e-12
START_NS        = 0.010
CAPACITANCE_NS  = 0.100
STEP_MIN_NS     = 0.0005
STEP_MAX_NS     = 0.010

# A transient whose stop time over its step exceeds this count is refused
# before it runs, so every run is bounded by its number of time points.
MAX_TIME_POINTS = 200000

# A three-state output's drive resistor, open except while its off-state
# capacitance is measured
DRIVE_OPEN_OHM = 1e15
DRIVE_ON_OHM   = 1.0

# Disable criterion: the current out of a three-state output, against a pull
# to the opposite rail and a fixed load, falls to a share of its enabled value
DISABLE_PULL_OHM      = 1000.0
DISABLE_LOAD_PF       = 0.005
DISABLE_CURRENT_SHARE = 0.05

# The deck's .ic holds the output at its rail while the operating point is
# solved, so the disable edge waits until the pull has settled it
DISABLE_SETTLE_NS = 0.6
DISABLE_TAIL_NS   = 1.0

# Every step of a batch runs at a gmin far below ngspice's default of 1e-12 S,
# the gmin that signoff/ci.toml and signoff/snag.toml set for signoff's own
# direct runs. The default carries most of the off current of small hvt cells
# at tt (about 60 times the device leakage of nand3b_1), and in a transient it
# drains the charge that subthreshold current leaves on the inner node of an
# NMOS stack, so a falling output driven from a lower input of the stack comes
# early.
GMIN = 1e-15


# ---------------------------------------------------------------------------
# Windows and steps
# ---------------------------------------------------------------------------
# The window of each edge is the input ramp plus a tail of a few expected
# slews of the slower output edge. The largest step is a twentieth of the
# faster of the ramp and the expected slew of the faster output edge, held
# within 0.5 ps and 10 ps. The expectation is a straight line in load from
# the top-load search of the most aged corner.

@dataclass(frozen=True)
class Estimate:
    intercept: float = 0.3
    slope: float = 20.0
    delay: float = 0.3
    fast_intercept: float = 0.3
    fast_slope: float = 20.0

    def slew(self, slew, load):
        return self.intercept * slew / grid.SLEW_HIGH_NS + self.slope * load + 0.002

    def fast_slew(self, slew, load):
        return self.fast_intercept * slew / grid.SLEW_HIGH_NS + self.fast_slope * load + 0.002


def timing(estimate, slew, load, scale=1.0, step_scale=1.0):
    """(ramp, tail, step) in ns for one point."""
    ramp = slew / 0.6
    tail = scale * (4.0 * estimate.slew(slew, load) + max(estimate.delay, 0.0) + 0.03)
    step = min(max(min(ramp, estimate.fast_slew(slew, load)) / 20.0, STEP_MIN_NS), STEP_MAX_NS) * step_scale
    return ramp, tail, step


def edges(start, ramp, tail):
    """Times of the rising input edge, the falling input edge and the stop, in ns."""
    first = start
    second = first + ramp + tail
    return first, second, second + ramp + tail


def bounded(step, stop, where):
    if stop / step > MAX_TIME_POINTS:
        raise SnagError(f"{where}: {stop:.6g} ns at a {step:.6g} ns step needs "
                        f"{stop / step:.0f} time points, more than {MAX_TIME_POINTS}")


# ---------------------------------------------------------------------------
# Templates
# ---------------------------------------------------------------------------

def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SnagError(f"missing deck template {path}")
    return path.read_text()


def render(name, **fields):
    try:
        return string.Template(template(name)).substitute(**fields)
    except (KeyError, ValueError) as err:
        raise SnagError(f"{DECKS / name}: cannot fill the template ({err})") from err


def fragment(name, **fields):
    """A step template without its header block, which ends at the first blank line."""
    text = render(name, **fields)
    head, blank, body = text.partition("\n\n")
    if not blank:
        raise SnagError(f"{DECKS / name}: no blank line after the header block")
    return body.rstrip("\n")


def seconds(ns):
    return f"{ns * NS:.6g}"


def farads(pf):
    return f"{pf * PF:.6g}"


def volts(value):
    return f"{value:.6g}"


def level_lines(plan, highs, lows=None):
    lows = lows or highs
    return "\n".join([f"alterparam lo_{pin}={volts(lows[pin])}" for pin in plan.inputs] +
                     [f"alterparam hi_{pin}={volts(highs[pin])}" for pin in plan.inputs])


def load_lines(plan, loads):
    return "\n".join(f"alterparam cl_{pin}={farads(loads.get(pin, 0.0))}" for pin in plan.outputs)


def output_level(plan, output, state):
    """0 or 1 for a driven output, None for a three-state output that is off."""
    if output in plan.three_state and logic.evaluate(logic.parse(plan.three_state[output]), state):
        return None
    return logic.evaluate(logic.parse(plan.functions[output]), state)


def initial_lines(plan, state, vdd, starts=None, drive=None):
    """Initial condition and drive of each three-state output for one step.

    A driven output starts at its level in the inputs' first state, a
    disabled one at the level in starts (the other rail of an enable edge).
    """
    lines = []
    for output in plan.three_state:
        level = output_level(plan, output, state)
        start = (starts or {}).get(output, level if level is not None else 0)
        low, high, ohm = (0.0, vdd, DRIVE_ON_OHM) if output == drive else (0.0, 0.0, DRIVE_OPEN_OHM)
        lines += [f"alterparam ic_{output}={volts(start * vdd)}", f"alterparam rd_{output}={ohm:g}",
                  f"alterparam dl_{output}={volts(low)}", f"alterparam dh_{output}={volts(high)}",
                  f"alterparam rp_{output}={DRIVE_OPEN_OHM:g}", f"alterparam vp_{output}=0"]
    return "\n".join(lines)


def three_state_lines(plan):
    """Initial condition, drive, pull and current probe of each three-state output."""
    lines = []
    for output in plan.three_state:
        lines += [f".param ic_{output}=0 rd_{output}={DRIVE_OPEN_OHM:g} dl_{output}=0 dh_{output}=0",
                  f".param rp_{output}={DRIVE_OPEN_OHM:g} vp_{output}=0",
                  f".ic v({output})={{ic_{output}}}",
                  f"vprobe_{output} {cell_pin(plan, output)} {output} 0",
                  f"rdrive_{output} {output} drive_{output} {{rd_{output}}}",
                  f"vdrive_{output} drive_{output} 0 pulse({{dl_{output}}} {{dh_{output}}} {{snag_start}} "
                  f"{{snag_ramp}} {{snag_ramp}} {{snag_width}} {{snag_period}})",
                  f"rpull_{output} {output} pull_{output} {{rp_{output}}}",
                  f"vpull_{output} pull_{output} 0 {{vp_{output}}}"]
    return "\n".join(lines)


def cell_pin(plan, port):
    """The node of a cell port; a three-state output reaches its net through a current probe."""
    return f"pin_{port}" if port in plan.three_state else port


def disable_keys(points):
    """(input, output, state, slew) of each disable step, in the order of the three-state points.

    The disable edge runs at the fixed load of the criterion, so one step
    serves every load of a slew.
    """
    return list(dict.fromkeys((p.input, p.output, p.state, p.slew) for p in points))


def disable_timing(slew, scale=1.0):
    """(ramp, stop, step) in ns of a disable step."""
    ramp = slew / 0.6
    stop = DISABLE_SETTLE_NS + ramp + scale * DISABLE_TAIL_NS
    tau = DISABLE_PULL_OHM * DISABLE_LOAD_PF * 1e-3
    step = min(max(min(ramp, tau) / 20.0, STEP_MIN_NS), STEP_MAX_NS)
    return ramp, stop, step


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def split_points(batch):
    """The batch's combinational points and its three-state points, in batch order."""
    data, three_state = [], []
    for point in batch.points:
        (three_state if point_arc(batch.plan, point).three_state else data).append(point)
    return data, three_state


def point_steps(batch, scale):
    plan, corner, vdd = batch.plan, batch.corner, batch.corner.vdd
    data, three_state = split_points(batch)
    texts = []
    for template, points in (("point.sp", data), ("three_state.sp", three_state)):
        for number, point in enumerate(points):
            ramp, tail, time_step = timing(batch.estimates[f"{point.input}>{point.output}"],
                                           point.slew, point.load, scale, batch.step_scale)
            first, second, stop = edges(START_NS, ramp, tail)
            bounded(time_step, stop, f"{plan.name} {point.key}")
            state = dict(point.state)
            sense = point_sense(plan, point)
            edge_1, edge_2 = ("rise", "fall") if sense > 0 else ("fall", "rise")
            low, high = volts(0.2 * vdd), volts(0.8 * vdd)
            span = {"rise": (low, high), "fall": (high, low)}
            fields = dict(
                number=number, input=point.input, output=point.output,
                state=state_key(state), slew=f"{point.slew:.6g}", load=f"{point.load:.6g}",
                ramp=seconds(ramp), width=seconds(tail), period=seconds(4 * stop),
                loads=load_lines(plan, {point.output: point.load}),
                step=seconds(time_step), stop=seconds(stop), end=seconds(stop - time_step / 2),
                half=volts(vdd / 2), start_1=seconds(first), start_2=seconds(second),
                edge_1=edge_1, edge_2=edge_2, from_1=span[edge_1][0], to_1=span[edge_1][1],
                from_2=span[edge_2][0], to_2=span[edge_2][1])
            if template == "point.sp":
                lows = {**{pin: state.get(pin, 0) * vdd for pin in plan.inputs}, point.input: 0.0}
                highs = {**lows, point.input: vdd}
                first_state = {**state, point.input: 0}
                texts.append(fragment(template, levels=level_lines(plan, highs, lows),
                                      initial=initial_lines(plan, first_state, vdd), **fields))
                continue

            # the pin starts at its disabling level and the output at the other rail
            enabling = logic.enabling_level(point_arc(plan, point), plan.three_state[point.output])
            lows = {**{pin: state.get(pin, 0) * vdd for pin in plan.inputs}, point.input: (1 - enabling) * vdd}
            highs = {**lows, point.input: enabling * vdd}
            starts = {point.output: 0 if sense > 0 else 1}
            fields.update(stop=seconds(second), end=seconds(second - time_step / 2))
            texts.append(fragment(
                template, levels=level_lines(plan, highs, lows),
                initial=initial_lines(plan, {**state, point.input: 1 - enabling}, vdd, starts),
                in_1="rise" if enabling else "fall", **fields))
    texts += disable_steps(batch, three_state, scale)
    return texts


def disable_steps(batch, points, scale):
    plan, vdd = batch.plan, batch.corner.vdd
    texts = []
    for number, (input_pin, output, state_items, slew) in enumerate(disable_keys(points)):
        state = dict(state_items)
        ramp, stop, time_step = disable_timing(slew, scale)
        bounded(time_step, stop, f"{plan.name} disable {input_pin}>{output}|{state_key(state)}|{slew:.6g}")
        arc = point_arc(plan, Point(input_pin, output, state_items, slew, DISABLE_LOAD_PF, "disable"))
        enabling = logic.enabling_level(arc, plan.three_state[output])
        lows = {**{pin: state.get(pin, 0) * vdd for pin in plan.inputs}, input_pin: enabling * vdd}
        highs = {**lows, input_pin: (1 - enabling) * vdd}
        driven = {**state, input_pin: enabling}
        high = output_level(plan, output, driven)
        if high is None:
            raise SnagError(f"{plan.name}: {input_pin} at {enabling} leaves {output} off in state {state_key(state)}")
        texts.append(fragment(
            "disable.sp", number=number, input=input_pin, output=output, state=state_key(state),
            slew=f"{slew:.6g}", settle=seconds(DISABLE_SETTLE_NS), start=seconds(START_NS),
            ramp=seconds(ramp), width=seconds(stop), period=seconds(4 * stop),
            levels=level_lines(plan, highs, lows), loads=load_lines(plan, {output: DISABLE_LOAD_PF}),
            initial=initial_lines(plan, driven, vdd),
            pull=f"alterparam rp_{output}={DISABLE_PULL_OHM:g}\nalterparam vp_{output}={volts(0.0 if high else vdd)}",
            step=seconds(time_step), stop=seconds(stop), end=seconds(stop - time_step / 2),
            start_1=seconds(DISABLE_SETTLE_NS), before=seconds(DISABLE_SETTLE_NS / 2),
            half=volts(vdd / 2), in_1="fall" if enabling else "rise", share=f"{DISABLE_CURRENT_SHARE:g}",
            current_edge="fall" if high else "rise"))
    return texts


def capacitance_steps(batch, scale):
    plan, vdd = batch.plan, batch.corner.vdd
    ramp = CAPACITANCE_NS / 0.6
    tail = scale * max(timing(estimate, CAPACITANCE_NS, 0.0)[1] for estimate in batch.estimates.values())
    first, second, stop = edges(START_NS, ramp, tail)
    bounded(STEP_MAX_NS, stop, f"{plan.name} capacitance")
    texts = []
    for number, (pin, state) in enumerate(capacitance_states(plan).items()):
        lows = {**{p: state.get(p, 0) * vdd for p in plan.inputs}, pin: 0.0}
        highs = {**lows, pin: vdd}
        texts.append(fragment(
            "capacitance.sp", number=number, pin=pin, ramp=seconds(ramp), width=seconds(tail),
            period=seconds(4 * stop), levels=level_lines(plan, highs, lows), loads=load_lines(plan, {}),
            initial=initial_lines(plan, {**state, pin: 0}, vdd),
            step=seconds(STEP_MAX_NS), stop=seconds(stop), start_1=seconds(first),
            start_2=seconds(second)))
    for number, (output, state) in enumerate(off_capacitance_states(plan)):
        levels = {p: state[p] * vdd for p in plan.inputs}
        texts.append(fragment(
            "off_capacitance.sp", number=number, output=output, state=state_key(state),
            ramp=seconds(ramp), width=seconds(tail), period=seconds(4 * stop),
            levels=level_lines(plan, levels), loads=load_lines(plan, {}),
            initial=initial_lines(plan, state, vdd, drive=output),
            step=seconds(STEP_MAX_NS), stop=seconds(stop), start_1=seconds(first),
            start_2=seconds(second)))
    return texts


def leakage_steps(batch):
    plan, vdd = batch.plan, batch.corner.vdd
    texts = []
    for number, state in enumerate(leakage_states(plan)):
        levels = {pin: state[pin] * vdd for pin in plan.inputs}
        texts.append(fragment("leakage.sp", number=number, state=state_key(state),
                              levels=level_lines(plan, levels), initial=initial_lines(plan, state, vdd),
                              vdd=volts(vdd)))
    return texts


def deck_text(batch, scale=1.0):
    """run.sp of a batch: its points, then capacitance, then leakage."""
    plan, corner = batch.plan, batch.corner
    netlist = need_netlist(corner, plan.name).resolve()
    steps = point_steps(batch, scale)
    if batch.capacitance:
        steps += capacitance_steps(batch, scale)
    if batch.leakage:
        steps += leakage_steps(batch)
    return render(
        "arc.sp",
        models=model_include(corner.process),
        netlist=netlist,
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        gmin=f"{GMIN:g}",
        start=seconds(START_NS),
        ramp=seconds(0.01),
        width=seconds(1.0),
        period=seconds(10.0),
        levels="\n".join(f".param lo_{pin}=0 hi_{pin}=0" for pin in plan.inputs),
        load_values="\n".join(f".param cl_{pin}=0" for pin in plan.outputs),
        sources="\n".join(f"vin_{pin} {pin} 0 pulse({{lo_{pin}}} {{hi_{pin}}} {{snag_start}} "
                          f"{{snag_ramp}} {{snag_ramp}} {{snag_width}} {{snag_period}})"
                          for pin in plan.inputs),
        loads="\n".join(f"cload_{pin} {pin} 0 {{cl_{pin}}}" for pin in plan.outputs),
        three_state=three_state_lines(plan),
        ports=" ".join(cell_pin(plan, port) for port in plan.ports),
        cell=plan.name,
        corner=corner.name,
        command=COMMAND,
        steps="\n".join(steps),
    )


# ---------------------------------------------------------------------------
# Cache key
# ---------------------------------------------------------------------------
# A batch is run again when anything ngspice reads changes, or the code that
# renders its deck or turns its output into results. Comment lines never
# enter the key, so the provenance lines of generated netlists and model
# copies (command, commit) do not run a batch again.

PACKAGE     = Path(__file__).resolve().parent
KEY_SOURCES = tuple(PACKAGE / name for name in ("deck.py", "batch.py", "plan.py", "spice.py"))


def spice_lines(text, title=False):
    """The lines of a SPICE text that ngspice reads: no comment or blank line, blanks collapsed.

    A deck's first line is its title, which ngspice never reads as a statement.
    """
    lines = text.splitlines()[1:] if title else text.splitlines()
    return "\n".join(" ".join(line.split()) for line in lines
                     if line.strip() and not line.lstrip().startswith("*"))


def read_files(path, seen=None):
    """A SPICE file and every file its .include lines name, depth first, each once."""
    seen = [] if seen is None else seen
    path = Path(path).resolve()
    if not path.is_file():
        raise SnagError(f"missing included file {path}")
    if path in seen:
        return seen
    seen.append(path)
    for included in included_files(path):
        read_files(included, seen)
    return seen


@lru_cache(maxsize=None)
def kit_digest(path, size, mtime_ns):
    """Digest of a kit file's statements; the PDK is read-only, so its files are read once."""
    return hashlib.sha256(spice_lines(Path(path).read_text(errors="replace")).encode()).hexdigest()


def file_digest(path):
    path = Path(path)
    if path.is_relative_to(pdk_path().resolve()):
        status = path.stat()
        return kit_digest(str(path), status.st_size, status.st_mtime_ns)
    return hashlib.sha256(spice_lines(path.read_text(errors="replace")).encode()).hexdigest()


def source_digest(paths=None):
    """Digest of the deck templates and the modules that render decks and read their output."""
    paths = list(paths or KEY_SOURCES) + sorted(DECKS.glob("*.sp"))
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).name.encode() + b"\0" + Path(path).read_bytes() + b"\0")
    return digest.hexdigest()


def batch_hash(batch, sources=None):
    """Key of a batch's result: spinit, deck, included files, corner and the source digest."""
    corner = batch.corner
    deck = deck_text(batch)
    files = []
    for line in deck.splitlines():
        if match := INCLUDE.match(line.strip()):
            read_files(match.group(1), files)

    digest = hashlib.sha256()
    parts = [spice_lines(kit_init()), spice_lines(deck, title=True), source_digest(sources),
             repr((corner.name, corner.process, corner.vdd, corner.temp, corner.scheme, corner.life))]
    parts += [f"{path}\0{file_digest(path)}" for path in files]
    for part in parts:
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()
