"""Delay and transition of one input edge into one output load, run many to a deck."""

import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pincouple import cells, kit
from pincouple.pincap.measure import CORNERS
from pincouple.pincap.method import EDGES, MeasurementError
from pincouple.spice import deck, runner

RAMP_START_S = 20e-12
STEPS_PER_RAMP = 50
MAX_STEP_S = 5e-12
RAIL_FRACTION = 0.01
RAW_BUDGET_BYTES = 900_000
WINDOW_DOUBLINGS = 5

# first window after the ramp when nothing is known of the arc yet
FIRST_SETTLE_S = 0.25e-9
FIRST_SETTLE_S_PER_PF = 2e-9
SETTLE_MARGIN = 1.3
SETTLE_FLOOR_S = 40e-12

KINDS = ("combinational", "three_state_enable", "three_state_disable")

# A disabled output is pulled toward the rail opposite to its driven level and timed to the moment
# it has left that level by a share of the swing. The reasons go into the arc's result.
PULL_OHM = 8.2e3
SHARE = 0.1
PULL_REASON = ("the largest E12 value whose slowest disable run (Z to 1% of the far rail at the last "
               "load, about 4.6 RC) fits one raw file's budget at the fastest slew's step")
SHARE_REASON = ("a fixed step off the driven level, as data sheets time a disable; a larger share adds more "
                "of the resistor's RC, a smaller one more of the driver's sag as the enable's edge weakens it")
# The pull resistor drags the driven level off its rail. Past this share of the swing the resistor
# rather than the cell sets the level, and the run fails.
DRIVEN_LIMIT = 0.4


class ArcError(MeasurementError):
    pass


class NotSettled(ArcError):
    pass


@dataclass(frozen=True)
class Point:
    """One input edge on one pin in one side state, at one table point."""

    pin: str
    output: str
    edge: str
    state: tuple[tuple[str, int], ...]
    slew_ns: float
    load_pf: float
    kind: str = "combinational"

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ArcError(f"unknown kind of point {self.kind!r}")

    @property
    def state_text(self) -> str:
        return " ".join(f"{name}={value}" for name, value in self.state) or "none"

    def describe(self, cell: str) -> str:
        kind = "" if self.kind == "combinational" else f" ({self.kind})"
        return (f"{kit.short_name(cell)} {self.pin} {self.edge} to {self.output}{kind} [{self.state_text}] "
                f"at {self.slew_ns:g} ns, {self.load_pf:g} pF")


@dataclass
class Timing:
    delay_ns: float
    transition_ns: float
    output_edge: str
    settle_s: float       # from the end of the ramp until every output stays within 1% of its rail
    window_s: float
    driven_v: float | None = None   # a disabled output's level before the edge


@dataclass(frozen=True)
class Bench:
    cell: cells.Cell
    column: str
    corner: str
    netlist: Path
    models: Path
    vdd: float
    temp: float
    thresholds: dict = field(hash=False)
    slew_derate: float = 1.0
    step_scale: float = 1.0
    own_load_pf: dict = field(default_factory=dict, hash=False)   # output -> its written capacitance

    def input_threshold(self, edge: str) -> float:
        return self.thresholds[f"input_threshold_pct_{edge}"] / 100

    def output_threshold(self, edge: str) -> float:
        return self.thresholds[f"output_threshold_pct_{edge}"] / 100

    def slew_levels(self, edge: str) -> tuple[float, float]:
        return (self.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100,
                self.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100)

    def ramp_s(self, edge: str, slew_ns: float) -> float:
        lower, upper = self.slew_levels(edge)
        return slew_ns * 1e-9 / (upper - lower)

    def own_pf(self, output: str) -> float:
        return self.own_load_pf.get(output, 0.0)

    def attached_pf(self, point: Point) -> float:
        """STA adds an output's own capacitance to the net, so the bench attaches the rest of the load."""
        own = self.own_pf(point.output)
        if point.load_pf < own:
            raise ArcError(f"{point.describe(self.cell.name)}: the load lies below {point.output}'s own "
                           f"capacitance of {own:g} pF")
        return point.load_pf - own


