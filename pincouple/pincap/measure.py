"""Pin capacitance of every input pin, edge and side state, free and with the outputs clamped."""

import sys
import time as clock
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from pincouple import cells, cli, kit
from pincouple.pincap.method import (
    EDGES,
    SETTLE_AFTER_RAMP_S,
    MeasurementError,
    NotSettled,
    check_settled,
    cumulative_charge,
    logic_level,
    pin_charge,
)
from pincouple.spice import deck, runner

SLEW_GRID_NS = (0.01, 0.04, 0.15, 0.5, 1.5)
WRITTEN_SLEW_NS = 0.15
OUTPUT_LOAD_F = 5e-15
RAMP_START_S = 0.1e-9
MAX_STEP_S = 2e-12
STEPS_PER_RAMP = 25
RAW_BUDGET_BYTES = 900_000
FIRST_SETTLE_S = 1.05 * SETTLE_AFTER_RAMP_S
WINDOW_DOUBLINGS = 3
MODES = ("free", "clamped")

# A flop's stored state is set by the deck: a clear, a clocked load, then the side state's
# levels, each move a 50 ps ramp (times in ns). The measured ramp starts a nanosecond later.
FLOP_CLEAR_END_NS = 0.4
FLOP_LOAD_NS = 0.8
FLOP_CLOCK_BACK_NS = 1.2
FLOP_SIDE_NS = 1.6
FLOP_MOVE_NS = 0.05
FLOP_RAMP_START_S = 2.6e-9
# runs of a flop save from this long before the measured ramp
FLOP_SAVED_BEFORE_S = 0.1e-9

CORNERS = {"tt": {"liberty": "tt_025C_1v80", "models": "tt"}}


@dataclass(frozen=True)
class Spec:
    pin: str
    edge: str
    state: tuple[tuple[str, int], ...]
    mode: str
    slew_ns: float

    @property
    def state_text(self) -> str:
        return " ".join(f"{name}={value}" for name, value in self.state) or "none"


@dataclass
class Record:
    pin: str
    edge: str
    state: dict
    mode: str
    slew_ns: float
    threshold_ff: float
    swing_ff: float
    switching: bool
    outputs_before: dict
    outputs_after: dict
    tail: dict | None = None


@dataclass(frozen=True)
class Bench:
    cell: cells.Cell
    column: str
    corner: str
    netlist: Path
    vdd: float
    temp: float
    threshold: dict   # edge -> input threshold fraction
    slew_span: dict   # edge -> slew threshold span fraction
    models: Path = field(default_factory=kit.model_library)   # absolute, decks run in the cache
    ramp_start_s: float = RAMP_START_S


def bench_for(cell_name: str, column: str, corner: str, netlist_dir: Path, models: Path | None = None) -> Bench:
    """models is a subset from `python -m pincouple models`, or by default the kit's whole library."""
    header = kit.read_header(kit.shipped_liberty(CORNERS[corner]["liberty"]))
    conditions = header.operating_conditions[header.default_operating_conditions]
    cell = cells.cell(cell_name)
    netlist = Path(netlist_dir) / column / f"{cell.name}.spice"
    if not netlist.is_file():
        raise MeasurementError(f"netlist {netlist} is missing")
    models = Path(models).resolve() if models is not None else kit.model_library()
    if not models.is_file():
        raise MeasurementError(f"model library {models} is missing")
    return Bench(
        cell=cell,
        column=column,
        corner=corner,
        netlist=netlist,
        vdd=float(conditions["voltage"]),
        temp=float(conditions["temperature"]),
        threshold={edge: header.input_threshold(edge) for edge in EDGES},
        slew_span={edge: header.slew_span(edge) for edge in EDGES},
        models=models,
        ramp_start_s=FLOP_RAMP_START_S if cell.ff else RAMP_START_S,
    )


def ramp_time_s(bench: Bench, spec: Spec) -> float:
    """A Liberty slew is measured between the header's slew thresholds, so the full ramp is longer."""
    return spec.slew_ns * 1e-9 / bench.slew_span[spec.edge]


def step_s(bench: Bench, slew_ns: float) -> float:
    ramp = min(slew_ns * 1e-9 / bench.slew_span[edge] for edge in EDGES)
    return min(MAX_STEP_S, ramp / STEPS_PER_RAMP)


