"""Timing of every arc of a cell, written as one arcs JSON file."""

import dataclasses
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pincouple import cells, cli, kit
from pincouple.pincap import kitproof
from pincouple.pincap.measure import CORNERS
from pincouple.pincap.method import EDGES, MeasurementError
from pincouple.pincap.summary import summarize
from pincouple.spice import runner
from pincouple.timing import arcs as arc_rules
from pincouple.timing import bench as benches
from pincouple.timing import constraints, flop, plan
from pincouple.timing.arcrun import BUILT, CharacterisationError, axes_of, characterise_arc


def own_capacitance_pf(measurement: dict, pin: str) -> float:
    """The pin's written capacitance from its pin-capacitance measurement."""
    try:
        written = summarize(measurement)["pins"][pin]
        rise_ff, fall_ff = (written[edge]["value_ff"] for edge in EDGES)
    except (KeyError, TypeError) as error:
        raise CharacterisationError(f"the measurement gives no written capacitance of {pin} "
                                    f"({type(error).__name__} {error})") from None
    return mean_capacitance_pf(rise_ff, fall_ff)


def mean_capacitance_pf(rise_ff, fall_ff) -> float:
    """The mean of the written rise and fall values, as the header's convention has it, in pF."""
    for value in (rise_ff, fall_ff):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise CharacterisationError(f"a written capacitance of {value!r} fF")
    return (rise_ff + fall_ff) / 2 * 1e-3


def read_measurement(path: Path, cell: cells.Cell, column: str) -> dict:
    measurement = cli.read_json(path, CharacterisationError, "cell", f"the measurement {path}")
    found = (measurement.get("cell"), measurement.get("column"))
    if found != (cell.name, column):
        raise CharacterisationError(f"the measurement {path} is of {found[0]} ({found[1]}), "
                                    f"not of {cell.name} ({column})")
    return measurement


def own_loads(cell: cells.Cell, column: str, measurement: Path | None) -> dict[str, float]:
    """Written capacitance of every three-state output, in pF, from the cell's pin-capacitance measurement."""
    if measurement is None:
        if cell.three_state:
            raise CharacterisationError(f"{kit.short_name(cell.name)}: {', '.join(cell.three_state)} is a "
                                        "three-state output with a written capacitance of its own, so its arcs "
                                        "need the pin-capacitance measurement of the cell (--measurement)")
        return {}
    found = read_measurement(measurement, cell, column)
    return {output: own_capacitance_pf(found, output) for output in cell.three_state}


def built_arcs(cell: cells.Cell, arcs: list) -> list:
    unbuilt = list(dict.fromkeys(arc.timing_type for arc in arcs if arc.timing_type not in BUILT))
    if unbuilt:
        raise CharacterisationError(f"{kit.short_name(cell.name)}: {', '.join(unbuilt)} arcs are built by the flop "
                                    "and constraint modules, which this step does not run yet")
    return arcs


def fit_load_axis(index_2: list, own_pf: float) -> tuple[list, list]:
    """The load axis of an output with a capacitance of its own, and the kit points it leaves out.

    STA adds the pin's own capacitance to the net, so no total load below it can be asked for, and
    the bench cannot attach a negative one. Kit points below it are replaced by one point at the
    own capacitance itself (nothing attached).
    """
    below = [load for load in index_2 if load < own_pf]
    if not below:
        return list(index_2), []
    kept = [load for load in index_2 if load > own_pf]
    if not kept:
        raise CharacterisationError(f"every load of the axis lies below the output's own capacitance of {own_pf:g} pF")
    return [own_pf, *kept], below


def split_written(results: list[dict]) -> tuple[list[dict], list[dict]]:
    """The groups that go into Liberty, and the per-state groups that are slowest nowhere."""
    return ([result for result in results if result.get("written", True)],
            [result for result in results if not result.get("written", True)])


def merged_tally(parts, start: dict) -> dict:
    """Counts added over the parts, and the largest raw file among them."""
    tally = dict(start)
    for part in parts:
        for key, value in part.items():
            tally[key] = max(tally.get(key, 0), value) if key == "largest_raw_bytes" else tally.get(key, 0) + value
    # CPU seconds are kept to the millisecond, as each deck's are, so the order of adding does not show
    return {key: round(value, 3) if isinstance(value, float) else value for key, value in tally.items()}


