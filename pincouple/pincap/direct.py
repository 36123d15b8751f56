"""Direct-run proof of the written pin capacitance at the written slew, and its run list."""

import argparse
import sys
import time as clock
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from pincouple import cells, cli, kit
from pincouple.pincap import kitproof, measure
from pincouple.pincap.method import EDGES, MeasurementError, first_crossing, logic_level
from pincouple.pincap.summary import summarize
from pincouple.spice import deck, runner
from pincouple.timing import plan as arc_plan

# drivers: the weak one is the first of these whose edge at the bare pin is under the written slew
WEAK_DRIVERS = ("inv_1", "inv_2", "inv_4")
STRENGTH = 4
FIXED_DRIVERS = ("inv_1", "inv_4")
DRIVER_SLEW_NS = 0.07

# limits of the specification (Release 1 item 6) and of the proof's own rules
LIMIT_SHARE = 0.05
LIMIT_FLOOR_FF = 0.05
EDGE_TOLERANCE = 0.01
CONFIRM_SHARE = 0.1
CONFIRM_FLOOR_PS = 0.01
MIN_BRACKET_SPAN_PS = 1.0

# searches, each with a count limit
PROBE_WIRE_FF = 20.0
WIRE_FACTORS = tuple(round(0.4 + 0.3 * index, 10) for index in range(7))
WIRE_WIDENINGS = 2
WIRE_WIDER_ABOVE = 2.2
WIRE_WIDER_BELOW = 0.4
BRACKETS = ((0.7, 1.3), (0.4, 1.9), (0.1, 3.1))
BRACKET_POINTS = 7
WINDOW_DOUBLINGS = 3

# simulation
SEARCH_STEP_S = 1e-12
PROOF_STEP_S = 0.1e-12
SEARCH_SETTLE_S = 1.0e-9
PROOF_SETTLE_S = 0.6e-9
RAIL_FRACTION = 0.01
STEP_RAMP_S = 1e-15
SAVED_BEFORE_S = 0.1e-9
RAMP_START_S = 20e-12
# A flop's pin reaches its start level through the driver and its wire, which takes far longer than
# through the ideal source of the pin-capacitance deck, so its ramp starts 2 ns later than there.
FLOP_DELAY_S = 2e-9


class ProofError(MeasurementError):
    pass


class OutsideBracket(ProofError):
    def __init__(self, message: str, side: str):
        super().__init__(message)
        self.side = side


class NotSettled(ProofError):
    pass


# rules

def error_limit_ff(ceq_ff: float) -> float:
    return max(LIMIT_SHARE * ceq_ff, LIMIT_FLOOR_FF)


def meets(error_ff: float, ceq_ff: float) -> bool:
    return abs(error_ff) <= error_limit_ff(ceq_ff)


def confirmation_limit_ps(slope_ps_per_ff: float, ceq_ff: float) -> float:
    """A tenth of the delay change that the error limit stands for, never under 0.01 ps."""
    return max(CONFIRM_FLOOR_PS, CONFIRM_SHARE * slope_ps_per_ff * error_limit_ff(ceq_ff))


def edge_confirmed(edge_ns: float, target_ns: float) -> bool:
    return abs(edge_ns - target_ns) <= EDGE_TOLERANCE * target_ns


def strong_driver(weak: str) -> str:
    return f"inv_{STRENGTH * int(weak.split('_')[1])}"


def choose_weak(bare_edges_ns: dict, target_ns: float) -> str | None:
    """The first listed inverter whose edge at the bare pin is under the target, or None."""
    missing = [driver for driver in WEAK_DRIVERS if driver not in bare_edges_ns]
    if missing:
        raise ProofError(f"no bare-pin edge for {', '.join(missing)}")
    for driver in WEAK_DRIVERS:
        if bare_edges_ns[driver] < target_ns:
            return driver
    return None


def wire_guess_ff(bare_ns: float, probe_ns: float, probe_ff: float, target_ns: float,
                  start_ns: float | None = None) -> float:
    """The wire that puts the target edge on the pin: the slope of the line through the lumped bare and
    probe-loaded edges, from the real bare edge start_ns where there is one, else from the lumped one."""
    slope = (probe_ns - bare_ns) / probe_ff
    if not slope > 0:
        raise ProofError(f"the edge does not grow with the wire ({bare_ns:.4g} ns bare, {probe_ns:.4g} ns "
                         f"with {probe_ff:g} fF)")
    start = bare_ns if start_ns is None else start_ns
    if not start < target_ns:
        raise ProofError(f"the edge is {start * 1e3:.1f} ps with no wire, past the target of {target_ns * 1e3:g} ps, "
                         "so no wire can bring it there")
    return (target_ns - start) / slope


