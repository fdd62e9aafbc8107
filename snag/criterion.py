# ---------------------------------------------------------------------------
# criterion.py  disable criterion search against the kit's tables
# ---------------------------------------------------------------------------
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import deck, report
from .config import BUILD, PREFIX, SnagError, load_corners
from .plan import need_netlist
from .spice import model_include, read_subckt, run_deck

COMMAND = "python3 -m snag criterion"
STEP    = "criterion"
RUNS    = BUILD / "criterion"
CSV     = report.REPORTS / "disable_criterion.csv"
SUMMARY = report.REPORTS / "disable_criterion.md"

CELL, DATA, ENABLE, OUTPUT = PREFIX + "ebufn_8", "A", "TE_B", "Z"
CORNERS = ("tt", "ss", "ff")

# A high drives Z high and gives cell_fall (1 to Z), A low gives cell_rise
TABLE_OF_LEVEL = {1: "cell_fall", 0: "cell_rise"}
TABLES = ("cell_rise", "cell_fall")

# Search
PULL_KOHM   = (1, 2, 5, 10, 20, 50)
LOAD_FF     = (0.0, 5.0, 10.25)
CURRENT_PCT = (1, 5, 10, 20, 50)
VOLTAGE_PCT = (5, 10, 20)

# The specification's bound on the kit median error of plain netlists
BOUND = 0.25

# Windows, in ns and pF
START_NS  = 0.05
SETTLE_NS = 1.0
TAU_COUNT = 8
PIN_PF    = 0.025

# A voltage threshold that lies beyond the opposite rail from Z's enabled
# level is never crossed. The deck then skips its measure and writes this
# word, and the candidate is listed but not ranked.
UNREACHABLE = "unreachable"

# The tail after the ramp is SETTLE_NS plus TAU_COUNT time constants of the
# pull against the load and PIN_PF, which stands above the 12.25 fF that Z
# carries with its driver off at tt. The 1% current threshold needs 4.6 time
# constants. A threshold that the window misses fails its measure.


# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Threshold:
    kind: str
    percent: float

    @property
    def name(self):
        return f"{self.kind}_{self.percent:g}"

    @property
    def label(self):
        what = "of the enabled current" if self.kind == "current" else "of the supply moved"
        return f"{self.kind} {self.percent:g}% {what}"


THRESHOLDS = ([Threshold("current", p) for p in CURRENT_PCT] +
              [Threshold("voltage", p) for p in VOLTAGE_PCT])


@dataclass(frozen=True)
class Candidate:
    kohm: float
    load_ff: float
    threshold: Threshold

    @property
    def label(self):
        return f"{self.kohm:g} kohm, {self.load_ff:g} fF, {self.threshold.label}"

    @property
    def order(self):
        """Search order: pull, then load, then current before voltage, then percentage."""
        return (self.kohm, self.load_ff, self.threshold.kind != "current", self.threshold.percent)


def candidates():
    return [Candidate(kohm, load, threshold) for kohm in PULL_KOHM for load in LOAD_FF for threshold in THRESHOLDS]


@dataclass
class Score:
    candidate: Candidate
    medians: dict

    @property
    def reachable(self):
        return all(value is not None for value in self.medians.values())

    @property
    def largest(self):
        if not self.reachable:
            raise SnagError(f"{self.candidate.label} has no median where its threshold is unreachable")
        return max(self.medians.values())


# ---------------------------------------------------------------------------
# Error against the kit
# ---------------------------------------------------------------------------

def entry_errors(ours, kit, where):
    """|ours - kit| / |kit| of every kit entry; ours has one time for each slew of index_1."""
    if len(ours) != len(kit.index_1):
        raise SnagError(f"{where}: {len(ours)} disable times for {len(kit.index_1)} kit slews")
    errors = []
    for slew, value, row in zip(kit.index_1, ours, kit.values):
        if not math.isfinite(value):
            raise SnagError(f"{where}: disable time {value} at slew {slew:g} ns is not finite")
        for entry in row:
            if not math.isfinite(entry) or entry == 0:
                raise SnagError(f"{where}: kit entry {entry} at slew {slew:g} ns gives no relative error")
            errors.append(abs(value - entry) / abs(entry))
    return errors


