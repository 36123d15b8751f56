"""Clocked delay arcs of a flop, with its stored state set by initial conditions."""

import itertools
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from pincouple import cells, kit, netlists
from pincouple.pincap.measure import CORNERS
from pincouple.pincap.method import EDGES
from pincouple.spice import deck, runner
from pincouple.timing import arcs as arc_rules
from pincouple.timing import bench as benches
from pincouple.timing.arcrun import TABLES, ArcRun, Candidate, CharacterisationError, characterise_arc
from pincouple.timing.bench import ArcError, Bench, NotSettled, Point, Timing
from pincouple.timing.kittables import kit_axes


def state_lines(bench: Bench, name: str, stored: int, clock_level: int) -> list[str]:
    """ngspice .ic lines that start flop instance x{name} of the bench holding Q = stored, with CLK held at clock_level."""
    if stored not in (0, 1) or clock_level not in (0, 1):
        raise StateError(f"stored state {stored!r} and clock level {clock_level!r} must each be 0 or 1")
    nodes = storage_nodes(bench.cell.name, bench.netlist)
    _, active = cells.clock_of(bench.cell)

    # The slave is always set. The master is set only while it is closed, because an open master
    # follows the data inputs and forcing it would start a fight with them.
    master_closed = clock_level == (1 if active == "rise" else 0)
    lines = []
    for role, inverted in ROLES:
        if ROLE_LATCH[role] == "master" and not master_closed:
            continue
        level = (1 - stored if inverted else stored) * bench.vdd
        lines.append(".ic " + " ".join(f"v(x{name}.{piece})={level:g}" for piece in nodes[role]))
    return lines


class StateError(ArcError):
    pass


# Q follows the clock through the clock buffers and both latches, and the output inverter is weak,
# so the first window is longer than the combinational bench's
FIRST_SETTLE_S = 0.3e-9
FIRST_SETTLE_S_PER_PF = 26e-9


# storage nodes, named after the kit's CDL: net84 drives the Q inverter, S0 and net84 form the slave
# loop, M1 feeds the slave through its transmission gate and M0 drives M1
ROLES = (("net84", True), ("S0", False), ("M1", False), ("M0", True))
ROLE_LATCH = {"net84": "slave", "S0": "slave", "M1": "master", "M0": "master"}
PIECE = re.compile(r"\.[tn]\d+$")


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


def net_groups(subcircuit: netlists.Subcircuit) -> dict[str, str]:
    """Node -> net. Magic splits a net into pieces (NET.t3, NET.n1) joined by resistors, so the
    resistors are walked to gather them, and a group must keep one base name."""
    parent: dict[str, str] = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for element in subcircuit.elements:
        for node in element.nodes:
            root(node)
        if element.letter == "R":
            first, second = (root(node) for node in element.nodes)
            parent[first] = second

    members: dict[str, list[str]] = {}
    for node in parent:
        members.setdefault(root(node), []).append(node)
    found = {}
    for group in members.values():
        bases = {PIECE.sub("", node) for node in group}
        if len(bases) != 1:
            raise StateError(f"{subcircuit.source}: resistors join nodes of different nets: {', '.join(sorted(bases))}")
        base = bases.pop()
        for node in group:
            found[node] = base
    return found


def transistors(subcircuit: netlists.Subcircuit, net_of: dict[str, str]) -> list[Transistor]:
    found = []
    for element in subcircuit.elements:
        if element.letter in "RC":
            continue
        model = element.model.lower()
        kind = "n" if "nfet" in model else "p" if "pfet" in model else None
        if not element.is_device or kind is None or len(element.nodes) != 4:
            raise StateError(f"{element.where}: {element.name} is not a transistor, so the storage nodes "
                             "cannot be traced through it")
        drain, gate, source, _ = (net_of[node] for node in element.nodes)
        found.append(Transistor(element.name, kind, drain, gate, source))
    return found


def _one(found: set[str], what: str, source: str) -> str:
    if len(found) != 1:
        named = ", ".join(sorted(found)) or "none"
        raise StateError(f"{source}: {what} should be exactly one net, the netlist gives {named}")
    return found.pop()


def driving_gate(devices: list[Transistor], net: str, rails: set[str], ports: set[str], source: str) -> str:
    """The internal net at the gates of the transistors that join net to a supply rail."""
    found = {device.gate for device in devices
             if {device.drain, device.source} & {net} and {device.drain, device.source} - {net} <= rails
             and device.gate not in ports}
    return _one(found, f"the input of the stage driving {net}", source)