def interpolate(xs, ys, target: float, what: str) -> float:
    """x at which y reaches target, linearly between the two neighbouring points; ys must rise
    strictly with xs, and a target outside them raises OutsideBracket with the side it lies on."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or xs.size < 2 or not np.all(np.isfinite(xs)) or not np.all(np.isfinite(ys)):
        raise ProofError(f"{what}: needs two or more finite points, got {xs.tolist()} and {ys.tolist()}")
    if np.any(np.diff(xs) <= 0) or np.any(np.diff(ys) <= 0):
        raise ProofError(f"{what}: the points do not rise strictly: {xs.tolist()} against {ys.tolist()}")
    if target < ys[0]:
        raise OutsideBracket(f"{what}: {target:.6g} lies below the bracket ({ys[0]:.6g} to {ys[-1]:.6g})", "below")
    if target > ys[-1]:
        raise OutsideBracket(f"{what}: {target:.6g} lies above the bracket ({ys[0]:.6g} to {ys[-1]:.6g})", "above")
    index = min(int(np.searchsorted(ys, target, side="right")) - 1, ys.size - 2)
    share = (target - ys[index]) / (ys[index + 1] - ys[index])
    return float(xs[index] + share * (xs[index + 1] - xs[index]))


def bracket_loads(centre_ff: float, attempt: int) -> list[float]:
    low, high = BRACKETS[attempt]
    return [float(value) for value in np.linspace(low * centre_ff, high * centre_ff, BRACKET_POINTS)]


def curve_at(grid: dict, slew_ns: float) -> float | None:
    """A pin's free value over the slew grid read at one slew, linearly between grid points; None
    off the grid, where no value was measured."""
    slews = sorted(float(slew) for slew in grid)
    values = [grid[key] for key in sorted(grid, key=float)]
    if len(slews) < 2:
        raise ProofError(f"a slew curve needs two or more points, got {slews}")
    if slew_ns < slews[0] or slew_ns > slews[-1]:
        return None
    return float(np.interp(slew_ns, slews, values))


def worst_case(cases: list[dict]) -> dict | None:
    """The case of greatest error against its limit; a failed case counts as worst of all. The
    first of equal cases wins."""
    worst, worst_score = None, -1.0
    for case in cases:
        score = float("inf") if case["status"] != "proved" else abs(case["error_ff"]) / case["limit_ff"]
        if score > worst_score:
            worst, worst_score = case, score
    return worst


# drivers and receivers

@dataclass(frozen=True)
class Inverter:
    """A kit inverter of the column, driven by a 0.07 ns ramp of the opposite edge."""
    name: str
    netlist: Path

    @property
    def label(self) -> str:
        return self.name

    def lines(self, instance: str, node: str) -> str:
        ports = {"A": f"{instance}_i", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Y": node}
        cell = cells.cell(self.name)
        return f"x{instance}d {' '.join(ports[port] for port in cell.ports)} {cell.name}"

    def input_edge(self, pin_edge: str) -> str:
        return "fall" if pin_edge == "rise" else "rise"

    def ramp_s(self, levels: "Levels", pin_edge: str) -> float:
        return DRIVER_SLEW_NS * 1e-9 / levels.slew_span(self.input_edge(pin_edge))


@dataclass(frozen=True)
class Resistor:
    """An ideal step through a resistor, the second reference for delays and edges."""
    ohms: float

    @property
    def label(self) -> str:
        return f"step and {self.ohms:g} ohm"

    def lines(self, instance: str, node: str) -> str:
        return f"r{instance}d {instance}_i {node} {self.ohms:g}"

    def input_edge(self, pin_edge: str) -> str:
        return pin_edge

    def ramp_s(self, levels: "Levels", pin_edge: str) -> float:
        return STEP_RAMP_S


@dataclass(frozen=True)
class Levels:
    vdd: float
    temp: float
    thresholds: dict

    def input_threshold(self, edge: str) -> float:
        return self.thresholds[f"input_threshold_pct_{edge}"] / 100

    def slew_levels(self, edge: str) -> tuple[float, float]:
        return (self.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100,
                self.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100)

    def slew_span(self, edge: str) -> float:
        lower, upper = self.slew_levels(edge)
        return upper - lower


def header_levels(corner: str) -> tuple[Levels, float]:
    header = kit.read_header(kit.shipped_liberty(measure.CORNERS[corner]["liberty"]))
    if header.slew_derate_from_library != 1.0:
        raise ProofError(f"slew_derate_from_library is {header.slew_derate_from_library:g}; the proof reads "
                         "edges as they lie between the slew thresholds, so it needs 1")
    conditions = header.operating_conditions[header.default_operating_conditions]
    return Levels(float(conditions["voltage"]), float(conditions["temperature"]), dict(header.thresholds)), header.cap_unit_farads


@dataclass(frozen=True)
class Pin:
    """The real receiver: a cell's pin in the state that gives its written value."""
    bench: measure.Bench
    spec: measure.Spec

    @property
    def ramp_start_s(self) -> float:
        return self.bench.ramp_start_s + FLOP_DELAY_S if self.bench.cell.ff else RAMP_START_S

    @property
    def saved_from_s(self) -> float:
        return self.ramp_start_s - SAVED_BEFORE_S if self.bench.cell.ff else 0.0

    def node(self, instance: str) -> str:
        return f"{instance}_{self.spec.pin}".lower()

    def outputs(self) -> list[str]:
        return measure.watched_outputs(self.bench, self.spec)

    def vectors(self, instance: str) -> list[str]:
        return [f"v({self.node(instance)})"] + [f"v({instance}_{output})".lower() for output in self.outputs()]

    def held_inputs(self, instance: str) -> list[str]:
        cell = self.bench.cell
        if cell.ff:
            sources = measure.flop_sources(self.bench, self.spec)
            return [f"v{instance}_{pin} {instance}_{pin} 0 "
                    + (f"{points[0][1]:g}" if len(points) == 1 else f"pwl({pwl(points)})")
                    for pin, points in sources.items() if pin != self.spec.pin]
        return [f"v{instance}_{side} {instance}_{side} 0 {value * self.bench.vdd:g}"
                for side, value in self.spec.state if side in cell.inputs]

    def lines(self, instance: str) -> str:
        cell = self.bench.cell
        nodes = deck.instance_nodes(cell, instance)
        body = [f"x{instance} {' '.join(nodes)} {cell.name}", *self.held_inputs(instance),
                *measure.output_fixture(self.bench, self.spec, instance)]
        return "\n".join(body)

    def setup_points(self) -> list[tuple[float, float]]:
        """The pin's own levels before the measured edge: a flop's clear and load, or its start level."""
        if self.bench.cell.ff:
            return measure.flop_sources(self.bench, self.spec)[self.spec.pin]
        start = 0.0 if self.spec.edge == "rise" else self.bench.vdd
        return [(0.0, start)]

    def check_state(self, instance: str, time: np.ndarray, vectors: dict, what: str) -> None:
        """Every output must stand at the function's level before the edge, so the receiver is in the
        written state. After the edge only the pin is waited for."""
        before, _ = measure.levels(self.bench, self.spec)
        start = int(np.searchsorted(time, self.ramp_start_s))
        for output in self.outputs():
            if before[output] is None:
                continue
            seen = float(vectors[f"v({instance}_{output})".lower()][start])
            level = logic_level(seen, self.bench.vdd, f"{what} {output} before the edge")
            if level != before[output]:
                raise ProofError(f"{what}: the receiver's {output} is {level} before the edge, the function "
                                 f"gives {before[output]}")