def corner_median(ours, kit, where):
    """Median error over every entry of both tables, or None where a time is unreachable.

    ours and kit are keyed by table name.
    """
    missing = [name for name in TABLES if name not in ours or name not in kit]
    if missing:
        raise SnagError(f"{where}: no {', '.join(missing)} to compare")
    if any(value is None for name in TABLES for value in ours[name]):
        return None
    errors = []
    for name in TABLES:
        errors += entry_errors(ours[name], kit[name], f"{where} {name}")
    return statistics.median(errors)


def score(candidate, medians, corners=CORNERS):
    missing = [name for name in corners if name not in medians]
    if missing:
        raise SnagError(f"{candidate.label}: no median at corner {', '.join(missing)}")
    return Score(candidate, {name: medians[name] for name in corners})


def ranked(scores):
    """Reachable candidates, least largest-corner median first.

    Ties go to the candidate first in the search order.
    """
    return sorted((s for s in scores if s.reachable), key=lambda s: (s.largest, s.candidate.order))


def pick(scores):
    ordered = ranked(scores)
    if not ordered:
        raise SnagError(f"no reachable candidate among {len(scores)} to pick from")
    return ordered[0]


def adopted(best, bound=BOUND):
    """The pick is adopted only if its median is within the bound at every fresh corner."""
    return all(value <= bound for value in best.medians.values())


# ---------------------------------------------------------------------------
# Kit tables
# ---------------------------------------------------------------------------

def kit_tables(corners):
    """{corner: {table name: Table}} from the kit's Liberty files, for comparison only."""
    return {corner.name: report.disable_tables(report.kit_library(corner), CELL, OUTPUT, ENABLE)
            for corner in corners}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    kohm: float
    load_ff: float
    slew: float


def window(step):
    """(ramp, stop, time step) in ns of one step."""
    ramp = step.slew / 0.6
    tau = step.kohm * (step.load_ff / 1000 + PIN_PF)
    stop = START_NS + ramp + SETTLE_NS + TAU_COUNT * tau
    time_step = min(max(min(ramp, tau) / 20, deck.STEP_MIN_NS), deck.STEP_MAX_NS)
    return ramp, stop, time_step


def shift(threshold, corner):
    """Distance in V that Z moves for a voltage threshold, as the deck writes it."""
    return float(deck.volts(threshold.percent / 100 * corner.vdd))


def reachable(threshold, corner, high, level):
    """Whether Z, starting from its enabled level, can move by the threshold before the opposite rail."""
    if high:
        return level - shift(threshold, corner) > 0
    return level + shift(threshold, corner) < corner.vdd


def measure_lines(corner, high):
    half = deck.volts(corner.vdd / 2)
    start = deck.seconds(START_NS)
    trig = f"trig v({ENABLE}) val={half} rise=1 td={start}"
    lines = []
    for threshold in THRESHOLDS:
        name = threshold.name
        if threshold.kind == "current":
            lines += [f"let cut_{name} = on_current * {threshold.percent / 100:g}",
                      f"meas tran {name} {trig} targ i(vprobe) val=$&cut_{name} fall=1 td={start}"]
            continue
        distance = deck.volts(shift(threshold, corner))
        edge, sign, test = ("fall", "-", "> 0") if high else ("rise", "+", f"< {deck.volts(corner.vdd)}")
        lines += [f"let cut_{name} = on_level {sign} {distance}",
                  f"set text_{name} = {UNREACHABLE}",
                  f"if cut_{name} {test}",
                  f"meas tran {name} {trig} targ v({OUTPUT}) val=$&cut_{name} {edge}=1 td={start}",
                  f'set text_{name} = "$&{name}"',
                  "end"]
    return "\n".join(lines)


def step_text(number, step, corner, high):
    ramp, stop, time_step = window(step)
    deck.bounded(time_step, stop, f"{corner.name} A {int(high)} step {number}")
    return deck.fragment(
        "disable_search_step.sp", number=number, kohm=f"{step.kohm:g}", load=f"{step.load_ff / 1000:.6g}",
        slew=f"{step.slew:.6g}", ramp=deck.seconds(ramp), width=deck.seconds(2 * stop),
        period=deck.seconds(4 * stop), ohm=f"{step.kohm * 1000:g}", farad=deck.farads(step.load_ff / 1000),
        step=deck.seconds(time_step), stop=deck.seconds(stop), start=deck.seconds(START_NS),
        output=OUTPUT, measures=measure_lines(corner, high),
        values=" ".join(f"$&{t.name}" if t.kind == "current" else f"$text_{t.name}" for t in THRESHOLDS))


