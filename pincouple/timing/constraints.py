"""Setup, hold, recovery, removal and pulse-width tables of a flop, found by bisections run side by side."""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pincouple import cells, kit
from pincouple.pincap.measure import CORNERS
from pincouple.pincap.method import MeasurementError
from pincouple.spice import deck, runner
from pincouple.timing import arcs as arc_rules
from pincouple.timing import bench as benches
from pincouple.timing import flop
from pincouple.timing.kittables import kit_axes

MAX_HALVINGS = 14
RESOLUTION_S = 1e-12
PUSH_OUT = 0.10
BAND = 0.10

# The bench's step (a fiftieth of the fastest ramp, at most 5 ps) is held to at least 1 ps. On
# the plain flop at 0.01 ns, floors of 1 and 2 ps gave the same verdict on every probe of 17
# searches as 0.33 ps, at half the CPU.
MIN_STEP_S = 1e-12

# Each instance switches at its own time, and ngspice takes every instance through every other's
# fine steps, so CPU grows faster than the instance count. 17 searches at 0.01 ns on the plain
# flop took 93 CPU s at 3 instances a deck, 103 s at 6 and 238 s at 32, with the same results.
DECK_INSTANCES = 4

# windows
LEAD_S = 0.2e-9
LONG_S = 0.5e-9
REFERENCE_WATCH_S = 1e-9
QUIET_WATCH_S = 0.5e-9

# PWL corners lie on a 1 fs grid. A run of maximum steps from one corner can land a hair short of
# another breakpoint on that grid, and the step left over is too small for ngspice to take. The
# maximum step is therefore held just off the grid.
TMAX_SHARE = 0.9998765

TABLES = ("rise_constraint", "fall_constraint")
KINDS = {
    "setup_rising": "setup",
    "hold_rising": "hold",
    "recovery_rising": "recovery",
    "removal_rising": "removal",
    "min_pulse_width": "pulse",
}
RULES = {
    "setup": "least setup (CLK less {pin} at the input thresholds) at which Q reaches its new level no more than "
             "10% later than with the {pin} ramp ending {long} ns before the clock ramp",
    "hold": "least hold ({pin} less CLK) at which Q takes the value from before the {pin} edge no more than 10% "
            "later than with the {pin} ramp starting {long} ns after the clock ramp",
    "recovery": "least recovery (CLK less {pin}) at which Q reaches 1 no more than 10% later than with the "
                "release ending {long} ns before the clock ramp",
    "removal": "least removal ({pin} less CLK) at which Q stays within 10% of the swing from 0 through the clock "
               "edge and for {watch} ns after the last ramp",
    "pulse_clock": "least CLK {level} width at the input thresholds at which Q captures no more than 10% later "
                   "than with a pulse {long} ns longer than its ramp",
    "pulse_clear": "least {pin} {level} width at the input thresholds after which Q is within 10% of the swing "
                   "from 0, {watch} ns after the pulse",
}


class ConstraintError(MeasurementError):
    pass


def flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Search:
    """One bisection: a table point of one arc in one side state. The state gives the other
    inputs in port order and then the stored state."""

    timing_type: str
    related: str
    constrained: str
    table: str
    state: tuple[tuple[str, int], ...]
    related_slew_ns: float
    constrained_slew_ns: float | None = None

    @property
    def kind(self) -> str:
        return KINDS[self.timing_type]

    @property
    def edge(self) -> str:
        """The constrained pin's edge, and for a pulse its first edge."""
        return "rise" if self.table == "rise_constraint" else "fall"

    @property
    def state_text(self) -> str:
        return " ".join(f"{name}={value}" for name, value in self.state)

    def describe(self, cell: str) -> str:
        slews = f"{self.related_slew_ns:g} ns"
        if self.constrained_slew_ns is not None:
            slews += f" and {self.constrained_slew_ns:g} ns"
        return (f"{kit.short_name(cell)} {self.timing_type} {self.constrained} {self.edge} to {self.related} "
                f"[{self.state_text}] at {slews}")


def table_key(search: Search) -> tuple[str, str, str, str]:
    return (search.timing_type, search.related, search.constrained, search.table)


# states

def clear_asserted(cell: cells.Cell, values: dict[str, int]) -> bool:
    if cell.ff.clear is None:
        return False
    return bool(cells.evaluate(cell.ff.clear, {pin: values[pin] for pin in cell.inputs}))