@dataclass(frozen=True)
class Capacitor:
    """A linear capacitor as the receiver, the second reference for C_eq."""
    farads: float
    ramp_start_s: float = RAMP_START_S
    saved_from_s: float = 0.0

    def node(self, instance: str) -> str:
        return f"{instance}_p"

    def vectors(self, instance: str) -> list[str]:
        return [f"v({self.node(instance)})"]

    def lines(self, instance: str) -> str:
        return f"c{instance}r {self.node(instance)} 0 {self.farads:.6g}"

    def setup_points(self) -> list[tuple[float, float]]:
        return []

    def check_state(self, instance: str, time, vectors, what: str) -> None:
        return None


def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


# one copy: a driver, its wire and a load

@dataclass(frozen=True)
class Copy:
    driver: object
    wire_ff: float
    receiver: object            # Pin or Capacitor for the real copy
    edge: str                   # the pin's edge
    load_ff: float | None = None    # a lumped load in place of the receiver

    @property
    def real(self) -> bool:
        return self.load_ff is None

    def node(self, instance: str) -> str:
        return self.receiver.node(instance) if self.real else f"{instance}_p"

    def vectors(self, instance: str) -> list[str]:
        return self.receiver.vectors(instance) if self.real else [f"v({self.node(instance)})"]

    def source_points(self, levels: Levels) -> list[tuple[float, float]]:
        """The driver's input: the receiver's own setup levels, inverted through an inverter, then
        the measured ramp."""
        invert = isinstance(self.driver, Inverter)
        start_level = levels.vdd if (self.edge == "rise") == invert else 0.0
        end_level = levels.vdd - start_level
        setup = [(moment, levels.vdd - level if invert else level) for moment, level in self.receiver.setup_points()]
        points = setup or [(0.0, start_level)]
        if abs(points[-1][1] - start_level) > 1e-9:
            raise ProofError(f"the driver's input ends its setup at {points[-1][1]:g} V, not {start_level:g} V")
        start = self.receiver.ramp_start_s
        return points + [(start, start_level), (start + self.driver.ramp_s(levels, self.edge), end_level)]

    def input_crossing_s(self, levels: Levels) -> float:
        """The driver input's threshold crossing, from the ramp itself."""
        input_edge = self.driver.input_edge(self.edge)
        threshold = levels.input_threshold(input_edge)
        share = threshold if input_edge == "rise" else 1 - threshold
        return self.receiver.ramp_start_s + share * self.driver.ramp_s(levels, self.edge)

    def lines(self, instance: str, levels: Levels, role: str) -> str:
        node = self.node(instance)
        receiver = self.receiver.lines(instance) if self.real else f"c{instance}l {node} 0 {self.load_ff * 1e-15:.6g}"
        wire = f"c{instance}w {node} 0 {self.wire_ff * 1e-15:.6g}" if self.wire_ff > 0 else "* no wire"
        return deck.render_template(
            "direct_instance", name=instance, role=role, driver=self.driver.label, wire_ff=f"{self.wire_ff:.6g}",
            load="the real receiver" if self.real else f"{self.load_ff:.6g} fF", source=pwl(self.source_points(levels)),
            driver_line=self.driver.lines(instance, node), wire_line=wire, receiver=receiver)


@dataclass
class Timing:
    delay_ps: float
    edge_ns: float