def stop_s(bench: Bench, slew_ns: float, settle_s: float = FIRST_SETTLE_S) -> float:
    ramp = max(slew_ns * 1e-9 / bench.slew_span[edge] for edge in EDGES)
    return bench.ramp_start_s + ramp + settle_s


def instance_name(index: int) -> str:
    return f"u{index:02d}"


def watched_outputs(bench: Bench, spec: Spec) -> list[str]:
    """Outputs other than the measured pin, which a three-state output can be."""
    return [output for output in bench.cell.outputs if output != spec.pin]


def saved_vectors(bench: Bench, spec: Spec, name: str) -> list[str]:
    vectors = [f"i(v{name})", f"v({name}_{spec.pin})".lower()]
    if spec.mode == "free":
        vectors += [f"v({name}_{output})".lower() for output in watched_outputs(bench, spec)]
    return vectors


def levels(bench: Bench, spec: Spec) -> tuple[dict, dict]:
    """Function values before and after the edge; None for an output whose driver is off."""
    return cells.edge_levels(bench.cell, spec.pin, spec.edge, dict(spec.state))


def output_fixture(bench: Bench, spec: Spec, name: str) -> list[str]:
    """A free output carries the load, a held one a DC source at its level before the edge.

    An output that is off before the edge is held at its level after it, so that it does not move.
    A free output that is off before the edge starts at the rail opposite to the one it is driven
    to, as in the enable arc, and one that is off throughout starts at VGND.
    """
    before, after = levels(bench, spec)
    lines = []
    for output in watched_outputs(bench, spec):
        level = before[output] if before[output] is not None else after[output]
        if spec.mode == "free" or level is None:
            lines.append(f"c{name}_{output} {name}_{output} 0 {OUTPUT_LOAD_F:g}")
            if before[output] is None:
                start = 0 if after[output] is None else 1 - after[output]
                lines.append(f".ic v({name}_{output})={start * bench.vdd:g}")
        else:
            lines.append(f"v{name}_{output} {name}_{output} 0 {level * bench.vdd:g}")
    return lines


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


def flop_sources(bench: Bench, spec: Spec) -> dict[str, list[tuple[float, float]]]:
    """PWL corners of every input that set the stored state and then the side state.

    The cell is cleared, the wanted state is clocked in with the data vector that loads it from
    either state, and then every input moves to its level in the side state, the clock last of
    all where it stays high, so that the state is not clocked again.
    """
    cell = bench.cell
    clock, active = cells.clock_of(cell)
    idle = 0 if active == "rise" else 1
    wanted = dict(spec.state)[cell.ff.state]
    loading = dict(zip([pin for pin in cell.inputs if pin != clock], map(int, cells.loading_vector(cell, wanted))))
    clear_pins = cells.expression_pins(cell.ff.clear) if cell.ff.clear else set()
    start = 0 if spec.edge == "rise" else 1
    final = {pin: value for pin, value in spec.state if pin in cell.inputs}
    final[spec.pin] = start
    move = FLOP_MOVE_NS * 1e-9

    def steps(level: int, changes: list[tuple[float, int]]) -> list[tuple[float, float]]:
        points = [(0.0, level * bench.vdd)]
        for time_ns, new in changes:
            if new != level:
                points += [(time_ns * 1e-9, level * bench.vdd), (time_ns * 1e-9 + move, new * bench.vdd)]
                level = new
        return points

    sources = {}
    for pin in cell.inputs:
        if pin == clock:
            back = idle if final[pin] == idle else 1 - idle
            sources[pin] = steps(idle, [(FLOP_LOAD_NS, 1 - idle), (FLOP_CLOCK_BACK_NS, back)])
        elif pin in clear_pins:
            asserted = next(level for level in (0, 1) if cells.evaluate(cell.ff.clear, {**loading, pin: level}))
            sources[pin] = steps(asserted, [(FLOP_CLEAR_END_NS, loading[pin]), (FLOP_SIDE_NS, final[pin])])
        else:
            sources[pin] = steps(loading[pin], [(FLOP_SIDE_NS, final[pin])])
    return sources