def bench_for(cell_name: str, column: str, corner: str, netlist_dir: Path, models: Path) -> Bench:
    header = kit.read_header(kit.shipped_liberty(CORNERS[corner]["liberty"]))
    if header.slew_derate_from_library != 1.0:
        raise ArcError(f"slew_derate_from_library is {header.slew_derate_from_library:g}; the bench reads slews as "
                       "they lie between the slew thresholds, so it needs 1")
    conditions = header.operating_conditions[header.default_operating_conditions]
    cell = cells.cell(cell_name)
    netlist = Path(netlist_dir) / column / f"{cell.name}.spice"
    for path, what in ((netlist, "netlist"), (Path(models), "model library")):
        if not path.is_file():
            raise ArcError(f"{what} {path} is missing")
    return Bench(
        cell=cell,
        column=column,
        corner=corner,
        netlist=netlist,
        models=Path(models).resolve(),
        vdd=float(conditions["voltage"]),
        temp=float(conditions["temperature"]),
        thresholds=dict(header.thresholds),
        slew_derate=header.slew_derate_from_library,
    )


# deck

def step_s(bench: Bench, slew_ns: float) -> float:
    ramp = min(bench.ramp_s(edge, slew_ns) for edge in EDGES)
    return bench.step_scale * min(MAX_STEP_S, ramp / STEPS_PER_RAMP)


def instance_name(index: int) -> str:
    return f"u{index:02d}"


def levels(cell: cells.Cell, point: Point) -> tuple[dict, dict]:
    start = 0 if point.edge == "rise" else 1
    before = cells.outputs_for(cell, dict(point.state, **{point.pin: start}))
    after = cells.outputs_for(cell, dict(point.state, **{point.pin: 1 - start}))
    return before, after


def rails(cell: cells.Cell, point: Point) -> tuple[dict, dict]:
    """Output rails before and after the edge. An output being enabled starts at the rail opposite to
    its driven level, and one being disabled ends at the rail opposite to where it was driven."""
    before, after = levels(cell, point)
    what = point.describe(cell.name)
    output = point.output
    if point.kind == "combinational":
        if before[output] == after[output]:
            raise ArcError(f"{what}: the state does not sensitise the arc")
    elif point.kind == "three_state_enable":
        if before[output] is not None or after[output] is None:
            raise ArcError(f"{what}: the edge does not enable {output}")
        before = dict(before, **{output: 1 - after[output]})
    elif before[output] is None or after[output] is not None:
        raise ArcError(f"{what}: the edge does not disable {output}")
    else:
        after = dict(after, **{output: 1 - before[output]})
    floating = [name for name in cell.outputs if before[name] is None or after[name] is None]
    if floating:
        raise ArcError(f"{what}: {floating[0]} is off, and only the measured output may float")
    return before, after


def output_edge(cell: cells.Cell, point: Point) -> str:
    """A disabled output's edge is the way the resistor pulls it: leaving low (0 to Z) is a rise."""
    _, after = rails(cell, point)
    return "rise" if after[point.output] else "fall"


def pull_node(level: int) -> str:
    return "vdd" if level else "0"


def saved_vectors(bench: Bench, point: Point, name: str) -> list[str]:
    return [f"v({name}_{point.pin})".lower()] + [f"v({name}_{output})".lower() for output in bench.cell.outputs]


def instance_lines(bench: Bench, point: Point, name: str) -> str:
    cell = bench.cell
    if cell.three_state:
        return three_state_instance_lines(bench, point, name)
    if bench.own_pf(point.output) or point.kind != "combinational":
        raise ArcError(f"{point.describe(cell.name)}: only a three-state output has a kind or a load of its own")
    output_edge(cell, point)
    nodes = deck.instance_nodes(cell, name)
    start, end = (0.0, bench.vdd) if point.edge == "rise" else (bench.vdd, 0.0)
    fixture = [f"v{name}_{side} {name}_{side} 0 {value * bench.vdd:g}" for side, value in point.state]
    fixture.append(f"c{name}_{point.output} {name}_{point.output} 0 {point.load_pf:.7g}p")
    return deck.render_template(
        "arc_instance",
        name=name,
        pin=point.pin,
        edge=point.edge,
        slew_ns=f"{point.slew_ns:g}",
        load_pf=f"{point.load_pf:g}",
        state=point.state_text,
        start=f"{start:g}",
        end=f"{end:g}",
        t0=f"{RAMP_START_S:.6g}",
        t1=f"{RAMP_START_S + bench.ramp_s(point.edge, point.slew_ns):.9g}",
        ports=" ".join(nodes),
        cell=cell.name,
        fixture="\n".join(fixture),
    )