def clear_pins(cell: cells.Cell) -> set[str]:
    return cells.expression_pins(cell.ff.clear) if cell.ff.clear else set()


def rising_clock(cell: cells.Cell) -> str:
    clock, active = cells.clock_of(cell)
    if active != "rise":
        raise ConstraintError(f"{kit.short_name(cell.name)}: only flops clocked on a rising edge are built")
    return clock


def states_for(cell: cells.Cell, timing_type: str, constrained: str, table: str) -> list[tuple[tuple[str, int], ...]]:
    """Every state in which the check can be seen at Q. The stored state is one that the function
    allows before the first edge, so a cleared flop always stores 0."""
    clock = rising_clock(cell)
    kind = KINDS[timing_type]
    edge = "rise" if table == "rise_constraint" else "fall"
    start = 0 if edge == "rise" else 1
    pulse_on_clock = kind == "pulse" and constrained == clock
    fixed = {constrained} if kind == "pulse" and not pulse_on_clock else {clock, constrained}
    others = [pin for pin in cell.inputs if pin not in fixed]

    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, bits))
        for stored in (0, 1):
            if kind in ("setup", "hold"):
                before = {**values, clock: 0, constrained: start}
                after = {**values, clock: 0, constrained: 1 - start}
                if clear_asserted(cell, before) or clear_asserted(cell, after):
                    continue
                old = cells.state_after(cell, before, stored, clocked=True)
                new = cells.state_after(cell, after, stored, clocked=True)
                captured = new if kind == "setup" else old
                usable = old != new and stored != captured
            elif kind in ("recovery", "removal"):
                before = {**values, clock: 0, constrained: start}
                after = {**values, clock: 0, constrained: 1 - start}
                usable = (clear_asserted(cell, before) and not clear_asserted(cell, after)
                          and stored == cells.state_after(cell, before, stored, clocked=False)
                          and cells.state_after(cell, after, stored, clocked=True) != stored)
            elif pulse_on_clock:
                usable = (not clear_asserted(cell, {**values, clock: 0})
                          and cells.state_after(cell, {**values, clock: 1}, stored, clocked=True) != stored)
            elif constrained in clear_pins(cell):
                before = {**values, constrained: start}
                during = {**values, constrained: 1 - start}
                usable = (not clear_asserted(cell, before) and clear_asserted(cell, during)
                          and cells.state_after(cell, during, stored, clocked=False) != stored)
            else:
                raise ConstraintError(f"{kit.short_name(cell.name)}: a pulse width on {constrained}, which is "
                                      "neither the clock nor a clear, is not built")
            if usable:
                ordered = [(pin, values[pin]) for pin in cell.inputs if pin in values]
                found.append((*ordered, (cell.ff.state, stored)))
    return found


def tables_for(cell: cells.Cell, timing_type: str, constrained: str) -> list[str]:
    return [table for table in TABLES if states_for(cell, timing_type, constrained, table)]


def outcome_levels(cell: cells.Cell, search: Search) -> tuple[int, int]:
    """Q before the first edge, and the level a working run ends at."""
    clock = rising_clock(cell)
    values = dict(search.state)
    stored = values.pop(cell.ff.state)
    start = 0 if search.edge == "rise" else 1
    kind = search.kind
    if kind in ("setup", "hold", "recovery", "removal"):
        before = {**values, clock: 0, search.constrained: start}
        after = {**values, clock: 0, search.constrained: 1 - start}
        if kind in ("setup", "recovery"):
            captured = cells.state_after(cell, after, stored, clocked=True)
        elif kind == "hold":
            captured = cells.state_after(cell, before, stored, clocked=True)
        else:
            captured = stored
    elif search.constrained == clock:
        before = {**values, clock: start}
        captured = cells.state_after(cell, {**values, clock: 1}, stored, clocked=True)
    else:
        before = {**values, search.constrained: start}
        captured = cells.state_after(cell, {**values, search.constrained: 1 - start}, stored, clocked=False)
    output = cell.outputs[0]
    return (cells.outputs_for(cell, {**before, cell.ff.state: stored})[output],
            cells.outputs_for(cell, {**before, cell.ff.state: captured})[output])


# waveforms

def crossing_share(bench: benches.Bench, edge: str) -> float:
    """How far along its ramp an input edge crosses its threshold."""
    threshold = bench.input_threshold(edge)
    return threshold if edge == "rise" else 1 - threshold


def ramp_points(start_s: float, ramp_s: float, low: float, high: float) -> tuple:
    return ((0.0, low), (start_s, low), (start_s + ramp_s, high))


