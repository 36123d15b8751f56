"""Delay and transition tables of one arc, shared by the combinational, three-state and clocked arcs."""

import dataclasses
from dataclasses import dataclass

import numpy as np

from pincouple import cells, kit
from pincouple.pincap.measure import CORNERS
from pincouple.pincap.method import EDGES, MeasurementError
from pincouple.timing import arcs as arc_rules
from pincouple.timing import bench as benches
from pincouple.timing.kittables import kit_axes

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
ERROR_PCT = 5.0
ERROR_PS = 2.0
REFINE_ROUNDS = 4
BUILT = ("combinational", "three_state_enable", "three_state_disable")
DISABLE_TRANSITIONS = ("the disabled output's slope through the pull resistor and the load, between the slew "
                       "thresholds of the swing from its driven level to the far rail; it is the bench's, not the "
                       "cell's, and is written because STA needs a slew on every delay arc")

# The load-offset check compares the delay change from dropping the output's own capacitance with
# the table's slope times that capacitance. A missing or doubled offset is off by the whole figure.
OFFSET_CHECK_SHARE = 0.2


class CharacterisationError(MeasurementError):
    pass


@dataclass(frozen=True)
class Candidate:
    """A side state and the input edge that moves the output in the wanted direction."""

    state: tuple[tuple[str, int], ...]
    edge: str

    @property
    def text(self) -> str:
        state = " ".join(f"{name}={value}" for name, value in self.state) or "none"
        return f"{self.edge} [{state}]"


def flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def candidates(cell: cells.Cell, pin: str, output: str, kind: str = "combinational") -> dict[str, list[Candidate]]:
    """Output edge -> every (state, input edge) that makes it. An enabled output's edge runs toward
    its driven level, and a disabled output's away from it (0 to Z is a rise)."""
    found = {"rise": [], "fall": []}
    if kind == "combinational":
        for state in arc_rules.sensitising_states(cell, pin, output):
            side = tuple(sorted(state.side.items()))
            for edge in EDGES:
                out = state.edge if edge == "rise" else flip(state.edge)
                found[out].append(Candidate(side, edge))
        return found
    if kind not in BUILT:
        raise CharacterisationError(f"{kit.short_name(cell.name)}: no candidates for {kind} arcs")
    for side in cells.side_states(cell, pin):
        for edge in EDGES:
            start = 0 if edge == "rise" else 1
            before = cells.outputs_for(cell, {**side, pin: start})[output]
            after = cells.outputs_for(cell, {**side, pin: 1 - start})[output]
            if kind == "three_state_enable" and before is None and after is not None:
                found["rise" if after else "fall"].append(Candidate(tuple(sorted(side.items())), edge))
            elif kind == "three_state_disable" and before is not None and after is None:
                found["fall" if before else "rise"].append(Candidate(tuple(sorted(side.items())), edge))
    return found