def pin_timing(time, voltage, copy: Copy, levels: Levels, what: str) -> Timing:
    """Delay from the driver input's threshold crossing to the pin's, and the pin's edge between the
    slew thresholds. The pin must start and end within 1% of its rails."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    rail = levels.vdd if copy.edge == "rise" else 0.0
    if abs(float(voltage[-1]) - rail) > RAIL_FRACTION * levels.vdd:
        raise NotSettled(f"{what}: the pin ends at {float(voltage[-1]):.4f} V, not within 1% of {rail:g} V")
    after = copy.receiver.ramp_start_s
    start = levels.vdd - rail
    standing = float(np.interp(after, time, voltage))
    if abs(standing - start) > RAIL_FRACTION * levels.vdd:
        raise ProofError(f"{what}: the pin stands at {standing:.4f} V as the ramp starts, not within 1% of "
                         f"{start:g} V, so the driver has not finished setting the receiver up")

    def crossing(fraction: float) -> float:
        try:
            return first_crossing(time, voltage, fraction * levels.vdd, after)
        except MeasurementError as error:
            raise ProofError(f"{what}: {error}") from None

    lower, upper = levels.slew_levels(copy.edge)
    t_lower, t_upper = crossing(lower), crossing(upper)
    edge = t_upper - t_lower if copy.edge == "rise" else t_lower - t_upper
    if edge <= 0:
        raise ProofError(f"{what}: the pin crosses its slew thresholds out of order")
    delay = crossing(levels.input_threshold(copy.edge)) - copy.input_crossing_s(levels)
    return Timing(delay_ps=delay * 1e12, edge_ns=edge * 1e9)


# decks

@dataclass
class Setting:
    """What every deck of one proof shares: models, corner, levels and the files that decks include."""
    models: Path
    corner: str
    levels: Levels
    label: str
    includes: tuple = ()


def stop_s(copies: list[Copy], settle_s: float, levels: Levels) -> float:
    return max(copy.receiver.ramp_start_s + copy.driver.ramp_s(levels, copy.edge) for copy in copies) + settle_s


def saved_from(copies: list[Copy]) -> float:
    return min(copy.receiver.saved_from_s for copy in copies)


def plan(groups: list[list[Copy]], step: float, settle_s: float, levels: Levels) -> list[list[int]]:
    """One group per deck, so that a group's copies share every time point and a cell's groups run
    side by side on every core. A group must fit in one deck."""
    for group in groups:
        if len(group) > runner.MAX_INSTANCES:
            raise ProofError(f"a group of {len(group)} copies can't share a deck of at most {runner.MAX_INSTANCES}")
    return [[index] for index in range(len(groups))]


def job(setting: Setting, copies: list[Copy], roles: list[str], step: float, settle_s: float, label: str) -> runner.Job:
    names = [measure.instance_name(index) for index in range(len(copies))]
    vectors = [vector for copy, name in zip(copies, names) for vector in copy.vectors(name)]
    instances = [copy.lines(name, setting.levels, role) for copy, name, role in zip(copies, names, roles)]
    includes = sorted({path for path in setting.includes})
    text = deck.render_template(
        "direct", label=f"{setting.label}, {label}", models=runner.deck_models_name(setting.models),
        corner=measure.CORNERS[setting.corner]["models"],
        includes="\n".join(f".include {path.name}" for path in includes) or "* no netlist",
        temp=f"{setting.levels.temp:g}", seed=runner.SEED, vdd=f"{setting.levels.vdd:g}",
        instances="\n".join(instances), vectors=" ".join(vectors), step=f"{step:.4g}",
        stop=f"{stop_s(copies, settle_s, setting.levels):.6g}", start=f"{saved_from(copies):.6g}", raw=runner.RAW_NAME)
    return runner.Job(deck=text, vectors=tuple(vectors), includes=tuple(includes), label=label,
                      instances=len(copies), models=setting.models)


def run_groups(setting: Setting, groups: list[list[Copy]], step: float, first_settle_s: float, cache: Path, workers,
               tally: dict, phase: str) -> list[list[Timing] | ProofError]:
    """Timing of every copy of every group, or the error that one of its copies gave. A group with a
    copy that has not settled runs again, whole, with the window doubled, at most three times."""
    found: dict[int, list[Timing]] = {}
    waiting = list(range(len(groups)))
    settle = first_settle_s
    for attempt in range(WINDOW_DOUBLINGS + 1):
        members = [groups[index] for index in waiting]
        decks = plan(members, step, settle, setting.levels)
        jobs, labels = [], []
        for number, chosen in enumerate(decks):
            copies = [copy for member in chosen for copy in members[member]]
            roles = [f"group {waiting[member]} copy {position}" for member in chosen
                     for position in range(len(members[member]))]
            labels.append(f"{phase} deck {number}, window {settle * 1e9:g} ns")
            jobs.append(job(setting, copies, roles, step, settle, labels[-1]))
        results = runner.run_all(jobs, cache, workers)
        unsettled = []
        for chosen, result, label in zip(decks, results, labels):
            tally.setdefault(phase, {"decks": 0, "ngspice_runs": 0, "copies": 0})
            tally[phase]["decks"] += 1
            tally[phase]["ngspice_runs"] += 0 if result.cached else 1
            tally[phase]["copies"] += sum(len(members[member]) for member in chosen)
            runner.count_cpu(tally[phase], result)
            tally["largest_raw_bytes"] = max(tally.get("largest_raw_bytes", 0), result.raw_bytes)
            time = result.vectors["time"]
            offset = 0
            for member in chosen:
                group = members[member]
                names = [measure.instance_name(offset + position) for position in range(len(group))]
                offset += len(group)
                try:
                    timings = []
                    for copy, name in zip(group, names):
                        what = f"{setting.label} {label} {name}"
                        timings.append(pin_timing(time, result.vectors[f"v({copy.node(name)})"], copy, setting.levels, what))
                        if copy.real:
                            copy.receiver.check_state(name, time, result.vectors, what)
                    found[waiting[member]] = timings
                except NotSettled as error:
                    unsettled.append((waiting[member], error))
                except ProofError as error:
                    found[waiting[member]] = error
        if not unsettled:
            break
        if attempt == WINDOW_DOUBLINGS:
            raise NotSettled(f"{unsettled[0][1]} (still after {WINDOW_DOUBLINGS} doublings of the window)")
        tally["rerun_longer"] = tally.get("rerun_longer", 0) + len(unsettled)
        waiting = [index for index, _ in unsettled]
        settle *= 2
    return [found[index] for index in range(len(groups))]


# the proof of one pin and edge with one driver

@dataclass
class Case:
    pin: str
    edge: str
    role: str          # weak, strong or fixed
    driver: str
    measured_ff: float
    state: dict
    wire_ff: float = 0.0
    status: str = "open"
    reason: str = ""
    bare_edge_ns: float | None = None
    wire_search: list = field(default_factory=list)
    edge_ns: float | None = None
    delay_ps: float | None = None
    bracket_ff: list = field(default_factory=list)
    bracket_delay_ps: list = field(default_factory=list)
    brackets_run: int = 0
    slope_ps_per_ff: float | None = None
    ceq_ff: float | None = None
    confirm: dict | None = None

    def fail(self, reason: str) -> None:
        self.status, self.reason = "failed", reason


def find_wires(cases: list[Case], receivers: dict, drivers: dict, setting: Setting, target_ns: float, cache, workers,
               tally: dict) -> None:
    """Weak and strong drivers of each pin and edge, then a wire C_w that puts the written slew at
    the real pin."""
    keys = list(dict.fromkeys((case.pin, case.edge) for case in cases))
    every = list(dict.fromkeys(WEAK_DRIVERS + tuple(strong_driver(weak) for weak in WEAK_DRIVERS)))
    measured = {(case.pin, case.edge): case.measured_ff for case in cases}

    # The real pin chooses the weak driver and starts each first guess. Lumped copies of the measured
    # value, bare and with a probe wire, give the guess its slope, because a real copy costs far more.
    groups = []
    for key in keys:
        group = [Copy(drivers[driver], 0.0, receivers[key], key[1]) for driver in WEAK_DRIVERS]
        group += [Copy(drivers[driver], wire, receivers[key], key[1], load_ff=measured[key])
                  for driver in every for wire in (0.0, PROBE_WIRE_FF)]
        groups.append(group)
    timings = run_groups(setting, groups, SEARCH_STEP_S, SEARCH_SETTLE_S, cache, workers, tally, "driver choice")
    bare, lines, broken = {}, {}, {}
    for key, found in zip(keys, timings):
        if isinstance(found, ProofError):
            broken[key] = found
            continue
        for position, driver in enumerate(WEAK_DRIVERS):
            bare[key, driver] = found[position].edge_ns
        lumped = found[len(WEAK_DRIVERS):]
        for position, driver in enumerate(every):
            lines[key, driver] = (lumped[2 * position].edge_ns, lumped[2 * position + 1].edge_ns)

    for case in cases:
        key = (case.pin, case.edge)
        if key in broken:
            case.driver = "none"
            case.fail(f"driver choice: {broken[key]}")
            continue
        weak = choose_weak({driver: bare[key, driver] for driver in WEAK_DRIVERS}, target_ns)
        if weak is None:
            edges = ", ".join(f"{driver} {bare[key, driver] * 1e3:.1f} ps" for driver in WEAK_DRIVERS)
            case.driver = "none"
            case.fail(f"no listed inverter brings the bare pin under {target_ns * 1e3:g} ps ({edges})")
            continue
        case.driver = weak if case.role == "weak" else strong_driver(weak)
        case.bare_edge_ns = bare.get((key, case.driver))

    open_cases = [case for case in cases if case.status == "open"]
    guesses = {}
    for case in open_cases:
        lumped_bare, probed = lines[(case.pin, case.edge), case.driver]
        try:
            guesses[id(case)] = wire_guess_ff(lumped_bare, probed, PROBE_WIRE_FF, target_ns, case.bare_edge_ns)
        except ProofError as error:
            case.fail(f"wire guess: {error}")
    open_cases = [case for case in open_cases if case.status == "open"]

    for attempt in range(WIRE_WIDENINGS + 1):
        if not open_cases:
            break
        groups = [[Copy(drivers[case.driver], factor * guesses[id(case)], receivers[case.pin, case.edge], case.edge)
                   for factor in WIRE_FACTORS] for case in open_cases]
        timings = run_groups(setting, groups, SEARCH_STEP_S, SEARCH_SETTLE_S, cache, workers, tally, "wire search")
        again = []
        for case, group, found in zip(open_cases, groups, timings):
            if isinstance(found, ProofError):
                case.fail(f"wire search: {found}")
                continue
            wires = [copy.wire_ff for copy in group]
            edges_found = [timing.edge_ns for timing in found]
            case.wire_search.append({"wire_ff": wires, "edge_ns": edges_found})
            try:
                case.wire_ff = interpolate(wires, edges_found, target_ns, f"{case.pin} {case.edge} {case.driver} wire")
            except OutsideBracket as error:
                if attempt == WIRE_WIDENINGS:
                    case.fail(f"no wire found after {WIRE_WIDENINGS} wider searches: {error}")
                else:
                    guesses[id(case)] *= WIRE_WIDER_ABOVE if error.side == "above" else WIRE_WIDER_BELOW
                    again.append(case)
            except ProofError as error:
                case.fail(str(error))
        open_cases = again


def prove_loads(cases: list[Case], receivers: dict, drivers: dict, setting: Setting, target_ns: float | None, cache,
                workers, tally: dict) -> None:
    """The bracket of lumped loads beside the real receiver, C_eq, and its confirmation. With no
    target the wire is whatever the case holds and the edge is only reported."""
    open_cases = [case for case in cases if case.status == "open"]
    for case in open_cases:
        case.brackets_run = 0
    while open_cases:
        groups = []
        for case in open_cases:
            copy = Copy(drivers[case.driver], case.wire_ff, receivers[case.pin, case.edge], case.edge)
            loads = bracket_loads(case.measured_ff, case.brackets_run)
            groups.append([copy] + [replace(copy, load_ff=load) for load in loads])
        timings = run_groups(setting, groups, PROOF_STEP_S, PROOF_SETTLE_S, cache, workers, tally,
                             f"bracket {max(case.brackets_run for case in open_cases)}")
        again = []
        for case, group, found in zip(open_cases, groups, timings):
            case.brackets_run += 1
            if isinstance(found, ProofError):
                case.fail(f"bracket: {found}")
                continue
            real, lumped = found[0], found[1:]
            case.edge_ns, case.delay_ps = real.edge_ns, real.delay_ps
            case.bracket_ff = [copy.load_ff for copy in group[1:]]
            case.bracket_delay_ps = [timing.delay_ps for timing in lumped]
            if target_ns is not None and not edge_confirmed(real.edge_ns, target_ns):
                case.fail(f"the real pin's edge is {real.edge_ns * 1e3:.3f} ps, not within {EDGE_TOLERANCE:.0%} of "
                          f"{target_ns * 1e3:g} ps")
                continue
            last = case.brackets_run == len(BRACKETS)
            span = case.bracket_delay_ps[-1] - case.bracket_delay_ps[0]
            if span < MIN_BRACKET_SPAN_PS:
                if last:
                    case.fail(f"the widest bracket's delays span {span:.3f} ps, under {MIN_BRACKET_SPAN_PS:g} ps")
                else:
                    again.append(case)
                continue
            case.slope_ps_per_ff = span / (case.bracket_ff[-1] - case.bracket_ff[0])
            try:
                case.ceq_ff = interpolate(case.bracket_ff, case.bracket_delay_ps, real.delay_ps,
                                          f"{case.pin} {case.edge} {case.driver} C_eq")
            except OutsideBracket as error:
                if last:
                    case.fail(f"C_eq lies outside every bracket: {error}")
                else:
                    again.append(case)
            except ProofError as error:
                case.fail(str(error))
        open_cases = again

    confirming = [case for case in cases if case.status == "open"]
    if not confirming:
        return
    groups = []
    for case in confirming:
        copy = Copy(drivers[case.driver], case.wire_ff, receivers[case.pin, case.edge], case.edge)
        groups.append([copy, replace(copy, load_ff=case.ceq_ff)])
    timings = run_groups(setting, groups, PROOF_STEP_S, PROOF_SETTLE_S, cache, workers, tally, "confirmation")
    for case, found in zip(confirming, timings):
        if isinstance(found, ProofError):
            case.fail(f"confirmation: {found}")
            continue
        real, lumped = found
        limit = confirmation_limit_ps(case.slope_ps_per_ff, case.ceq_ff)
        off = lumped.delay_ps - real.delay_ps
        case.confirm = {"real_delay_ps": real.delay_ps, "lumped_delay_ps": lumped.delay_ps, "off_ps": off,
                        "limit_ps": limit, "real_edge_ns": real.edge_ns}
        if abs(off) > limit:
            case.fail(f"C_eq {case.ceq_ff:.4f} fF gives {off:+.4f} ps against the real receiver, past "
                      f"{limit:.4f} ps")
        else:
            case.status = "proved"


# one cell

def written_cases(measurement: dict, roles: tuple[str, ...], fixed: bool) -> list[Case]:
    pins = summarize(measurement)["pins"]
    found = []
    for pin in sorted(pins):
        for edge in EDGES:
            entry = pins[pin][edge]
            for role in roles:
                driver = role if fixed else "open"
                found.append(Case(pin=pin, edge=edge, role="fixed" if fixed else role, driver=driver,
                                  measured_ff=entry["value_ff"], state=dict(entry["state"])))
    return found


def driver_netlists(column: str, netlist_dir: Path, names) -> dict:
    found = {}
    for name in names:
        path = Path(netlist_dir) / column / f"{cells.cell(name).name}.spice"
        if not path.is_file():
            raise ProofError(f"driver netlist {path} is missing")
        found[name] = Inverter(name, path.resolve())
    return found


def prove_cell(measurement: dict, netlist_dir: Path, models: Path, cache: Path, workers=None, fixed: bool = False) -> dict:
    """Every pin and edge of one cell, with a weak and a strong driver at the written slew, or with
    the fixed drivers and no wire as reference data."""
    started = clock.time()
    cell_name, column, corner = measurement["cell"], measurement["column"], measurement["corner"]
    levels, _ = header_levels(corner)
    bench = measure.bench_for(cell_name, column, corner, netlist_dir, models)
    target_ns = measurement["written_slew_ns"]
    if target_ns != measure.WRITTEN_SLEW_NS:
        raise ProofError(f"the measurement writes values at {target_ns} ns, the proof drives {measure.WRITTEN_SLEW_NS} ns")
    names = FIXED_DRIVERS if fixed else tuple(dict.fromkeys(WEAK_DRIVERS + tuple(strong_driver(weak) for weak in WEAK_DRIVERS)))
    drivers = driver_netlists(column, netlist_dir, names)
    cases = written_cases(measurement, FIXED_DRIVERS if fixed else ("weak", "strong"), fixed)
    receivers = {(case.pin, case.edge): Pin(bench, measure.Spec(case.pin, case.edge, tuple(sorted(case.state.items())),
                                                                "free", target_ns))
                 for case in cases}
    setting = Setting(Path(models).resolve(), corner, levels, f"{kit.short_name(cell_name)} {column}",
                      (bench.netlist.resolve(), *(driver.netlist for driver in drivers.values())))
    tally: dict = {}
    if not fixed:
        find_wires(cases, receivers, drivers, setting, target_ns, cache, workers, tally)
    prove_loads(cases, receivers, drivers, setting, None if fixed else target_ns, cache, workers, tally)
    return {
        "generator": "python -m pincouple direct" + (" --fixed" if fixed else ""),
        "cell": cell_name,
        "column": column,
        "corner": corner,
        "proved": True,
        "drivers": "fixed" if fixed else "written slew",
        "driver_slew_ns": DRIVER_SLEW_NS,
        "target_edge_ns": None if fixed else target_ns,
        "cases": [asdict(case) for case in cases],
        "tally": dict(tally, seconds=round(clock.time() - started, 1)),
    }


def skipped_cell(measurement: dict) -> dict | None:
    """A cell whose pin capacitance misses its column's kit median is left out already, so its
    proof is not run; None for a cell that passes."""
    verdict = kitproof.cell_verdict(measurement, measurement["column"])
    if verdict["passes"]:
        return None
    return {
        "generator": "python -m pincouple direct --skip-left-out",
        "cell": measurement["cell"],
        "column": measurement["column"],
        "corner": measurement["corner"],
        "proved": False,
        "left_out_by": {"check": "kit median of pin capacitance", "median_pct": verdict["median_pct"],
                        "limit_pct": verdict["limit_pct"]},
        "cases": [],
        "tally": {},
    }


def main(argv) -> int:
    parser = cli.cell_parser("python -m pincouple direct", measure.CORNERS, models_required=True, extra={
        "--measurement": {"type": Path, "required": True},
        "--fixed": {"action": "store_true", "help": "inv_1 and inv_4 with no wire, as reference data"},
        "--skip-left-out": {"action": "store_true",
                            "help": "no runs for a cell that its kit median leaves out of the column"},
    })
    options = parser.parse_args(argv)
    try:
        measurement = cli.read_json(options.measurement, ProofError, "measurement")
        if (measurement["cell"], measurement["column"]) != (cells.cell(options.cell).name, options.column):
            raise ProofError(f"{options.measurement} is the measurement of {measurement['cell']} "
                             f"({measurement['column']})")
        result = skipped_cell(measurement) if options.skip_left_out else None
        if result is not None:
            reason = result["left_out_by"]
            print(f"direct: {kit.short_name(measurement['cell'])} {options.column} is not proved, its pin capacitance "
                  f"misses the kit median ({reason['median_pct']:.1f}% against {reason['limit_pct']:g}%), so it "
                  "is left out of the library; make lib proves it")
        else:
            result = prove_cell(measurement, options.netlists, options.models, options.cache, options.jobs,
                                options.fixed)
    except (MeasurementError, runner.SimulationError, kit.KitError, KeyError, ValueError) as error:
        print(f"direct: {error}", file=sys.stderr)
        return 1
    cli.write_json(options.out, result)
    if result["proved"]:
        failed = [case for case in result["cases"] if case["status"] != "proved"]
        cpu = sum(phase.get("ngspice_cpu_s", 0.0) for phase in result["tally"].values() if isinstance(phase, dict))
        decks = sum(phase["decks"] for phase in result["tally"].values() if isinstance(phase, dict))
        print(f"direct: {kit.short_name(result['cell'])} {options.column} {result['drivers']}: {len(result['cases'])} "
              f"cases, {len(failed)} failed to prove, {decks} decks, ngspice CPU {cpu:.1f} s, {result['tally']['seconds']} s")
        for case in failed:
            print(f"direct: {case['pin']} {case['edge']} {case['role']} ({case['driver']}): {case['reason']}")
    return 0


# run list

# CPU of one step of one transistor and of one parasitic R or C in the proof's decks, fitted to the
# proofs of the full make lib of 2026-12-21, whose CPU they give within 0.85 to 1.16 times
SECONDS_PER_DEVICE_STEP = 8.0e-6
SECONDS_PER_PARASITIC_STEP = 0.35e-6

def predict(cell_name: str, column: str, corner: str, netlist_dir: Path, models: Path) -> dict:
    """Decks, copies and CPU of one cell's proof at the written slew, with inv_1 and inv_4 as its
    drivers and every bracket and wire found at the first try, at the maximum step."""
    levels, _ = header_levels(corner)
    bench = measure.bench_for(cell_name, column, corner, netlist_dir, models)
    drivers = driver_netlists(column, netlist_dir, ("inv_1", "inv_4"))
    cost = {}
    for name, path in [(bench.cell.name, bench.netlist)] + [(name, driver.netlist) for name, driver in drivers.items()]:
        devices, parasitics = arc_plan.netlist_elements(path)
        cost[name] = (devices, parasitics)
    receivers = []
    for pin in cells.measured_pins(bench.cell):
        for edge in EDGES:
            states, _ = cells.measured_states(bench.cell, pin, edge)
            spec = measure.Spec(pin, edge, tuple(sorted(states[0].items())), "free", measure.WRITTEN_SLEW_NS)
            receivers.append(Pin(bench, spec))
    weak, strong = drivers["inv_1"], drivers["inv_4"]
    every = list(dict.fromkeys(WEAK_DRIVERS + tuple(strong_driver(name) for name in WEAK_DRIVERS)))
    phases = {
        "driver choice": (SEARCH_STEP_S, SEARCH_SETTLE_S,
                          [[Copy(weak, 0.0, receiver, receiver.spec.edge) for _ in WEAK_DRIVERS]
                           + [Copy(weak, 0.0, receiver, receiver.spec.edge, load_ff=1.0) for _ in every for _ in range(2)]
                           for receiver in receivers]),
        "wire search": (SEARCH_STEP_S, SEARCH_SETTLE_S,
                        [[Copy(driver, 1.0, receiver, receiver.spec.edge)] * len(WIRE_FACTORS)
                         for receiver in receivers for driver in (weak, strong)]),
        "bracket": (PROOF_STEP_S, PROOF_SETTLE_S,
                    [[Copy(driver, 1.0, receiver, receiver.spec.edge)]
                     + [Copy(driver, 1.0, receiver, receiver.spec.edge, load_ff=1.0)] * BRACKET_POINTS
                     for receiver in receivers for driver in (weak, strong)]),
        "confirmation": (PROOF_STEP_S, PROOF_SETTLE_S,
                         [[Copy(driver, 1.0, receiver, receiver.spec.edge),
                           Copy(driver, 1.0, receiver, receiver.spec.edge, load_ff=1.0)]
                          for receiver in receivers for driver in (weak, strong)]),
    }
    decks = copies = 0
    device_steps = parasitic_steps = 0.0
    for step, settle, groups in phases.values():
        planned = plan(groups, step, settle, levels)
        decks += len(planned)
        for chosen in planned:
            members = [copy for index in chosen for copy in groups[index]]
            steps = (stop_s(members, settle, levels)) / step
            for copy in members:
                for name in (copy.driver.name, bench.cell.name) if copy.real else (copy.driver.name,):
                    device_steps += steps * cost[name][0]
                    parasitic_steps += steps * cost[name][1]
            copies += len(members)
    seconds = (decks * arc_plan.SECONDS_PER_DECK + device_steps * SECONDS_PER_DEVICE_STEP
               + parasitic_steps * SECONDS_PER_PARASITIC_STEP)
    return {"cases": 2 * len(receivers), "decks": decks, "copies": copies, "device_steps": device_steps,
            "parasitic_steps": parasitic_steps, "cpu_s": seconds}


def main_plan(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple directplan")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--columns", nargs="+", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlists", type=Path, default=Path("build/netlists"))
    parser.add_argument("--models", type=Path, required=True)
    parser.add_argument("--measurements", type=Path, default=Path("build/meas"))
    parser.add_argument("--skip-left-out", action="store_true",
                        help="price no run for a cell that its kit median leaves out, as make test runs none")
    options = parser.parse_args(argv)
    print("Run list of the direct-run proof at the written slew (inv_1 and inv_4 as drivers, every wire and "
          "bracket found at the first try, at the maximum step)")
    print(f"{'cell':<12} {'column':<10} {'cases':>5} {'decks':>6} {'copies':>7} {'CPU s':>8}")
    total = 0.0
    try:
        for column in options.columns:
            for name in options.cells:
                full = cells.cell(name).name
                if options.skip_left_out:
                    path = options.measurements / column / options.corner / f"{full}.json"
                    if skipped_cell(cli.read_json(path, ProofError, "measurement")) is not None:
                        print(f"{kit.short_name(full):<12} {column:<10} not run, its kit median leaves it out")
                        continue
                figures = predict(name, column, options.corner, options.netlists, options.models)
                total += figures["cpu_s"]
                print(f"{kit.short_name(full):<12} {column:<10} {figures['cases']:>5} "
                      f"{figures['decks']:>6} {figures['copies']:>7} {figures['cpu_s']:>8.0f}")
    except (MeasurementError, runner.SimulationError, kit.KitError, KeyError, ValueError) as error:
        print(f"directplan: {error}", file=sys.stderr)
        return 1
    print(f"predicted CPU of the proof: {total:.0f} s")
    return 0