def pulse_points(bench: benches.Bench, edge: str, slew_ns: float, width_s: float, start_s: float):
    """A pulse whose first edge starts at start_s and whose threshold crossings lie width_s apart.
    Returns the PWL points, both crossings and the end of the last ramp."""
    vdd = bench.vdd
    rest, peak = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    first_ramp = bench.ramp_s(edge, slew_ns)
    second_ramp = bench.ramp_s(flip(edge), slew_ns)
    first = start_s + crossing_share(bench, edge) * first_ramp
    second = first + width_s
    back = second - crossing_share(bench, flip(edge)) * second_ramp
    if back > start_s + first_ramp + 1e-15:
        points = ((0.0, rest), (start_s, rest), (start_s + first_ramp, peak), (back, peak),
                  (back + second_ramp, rest))
        return points, first, second, back + second_ramp

    # A pulse shorter than its ramps keeps both slopes and turns where they meet, below the full
    # swing. A trapezoid would need decreasing times.
    turn = (1 + start_s / first_ramp + back / second_ramp) / (1 / first_ramp + 1 / second_ramp)
    share = min((turn - start_s) / first_ramp, 1.0)
    needed = max(crossing_share(bench, edge), 1 - crossing_share(bench, flip(edge)))
    if share < needed - 1e-12:
        raise ConstraintError(f"a pulse {width_s * 1e12:.3f} ps wide at {slew_ns:g} ns never crosses its threshold")
    points = ((0.0, rest), (start_s, rest), (turn, rest + (peak - rest) * share), (back + second_ramp, rest))
    return points, first, second, back + second_ramp


@dataclass(frozen=True)
class Layout:
    sources: dict          # pin -> PWL points (time, volts); one point for a steady pin
    capture_s: float | None
    first_s: float
    last_s: float
    clock_level: int


def layout(bench: benches.Bench, search: Search, value_s: float) -> Layout:
    """Input waveforms of one probe, with the first ramp starting LEAD_S into the run."""
    cell = bench.cell
    clock = rising_clock(cell)
    vdd = bench.vdd
    values = {pin: level for pin, level in search.state if pin in cell.inputs}
    sources = {pin: ((0.0, level * vdd),) for pin, level in values.items()}

    if search.kind == "pulse":
        if value_s < 0:
            raise ConstraintError(f"{search.describe(cell.name)}: a pulse width of {value_s * 1e12:.3f} ps")
        points, first, second, end = pulse_points(bench, search.edge, search.related_slew_ns, value_s, LEAD_S)
        sources[search.constrained] = points
        if search.constrained == clock:
            capture = first if search.edge == "rise" else second
            clock_level = 0 if search.edge == "rise" else 1
        else:
            capture, clock_level = None, values[clock]
        return Layout(sources, capture, LEAD_S, end, clock_level)

    # times relative to the clock's crossing, then moved so the first ramp starts at LEAD_S
    clock_ramp = bench.ramp_s("rise", search.related_slew_ns)
    data_ramp = bench.ramp_s(search.edge, search.constrained_slew_ns)
    clock_start = -crossing_share(bench, "rise") * clock_ramp
    sign = -1 if search.kind in ("setup", "recovery") else 1
    data_start = sign * value_s - crossing_share(bench, search.edge) * data_ramp
    shift = LEAD_S - min(clock_start, data_start)
    low = 0.0 if search.edge == "rise" else vdd
    sources[clock] = ramp_points(clock_start + shift, clock_ramp, 0.0, vdd)
    sources[search.constrained] = ramp_points(data_start + shift, data_ramp, low, vdd - low)
    last = max(clock_start + clock_ramp, data_start + data_ramp) + shift
    return Layout(sources, shift, LEAD_S, last, 0)


def ends(bench: benches.Bench, search: Search) -> tuple[float, float]:
    """(failing, working) ends of the bisection. The working end is the long-margin run."""
    kind = search.kind
    if kind == "pulse":
        return 0.0, bench.ramp_s(search.edge, search.related_slew_ns) + LONG_S
    clock_ramp = bench.ramp_s("rise", search.related_slew_ns)
    data_ramp = bench.ramp_s(search.edge, search.constrained_slew_ns)
    clock_share, data_share = crossing_share(bench, "rise"), crossing_share(bench, search.edge)

    # constrained ramp ending LONG_S before the clock ramp starts, and starting after it ends
    before = clock_share * clock_ramp + LONG_S + (1 - data_share) * data_ramp
    after = (1 - clock_share) * clock_ramp + data_share * data_ramp
    if kind == "setup":
        return -after, before
    if kind == "hold":
        return -before, after + LONG_S
    if kind == "recovery":
        return -(after + LONG_S), before
    return -before, after + LONG_S