def three_state_instance_lines(bench: Bench, point: Point, name: str) -> str:
    """Every instance of a cell with a three-state output, driven arcs included, since its output
    carries a capacitance of its own."""
    cell = bench.cell
    before, after = rails(cell, point)
    output = point.output
    attached = bench.attached_pf(point)
    nodes = deck.instance_nodes(cell, name)
    start, end = (0.0, bench.vdd) if point.edge == "rise" else (bench.vdd, 0.0)
    fixture = [f"v{name}_{side} {name}_{side} 0 {value * bench.vdd:g}" for side, value in point.state]
    if attached > 0:
        fixture.append(f"c{name}_{output} {name}_{output} 0 {attached:.7g}p")

    # Z floats until the enable, so the operating point needs its start
    if point.kind == "three_state_enable":
        fixture.append(f".ic v({name}_{output})={before[output] * bench.vdd:g}")
    elif point.kind == "three_state_disable":
        fixture.append(f"r{name}_{output} {name}_{output} {pull_node(after[output])} {PULL_OHM:g}")
    return deck.render_template(
        "arc_three_state_instance",
        name=name,
        pin=point.pin,
        edge=point.edge,
        kind=point.kind,
        slew_ns=f"{point.slew_ns:g}",
        load_pf=f"{point.load_pf:g}",
        own_pf=f"{bench.own_pf(output):g}",
        output=output,
        state=point.state_text,
        start=f"{start:g}",
        end=f"{end:g}",
        t0=f"{RAMP_START_S:.6g}",
        t1=f"{RAMP_START_S + bench.ramp_s(point.edge, point.slew_ns):.9g}",
        ports=" ".join(nodes),
        cell=cell.name,
        fixture="\n".join(fixture),
    )


def stop_s(bench: Bench, points: list[Point], settle_s: float) -> float:
    ramp = max(bench.ramp_s(point.edge, point.slew_ns) for point in points)
    return RAMP_START_S + ramp + settle_s


def build_job(bench: Bench, points: list[Point], settle_s: float, label: str) -> runner.Job:
    slews = {point.slew_ns for point in points}
    if len(slews) != 1:
        raise ArcError(f"{label}: one deck holds one input slew, got {sorted(slews)}")
    slew = slews.pop()
    names = [instance_name(index) for index in range(len(points))]
    vectors = [vector for point, name in zip(points, names) for vector in saved_vectors(bench, point, name)]
    instances = [instance_lines(bench, point, name) for point, name in zip(points, names)]
    return deck.bench_job("arc", bench, label, instances, vectors, step_s(bench, slew), stop_s(bench, points, settle_s))


# measurement

def crossings(time: np.ndarray, voltage: np.ndarray, level: float) -> np.ndarray:
    """Every crossing of a level, by linear interpolation; a sample exactly on the level counts once."""
    offset = np.asarray(voltage, dtype=float) - level
    above = offset >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = offset[index], offset[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0)


def last_crossing(time, voltage, level: float, after: float, what: str) -> float:
    found = crossings(time, voltage, level)
    found = found[found >= after]
    if found.size == 0:
        raise ArcError(f"{what} never crosses {level:.4g} V")
    return float(found[-1])


def settle_time(time, voltage, rail: float, vdd: float) -> float:
    """The time after which the voltage stays within 1% of its rail; the last sample must be there."""
    outside = np.nonzero(np.abs(np.asarray(voltage) - rail) > RAIL_FRACTION * vdd)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        return float("inf")
    return float(time[outside[-1] + 1])