def new_tally() -> dict:
    return {"decks": 0, "ngspice_runs": 0, "instances": 0, "instance_steps": 0, "largest_raw_bytes": 0,
            "ngspice_cpu_s": 0.0, "decks_without_cpu": 0}


def characterise_cell(cell_name, column, corner, netlist_dir, models, cache, workers=None,
                      measurement: Path | None = None) -> dict:
    started = clock.time()
    bench = benches.bench_for(cell_name, column, corner, netlist_dir, models)
    header = kit.read_header(kit.shipped_liberty(CORNERS[corner]["liberty"]))
    if header.time_unit_seconds != 1e-9 or header.cap_unit_farads != 1e-12:
        raise CharacterisationError(f"tables are kept in ns and pF, the header gives {header.time_unit} and "
                                    f"{header.capacitive_load_unit}")

    # The run list covers the first pass of combinational and three-state arcs only, so a flop's
    # progress line gives no planned count.
    planned_arcs, one, every = plan.run_list(bench, corner)
    progress = benches.Progress(f"{kit.short_name(bench.cell.name)} {column} arcs",
                                (one["decks"], every["decks"]) if planned_arcs else None)

    results = []
    tallies = {"delay": progress.tally(new_tally())}
    if bench.cell.ff:
        # clocked and clear arcs, then constraints
        results += flop.characterise_flop(bench, cache, workers, tallies["delay"])
        tallies["constraint"] = progress.tally(new_tally())
        results += constraints.characterise_constraints(bench, cache, workers, tallies["constraint"])
    else:
        arcs = built_arcs(bench.cell, arc_rules.derive_arcs(bench.cell))
        bench = dataclasses.replace(bench, own_load_pf=own_loads(bench.cell, column, measurement))
        axes = {arc: axes_of(bench.cell, arc, corner) for arc in arcs}
        arc_tallies = [progress.tally(new_tally()) for _ in arcs]

        def one_arc(arc, tally):
            index_1, kit_2 = axes[arc]
            index_2, below = fit_load_axis(kit_2, bench.own_load_pf.get(arc.output, 0.0))
            found = characterise_arc(bench, arc, index_1, index_2, cache, workers, tally)
            for result in found:
                result["kit_index_2"] = kit_2
                result["below_own_pf"] = below
            return found

        # Each arc's steps run in turn, and a step often holds fewer decks than there are cores,
        # so the arcs run side by side in threads that share one process pool.
        with runner.shared_pool(workers), ThreadPoolExecutor(max_workers=max(1, len(arcs))) as threads:
            for found in list(threads.map(one_arc, arcs, arc_tallies)):
                results += found
        tallies["delay"] = merged_tally([tallies["delay"], *arc_tallies], new_tally())
    results, unwritten = split_written(results)
    tally = merged_tally(tallies.values(), new_tally())
    return {
        "generator": "python -m pincouple arcs",
        "characterised": True,
        "cell": bench.cell.name,
        "column": column,
        "corner": corner,
        "vdd": bench.vdd,
        "temp": bench.temp,
        "thresholds": bench.thresholds,
        "own_load_pf": bench.own_load_pf,
        "time_unit": header.time_unit,
        "load_unit": "pf",
        "step_rule": f"a {benches.STEPS_PER_RAMP}th of the input ramp, at most {benches.MAX_STEP_S * 1e12:g} ps",
        "arcs": results,
        "unwritten": unwritten,
        "tally": dict(tally, seconds=round(clock.time() - started, 1)),
        "tally_by_kind": tallies,
    }