def pass_partner(devices: list[Transistor], net: str, source: str) -> str:
    """The net joined to net by an nfet and a pfet side by side, which is a transmission gate."""
    sides = {"n": set(), "p": set()}
    for device in devices:
        ends = {device.drain, device.source}
        if net in ends and len(ends) == 2:
            sides[device.kind] |= ends - {net}
    return _one(sides["n"] & sides["p"], f"the transmission gate into {net}", source)


@lru_cache(maxsize=None)
def _storage_nodes(cell_name: str, netlist: Path, signature: tuple) -> dict[str, tuple[str, ...]]:
    cell = cells.cell(cell_name)
    if cell.ff is None or len(cell.outputs) != 1:
        raise StateError(f"{kit.short_name(cell.name)}: state setting needs a flop with one output")
    subcircuit = netlists.read_netlist(netlist, cell.name, "netlist")
    net_of = net_groups(subcircuit)
    devices = transistors(subcircuit, net_of)
    ports = {net_of.get(port, port) for port in subcircuit.ports}
    rails = {net_of.get(port, port) for port in cell.power}
    source = str(netlist)

    found = {}
    found["net84"] = driving_gate(devices, net_of.get(cell.outputs[0], cell.outputs[0]), rails, ports, source)
    found["S0"] = driving_gate(devices, found["net84"], rails, ports, source)
    found["M1"] = pass_partner(devices, found["S0"], source)
    found["M0"] = driving_gate(devices, found["M1"], rails, ports, source)
    if len(set(found.values())) != len(found):
        raise StateError(f"{source}: the storage nodes are not four different nets: {found}")
    return {role: tuple(sorted(node for node, net in net_of.items() if net == base)) for role, base in found.items()}