def flop_instance_lines(bench: Bench, spec: Spec, name: str) -> str:
    cell = bench.cell
    sources = flop_sources(bench, spec)
    end = (1 if spec.edge == "rise" else 0) * bench.vdd
    ramp = [*sources[spec.pin], (bench.ramp_start_s, sources[spec.pin][-1][1]),
            (bench.ramp_start_s + ramp_time_s(bench, spec), end)]
    fixture = [f"v{name}_{pin} {name}_{pin} 0 " + (f"{points[0][1]:g}" if len(points) == 1 else f"pwl({_pwl(points)})")
               for pin, points in sources.items() if pin != spec.pin]
    fixture += output_fixture(bench, spec, name)
    return deck.render_template(
        "pincap_flop_instance",
        name=name,
        pin=spec.pin,
        edge=spec.edge,
        mode=spec.mode,
        slew_ns=f"{spec.slew_ns:g}",
        state=spec.state_text,
        source=_pwl(ramp),
        ports=" ".join(deck.instance_nodes(cell, name)),
        cell=cell.name,
        fixture="\n".join(fixture),
    )


def instance_lines(bench: Bench, spec: Spec, name: str) -> str:
    cell = bench.cell
    if cell.ff:
        return flop_instance_lines(bench, spec, name)
    nodes = deck.instance_nodes(cell, name)
    start, end = (0.0, bench.vdd) if spec.edge == "rise" else (bench.vdd, 0.0)
    fixture = [f"v{name}_{side} {name}_{side} 0 {value * bench.vdd:g}" for side, value in spec.state]
    fixture += output_fixture(bench, spec, name)
    return deck.render_template(
        "pincap_instance",
        name=name,
        pin=spec.pin,
        edge=spec.edge,
        mode=spec.mode,
        slew_ns=f"{spec.slew_ns:g}",
        state=spec.state_text,
        start=f"{start:g}",
        end=f"{end:g}",
        t0=f"{RAMP_START_S:.6g}",
        t1=f"{RAMP_START_S + ramp_time_s(bench, spec):.6g}",
        ports=" ".join(nodes),
        cell=cell.name,
        fixture="\n".join(fixture),
    )


def saved_from_s(bench: Bench) -> float:
    return bench.ramp_start_s - FLOP_SAVED_BEFORE_S if bench.cell.ff else 0.0


def estimated_points(bench: Bench, slew_ns: float, settle_s: float = FIRST_SETTLE_S) -> int:
    return int(1.3 * (stop_s(bench, slew_ns, settle_s) - saved_from_s(bench)) / step_s(bench, slew_ns)) + 200


def plan_decks(bench: Bench, specs: list[Spec], settle_s: float = FIRST_SETTLE_S) -> list[list[Spec]]:
    """Group by slew and fill each deck up to 32 instances or the raw-file budget."""
    decks = []
    for slew in sorted({spec.slew_ns for spec in specs}):
        points = estimated_points(bench, slew, settle_s)
        current, vectors = [], 1
        for spec in [spec for spec in specs if spec.slew_ns == slew]:
            count = 2 + (len(watched_outputs(bench, spec)) if spec.mode == "free" else 0)
            full = len(current) >= runner.MAX_INSTANCES or (vectors + count) * points * 8 > RAW_BUDGET_BYTES
            if current and full:
                decks.append(current)
                current, vectors = [], 1
            current.append(spec)
            vectors += count
        if current:
            decks.append(current)
    return decks


def build_job(bench: Bench, specs: list[Spec], label: str, settle_s: float = FIRST_SETTLE_S) -> runner.Job:
    slews = {spec.slew_ns for spec in specs}
    if len(slews) != 1:
        raise MeasurementError(f"{label}: one deck holds one slew, got {sorted(slews)}")
    slew = slews.pop()
    names = [instance_name(index) for index in range(len(specs))]
    vectors = [vector for spec, name in zip(specs, names) for vector in saved_vectors(bench, spec, name)]
    instances = [instance_lines(bench, spec, name) for spec, name in zip(specs, names)]
    if bench.cell.ff:
        return deck.bench_job("pincap_flop", bench, label, instances, vectors, step_s(bench, slew),
                              stop_s(bench, slew, settle_s), start_s=saved_from_s(bench))
    return deck.bench_job("pincap", bench, label, instances, vectors, step_s(bench, slew), stop_s(bench, slew, settle_s))