def five_points(index_1, index_2) -> list[tuple[int, int]]:
    last_1, last_2 = len(index_1) - 1, len(index_2) - 1
    return [(0, 0), (0, last_2), (last_1, 0), (last_1, last_2), (last_1 // 2, last_2 // 2)]


def slowest(delays: dict[Candidate, float]) -> Candidate:
    """The candidate with the largest delay; a tie keeps the first in candidate order."""
    if not delays:
        raise CharacterisationError("no candidate to rank")
    best = None
    for candidate, delay in delays.items():
        if best is None or delay > delays[best]:
            best = candidate
    return best


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear in the axis values, as STA reads an NLDM table; outside the axes is an error."""
    index_1, index_2, values = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if values.shape != (index_1.size, index_2.size):
        raise CharacterisationError(f"table of shape {values.shape} for axes of {index_1.size} and {index_2.size}")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise CharacterisationError(f"({x:g}, {y:g}) lies outside the table")
    i = min(int(np.searchsorted(index_1, x, side="right")) - 1, index_1.size - 2)
    j = min(int(np.searchsorted(index_2, y, side="right")) - 1, index_2.size - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def within(table_value: float, simulated: float) -> bool:
    """The specification's bound: 5% of the simulated value or 2 ps, whichever is larger (times in ns)."""
    return abs(table_value - simulated) * 1e3 <= bound_ps(simulated)


def bound_ps(simulated: float) -> float:
    return max(ERROR_PCT / 100 * abs(simulated) * 1e3, ERROR_PS)


def error_figures(table_value: float, simulated: float) -> dict:
    difference = table_value - simulated
    return {
        "error_ps": difference * 1e3,
        "error_pct": 100 * difference / simulated if simulated else float("inf"),
        "passes": within(table_value, simulated),
    }


def midpoint_error(axis, values_along, k: int) -> float:
    """Estimated interpolation error at the middle of interval k along one axis, from the quadratic
    through three neighbouring grid values."""
    axis = np.asarray(axis, float)
    first = min(max(k - 1, 0), axis.size - 3) if axis.size >= 3 else None
    if first is None:
        return 0.0
    xs, ys = axis[first:first + 3], np.asarray(values_along, float)[first:first + 3]
    coefficients = np.polyfit(xs, ys, 2)
    middle = (axis[k] + axis[k + 1]) / 2
    linear = (values_along[k] + values_along[k + 1]) / 2
    return abs(np.polyval(coefficients, middle) - linear)


# The check between points simulates the centre of every grid cell, where the errors of both axes
# add. Along a grid line the table is linear in the other axis alone, and a centre sees each of its
# cell's edges at half weight. An interior line lies between two cells, and where the bend grows
# steadily across the table one of them has a worse far edge, so its centre sees at least the
# line's own error along that axis (less any error of the other axis that cancels it); a line on
# the table's boundary has no such neighbour (clkinv_8's delay bends most in load at the slowest
# slew, where its cell's centre erred by 3.56% and the line by up to 5.24%, plain). So the middle
# of a boundary line's interval is simulated too, where the table's own grid values bend enough
# across it: the quadratic through three neighbouring grid values puts its error at SCREEN_SHARE
# of the bound or more. The error along a line can peak away from the middle (on clkinv_8's
# widest load interval about 0.31 of the way in, 1.19 times its middle, extracted), so an
# interval whose middle reaches SEARCH_SHARE of the bound is searched along its line: each round
# tries both sides of the worst point so far, a quarter of the interval away in the first round and
# half as far in each next one, so the last round's points lie 1/32 of the interval apart. A cubic
# error curve that keeps its sign between the grid points peaks at most 4/27 / (1/8) = 1.185 times
# its middle, within the 1.25 that SEARCH_SHARE allows.
SCREEN_SHARE = 0.5
SEARCH_SHARE = 0.8
SEARCH_FIRST_SPACING = 1 / 4
SEARCH_ROUNDS = 4


@dataclass(frozen=True)
class CheckPoint:
    """A point between grid points. off is the axis that it lies off the grid in: "slew" or "load"
    on a grid line (the other axis then holds a grid value), "both" at a grid cell's centre. i and j
    are the slew and load intervals it lies in; on a grid line, the grid index of the other axis.
    fraction is how far into its interval it lies (0.5 at a centre)."""

    slew: float
    load: float
    off: str
    i: int
    j: int
    fraction: float = 0.5

    @property
    def line(self) -> tuple[str, int, int]:
        return self.off, self.i, self.j


def line_point(index_1, index_2, off: str, i: int, j: int, fraction: float) -> CheckPoint:
    """The point a fraction into slew interval i along grid load j (off "slew"), or into load
    interval j along grid slew i (off "load")."""
    if off == "slew":
        return CheckPoint(index_1[i] + fraction * (index_1[i + 1] - index_1[i]), index_2[j], off, i, j, fraction)
    if off == "load":
        return CheckPoint(index_1[i], index_2[j] + fraction * (index_2[j + 1] - index_2[j]), off, i, j, fraction)
    raise CharacterisationError(f"a check point lies off the grid in {off!r}")


def check_points(index_1, index_2) -> list[CheckPoint]:
    """The centre of every grid cell."""
    index_1, index_2 = [float(value) for value in index_1], [float(value) for value in index_2]
    if len(index_1) < 2 or len(index_2) < 2:
        raise CharacterisationError(f"axes of {len(index_1)} and {len(index_2)} points leave no point between")
    return [CheckPoint((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2, "both", i, j)
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def boundary_lines(index_1, index_2) -> list[tuple[str, int, int]]:
    """The intervals along the table's boundary, as (off, i, j) of line_point: each load interval
    along the first and last grid slew, and each slew interval along the first and last grid load."""
    last_1, last_2 = len(index_1) - 1, len(index_2) - 1
    lines = [("load", i, j) for i in dict.fromkeys((0, last_1)) for j in range(last_2)]
    return lines + [("slew", i, j) for j in dict.fromkeys((0, last_2)) for i in range(last_1)]


def along_line(index_1, index_2, values, off: str, i: int, j: int) -> tuple:
    """The grid axis, the grid values along it and the interval index of interval i or j that lies
    off the grid in off, as line_point names it: slew interval i along grid load j, or load
    interval j along grid slew i."""
    values = np.asarray(values, float)
    if off == "slew":
        return index_1, values[:, j], i
    if off == "load":
        return index_2, values[i, :], j
    raise CharacterisationError(f"a check point lies off the grid in {off!r}")


def bend_share(index_1, index_2, values, line: tuple[str, int, int]) -> float:
    """The error at the middle of a line's interval that the quadratic through three neighbouring
    grid values predicts, as a share of the bound at the interval's linear middle value. An axis of
    two points can't be estimated, so it gives infinity and its intervals are always simulated."""
    axis, along, k = along_line(index_1, index_2, values, *line)
    if len(axis) < 3:
        return float("inf")
    middle_ns = (along[k] + along[k + 1]) / 2
    return midpoint_error(axis, along, k) * 1e3 / bound_ps(middle_ns)


def screened_lines(index_1, index_2, tables) -> list[tuple[str, int, int]]:
    """The boundary intervals that any of the tables bends across by SCREEN_SHARE of the bound."""
    return [line for line in boundary_lines(index_1, index_2)
            if max(bend_share(index_1, index_2, values, line) for values in tables) >= SCREEN_SHARE]


def peak_points(index_1, index_2, sampled: list[CheckPoint], share, measure) -> list[CheckPoint]:
    """Points that search each grid-line interval whose sampled points reach SEARCH_SHARE of the
    bound, until one of its points misses. share(point) gives the point's error as a share of its
    bound (its largest over the tables), after measure(points) has simulated them; each round is
    measured as one batch."""
    found = {}
    for point in sampled:
        if point.off != "both":
            found.setdefault(point.line, {})[point.fraction] = share(point)
    searched = {line: shares for line, shares in found.items() if max(shares.values()) >= SEARCH_SHARE}
    added, spacing = [], SEARCH_FIRST_SPACING
    for _ in range(SEARCH_ROUNDS):
        batch = []
        for line, shares in searched.items():
            if max(shares.values()) > 1:
                continue        # a miss already splits the interval
            best = max(shares, key=lambda fraction: (shares[fraction], -fraction))
            for fraction in (best - spacing, best + spacing):
                if 0 < fraction < 1 and not any(abs(fraction - seen) < 1e-9 for seen in shares):
                    batch.append(line_point(index_1, index_2, *line, fraction))
        measure(batch)
        for point in batch:
            searched[point.line][point.fraction] = share(point)
        added += batch
        spacing /= 2
    return added


def worst_check(checks: list[dict]) -> dict:
    """The check furthest past (or nearest to) its bound; a tie keeps the first."""
    if not checks:
        raise CharacterisationError("no check between points to rank")
    return max(checks, key=lambda entry: abs(entry["error_ps"]) / bound_ps(entry["ngspice_ns"]))


REASONS = {
    ("both", "slew"): "interpolation between input slews missed at the centre of a grid cell",
    ("both", "load"): "interpolation between loads missed at the centre of a grid cell",
    ("slew", "slew"): "interpolation between input slews missed along a grid load",
    ("load", "load"): "interpolation between loads missed along a grid slew",
}


def split_intervals(index_1, index_2, misses) -> tuple[dict, dict]:
    """The midpoints to add to each axis, each with its reason, for misses of (CheckPoint, values).
    A miss on a grid line splits the interval that it lies in; a miss at a grid cell's centre splits
    the axis whose own grid values bend more across the cell (a tie splits the slew axis)."""
    added = {"slew": {}, "load": {}}
    for spot, values in misses:
        axis = spot.off
        if axis == "both":
            bends = {off: midpoint_error(*along_line(index_1, index_2, values, off, spot.i, spot.j))
                     for off in ("slew", "load")}
            axis = "slew" if bends["slew"] >= bends["load"] else "load"
        grid, _, k = along_line(index_1, index_2, values, axis, spot.i, spot.j)
        added[axis].setdefault((grid[k] + grid[k + 1]) / 2, REASONS[spot.off, axis])
    return added["slew"], added["load"]


class ArcRun:
    """Measurements of one arc: every simulated point is kept and reused by later steps."""

    def __init__(self, bench, arc, cache, workers, tally):
        self.bench = bench
        self.arc = arc
        self.cache = cache
        self.workers = workers
        self.tally = tally
        self.found: dict[benches.Point, benches.Timing] = {}

    def point(self, candidate: Candidate, slew: float, load: float) -> benches.Point:
        return benches.Point(self.arc.related_pin, self.arc.output, candidate.edge, candidate.state,
                             float(slew), float(load), self.arc.timing_type)

    def settle_estimate(self, point: benches.Point) -> float:
        """Linear in the load through what this arc's runs needed so far, with a margin."""
        known = [(other.load_pf, timing.settle_s) for other, timing in self.found.items()
                 if (other.edge, other.state) == (point.edge, point.state)]
        if len(known) < 2 or len({load for load, _ in known}) < 2:
            return benches.first_settle(point)
        loads = np.array([load for load, _ in known])
        settles = np.array([settle for _, settle in known])
        slope, offset = np.polyfit(loads, settles, 1)
        guess = offset + slope * point.load_pf
        nearest = settles[np.argmin(np.abs(loads - point.load_pf))]
        return max(benches.SETTLE_MARGIN * max(guess, nearest), benches.SETTLE_FLOOR_S)

    def measure(self, points: list[benches.Point]) -> None:
        waiting = [point for point in dict.fromkeys(points) if point not in self.found]
        if not waiting:
            return
        settle = {point: self.settle_estimate(point) for point in waiting}
        self.found.update(benches.run_points(self.bench, waiting, self.cache, self.workers, self.tally, settle))

    def timing(self, candidate, slew, load) -> benches.Timing:
        return self.found[self.point(candidate, slew, load)]


def worst_at(run: ArcRun, chosen: list[Candidate], slew: float, load: float) -> tuple[Candidate, benches.Timing]:
    delays = {candidate: run.timing(candidate, slew, load).delay_ns for candidate in chosen}
    candidate = slowest(delays)
    return candidate, run.timing(candidate, slew, load)


def tables_for(run, chosen, index_1, index_2):
    delay = np.zeros((len(index_1), len(index_2)))
    transition = np.zeros_like(delay)
    source = [[None] * len(index_2) for _ in index_1]
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            candidate, timing = worst_at(run, chosen, slew, load)
            delay[i, j], transition[i, j] = timing.delay_ns, timing.transition_ns
            source[i][j] = candidate.text
    return delay, transition, source


def point_checks(run, group, out_edge: str, tables, index_1, index_2,
                 spot: CheckPoint) -> list[tuple[dict, np.ndarray]]:
    """The delay and transition check of one output edge of a group at a point between grid
    points, each with the table it reads: the slowest of the group's states there against the
    table interpolated bilinearly."""
    delay, transition, _ = tables
    candidate, timing = worst_at(run, group.chosen[out_edge], spot.slew, spot.load)
    found = []
    for table, values, simulated in ((TABLES[out_edge][0], delay, timing.delay_ns),
                                     (TABLES[out_edge][1], transition, timing.transition_ns)):
        table_value = interpolate(index_1, index_2, values, spot.slew, spot.load)
        found.append(({"table": table, "slew": spot.slew, "load": spot.load, "off": spot.off,
                       "state": candidate.text, "table_ns": table_value, "ngspice_ns": simulated,
                       **error_figures(table_value, simulated)}, values))
    return found


def load_offset_check(delay_ns: float, whole_ns: float, slope_ns_per_pf: float, own_pf: float) -> dict:
    """Compares the delay with the whole axis value attached against the delay with the output's own
    capacitance taken off, and the difference with what the table's slope predicts for it."""
    difference = whole_ns - delay_ns
    predicted = slope_ns_per_pf * own_pf
    if not predicted > 0:
        raise CharacterisationError(f"the table's slope of {slope_ns_per_pf:g} ns/pF and the own capacitance of "
                                    f"{own_pf:g} pF predict no change of the delay")
    bound = OFFSET_CHECK_SHARE * predicted
    return {
        "offset_pf": own_pf,
        "delay_ns": delay_ns,
        "whole_load_delay_ns": whole_ns,
        "difference_ns": difference,
        "slope_ns_per_pf": slope_ns_per_pf,
        "predicted_ns": predicted,
        "bound_ns": bound,
        "passes": bool(abs(difference - predicted) <= bound),
    }


SENSES = ("positive_unate", "negative_unate")


@dataclass(frozen=True, eq=False)
class Group:
    """One timing group of an arc: a sense, the side state that its when names (None for a group
    without when), and the candidates whose slowest delay makes each output edge's tables."""

    sense: str
    state: tuple[tuple[str, int], ...] | None
    chosen: dict


def sense_units(arc, by_edge: dict) -> dict[str, dict[str, list[Candidate]]]:
    """Sense -> output edge -> candidates. A combinational arc is split by the sense of each state,
    as the kit writes a non-unate arc (a positive_unate and a negative_unate group); a three-state
    or clocked arc keeps its own sense."""
    if arc.timing_type != "combinational":
        return {arc.timing_sense: by_edge}
    units = {}
    for sense in SENSES:
        members = {edge: [member for member in found if (member.edge == edge) == (sense == "positive_unate")]
                   for edge, found in by_edge.items()}
        if any(members.values()):
            if not all(members.values()):
                raise CharacterisationError(f"{arc.related_pin} to {arc.output}: the {sense} states make only one "
                                            "output edge")
            units[sense] = members
    return units


def when_of(cell: cells.Cell, state) -> str:
    values = dict(state)
    return "&".join(name if values[name] else f"!{name}" for name in cell.inputs if name in values)


def sdf_cond_of(cell: cells.Cell, state) -> str:
    values = dict(state)
    return " && ".join(f"{name} == 1'b{values[name]}" for name in cell.inputs if name in values)


def plan_groups(arc, units: dict, winners: dict) -> tuple[list[Group], dict]:
    """winners holds, per sense and output edge, the slowest candidate at each ranking point. A
    combinational unit whose slowest state is the same at every ranking point, for both edges,
    is one group without when. Otherwise the slowest state changes inside the grid, where one
    table would jump, so every sensitising state of the unit gets a group of its own. Three-state
    and clocked arcs keep one group that takes the slowest of the states that won somewhere."""
    groups, kinds = [], {}
    for sense, by_edge in units.items():
        found = winners[sense]
        if arc.timing_type != "combinational":
            groups.append(Group(sense, None, {edge: [member for member in members if member in found[edge]]
                                              for edge, members in by_edge.items()}))
            kinds[sense] = "one group"
        elif all(len(set(found[edge])) == 1 for edge in by_edge):
            groups.append(Group(sense, None, {edge: [found[edge][0]] for edge in by_edge}))
            kinds[sense] = "one group"
        else:
            states = list(dict.fromkeys(member.state for members in by_edge.values() for member in members))
            for state in states:
                groups.append(Group(sense, state, {edge: [member for member in members if member.state == state]
                                                   for edge, members in by_edge.items()}))
            kinds[sense] = "per state"
    return groups, kinds


def slowest_counts(run, units: dict, groups: list[Group], index_1, index_2) -> dict[Group, int]:
    """Per-state groups: at how many grid points (over both edges) each state is its unit's slowest."""
    counts = {}
    for sense, by_edge in units.items():
        members = [group for group in groups if group.sense == sense and group.state is not None]
        if not members:
            continue
        counts.update({group: 0 for group in members})
        for edge in by_edge:
            for slew in index_1:
                for load in index_2:
                    delays = {group: run.timing(group.chosen[edge][0], slew, load).delay_ns for group in members}
                    counts[slowest(delays)] += 1
    return counts


def characterise_arc(bench, arc, index_1, index_2, cache, workers, tally, by_edge=None, run=None) -> list[dict]:
    """One result per timing group. by_edge and run default to the candidates and runs of a
    combinational or three-state arc; a flop gives its own (pincouple.timing.flop).

    A per-state group whose state is slowest at no grid point is marked not written. signoff's
    reference check sets every group of an arc against the kit's one table, so such a state would
    count as an error there, while OpenSTA with no case set takes the worst over the groups and
    never reads it."""
    cell = bench.cell
    run = run if run is not None else ArcRun(bench, arc, cache, workers, tally)
    if by_edge is None:
        by_edge = candidates(cell, arc.related_pin, arc.output, arc.timing_type)
    names = TABLES
    index_1, index_2 = list(index_1), list(index_2)
    kit_1, kit_2 = list(index_1), list(index_2)
    for out_edge, members in by_edge.items():
        if not members:
            raise CharacterisationError(f"{kit.short_name(cell.name)} {arc.related_pin} to {arc.output}: "
                                        f"no state makes a {out_edge} output")
    units = sense_units(arc, by_edge)

    # rank side states at the four corners and the centre
    corners = five_points(index_1, index_2)
    run.measure([run.point(member, index_1[i], index_2[j]) for members in by_edge.values() if len(members) > 1
                 for member in members for i, j in corners])
    ranking, winners = {}, {}
    for sense, unit in units.items():
        ranking[sense], winners[sense] = {}, {}
        for out_edge, members in unit.items():
            if len(members) == 1:
                ranking[sense][out_edge], winners[sense][out_edge] = [], members * len(corners)
                continue
            rows, found = [], []
            for i, j in corners:
                delays = {member: run.timing(member, index_1[i], index_2[j]).delay_ns for member in members}
                winner = slowest(delays)
                found.append(winner)
                rows.append({"slew": index_1[i], "load": index_2[j], "slowest": winner.text,
                             "delays_ns": {member.text: delay for member, delay in delays.items()}})
            ranking[sense][out_edge], winners[sense][out_edge] = rows, found
    groups, kinds = plan_groups(arc, units, winners)

    # grid, then the check between points with axis points added where it misses
    added = {"index_1": [], "index_2": []}
    everyone = [member for group in groups for members in group.chosen.values() for member in members]
    for round_number in range(REFINE_ROUNDS + 1):
        run.measure([run.point(member, slew, load) for member in everyone for slew in index_1 for load in index_2])
        tables = {group: {out_edge: tables_for(run, members, index_1, index_2)
                          for out_edge, members in group.chosen.items()} for group in groups}
        arrays = [values for group in groups for delay, transition, _ in tables[group].values()
                  for values in (delay, transition)]
        middles = [line_point(index_1, index_2, *line, 0.5) for line in screened_lines(index_1, index_2, arrays)]
        between = check_points(index_1, index_2) + middles
        run.measure([run.point(member, spot.slew, spot.load) for member in everyone for spot in between])

        def share(spot):
            return max(abs(entry["error_ps"]) / bound_ps(entry["ngspice_ns"])
                       for group in groups for out_edge in group.chosen
                       for entry, _ in point_checks(run, group, out_edge, tables[group][out_edge], index_1, index_2,
                                                    spot))

        def measure(spots):
            run.measure([run.point(member, spot.slew, spot.load) for member in everyone for spot in spots])

        between += peak_points(index_1, index_2, middles, share, measure)
        checks, misses = {group: [] for group in groups}, []
        for group in groups:
            for out_edge in group.chosen:
                for spot in between:
                    for entry, values in point_checks(run, group, out_edge, tables[group][out_edge], index_1,
                                                      index_2, spot):
                        checks[group].append(entry)
                        if not entry["passes"]:
                            misses.append((spot, values))
        if not misses or round_number == REFINE_ROUNDS:
            break

        reasons_1, reasons_2 = split_intervals(index_1, index_2, misses)
        for value in sorted(reasons_1):
            added["index_1"].append({"value": value, "round": round_number + 1, "reason": reasons_1[value]})
        for value in sorted(reasons_2):
            added["index_2"].append({"value": value, "round": round_number + 1, "reason": reasons_2[value]})
        new_1, new_2 = set(reasons_1), set(reasons_2)
        index_1 = sorted(set(index_1) | new_1)
        index_2 = sorted(set(index_2) | new_2)

    counts = slowest_counts(run, units, groups, index_1, index_2)
    shared = {
        "related_pin": arc.related_pin,
        "output": arc.output,
        "timing_type": arc.timing_type,
        "arc_sense": arc.timing_sense,
        "kit_index_1": kit_1,
        "kit_index_2": kit_2,
        "index_1": index_1,
        "index_2": index_2,
        "added": added,
        "load_offset_pf": bench.own_pf(arc.output),
    }
    if arc.timing_type == "three_state_disable":
        offsets = [abs(timing.driven_v - (0.0 if timing.output_edge == "rise" else bench.vdd))
                   for timing in run.found.values()]
        shared.update({
            "pull_ohm": benches.PULL_OHM,
            "pull_reason": benches.PULL_REASON,
            "share": benches.SHARE,
            "share_reason": benches.SHARE_REASON,
            "transitions": DISABLE_TRANSITIONS,
            "driven_offset_worst_v": max(offsets),
        })

    results = []
    for group in groups:
        result = {
            **shared,
            "timing_sense": group.sense,
            "grouping": kinds[group.sense],
            "candidates": {edge: [member.text for member in members] for edge, members in units[group.sense].items()},
            "ranking": ranking[group.sense],
            "chosen": {edge: [member.text for member in members] for edge, members in group.chosen.items()},
            "tables": {},
            "source": {},
            "between_points": checks[group],
            "between_points_worst": worst_check(checks[group]),
            "passes": all(entry["passes"] for entry in checks[group]),
        }
        if group.state is not None:
            result.update({"when": when_of(cell, group.state), "sdf_cond": sdf_cond_of(cell, group.state),
                           "state": dict(group.state), "slowest_points": counts[group],
                           "written": counts[group] > 0})
        for out_edge, (delay, transition, source) in tables[group].items():
            result["tables"][names[out_edge][0]] = delay.tolist()
            result["tables"][names[out_edge][1]] = transition.tolist()
            result["source"][out_edge] = source

        # the same point with the whole axis value attached, against the table's own slope
        if arc.timing_type == "combinational" and bench.own_pf(arc.output) > 0:
            result["load_offset_check"] = offset_check(bench, run, group, tables[group], index_1, index_2,
                                                       cache, workers, tally)
        results.append(result)
    return results


def offset_check(bench, run, group, tables, index_1, index_2, cache, workers, tally) -> dict:
    own = bench.own_pf(run.arc.output)
    edge = "rise" if "rise" in group.chosen else next(iter(group.chosen))
    candidate, timing = worst_at(run, group.chosen[edge], index_1[0], index_2[0])
    point = run.point(candidate, index_1[0], index_2[0])
    whole = benches.run_points(dataclasses.replace(bench, own_load_pf={}), [point], cache, workers, tally)[point]
    delay = tables[edge][0]
    slope = (delay[0, 1] - delay[0, 0]) / (index_2[1] - index_2[0])
    check = load_offset_check(timing.delay_ns, whole.delay_ns, slope, own)
    if not check["passes"]:
        raise CharacterisationError(
            f"{kit.short_name(bench.cell.name)} {run.arc.related_pin} to {run.arc.output}: with the whole "
            f"{index_2[0]:g} pF attached the delay grows by {check['difference_ns'] * 1e3:.2f} ps, the table's slope "
            f"predicts {check['predicted_ns'] * 1e3:.2f} ps for {own:g} pF, beyond {check['bound_ns'] * 1e3:.2f} ps")
    return {"table": TABLES[edge][0], "slew": index_1[0], "load": index_2[0], "state": candidate.text, **check}


def axes_of(cell: cells.Cell, arc, corner: str) -> tuple[list, list]:
    """The shipped table's axes for the arc; the tables we write must share them. The kit's disable
    transitions are scalars, so a disable arc takes its axes from the delays alone."""
    written = ["cell_rise", "cell_fall"] if arc.timing_type == "three_state_disable" else [
        name for names in TABLES.values() for name in names]
    found = {table: kit_axes(cell.name, arc.related_pin, arc.output, table, timing_type=arc.timing_type,
                             corner=CORNERS[corner]["liberty"])
             for table in sorted(written)}
    if len(set(found.values())) != 1:
        raise CharacterisationError(f"{kit.short_name(cell.name)} {arc.related_pin} to {arc.output} "
                                    f"{arc.timing_type}: the shipped tables of this arc have different axes")
    index_1, index_2 = next(iter(found.values()))
    return list(index_1), list(index_2)