def storage_nodes(cell_name: str, netlist: Path) -> dict[str, tuple[str, ...]]:
    """Every node of each storage net, by its role (net84, S0, M1, M0)."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StateError(f"netlist {netlist} is missing")
    status = netlist.stat()
    return _storage_nodes(cells.cell(cell_name).name, netlist, (status.st_mtime_ns, status.st_size))


# sensitising states

def _state(values: dict[str, int]) -> tuple[tuple[str, int], ...]:
    return tuple(sorted(values.items()))


def clock_candidates(cell: cells.Cell) -> dict[str, list[Candidate]]:
    """Output edge -> every state (other inputs and the stored state) in which the active clock edge
    moves the output, with the clear released."""
    clock, active = cells.clock_of(cell)
    others = [pin for pin in cell.inputs if pin != clock]
    found = {"rise": [], "fall": []}
    for bits in itertools.product((0, 1), repeat=len(others)):
        for stored in (0, 1):
            point = Point(clock, cell.outputs[0], active, _state({**dict(zip(others, bits)), cell.ff.state: stored}),
                          0.0, 0.0)
            before, after = levels(cell, point, check=False)
            if before is not None and before[point.output] != after[point.output]:
                found["rise" if after[point.output] else "fall"].append(Candidate(point.state, active))
    return found


def clear_candidates(cell: cells.Cell, pin: str) -> dict[str, list[Candidate]]:
    """Output edge -> every state in which the edge of pin that asserts the clear moves the output."""
    others = [name for name in cell.inputs if name != pin]
    found = {"rise": [], "fall": []}
    for edge in EDGES:
        for bits in itertools.product((0, 1), repeat=len(others)):
            for stored in (0, 1):
                values = {**dict(zip(others, bits)), cell.ff.state: stored}
                point = Point(pin, cell.outputs[0], edge, _state(values), 0.0, 0.0)
                start = 0 if edge == "rise" else 1
                asserts = not clear_asserted(cell, {**values, pin: start}) and clear_asserted(cell, {**values, pin: 1 - start})
                if not asserts:
                    continue
                before, after = levels(cell, point)
                if before[point.output] != after[point.output]:
                    found["rise" if after[point.output] else "fall"].append(Candidate(point.state, edge))
    return found


def clear_asserted(cell: cells.Cell, values: dict[str, int]) -> bool:
    if cell.ff.clear is None:
        return False
    return bool(cells.evaluate(cell.ff.clear, {pin: values[pin] for pin in cell.inputs}))


def levels(cell: cells.Cell, point: Point, check: bool = True) -> tuple[dict | None, dict | None]:
    """Outputs before and after the edge. A state with the clear asserted before the edge is refused
    (or given as None without check), since the clear holds Q low and no edge starts an arc there."""
    clock, active = cells.clock_of(cell)
    values = dict(point.state)
    expected = (set(cell.inputs) - {point.pin}) | {cell.ff.state}
    if set(values) != expected:
        raise ArcError(f"{point.describe(cell.name)}: the state must give exactly {', '.join(sorted(expected))}")
    stored = values.pop(cell.ff.state)
    start = 0 if point.edge == "rise" else 1
    before_inputs, after_inputs = {**values, point.pin: start}, {**values, point.pin: 1 - start}
    if clear_asserted(cell, before_inputs):
        if not check:
            return None, None
        raise ArcError(f"{point.describe(cell.name)}: the clear is asserted before the edge")
    new = cells.state_after(cell, after_inputs, stored, clocked=(point.pin == clock and point.edge == active))
    return (cells.outputs_for(cell, {**before_inputs, cell.ff.state: stored}),
            cells.outputs_for(cell, {**after_inputs, cell.ff.state: new}))


def output_edge(cell: cells.Cell, point: Point) -> str:
    before, after = levels(cell, point)
    if before[point.output] == after[point.output]:
        raise ArcError(f"{point.describe(cell.name)}: the state does not sensitise the arc")
    return "rise" if after[point.output] else "fall"


# deck

def clock_before(cell: cells.Cell, point: Point) -> int:
    clock, _ = cells.clock_of(cell)
    if point.pin == clock:
        return 0 if point.edge == "rise" else 1
    return dict(point.state)[clock]


def saved_vectors(bench: Bench, point: Point, name: str) -> list[str]:
    return [f"v({name}_{point.pin})".lower()] + [f"v({name}_{output})".lower() for output in bench.cell.outputs]


def instance_lines(bench: Bench, point: Point, name: str) -> str:
    cell = bench.cell
    output_edge(cell, point)
    values = dict(point.state)
    stored = values.pop(cell.ff.state)
    start, end = (0.0, bench.vdd) if point.edge == "rise" else (bench.vdd, 0.0)
    fixture = [f"v{name}_{pin} {name}_{pin} 0 {value * bench.vdd:g}" for pin, value in values.items()]
    fixture.append(f"c{name}_{point.output} {name}_{point.output} 0 {point.load_pf:.7g}p")
    return deck.render_template(
        "flop_instance",
        name=name,
        pin=point.pin,
        edge=point.edge,
        slew_ns=f"{point.slew_ns:g}",
        load_pf=f"{point.load_pf:g}",
        stored=stored,
        state=" ".join(f"{pin}={value}" for pin, value in values.items()),
        start=f"{start:g}",
        end=f"{end:g}",
        t0=f"{benches.RAMP_START_S:.6g}",
        t1=f"{benches.RAMP_START_S + bench.ramp_s(point.edge, point.slew_ns):.9g}",
        ports=" ".join(deck.instance_nodes(cell, name)),
        cell=cell.name,
        fixture="\n".join(fixture),
        initial="\n".join(state_lines(bench, name, stored, clock_before(cell, point))),
    )


def build_job(bench: Bench, points: list[Point], settle_s: float, label: str) -> runner.Job:
    slews = {point.slew_ns for point in points}
    if len(slews) != 1:
        raise ArcError(f"{label}: one deck holds one input slew, got {sorted(slews)}")
    slew = slews.pop()
    names = [benches.instance_name(index) for index in range(len(points))]
    vectors = [saved for point, name in zip(points, names) for saved in saved_vectors(bench, point, name)]
    instances = [instance_lines(bench, point, name) for point, name in zip(points, names)]
    return deck.bench_job("flop", bench, label, instances, vectors, benches.step_s(bench, slew),
                          benches.stop_s(bench, points, settle_s))


# measurement

def vector(vectors: dict, name: str, what: str) -> np.ndarray:
    if name not in vectors:
        raise ArcError(f"{what}: the run has no vector {name}")
    return np.asarray(vectors[name], dtype=float)


def evaluate(bench: Bench, point: Point, name: str, vectors: dict) -> Timing:
    cell = bench.cell
    what = point.describe(cell.name)
    time = vector(vectors, "time", what)
    if time.size < 3:
        raise ArcError(f"{what}: the run holds {time.size} points")
    vdd = bench.vdd
    ramp_end = benches.RAMP_START_S + bench.ramp_s(point.edge, point.slew_ns)
    before, after = levels(cell, point)
    edge_out = output_edge(cell, point)

    # held until the edge, then settled at the new rail
    settled = 0.0
    before_edge = time <= benches.RAMP_START_S
    for output in cell.outputs:
        voltage = vector(vectors, f"v({name}_{output})".lower(), what)
        away = np.abs(voltage[before_edge] - before[output] * vdd)
        if away.size == 0 or away.max() > benches.RAIL_FRACTION * vdd:
            found = voltage[before_edge][np.argmax(away)] if away.size else float("nan")
            raise ArcError(f"{what}: {output} is at {found:.4f} V before the edge, not at its rail ({before[output]}), "
                           "so the stored state did not hold")
        moment = benches.settle_time(time, voltage, after[output] * vdd, vdd)
        if moment == float("inf"):
            raise NotSettled(f"{what}: {output} ends at {float(voltage[-1]):.4f} V, not within 1% of "
                             f"{after[output] * vdd:g} V, {1e9 * (time[-1] - ramp_end):.3f} ns after the ramp")
        settled = max(settled, moment - ramp_end)

    # threshold crossings
    pin_voltage = vector(vectors, f"v({name}_{point.pin})".lower(), what)
    out_voltage = vector(vectors, f"v({name}_{point.output})".lower(), what)
    t_in = benches.last_crossing(time, pin_voltage, bench.input_threshold(point.edge) * vdd, 0.0, f"{what}: input")
    return benches.driven_timing(bench, time, out_voltage, t_in, edge_out, settled, what)


def first_settle(point: Point) -> float:
    return FIRST_SETTLE_S + FIRST_SETTLE_S_PER_PF * point.load_pf


def deck_label(bench: Bench, group: list[Point], window: float, index: int) -> str:
    return (f"{kit.short_name(bench.cell.name)} {bench.column} {group[0].pin} {group[0].slew_ns:g} ns window "
            f"{window * 1e9:.3g} ns deck {index}")


def run_points(bench: Bench, points: list[Point], cache: Path, workers, tally: dict,
               settle: dict | None = None) -> dict[Point, Timing]:
    """Every point, in decks planned and windows doubled as for the combinational arcs."""
    return benches.run_points(bench, points, cache, workers, tally, settle, build=build_job, judge=evaluate,
                              first=first_settle, label=deck_label)


HOLD_S = 5e-9
HOLD_STEP_S = 2e-12


def held_cases(cell: cells.Cell) -> list[tuple[int, int, dict[str, int]]]:
    """(stored, clock level, inputs) for both states and clock levels. The data inputs ask for the
    opposite state, so the latch that is open drives against the one we set."""
    clock, _ = cells.clock_of(cell)
    others = [pin for pin in cell.inputs if pin != clock]
    found = []
    for stored in (0, 1):
        for clock_level in (0, 1):
            for bits in itertools.product((0, 1), repeat=len(others)):
                inputs = {**dict(zip(others, bits)), clock: clock_level}
                if clear_asserted(cell, inputs):
                    continue
                if cells.state_after(cell, inputs, stored, clocked=True) != stored:
                    found.append((stored, clock_level, inputs))
                    break
            else:
                raise StateError(f"{kit.short_name(cell.name)}: no input state asks for Q={1 - stored}")
    return found


def held_job(bench: Bench, label: str) -> runner.Job:
    cell = bench.cell
    instances, vectors = [], []
    for index, (stored, clock_level, inputs) in enumerate(held_cases(cell)):
        name = benches.instance_name(index)
        fixture = [f"v{name}_{pin} {name}_{pin} 0 {value * bench.vdd:g}" for pin, value in inputs.items()]
        instances.append(deck.render_template(
            "flop_held",
            name=name,
            stored=stored,
            state=" ".join(f"{pin}={value}" for pin, value in inputs.items()),
            ports=" ".join(deck.instance_nodes(cell, name)),
            cell=cell.name,
            fixture="\n".join(fixture),
            initial="\n".join(state_lines(bench, name, stored, clock_level)),
        ))
        vectors += [f"v({name}_{output})".lower() for output in cell.outputs]
    return deck.bench_job("flop", bench, label, instances, vectors, HOLD_STEP_S, HOLD_S)


def held_failures(bench: Bench, vectors: dict) -> list[str]:
    """Every instance whose output leaves its rail (by more than 1% of the supply) during the hold."""
    cell = bench.cell
    label = f"{kit.short_name(cell.name)} {bench.column} state setting"
    time = vector(vectors, "time", label)
    if time.size < 3 or time[-1] < 0.99 * HOLD_S:
        raise StateError(f"{label}: the hold run ends at "
                         f"{1e9 * float(time[-1]) if time.size else 0:.3g} ns, short of {HOLD_S * 1e9:g} ns")
    failures = []
    for index, (stored, clock_level, inputs) in enumerate(held_cases(cell)):
        name = benches.instance_name(index)
        wanted = cells.outputs_for(cell, {**inputs, cell.ff.state: stored})
        for output in cell.outputs:
            voltage = vector(vectors, f"v({name}_{output})".lower(), label)
            if voltage.size != time.size:
                raise StateError(f"{label}: {output} of {name} holds {voltage.size} points, time {time.size}")
            away = np.abs(voltage - wanted[output] * bench.vdd)
            worst = int(np.argmax(away))
            if away[worst] > benches.RAIL_FRACTION * bench.vdd:
                failures.append(f"{name} (stored Q={stored}, CLK={clock_level}): {output} is at "
                                f"{voltage[worst]:.4f} V at {time[worst] * 1e9:.3f} ns, not at {wanted[output]}")
    return failures


def check_state_setting(bench: Bench, cache: Path, workers, tally: dict) -> str:
    """Run the hold deck and describe how the state is set; any instance off its rail fails."""
    label = f"{kit.short_name(bench.cell.name)} {bench.column} state setting"
    (result,) = runner.run_all([held_job(bench, label)], cache, workers)
    benches.count_run(tally, result, len(held_cases(bench.cell)))
    failures = held_failures(bench, result.vectors)
    if failures:
        raise StateError(f"{label}: the stored state does not hold: " + "; ".join(failures))
    nodes = storage_nodes(bench.cell.name, bench.netlist)
    named = ", ".join(f"{role} ({PIECE.sub('', pieces[0])}, {len(pieces)} nodes)" for role, pieces in nodes.items())
    return (f".ic on the slave latch (net84, S0) and, when the clock is held high, the master latch (M1, M0); "
            f"in this netlist {named}. Checked by a {HOLD_S * 1e9:g} ns hold of Q=0 and Q=1 with CLK low and "
            "high and the data inputs asking for the other state, Q within 1% of its rail throughout.")


# arcs

class FlopRun(ArcRun):
    """The combinational arc run with flop decks behind it."""

    def point(self, candidate: Candidate, slew: float, load: float) -> Point:
        return Point(self.arc.related_pin, self.arc.output, candidate.edge, candidate.state, float(slew), float(load))

    def settle_estimate(self, point: Point) -> float:
        loads = {other.load_pf for other in self.found if (other.edge, other.state) == (point.edge, point.state)}
        if len(loads) < 2:
            return first_settle(point)
        return super().settle_estimate(point)

    def measure(self, points: list[Point]) -> None:
        waiting = [point for point in dict.fromkeys(points) if point not in self.found]
        if not waiting:
            return
        settle = {point: self.settle_estimate(point) for point in waiting}
        self.found.update(run_points(self.bench, waiting, self.cache, self.workers, self.tally, settle))


def arc_candidates(cell: cells.Cell, arc) -> dict[str, list[Candidate]]:
    """Output edge -> states, for the output edges that the arc makes."""
    if arc.timing_type in ("rising_edge", "falling_edge"):
        found = clock_candidates(cell)
    elif arc.timing_type == "clear":
        found = clear_candidates(cell, arc.related_pin)
    else:
        raise ArcError(f"{kit.short_name(cell.name)}: {arc.timing_type} arcs are not measured here")
    return {edge: members for edge, members in found.items() if members}


def axes_of(cell: cells.Cell, arc, tables: list[str], corner: str) -> tuple[list, list]:
    """The shipped axes of the tables we write for the arc; they must agree."""
    found = {table: kit_axes(cell.name, arc.related_pin, arc.output, table, timing_type=arc.timing_type,
                             corner=CORNERS[corner]["liberty"])
             for table in tables}
    if len(set(found.values())) != 1:
        raise CharacterisationError(f"{kit.short_name(cell.name)} {arc.related_pin} to {arc.output}: "
                                    f"the shipped {', '.join(tables)} tables have different axes")
    index_1, index_2 = next(iter(found.values()))
    return list(index_1), list(index_2)


def characterise_flop(bench: Bench, cache: Path, workers, tally: dict) -> list[dict]:
    """The clock and clear arcs of a flop in the arcs JSON form, after the state setting check."""
    cell = bench.cell
    if cell.ff is None:
        raise ArcError(f"{kit.short_name(cell.name)} is not a flop")
    setting = check_state_setting(bench, cache, workers, tally)
    results = []
    for arc in arc_rules.derive_arcs(cell):
        if arc.timing_type not in ("rising_edge", "falling_edge", "clear"):
            continue
        by_edge = arc_candidates(cell, arc)
        tables = [table for edge in by_edge for table in TABLES[edge]]
        index_1, index_2 = axes_of(cell, arc, tables, bench.corner)
        run = FlopRun(bench, arc, cache, workers, tally)
        for result in characterise_arc(bench, arc, index_1, index_2, cache, workers, tally, by_edge, run):
            result["state_setting"] = setting
            results.append(result)
    return results