def evaluate(bench: Bench, spec: Spec, name: str, vectors: dict) -> Record:
    label = f"{bench.cell.name} {bench.column} {spec.pin} {spec.edge} {spec.mode} {spec.slew_ns:g} ns [{spec.state_text}]"
    time = vectors["time"]
    pin_voltage = vectors[f"v({name}_{spec.pin})".lower()]
    current = vectors[f"i(v{name})"]
    threshold_v = bench.threshold[spec.edge] * bench.vdd
    ramp_start = bench.ramp_start_s
    charge = pin_charge(time, pin_voltage, current, ramp_start, threshold_v)

    # an output whose driver is off after the edge floats, so only driven ones must settle
    before, after = levels(bench, spec)
    outputs = {}
    if spec.mode == "free":
        outputs = {output: vectors[f"v({name}_{output})".lower()] for output in watched_outputs(bench, spec)}
    swing_charge = cumulative_charge(time, -np.asarray(current))
    swing_charge = swing_charge - np.interp(ramp_start, time, swing_charge)
    driven = {output: voltage for output, voltage in outputs.items() if after[output] is not None}
    tail = None
    try:
        check_settled(time, swing_charge, driven, ramp_start, ramp_start + ramp_time_s(bench, spec), bench.vdd, label)
    except NotSettled as error:
        # A three-state output driven with its driver off can keep drawing charge into an internal
        # node that follows it through a device ending in weak inversion (ebufn_4 Z rising with A low),
        # with a current that falls as 1/t, so no window meets the drift rule. Its threshold value is
        # complete at the crossing, and the whole-swing value is kept with the tail named.
        if spec.pin not in bench.cell.three_state or driven:
            raise
        tail = {"note": str(error), "end_current_a": float(-np.asarray(current)[-1])}

    if spec.mode == "free":
        start_index = int(np.searchsorted(time, ramp_start))
        for output, voltage in outputs.items():
            checks = [("before", before[output], float(voltage[start_index])), ("after", after[output], float(voltage[-1]))]
            for moment, expected, seen in checks:
                if expected is None:
                    continue
                level = logic_level(seen, bench.vdd, f"{label} {output} {moment} the edge")
                if level != expected:
                    raise MeasurementError(
                        f"{label}: simulation and function disagree on {output} {moment} the edge: ngspice gives "
                        f"{level}, the function {expected}"
                    )
    # an enabled output starts at the opposite rail, so it moves
    switching = any(after[output] is not None and before[output] != after[output] for output in bench.cell.outputs)
    return Record(
        pin=spec.pin,
        edge=spec.edge,
        state=dict(spec.state),
        mode=spec.mode,
        slew_ns=spec.slew_ns,
        threshold_ff=charge.threshold_f * 1e15,
        swing_ff=charge.swing_f * 1e15,
        switching=switching,
        outputs_before=before,
        outputs_after=after,
        tail=tail,
    )


def run_specs(bench: Bench, specs: list[Spec], cache: Path, workers: int | None, tally: dict) -> list[Record]:
    """Run every spec. Instances that have not settled are run again in a deck of their own with
    the settling time doubled, at most three times, because a weak device passing a level can take
    tens of nanoseconds to finish an internal node (a2bb2oi_1's PMOS stack, for one)."""
    found: dict[Spec, Record] = {}
    waiting = list(specs)
    settle = FIRST_SETTLE_S
    for attempt in range(WINDOW_DOUBLINGS + 1):
        groups = plan_decks(bench, waiting, settle)
        jobs = [
            build_job(bench, group, f"{bench.cell.name} {bench.column} {group[0].slew_ns:g} ns deck {index}", settle)
            for index, group in enumerate(groups)
        ]
        results = runner.run_all(jobs, cache, workers)
        unsettled = []
        for group, result in zip(groups, results):
            tally["decks"] += 1
            tally["ngspice_runs"] += 0 if result.cached else 1
            tally["largest_raw_bytes"] = max(tally["largest_raw_bytes"], result.raw_bytes)
            runner.count_cpu(tally, result)
            for index, spec in enumerate(group):
                try:
                    found[spec] = evaluate(bench, spec, instance_name(index), result.vectors)
                except NotSettled as error:
                    unsettled.append((spec, error))
        if not unsettled:
            break
        if attempt == WINDOW_DOUBLINGS:
            raise NotSettled(f"{unsettled[0][1]} (still after {WINDOW_DOUBLINGS} doublings of the window)")
        tally["rerun_longer"] = tally.get("rerun_longer", 0) + len(unsettled)
        waiting = [spec for spec, _ in unsettled]
        settle *= 2
    return [found[spec] for spec in specs]


def modes_of(cell: cells.Cell, pin: str) -> tuple[str, ...]:
    """A three-state output driven from outside has no other output to clamp, so it runs free only."""
    return ("free",) if pin in cell.three_state else MODES