def evaluate(bench: Bench, point: Point, name: str, vectors: dict) -> Timing:
    cell = bench.cell
    what = point.describe(cell.name)
    time = np.asarray(vectors["time"], dtype=float)
    if time.size < 3:
        raise ArcError(f"{what}: the run holds {time.size} points")
    vdd = bench.vdd
    ramp_end = RAMP_START_S + bench.ramp_s(point.edge, point.slew_ns)
    before, after = rails(cell, point)
    edge_out = output_edge(cell, point)
    disabled = point.kind == "three_state_disable"

    # every output must end at its rail and stay there; a disabled one ends at the rail it is pulled to
    settled = 0.0
    for output in cell.outputs:
        voltage = vectors[f"v({name}_{output})".lower()]
        start_index = int(np.searchsorted(time, RAMP_START_S))
        if disabled and output == point.output:
            if abs(float(voltage[start_index]) - before[output] * vdd) > DRIVEN_LIMIT * vdd:
                raise ArcError(f"{what}: {output} is driven to {float(voltage[start_index]):.4f} V against the "
                               f"pull resistor, more than {DRIVEN_LIMIT:.0%} of the swing off its rail "
                               f"({before[output]})")
        elif abs(float(voltage[start_index]) - before[output] * vdd) > RAIL_FRACTION * vdd:
            raise ArcError(f"{what}: {output} starts at {float(voltage[start_index]):.4f} V, not at its rail "
                           f"({before[output]})")
        moment = settle_time(time, voltage, after[output] * vdd, vdd)
        if moment == float("inf"):
            raise NotSettled(f"{what}: {output} ends at {float(voltage[-1]):.4f} V, not within 1% of "
                             f"{after[output] * vdd:g} V, {1e9 * (time[-1] - ramp_end):.3f} ns after the ramp")
        settled = max(settled, moment - ramp_end)

    # threshold crossings
    pin_voltage = vectors[f"v({name}_{point.pin})".lower()]
    out_voltage = vectors[f"v({name}_{point.output})".lower()]
    t_in = last_crossing(time, pin_voltage, bench.input_threshold(point.edge) * vdd, 0.0, f"{what}: input")
    if disabled:
        # The slew thresholds are taken on the swing that is left, from the driven level to the far
        # rail, because the resistor can hold the driven level past the lower one.
        driven = float(out_voltage[int(np.searchsorted(time, RAMP_START_S))])
        far = after[point.output] * vdd
        away = SHARE * vdd if edge_out == "rise" else -SHARE * vdd
        t_out = last_crossing(time, out_voltage, driven + away, RAMP_START_S, f"{what}: output")
        lower, upper = bench.slew_levels(edge_out)
        first, second = (lower, upper) if edge_out == "rise" else (1 - upper, 1 - lower)
        t_first = last_crossing(time, out_voltage, driven + first * (far - driven), RAMP_START_S, f"{what}: output")
        t_second = last_crossing(time, out_voltage, driven + second * (far - driven), RAMP_START_S, f"{what}: output")
        if t_second <= t_first:
            raise ArcError(f"{what}: the output's slew thresholds are crossed out of order")
        return Timing(delay_ns=(t_out - t_in) * 1e9, transition_ns=(t_second - t_first) / bench.slew_derate * 1e9,
                      output_edge=edge_out, settle_s=settled, window_s=float(time[-1]), driven_v=driven)
    return driven_timing(bench, time, out_voltage, t_in, edge_out, settled, what)


def driven_timing(bench: Bench, time, out_voltage, t_in: float, edge_out: str, settled: float, what: str) -> Timing:
    """Delay from the input's crossing at t_in to the output's threshold crossing, and the output's
    transition between the slew thresholds, by the header's levels."""
    vdd = bench.vdd
    t_out = last_crossing(time, out_voltage, bench.output_threshold(edge_out) * vdd, RAMP_START_S,
                          f"{what}: output")
    lower, upper = bench.slew_levels(edge_out)
    t_lower = last_crossing(time, out_voltage, lower * vdd, RAMP_START_S, f"{what}: output")
    t_upper = last_crossing(time, out_voltage, upper * vdd, RAMP_START_S, f"{what}: output")
    transition = (t_upper - t_lower) if edge_out == "rise" else (t_lower - t_upper)
    if transition <= 0:
        raise ArcError(f"{what}: the output's slew thresholds are crossed out of order")
    return Timing(
        delay_ns=(t_out - t_in) * 1e9,
        transition_ns=transition / bench.slew_derate * 1e9,
        output_edge=edge_out,
        settle_s=settled,
        window_s=float(time[-1]),
    )


# decks and windows

def estimated_points(bench: Bench, points: list[Point], settle_s: float) -> int:
    slew = points[0].slew_ns
    return int(1.2 * stop_s(bench, points, settle_s) / step_s(bench, slew)) + 100


def plan_decks(bench: Bench, points: list[Point], settle: dict) -> list[tuple[list[Point], float]]:
    """Group by input slew, then by window (each point's settle estimate rounded up to a power of
    two), and fill each deck up to 32 instances or the raw-file budget. A heavy load would otherwise
    hold every light one in the same deck to its long window at the fast ramp's step."""
    groups: dict[tuple, list[Point]] = {}
    for point in points:
        window = SETTLE_FLOOR_S * 2 ** max(0, int(np.ceil(np.log2(max(settle[point], SETTLE_FLOOR_S) / SETTLE_FLOOR_S))))
        groups.setdefault((point.slew_ns, window), []).append(point)
    decks = []
    for (slew, window), members in sorted(groups.items()):
        vectors_each = 1 + len(bench.cell.outputs)
        length = estimated_points(bench, members[:1], window)
        current = []
        for point in members:
            full = (len(current) >= runner.MAX_INSTANCES
                    or (1 + vectors_each * (len(current) + 1)) * length * 8 > RAW_BUDGET_BYTES)
            if current and full:
                decks.append((current, window))
                current = []
            current.append(point)
        if current:
            decks.append((current, window))
    return decks


def first_settle(point: Point) -> float:
    settle = FIRST_SETTLE_S + FIRST_SETTLE_S_PER_PF * point.load_pf
    if point.kind == "three_state_disable":
        # the resistor pulls the whole load, the output's own capacitance included, to 1% of the swing
        settle += np.log(1 / RAIL_FRACTION) * PULL_OHM * point.load_pf * 1e-12
    return settle