def deck_text(corner, high, steps):
    netlist = need_netlist(corner, CELL).resolve()
    ports = read_subckt(netlist, CELL).ports
    if OUTPUT not in ports or DATA not in ports or ENABLE not in ports:
        raise SnagError(f"{netlist}: .subckt {CELL} lacks {DATA}, {ENABLE} or {OUTPUT}")
    # the probe points along the enabled current, so it is positive before the edge
    probe = f"vprobe {OUTPUT} zext 0" if high else f"vprobe zext {OUTPUT} 0"
    return deck.render(
        "disable_search.sp", cell=CELL, corner=corner.name, level="high" if high else "low",
        command=COMMAND, models=model_include(corner.process), netlist=netlist, temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", start=deck.seconds(START_NS), ramp=deck.seconds(0.01), width=deck.seconds(1.0),
        period=deck.seconds(10.0), data=DATA, data_level=deck.volts(corner.vdd if high else 0.0),
        enable=ENABLE, probe=probe, net="zext", rail="VGND" if high else "VPWR", ports=" ".join(ports),
        steps="\n".join(step_text(number, step, corner, high) for number, step in enumerate(steps)))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

COLUMNS = ["on_current", "on_level"] + [threshold.name for threshold in THRESHOLDS]


def result_row(words, line_no, path, corner, high):
    """(step number, {threshold name: ns, or None where unreachable}) of one echoed row."""
    where = f"{path}:{line_no}"
    if len(words) != len(COLUMNS) + 1:
        raise SnagError(f"{where}: expected {len(COLUMNS) + 1} columns, found {len(words)}")
    values = {}
    for name, word in zip(["step"] + COLUMNS, words):
        if word == UNREACHABLE and name.startswith("voltage_"):
            values[name] = None
            continue
        try:
            values[name] = float(word)
        except ValueError:
            raise SnagError(f"{where}: {name} '{word}' is not a number") from None
        if not math.isfinite(values[name]):
            raise SnagError(f"{where}: {name} {word} is not finite")
    if values["on_current"] <= 0:
        raise SnagError(f"{where}: enabled current {values['on_current']:g} A is not positive, "
                        f"so Z was not driven against the pull")
    times = {}
    for threshold in THRESHOLDS:
        value = values[threshold.name]
        if threshold.kind == "voltage":
            expected = reachable(threshold, corner, high, values["on_level"])
            if (value is not None) != expected:
                raise SnagError(f"{where}: {threshold.name} is {'measured' if value is not None else UNREACHABLE}, "
                                f"but from an enabled level of {values['on_level']:g} V it is "
                                f"{'reachable' if expected else UNREACHABLE}")
        times[threshold.name] = None if value is None else value / deck.NS
    return values["step"], times