def step_for(bench: benches.Bench, search: Search) -> float:
    ramps = [bench.ramp_s(edge, search.related_slew_ns) for edge in ("rise", "fall")]
    if search.constrained_slew_ns is not None:
        ramps.append(bench.ramp_s(search.edge, search.constrained_slew_ns))
    return bench.step_scale * min(benches.MAX_STEP_S, max(MIN_STEP_S, min(ramps) / benches.STEPS_PER_RAMP))


# deck

def source_line(name: str, pin: str, points) -> str:
    node = f"{name}_{pin}"
    if len(points) == 1:
        return f"v{node} {node} 0 {points[0][1]:g}"
    # Corners go on a 1 fs grid. Equal times printed to nine digits can land 1e-18 s apart in two
    # instances, and ngspice then stops with "timestep too small".
    corners = " ".join(f"{time * 1e12:.3f}p {volts:.6g}" for time, volts in points)
    return f"v{node} {node} 0 pwl({corners})"


def instance_lines(bench: benches.Bench, search: Search, value_s: float, name: str, load_pf: float) -> str:
    cell = bench.cell
    placed = layout(bench, search, value_s)
    stored = dict(search.state)[cell.ff.state]
    return deck.render_template(
        "constraint_instance",
        name=name,
        description=f"{search.describe(cell.name)}, {value_s * 1e9:.6f} ns",
        sources="\n".join(source_line(name, pin, points) for pin, points in placed.sources.items()),
        ports=" ".join(deck.instance_nodes(cell, name)),
        cell=cell.name,
        output=cell.outputs[0],
        load_pf=f"{load_pf:.7g}",
        initial="\n".join(flop.state_lines(bench, name, stored, placed.clock_level)),
    )


def constraint_job(bench: benches.Bench, label: str, instances: list[str], vectors: list[str], step_s: float,
                   stop_s: float) -> runner.Job:
    return deck.bench_job("constraint", bench, label, instances, vectors, step_s, stop_s,
                          fields={"stop": f"{stop_s:.9e}", "tmax": f"{step_s * TMAX_SHARE:.7e}"})


def output_vector(cell: cells.Cell, name: str) -> str:
    return f"v({name}_{cell.outputs[0]})".lower()


# rules

@dataclass(frozen=True)
class Verdict:
    works: bool
    note: str
    delay_s: float | None = None
    tail_s: float | None = None


def capture_rule(time, voltage, vdd: float, level: int, threshold_v: float, capture_s: float,
                 reference_s: float | None) -> Verdict:
    """Q must end within BAND of the swing from its new rail, and its last threshold crossing may
    come at most PUSH_OUT later than the long-margin delay. Without a reference delay this is the
    long-margin run itself, which works when Q gets there at all."""
    rail = level * vdd
    end = float(voltage[-1])
    found = benches.crossings(time, voltage, threshold_v)
    if found.size == 0 or abs(end - rail) > BAND * vdd:
        return Verdict(False, f"Q ends at {end:.3f} V, not within {BAND:.0%} of the swing from {rail:g} V")
    delay = float(found[-1]) - capture_s
    if delay <= 0:
        raise ConstraintError(f"Q crosses {threshold_v:g} V {-delay * 1e12:.1f} ps before the clock edge that "
                              "captures, so the stored state did not hold")
    outside = np.nonzero(np.abs(np.asarray(voltage) - rail) > BAND * vdd)[0]
    tail = float(time[outside[-1] + 1]) - float(found[-1]) if outside.size else 0.0
    if reference_s is None:
        return Verdict(True, f"Q {delay * 1e12:.1f} ps after the clock", delay, tail)
    limit = (1 + PUSH_OUT) * reference_s
    return Verdict(delay <= limit, f"Q {delay * 1e12:.1f} ps after the clock, limit {limit * 1e12:.1f} ps", delay, tail)


def stays_rule(time, voltage, vdd: float, level: int) -> Verdict:
    """Q never leaves BAND of the swing around its rail."""
    rail = level * vdd
    away = np.abs(np.asarray(voltage) - rail)
    worst = int(np.argmax(away))
    works = bool(away[worst] <= BAND * vdd)
    return Verdict(works, f"Q at most {away[worst]:.3f} V from {rail:g} V (at {time[worst] * 1e9:.3f} ns)")


