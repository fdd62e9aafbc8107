# ---------------------------------------------------------------------------
# deck.py  batch decks rendered from the templates
# ---------------------------------------------------------------------------
import hashlib
import string
from dataclasses import dataclass
from pathlib import Path

from . import grid, law, logic
from .config import SnagError
from .plan import (capacitance_states, leakage_states, need_netlist, off_capacitance_states, point_arc,
                   point_sense, state_key)
from .spice import included_files, kit_init, model_include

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

# Leakage runs at a gmin far below ngspice's default of 1e-12 S, which would
# otherwise carry most of the off current of small hvt cells at tt (about 60
# times the device leakage of nand3b_1). signoff/ci.toml sets the same gmin.
LEAKAGE_GMIN = 1e-15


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
                  f"alterparam dl_{output}={volts(low)}", f"alterparam dh_{output}={volts(high)}"]
    return "\n".join(lines)


def three_state_lines(plan):
    lines = []
    for output in plan.three_state:
        lines += [f".param ic_{output}=0 rd_{output}={DRIVE_OPEN_OHM:g} dl_{output}=0 dh_{output}=0",
                  f".ic v({output})={{ic_{output}}}",
                  f"rdrive_{output} {output} drive_{output} {{rd_{output}}}",
                  f"vdrive_{output} drive_{output} 0 pulse({{dl_{output}}} {{dh_{output}}} {{snag_start}} "
                  f"{{snag_ramp}} {{snag_ramp}} {{snag_width}} {{snag_period}})"]
    return "\n".join(lines)


def disable_device(plan, point):
    """The supply device of the stage that drove the output before a disable edge."""
    return plan.enable_devices[point.output][1 if point_sense(plan, point) > 0 else 0]


def off_rail(device, corner):
    """Level at which the gate of a supply device holds it off."""
    return corner.vdd if device.polarity < 0 else 0.0


def disable_target(plan, corner, point, thresholds):
    """(probe, crossing level, edge) of a disable edge at the supply device's gate."""
    device = disable_device(plan, point)
    vth = law.corner_threshold(thresholds, corner, device.model, device.w, device.l)
    if device.polarity < 0:
        return device.probe(plan.ports), corner.vdd - vth, "rise"
    return device.probe(plan.ports), vth, "fall"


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
    thresholds = law.read_shifts() if three_state else None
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
            in_1, in_2 = ("rise", "fall") if enabling else ("fall", "rise")
            gate, off, gate_edge = disable_target(plan, corner, point, thresholds)
            starts = {point.output: 0 if sense > 0 else 1}
            texts.append(fragment(
                template, levels=level_lines(plan, highs, lows),
                initial=initial_lines(plan, {**state, point.input: 1 - enabling}, vdd, starts),
                in_1=in_1, in_2=in_2, gate=gate, off=volts(off), gate_edge=gate_edge, **fields))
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
                              gmin=f"{LEAKAGE_GMIN:g}", vdd=volts(vdd)))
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
        ports=" ".join(plan.ports),
        cell=plan.name,
        corner=corner.name,
        command=COMMAND,
        steps="\n".join(steps),
    )


def batch_hash(batch):
    digest = hashlib.sha256(kit_init().encode())
    digest.update(deck_text(batch).encode())
    netlist = need_netlist(batch.corner, batch.plan.name)
    for path in [netlist] + included_files(netlist):
        digest.update(path.read_bytes())
    corner = batch.corner
    digest.update(repr((corner.name, corner.process, corner.vdd, corner.temp,
                        corner.scheme, corner.life)).encode())
    return digest.hexdigest()