def skipped_cell(cell_name: str, column: str, corner: str, measurement: Path) -> dict | None:
    """The result of a cell whose pin capacitance already leaves it out of the column, with no
    arc characterised, or None when the cell is written and needs its arcs."""
    cell = cells.cell(cell_name)
    found = read_measurement(measurement, cell, column)
    if found.get("corner") != corner:
        raise CharacterisationError(f"the measurement {measurement} is at {found.get('corner')}, not at {corner}")
    try:
        verdict = kitproof.cell_verdict(found, column)
    except kitproof.ProofError as error:
        raise CharacterisationError(f"{measurement}: {error}") from None
    if verdict["passes"]:
        return None
    header = kit.read_header(kit.shipped_liberty(CORNERS[corner]["liberty"]))
    return {
        "generator": "python -m pincouple arcs --skip-left-out",
        "characterised": False,
        "cell": cell.name,
        "column": column,
        "corner": corner,
        "left_out_by": {"check": "kit median of pin capacitance", "median_pct": verdict["median_pct"],
                        "limit_pct": verdict["limit_pct"]},
        "time_unit": header.time_unit,
        "load_unit": "pf",
        "arcs": [],
        "unwritten": [],
        "tally": dict(new_tally(), seconds=0.0),
    }


def main(argv) -> int:
    parser = cli.cell_parser("python -m pincouple arcs", CORNERS, models_required=True, extra={
        "--measurement": {"type": Path, "default": None,
                          "help": "the cell's pin-capacitance measurement, needed for a three-state output"},
        "--skip-left-out": {"action": "store_true",
                            "help": "characterise no arc of a cell whose pin capacitance misses the column's kit "
                                    "median (needs --measurement)"}})
    options = parser.parse_args(argv)
    if options.skip_left_out and options.measurement is None:
        parser.error("--skip-left-out needs --measurement")
    try:
        skipped = None
        if options.skip_left_out:
            skipped = skipped_cell(options.cell, options.column, options.corner, options.measurement)
        if skipped is not None:
            cli.write_json(options.out, skipped)
            reason = skipped["left_out_by"]
            print(f"arcs: {kit.short_name(skipped['cell'])} {options.column} is not characterised, its pin "
                  f"capacitance misses the kit median ({reason['median_pct']:.1f}% against {reason['limit_pct']:g}%), "
                  "so it is left out of the library; make lib characterises it")
            return 0
        result = characterise_cell(options.cell, options.column, options.corner, options.netlists, options.models,
                                   options.cache, options.jobs, options.measurement)
    except (MeasurementError, runner.SimulationError, kit.KitError, KeyError, ValueError) as error:
        print(f"arcs: {error}", file=sys.stderr)
        return 1
    cli.write_json(options.out, result)
    tally = result["tally"]
    for arc in result["arcs"]:
        if arc.get("output") is None:
            searches = ", ".join(f"{key} {value}" for key, value in arc["searches"].items())
            print(f"{kit.short_name(result['cell'])} {options.column} {arc['constrained']} {arc['timing_type']}: "
                  f"{searches}, {'passes' if arc['passes'] else 'MISSES'}")
            continue
        worst = arc["between_points_worst"]
        kind = "" if arc["timing_type"] == "combinational" else f" {arc['timing_type']}"
        kind += f" {arc['timing_sense']}" + (f" when {arc['when']}" if "when" in arc else "")
        print(f"{kit.short_name(result['cell'])} {options.column} {arc['related_pin']} to {arc['output']}{kind}: "
              f"{len(arc['index_1'])}x{len(arc['index_2'])} grid, worst between points {worst['table']} "
              f"{worst['error_ps']:+.2f} ps ({worst['error_pct']:+.2f}%), {'passes' if arc['passes'] else 'MISSES'}")
        if "load_offset_check" in arc:
            check = arc["load_offset_check"]
            print(f"{kit.short_name(result['cell'])} {options.column} {arc['related_pin']} to {arc['output']}: "
                  f"{check['offset_pf'] * 1e3:.3f} fF of {arc['output']}'s own taken off the load, the delay at "
                  f"{check['slew']:g} ns, {check['load']:g} pF moves {check['difference_ns'] * 1e3:.2f} ps against "
                  f"{check['predicted_ns'] * 1e3:.2f} ps by the table's slope")
    print(f"{kit.short_name(result['cell'])} {options.column}: {tally['instances']} instances in {tally['decks']} decks, "
          f"{tally['ngspice_runs']} ngspice runs, {tally['instance_steps']} instance-steps, {tally['seconds']} s, "
          f"ngspice CPU behind the tables {tally['ngspice_cpu_s']:.1f} s"
          + (f" ({tally['decks_without_cpu']} decks without a record)" if tally["decks_without_cpu"] else ""))
    return 0