def ends_rule(time, voltage, vdd: float, level: int) -> Verdict:
    """Q is within BAND of the swing from its new rail at the end of the run."""
    rail = level * vdd
    end = float(voltage[-1])
    works = abs(end - rail) <= BAND * vdd
    return Verdict(works, f"Q ends at {end:.3f} V, {'within' if works else 'not within'} {BAND:.0%} of the "
                          f"swing from {rail:g} V")


def waveform(vectors: dict, name: str, output: str, stop_s: float, what: str) -> tuple[np.ndarray, np.ndarray]:
    """Time and Q of one instance up to the probe's own stop, so a longer deck does not change the verdict."""
    key = f"v({name}_{output})".lower()
    for wanted in ("time", key):
        if wanted not in vectors:
            raise ConstraintError(f"{what}: vector {wanted} is missing")
    time = np.asarray(vectors["time"], dtype=float)
    voltage = np.asarray(vectors[key], dtype=float)
    if time.ndim != 1 or time.size < 3 or voltage.shape != time.shape:
        raise ConstraintError(f"{what}: time holds {time.size} points and {key} {voltage.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ConstraintError(f"{what}: the run holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ConstraintError(f"{what}: time does not increase")
    if time[0] > 0 or time[-1] < stop_s * (1 - 1e-9):
        raise ConstraintError(f"{what}: the run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                              f"short of {stop_s * 1e9:.3f} ns")
    keep = time < stop_s
    return (np.append(time[keep], stop_s), np.append(voltage[keep], np.interp(stop_s, time, voltage)))


def judge(bench: benches.Bench, search: Search, value_s: float, time, voltage,
          reference: Verdict | None) -> Verdict:
    cell = bench.cell
    vdd = bench.vdd
    placed = layout(bench, search, value_s)
    old, new = outcome_levels(cell, search)
    start = float(np.interp(placed.first_s, time, voltage))
    if abs(start - old * vdd) > BAND * vdd:
        raise ConstraintError(f"{search.describe(cell.name)}, {value_s * 1e9:.6f} ns: Q is at {start:.3f} V when "
                              f"the first edge starts, not at its stored level ({old}), so the state did not hold")
    if search.kind == "removal":
        return stays_rule(time, voltage, vdd, old)
    if placed.capture_s is None:
        return ends_rule(time, voltage, vdd, new)
    edge = "rise" if new > old else "fall"
    reference_s = None if reference is None else reference.delay_s
    if reference is not None and time[-1] < placed.capture_s + (1 + PUSH_OUT) * reference_s + reference.tail_s:
        raise ConstraintError(f"{search.describe(cell.name)}: the run ends before the 10% line")
    return capture_rule(time, voltage, vdd, new, bench.output_threshold(edge) * vdd, placed.capture_s, reference_s)


def hardest(values: dict) -> object:
    """The candidate with the greatest least working time, which is the hardest to meet. Every
    time is oriented so that more of it works, so for hold, recovery and removal, which can be
    negative, the greatest is the latest (-0.05 ns over -0.2 ns), not the largest in size."""
    best = None
    for candidate, value in values.items():
        if best is None or value > values[best]:
            best = candidate
    if best is None:
        raise ConstraintError("no candidate to choose from")
    return best


# bisection

@dataclass
class Bisection:
    failing_s: float
    working_s: float
    halvings: int = 0

    def done(self) -> bool:
        return self.working_s - self.failing_s <= RESOLUTION_S * (1 + 1e-6)

    def probe(self) -> float:
        return (self.failing_s + self.working_s) / 2

    def record(self, value_s: float, works: bool) -> None:
        if not min(self.failing_s, self.working_s) < value_s < max(self.failing_s, self.working_s):
            raise ConstraintError(f"probe {value_s * 1e9:.6f} ns lies outside the bracket")
        if works:
            self.working_s = value_s
        else:
            self.failing_s = value_s
        self.halvings += 1


@dataclass
class Outcome:
    search: Search
    bisection: Bisection
    reference: Verdict | None = None
    status: str = "open"
    reason: str = ""
    notes: list = field(default_factory=list)

    def note(self, value_s: float, verdict: Verdict) -> None:
        self.notes.append({"ns": round(value_s * 1e9, 7), "works": verdict.works, "note": verdict.note})

    def fail(self, reason: str) -> None:
        self.status, self.reason = "failed", reason


def bracket_failure(outcome: Outcome, working: Verdict, failing: Verdict) -> str | None:
    bisection = outcome.bisection
    if working.works and not failing.works:
        return None
    found = (f"at {bisection.working_s * 1e9:.4f} ns {'works' if working.works else 'fails'} ({working.note}), "
             f"at {bisection.failing_s * 1e9:.4f} ns {'works' if failing.works else 'fails'} ({failing.note})")
    return f"can't bracket: {found}"


# runs

@dataclass(frozen=True)
class Probe:
    search: Search
    value_s: float
    stop_s: float
    step_s: float


def estimated_points(probe_stop: float, step: float) -> int:
    return int(1.2 * probe_stop / step) + 100


def plan_decks(probes: list[Probe]) -> list[list[Probe]]:
    """Probes of one step, in order of window, filled up to DECK_INSTANCES a deck or the raw-file budget."""
    decks = []
    for step in sorted({probe.step_s for probe in probes}):
        members = sorted((probe for probe in probes if probe.step_s == step), key=lambda probe: probe.stop_s)
        current = []
        for probe in members:
            count = len(current) + 1
            full = (count > min(DECK_INSTANCES, runner.MAX_INSTANCES)
                    or (1 + count) * estimated_points(probe.stop_s, step) * 8 > benches.RAW_BUDGET_BYTES)
            if current and full:
                decks.append(current)
                current = []
            current.append(probe)
        if current:
            decks.append(current)
    return decks


def count_deck(tally: dict, counts: dict, group: list[Probe], result: runner.Result) -> None:
    for key in {table_key(probe.search) for probe in group}:
        entry = counts.setdefault(key, {"decks": 0, "processes": 0})
        entry["decks"] += 1
        entry["processes"] += 0 if result.cached else 1
    benches.count_run(tally, result, len(group))


def run_probes(bench: benches.Bench, probes: list[Probe], cache: Path, workers, tally: dict, counts: dict,
               load_pf: float, label: str) -> dict[Probe, tuple]:
    """Run every probe and give each its own (time, Q) up to its stop."""
    cell = bench.cell
    groups = plan_decks(probes)
    jobs = []
    for index, group in enumerate(groups):
        names = [benches.instance_name(position) for position in range(len(group))]
        instances = [instance_lines(bench, probe.search, probe.value_s, name, load_pf)
                     for probe, name in zip(group, names)]
        jobs.append(constraint_job(bench, f"{kit.short_name(cell.name)} {bench.column} {label} deck {index}",
                                   instances, [output_vector(cell, name) for name in names], group[0].step_s,
                                   max(probe.stop_s for probe in group)))
    results = runner.run_all(jobs, cache, workers)

    found = {}
    for group, result in zip(groups, results):
        count_deck(tally, counts, group, result)
        for position, probe in enumerate(group):
            what = f"{probe.search.describe(cell.name)}, {probe.value_s * 1e9:.6f} ns"
            found[probe] = waveform(result.vectors, benches.instance_name(position), cell.outputs[0],
                                    probe.stop_s, what)
    return found


def captures(search: Search, cell: cells.Cell) -> bool:
    """Whether the check is a push-out on a clock edge, and so needs a long-margin delay."""
    return search.kind in ("setup", "hold", "recovery") or (search.kind == "pulse" and
                                                            search.constrained == rising_clock(cell))


def stop_for(bench: benches.Bench, search: Search, value_s: float, reference: Verdict | None) -> float:
    """The end of a probe's window, in whole picoseconds."""
    placed = layout(bench, search, value_s)
    if not captures(search, bench.cell):
        stop = placed.last_s + QUIET_WATCH_S
    elif reference is None:
        stop = placed.last_s + REFERENCE_WATCH_S
    else:
        line = placed.capture_s + (1 + PUSH_OUT) * reference.delay_s + reference.tail_s
        stop = max(line, placed.last_s) + reference.delay_s
    return np.ceil(stop / 1e-12 - 1e-6) * 1e-12


def run_searches(bench: benches.Bench, searches: list[Search], cache: Path, workers, tally: dict, counts: dict,
                 load_pf: float) -> dict[Search, Outcome]:
    """Every search side by side: the two ends in one round, then one probe a search a round."""
    cell = bench.cell
    outcomes = {search: Outcome(search, Bisection(*ends(bench, search))) for search in dict.fromkeys(searches)}

    # both ends, the working one with the long margin
    probes = []
    for search, outcome in outcomes.items():
        step = step_for(bench, search)
        for value in (outcome.bisection.working_s, outcome.bisection.failing_s):
            probes.append(Probe(search, value, stop_for(bench, search, value, None), step))
    found = run_probes(bench, probes, cache, workers, tally, counts, load_pf, "ends")
    for index, (search, outcome) in enumerate(outcomes.items()):
        working_probe, failing_probe = probes[2 * index], probes[2 * index + 1]
        working = judge(bench, search, working_probe.value_s, *found[working_probe], None)
        reference = working if captures(search, cell) and working.works else None
        failing = judge(bench, search, failing_probe.value_s, *found[failing_probe], reference)
        outcome.note(working_probe.value_s, working)
        outcome.note(failing_probe.value_s, failing)
        outcome.reference = reference
        problem = bracket_failure(outcome, working, failing)
        if problem:
            outcome.fail(problem)

    # halvings
    for round_number in range(1, MAX_HALVINGS + 1):
        waiting = []
        for outcome in outcomes.values():
            if outcome.status == "open" and outcome.bisection.done():
                outcome.status = "resolved"
            elif outcome.status == "open":
                waiting.append(outcome)
        if not waiting:
            break
        probes = [Probe(outcome.search, outcome.bisection.probe(),
                        stop_for(bench, outcome.search, outcome.bisection.probe(), outcome.reference),
                        step_for(bench, outcome.search)) for outcome in waiting]
        found = run_probes(bench, probes, cache, workers, tally, counts, load_pf, f"halving {round_number}")
        for outcome, probe in zip(waiting, probes):
            verdict = judge(bench, probe.search, probe.value_s, *found[probe], outcome.reference)
            outcome.note(probe.value_s, verdict)
            outcome.bisection.record(probe.value_s, verdict.works)

    for outcome in outcomes.values():
        if outcome.status == "open":
            if outcome.bisection.done():
                outcome.status = "resolved"
            else:
                width = outcome.bisection.working_s - outcome.bisection.failing_s
                outcome.fail(f"still {width * 1e12:.2f} ps wide after {MAX_HALVINGS} halvings")
    return outcomes


# tables

def rule_text(cell: cells.Cell, timing_type: str, constrained: str) -> str:
    kind = KINDS[timing_type]
    fields = {"pin": constrained, "long": f"{LONG_S * 1e9:g}", "watch": f"{QUIET_WATCH_S * 1e9:g}"}
    if kind != "pulse":
        text = RULES[kind].format(**fields)
    elif constrained == rising_clock(cell):
        text = RULES["pulse_clock"].format(level="high (rise_constraint) and low (fall_constraint)", **fields)
    else:
        level = "low" if tables_for(cell, timing_type, constrained) == ["fall_constraint"] else "high"
        text = RULES["pulse_clear"].format(level=level, **fields)
    return text + ", greatest over the states"


def arc_axes(cell: cells.Cell, arc, tables: list[str], corner: str) -> tuple[list, list | None]:
    """The kit's axes; every table of the arc must share them."""
    found = {kit_axes(cell.name, arc.related_pin, arc.constrained, table, timing_type=arc.timing_type,
                      corner=CORNERS[corner]["liberty"]) for table in tables}
    if len(found) != 1:
        raise ConstraintError(f"{kit.short_name(cell.name)} {arc.constrained} {arc.timing_type}: the kit's tables "
                              "of this arc have different axes")
    index_1, index_2 = found.pop()
    return list(index_1), (list(index_2) if index_2 else None)


def constraint_arcs(cell: cells.Cell) -> list:
    return [arc for arc in arc_rules.derive_arcs(cell) if arc.timing_type in arc_rules.CONSTRAINT_TYPES]


def searches_for(cell: cells.Cell, arc, table: str, index_1: list, index_2: list | None) -> list[Search]:
    states = states_for(cell, arc.timing_type, arc.constrained, table)
    return [Search(arc.timing_type, arc.related_pin, arc.constrained, table, state, related, constrained)
            for related in index_1 for constrained in (index_2 or [None]) for state in states]


def point_value(outcomes: dict, searches: list[Search]) -> tuple[float | None, str | None]:
    """The hardest state's value at one point, or None when any state's search failed."""
    if any(outcomes[search].status != "resolved" for search in searches):
        return None, None
    values = {search: outcomes[search].bisection.working_s for search in searches}
    chosen = hardest(values)
    return values[chosen] * 1e9, chosen.state_text


def arc_result(cell, arc, tables, index_1, index_2, outcomes, counts) -> dict:
    result = {
        "related_pin": arc.related_pin,
        "output": None,
        "constrained": arc.constrained,
        "timing_sense": None,
        "timing_type": arc.timing_type,
        "kit_index_1": list(index_1),
        "kit_index_2": None if index_2 is None else list(index_2),
        "index_1": list(index_1),
        "index_2": None if index_2 is None else list(index_2),
        "tables": {},
        "rule": rule_text(cell, arc.timing_type, arc.constrained),
        "searches": {},
        "states": {},
        "by_state": {},
        "failures": [],
    }
    for table in tables:
        searches = searches_for(cell, arc, table, index_1, index_2)
        mine = [outcomes[search] for search in searches]
        values, chosen = [], []
        for related in index_1:
            row_values, row_states = [], []
            for constrained in (index_2 or [None]):
                here = [search for search in searches
                        if (search.related_slew_ns, search.constrained_slew_ns) == (related, constrained)]
                value, state = point_value(outcomes, here)
                row_values.append(value)
                row_states.append(state)
            values.append(row_values)
            chosen.append(row_states)
        result["tables"][table] = values if index_2 is not None else [row[0] for row in values]
        result["states"][table] = chosen if index_2 is not None else [row[0] for row in chosen]
        by_state = {}
        for outcome in mine:
            search = outcome.search
            value = outcome.bisection.working_s * 1e9 if outcome.status == "resolved" else None
            by_state.setdefault(search.state_text, []).append(
                {"index_1": search.related_slew_ns, "index_2": search.constrained_slew_ns, "ns": value,
                 "reference_delay_ps": None if outcome.reference is None else outcome.reference.delay_s * 1e12,
                 "halvings": outcome.bisection.halvings})
        result["by_state"][table] = by_state
        deck_counts = counts.get((arc.timing_type, arc.related_pin, arc.constrained, table), {})
        result["searches"][table] = {
            "searches": len(mine),
            "halvings": max(outcome.bisection.halvings for outcome in mine),
            "decks": deck_counts.get("decks", 0),
            "processes": deck_counts.get("processes", 0),
            "unresolved": sum(outcome.status != "resolved" for outcome in mine),
        }
        for outcome in mine:
            if outcome.status != "resolved":
                result["failures"].append({"search": outcome.search.describe(cell.name), "reason": outcome.reason,
                                           "probes": outcome.notes})
    result["passes"] = not result["failures"]
    return result


def characterise_constraints(bench: benches.Bench, cache: Path, workers, tally: dict) -> list[dict]:
    """Every constraint arc of the flop in the bench, each table point the hardest of its states."""
    cell = bench.cell
    if cell.ff is None or len(cell.outputs) != 1:
        raise ConstraintError(f"{kit.short_name(cell.name)}: constraints are built for flops with one output")
    clock = rising_clock(cell)

    # Q carries the smallest load of the kit's clock-to-Q tables
    load_pf = kit_axes(cell.name, clock, cell.outputs[0], "cell_rise", timing_type="rising_edge",
                       corner=CORNERS[bench.corner]["liberty"])[1][0]

    plan = []
    for arc in constraint_arcs(cell):
        tables = tables_for(cell, arc.timing_type, arc.constrained)
        if not tables:
            raise ConstraintError(f"{kit.short_name(cell.name)} {arc.constrained} {arc.timing_type}: no state "
                                  "shows the check at the output")
        index_1, index_2 = arc_axes(cell, arc, tables, bench.corner)
        if (index_2 is None) != (arc.timing_type == "min_pulse_width"):
            raise ConstraintError(f"{kit.short_name(cell.name)} {arc.constrained} {arc.timing_type}: the kit's "
                                  f"table has {1 if index_2 is None else 2} axes")
        plan.append((arc, tables, index_1, index_2))

    searches = [search for arc, tables, index_1, index_2 in plan for table in tables
                for search in searches_for(cell, arc, table, index_1, index_2)]
    counts: dict = {}
    outcomes = run_searches(bench, searches, cache, workers, tally, counts, load_pf)
    tally["searches"] = tally.get("searches", 0) + len(outcomes)
    tally["load_pf"] = load_pf
    return [arc_result(cell, arc, tables, index_1, index_2, outcomes, counts)
            for arc, tables, index_1, index_2 in plan]