def read_results(path, steps, corner, high):
    """Times of every step, in step order; a missing, repeated, garbled or undriven row fails."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing ngspice output {path}")
    found = {}
    for line_no, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        number, times = result_row(line.split(), line_no, path, corner, high)
        if number != int(number) or not 0 <= number < len(steps):
            raise SnagError(f"{path}:{line_no}: row index {number:g} is not a step of this batch")
        if int(number) in found:
            raise SnagError(f"{path}:{line_no}: row {int(number)} repeats")
        found[int(number)] = times
    missing = [k for k in range(len(steps)) if k not in found]
    if missing:
        raise SnagError(f"{path}: no result for step {missing[0]}"
                        + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return [found[k] for k in range(len(steps))]


def slews(kit, corner, high):
    return kit[corner.name][TABLE_OF_LEVEL[int(high)]].index_1


def batch_steps(slew_axis):
    return [Step(kohm, load, slew) for kohm in PULL_KOHM for load in LOAD_FF for slew in slew_axis]


def run_batch(corner, high, steps, folder):
    """(times of every step, core-seconds) of one corner and level of A."""
    folder = Path(folder)
    (folder / "search.txt").unlink(missing_ok=True)
    run = run_deck(folder, {"run.sp": deck_text(corner, high, steps)})
    return read_results(folder / "search.txt", steps, corner, high), run.core_seconds


def search(corners, kit, jobs):
    """{(corner, table): {(kohm, load): [times by slew]}}, transients and core-seconds."""
    batches = [(corner, high) for corner in corners for high in (True, False)]
    times, core_seconds, transients = {}, 0.0, 0
    with ThreadPoolExecutor(max_workers=max(jobs, 1)) as pool:
        futures = []
        for corner, high in batches:
            steps = batch_steps(slews(kit, corner, high))
            folder = RUNS / corner.name / ("a_high" if high else "a_low")
            futures.append((corner, high, steps, pool.submit(run_batch, corner, high, steps, folder)))
        for corner, high, steps, future in futures:
            results, seconds = future.result()
            core_seconds += seconds
            transients += len(steps)
            table = times.setdefault((corner.name, TABLE_OF_LEVEL[int(high)]), {})
            for step, result in zip(steps, results):
                table.setdefault((step.kohm, step.load_ff), []).append(result)
            print(f"snag criterion: {corner.name} A {'high' if high else 'low'}, {len(steps)} transients, "
                  f"{seconds:.1f} core-s", file=sys.stderr)
    return times, transients, core_seconds


def scores(times, kit, corners):
    out = []
    for candidate in candidates():
        medians = {}
        for corner in corners:
            ours = {name: [result[candidate.threshold.name]
                           for result in times[(corner, name)][(candidate.kohm, candidate.load_ff)]]
                    for name in TABLES}
            medians[corner] = corner_median(ours, kit[corner], f"{candidate.label} at {corner}")
        out.append(score(candidate, medians, corners))
    return out


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

def pct(value):
    return UNREACHABLE if value is None else f"{value * 100:.1f}"


def ps(value):
    return UNREACHABLE if value is None else f"{value * 1000:.2f}"


def csv_rows(ordered, unranked, times, corners):
    rows = []
    for rank, entry in [(k, e) for k, e in enumerate(ordered, 1)] + [("", e) for e in unranked]:
        candidate = entry.candidate
        row = [rank, f"{candidate.kohm:g}", f"{candidate.load_ff:g}", candidate.threshold.name]
        row += [pct(entry.medians[corner]) for corner in corners]
        row.append(pct(entry.largest) if entry.reachable else UNREACHABLE)
        for corner in corners:
            for name in TABLES:
                series = times[(corner, name)][(candidate.kohm, candidate.load_ff)]
                row += [ps(series[k][candidate.threshold.name]) for k in (0, -1)]
        rows.append(row)
    return rows


def csv_columns(corners):
    columns = ["rank", "pull_kohm", "load_ff", "threshold"]
    columns += [f"{corner}_median_pct" for corner in corners] + ["largest_pct"]
    for corner in corners:
        for name in TABLES:
            columns += [f"{corner}_{name}_first_slew_ps", f"{corner}_{name}_last_slew_ps"]
    return columns


def unreachable_places(times):
    """{(threshold, pull): [corner and table]} of every threshold that Z never reached."""
    places = {}
    for (corner, name), series in times.items():
        for (kohm, _), results in series.items():
            for threshold in THRESHOLDS:
                if any(result[threshold.name] is None for result in results):
                    found = places.setdefault((threshold, kohm), [])
                    if f"{corner} {name}" not in found:
                        found.append(f"{corner} {name}")
    return places


def verdict_text(best, adopt):
    if adopt:
        return (f"{best.candidate.label} would be adopted, with a largest corner median of "
                f"{pct(best.largest)}%.")
    return (f"No candidate is adopted. The best, {best.candidate.label}, has a largest corner median of "
            f"{pct(best.largest)}%, above {BOUND:.0%}, so the present criterion stays.")


def table_lines(entries, corners):
    lines = ["| rank | pull (kohm) | load (fF) | threshold | "
             + " | ".join(f"{corner} (%)" for corner in corners) + " | largest (%) |",
             "|---" * (5 + len(corners)) + "|"]
    for key, entry in entries:
        candidate = entry.candidate
        lines.append(f"| {key} | {candidate.kohm:g} | {candidate.load_ff:g} | {candidate.threshold.label} | "
                     + " | ".join(pct(entry.medians[corner]) for corner in corners)
                     + f" | {pct(entry.largest)} |")
    return lines


def summary_text(ordered, unranked, times, corners, transients, core_seconds, adopt):
    best = ordered[0]
    each = []
    for threshold in THRESHOLDS:
        found = [(number, e) for number, e in enumerate(ordered, 1) if e.candidate.threshold == threshold]
        if found:
            each.append(found[0])
    lines = [
        "# Disable criterion search",
        "",
        f"Written by `{COMMAND}` at commit {report.commit()}.",
        "",
        "## 1. Method",
        "",
        "ebufn_8 drives Z against a pull resistor to the other rail (to ground with A high, to VDD with "
        "A low) and a fixed load, from an operating point with TE_B low, and TE_B then rises over a ramp "
        "of slew/0.6. The fresh netlists of tt, ss and ff are run at every input slew of the kit's "
        "index_1, with pulls of " + ", ".join(f"{k:g}" for k in PULL_KOHM) + " kohm and loads of "
        + ", ".join(f"{c:g}" for c in LOAD_FF) + " fF. From TE_B's 50% crossing each transient times "
        "the current out of Z falling to " + ", ".join(f"{p:g}" for p in CURRENT_PCT) + "% of its value "
        "at the start of the edge and Z moving from its enabled level by "
        + ", ".join(f"{p:g}" for p in VOLTAGE_PCT) + "% of the supply.",
        "",
        "A candidate is one pull, load and threshold. At each corner its error is |ours − kit| / |kit| "
        "over every entry of the kit's three_state_disable cell_rise and cell_fall tables, where ours "
        "is the time at the entry's slew, and the corner's median is taken. Candidates are ranked by "
        "their largest corner median, and ties go to the smaller pull, then the smaller load, then "
        f"current before voltage, then the smaller percentage. The first is adopted only if its median "
        f"is at most {BOUND:.0%} at every corner.",
        "",
        f"The search ran {transients} transients in {core_seconds:.1f} core-seconds. Every candidate is "
        f"listed in `{CSV}`.",
        "",
        "## 2. Best candidates",
        "",
        "The ten candidates of least largest corner median are given below.",
        "",
    ]
    lines += table_lines([(number, entry) for number, entry in enumerate(ordered[:10], 1)], corners)
    lines += ["", "## 3. Best of each threshold", "",
              "The best ranked candidate of each threshold is given below.", ""]
    lines += table_lines(each, corners)
    lines += [""]
    section = 4
    if unranked:
        places = unreachable_places(times)
        lines += [f"## {section}. Unreachable thresholds", "",
                  f"{len(unranked)} candidates are not ranked. Against these pulls Z's enabled level lies "
                  "closer to the opposite rail than the voltage threshold, so Z never moves that far and "
                  "no time exists. They are listed below by threshold and pull, with the corners and "
                  "tables concerned.", ""]
        lines += [f"- {threshold.label} at {kohm:g} kohm: {', '.join(found)}"
                  for (threshold, kohm), found in sorted(places.items(),
                                                         key=lambda item: (item[0][0].name, item[0][1]))]
        lines += [""]
        section += 1
    lines += [f"## {section}. Verdict", "", verdict_text(best, adopt), ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

def build(jobs):
    known = load_corners()
    corners = [known[name] for name in CORNERS]
    kit = kit_tables(corners)
    times, transients, core_seconds = search(corners, kit, jobs)
    found = scores(times, kit, CORNERS)
    best = pick(found)
    adopt = adopted(best)
    ordered = ranked(found)
    unranked = [entry for entry in found if not entry.reachable]

    report.write_csv(CSV, STEP, csv_columns(CORNERS), csv_rows(ordered, unranked, times, CORNERS))
    SUMMARY.parent.mkdir(parents=True, exist_ok=True)
    SUMMARY.write_text(summary_text(ordered, unranked, times, CORNERS, transients, core_seconds, adopt))
    print(f"snag criterion: {transients} transients, {core_seconds:.1f} core-s, wrote {CSV} and {SUMMARY}",
          file=sys.stderr)
    print(verdict_text(best, adopt))
    return best, adopt