def first_specs(bench: Bench) -> tuple[list[Spec], list[dict]]:
    # state by state, then edge, which is the order that groups decks
    specs, left_out = [], []
    for pin in cells.measured_pins(bench.cell):
        by_edge = {}
        for edge in EDGES:
            states, dropped = cells.measured_states(bench.cell, pin, edge)
            by_edge[edge] = [tuple(sorted(state.items())) for state in states]
            left_out += [{"pin": pin, "edge": edge, **entry} for entry in dropped]
        for state in dict.fromkeys(state for edge in EDGES for state in by_edge[edge]):
            for edge in EDGES:
                if state in by_edge[edge]:
                    specs += [Spec(pin, edge, state, mode, WRITTEN_SLEW_NS) for mode in modes_of(bench.cell, pin)]
    return specs, left_out


def pick_written(records: list[Record], pin: str, edge: str) -> Record:
    """The greatest free threshold value at the written slew; on a tie the first state in state order wins."""
    candidates = [
        record
        for record in records
        if record.pin == pin and record.edge == edge and record.mode == "free" and record.slew_ns == WRITTEN_SLEW_NS
    ]
    if not candidates:
        raise MeasurementError(f"no free measurement of {pin} {edge} at {WRITTEN_SLEW_NS} ns")
    best = candidates[0]
    for record in candidates[1:]:
        if record.threshold_ff > best.threshold_ff:
            best = record
    return best


def grid_specs(bench: Bench, written: dict) -> list[Spec]:
    specs = []
    for (pin, edge), record in written.items():
        for slew in SLEW_GRID_NS:
            if slew == WRITTEN_SLEW_NS:
                continue
            for mode in modes_of(bench.cell, pin):
                specs.append(Spec(pin, edge, tuple(sorted(record.state.items())), mode, slew))
    return specs


def measure_cell(cell_name: str, column: str, corner: str, netlist_dir: Path, cache: Path, workers=None,
                 models: Path | None = None) -> dict:
    started = clock.time()
    bench = bench_for(cell_name, column, corner, netlist_dir, models)
    tally = {"decks": 0, "ngspice_runs": 0, "largest_raw_bytes": 0}

    specs, left_out = first_specs(bench)
    records = run_specs(bench, specs, cache, workers, tally)
    written = {(pin, edge): pick_written(records, pin, edge) for pin in cells.measured_pins(bench.cell) for edge in EDGES}
    records += run_specs(bench, grid_specs(bench, written), cache, workers, tally)

    return {
        "generator": "python -m pincouple measure",
        "cell": bench.cell.name,
        "column": column,
        "corner": corner,
        "vdd": bench.vdd,
        "temp": bench.temp,
        "netlist": str(bench.netlist),
        "models": str(bench.models),
        "threshold": bench.threshold,
        "slew_span": bench.slew_span,
        "written_slew_ns": WRITTEN_SLEW_NS,
        "slew_grid_ns": list(SLEW_GRID_NS),
        "output_load_ff": OUTPUT_LOAD_F * 1e15,
        "ramp_start_ns": bench.ramp_start_s * 1e9,
        "written_states": {f"{pin}/{edge}": record.state for (pin, edge), record in written.items()},
        "left_out_states": left_out,
        "records": [asdict(record) for record in records],
        "tally": dict(tally, seconds=round(clock.time() - started, 1)),
    }


def main(argv) -> int:
    parser = cli.cell_parser("python -m pincouple measure", CORNERS, models_required=False,
                             models_help="model library (default: the kit's whole library)")
    options = parser.parse_args(argv)
    try:
        result = measure_cell(
            options.cell, options.column, options.corner, options.netlists, options.cache, options.jobs, options.models
        )
    except (MeasurementError, runner.SimulationError, kit.KitError, KeyError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    cli.write_json(options.out, result)
    tally = result["tally"]
    print(
        f"{result['cell']} {options.column}: {len(result['records'])} measurements in {tally['decks']} decks, "
        f"{tally['ngspice_runs']} ngspice runs, largest raw {tally['largest_raw_bytes']} bytes, {tally['seconds']} s, "
        f"ngspice CPU behind the values {tally.get('ngspice_cpu_s', 0.0):.1f} s"
        + (f" ({tally['decks_without_cpu']} decks without a record)" if tally.get("decks_without_cpu") else "")
    )
    return 0