# progress
PROGRESS_DECKS = 50


class Tally(dict):
    """A cell's deck counts, tied to the progress line that they feed."""

    def __init__(self, counts: dict, progress: "Progress"):
        super().__init__(counts)
        self.progress = progress


@dataclass
class Progress:
    """A line on standard output every PROGRESS_DECKS decks of a cell, summed over the tallies it
    hands out. planned holds the run list's first pass in decks, with one state per sense and with
    a group for every state, or None where the run list does not cover the cell."""

    label: str
    planned: tuple[int, int] | None = None
    tallies: list[Tally] = field(default_factory=list)
    printed: int = 0
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False, compare=False)

    def tally(self, counts: dict) -> Tally:
        tally = Tally(counts, self)
        self.tallies.append(tally)
        return tally

    def total(self, key: str):
        return sum(tally.get(key, 0) for tally in self.tallies)

    def line(self) -> str:
        decks = f"{self.total('decks'):,} decks"
        if self.planned is not None:
            low, high = self.planned
            span = f"{low:,}" if low == high else f"{low:,} to {high:,}"
            decks += f" ({span} planned for the first pass)"
        return (f"{self.label}: {decks}, {self.total('instances'):,} points, "
                f"ngspice CPU {self.total('ngspice_cpu_s'):,.1f} s")

    def deck_counted(self) -> None:
        # the arcs of a cell count from several threads, so a line is owed for every 50 decks
        # passed since the last one, not for a total that lands on a multiple of 50
        with self.lock:
            due = self.total("decks") // PROGRESS_DECKS
            if due > self.printed:
                self.printed = due
                print(self.line(), flush=True)


def deck_counted(tally: dict) -> None:
    """Pass a counted deck on to the cell's progress line; a plain dict tally has none."""
    if isinstance(tally, Tally):
        tally.progress.deck_counted()


def count_run(tally: dict, result: runner.Result, instances: int) -> None:
    tally["decks"] = tally.get("decks", 0) + 1
    tally["ngspice_runs"] = tally.get("ngspice_runs", 0) + (0 if result.cached else 1)
    tally["instances"] = tally.get("instances", 0) + instances
    tally["instance_steps"] = tally.get("instance_steps", 0) + instances * len(result.vectors["time"])
    tally["largest_raw_bytes"] = max(tally.get("largest_raw_bytes", 0), result.raw_bytes)
    runner.count_cpu(tally, result)
    deck_counted(tally)


def deck_label(bench: Bench, group: list[Point], window: float, index: int) -> str:
    return (f"{kit.short_name(bench.cell.name)} {bench.column} {group[0].slew_ns:g} ns window {window * 1e9:.3g} ns "
            f"deck {index}")


def run_points(bench: Bench, points: list[Point], cache: Path, workers, tally: dict,
               settle: dict | None = None, build=None, judge=None, first=None, label=None) -> dict[Point, Timing]:
    """Run every point; a point that has not settled runs again with its window doubled, at most
    five times, and then fails. Any other failure stops the arc with the point's description.
    build, judge, first and label default to this module's deck builder, evaluation, first window
    and deck label; a flop gives its own."""
    build, judge = build or build_job, judge or evaluate
    first, label = first or first_settle, label or deck_label
    settle = dict(settle or {})
    for point in points:
        settle.setdefault(point, first(point))
    found: dict[Point, Timing] = {}
    waiting = list(dict.fromkeys(points))
    for attempt in range(WINDOW_DOUBLINGS + 1):
        groups = plan_decks(bench, waiting, settle)
        jobs = [build(bench, group, window, label(bench, group, window, index))
                for index, (group, window) in enumerate(groups)]
        results = runner.run_all(jobs, cache, workers)
        unsettled = []
        for (group, window), result in zip(groups, results):
            count_run(tally, result, len(group))
            for index, point in enumerate(group):
                try:
                    found[point] = judge(bench, point, instance_name(index), result.vectors)
                except NotSettled as error:
                    unsettled.append((point, error, window))
        if not unsettled:
            break
        if attempt == WINDOW_DOUBLINGS:
            raise NotSettled(f"{unsettled[0][1]} (still after {WINDOW_DOUBLINGS} doublings of the window)")
        tally["rerun_longer"] = tally.get("rerun_longer", 0) + len(unsettled)
        waiting = [point for point, _, _ in unsettled]
        for point, _, window in unsettled:
            settle[point] = 2 * window
    return {point: found[point] for point in points}
