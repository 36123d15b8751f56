"""Run list of the arcs before any deck runs: decks, instances and predicted CPU per cell and column."""

import argparse
import sys
from pathlib import Path

from pincouple import kit
from pincouple.pincap.method import MeasurementError
from pincouple.spice import runner
from pincouple.timing import arcs as arc_rules
from pincouple.timing import bench as benches
from pincouple.timing import arcrun

# CPU cost of one instance for one time point, per transistor and per parasitic R or C, and of
# one deck's start with the model subset; fitted to the first cold runs of clkinv_8 in both columns.
SECONDS_PER_DEVICE_STEP = 15e-6
SECONDS_PER_PARASITIC_STEP = 0.9e-6
SECONDS_PER_DECK = 0.15


def netlist_elements(path: Path) -> tuple[int, int]:
    """Transistors and parasitic resistors and capacitors of a cell netlist."""
    devices = parasitics = 0
    for line in Path(path).read_text().splitlines():
        kind = line[:1].lower()
        if kind in ("x", "m"):
            devices += 1
        elif kind in ("r", "c"):
            parasitics += 1
    if devices == 0:
        raise MeasurementError(f"{path} holds no transistor")
    return devices, parasitics


def first_pass(bench, arc, index_1, index_2, per_state: bool = False) -> list[benches.Point]:
    """Ranking, grid and centres on the shipped axes. Each sense of the arc is counted with one state
    per output edge, or with per_state, with every sensitising state of a sense that has more than
    one (the price of a group for each state). Points added later, the middles and searches of
    boundary intervals and windows run again are not in it."""
    by_edge = arcrun.candidates(bench.cell, arc.related_pin, arc.output, arc.timing_type)
    points = []
    for members in by_edge.values():
        if len(members) > 1:
            for i, j in arcrun.five_points(index_1, index_2):
                points += [benches.Point(arc.related_pin, arc.output, member.edge, member.state, index_1[i], index_2[j],
                                         arc.timing_type)
                           for member in members]
    centres = [(spot.slew, spot.load) for spot in arcrun.check_points(index_1, index_2)]
    grid = [(slew, load) for slew in index_1 for load in index_2]
    for unit in arcrun.sense_units(arc, by_edge).values():
        for members in unit.values():
            chosen = members if per_state and arc.timing_type == "combinational" else members[:1]
            points += [benches.Point(arc.related_pin, arc.output, member.edge, member.state, slew, load,
                                     arc.timing_type)
                       for member in chosen for slew, load in grid + centres]
    return list(dict.fromkeys(points))


def predict(bench, points: list[benches.Point]) -> dict:
    settle = {point: benches.first_settle(point) for point in points}
    decks = benches.plan_decks(bench, points, settle)
    steps = 0
    for group, window in decks:
        length = benches.stop_s(bench, group, window) / benches.step_s(bench, group[0].slew_ns)
        steps += int(length) * len(group)
    devices, parasitics = netlist_elements(bench.netlist)
    per_step = devices * SECONDS_PER_DEVICE_STEP + parasitics * SECONDS_PER_PARASITIC_STEP
    seconds = len(decks) * SECONDS_PER_DECK + steps * per_step
    return {"decks": len(decks), "instances": len(points), "instance_steps": steps, "cpu_s": seconds}


def run_list(bench, corner: str) -> tuple[list, dict, dict]:
    """The cell's arcs that the run list covers, and its first pass predicted with one state per
    sense and with a group for every sensitising state."""
    arcs = [arc for arc in arc_rules.derive_arcs(bench.cell) if arc.timing_type in arcrun.BUILT]
    figures = []
    for per_state in (False, True):
        points = []
        for arc in arcs:
            index_1, index_2 = arcrun.axes_of(bench.cell, arc, corner)
            points += first_pass(bench, arc, index_1, index_2, per_state)
        figures.append(predict(bench, points))
    return arcs, *figures


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m pincouple arcplan")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--columns", nargs="+", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlists", type=Path, default=Path("build/netlists"))
    parser.add_argument("--models", type=Path, required=True)
    options = parser.parse_args(argv)
    print("Run list of the arcs (first pass on the shipped axes, with one state per sense or with a group for every "
          "sensitising state; added points, boundary middles and searches, and longer windows come on top)")
    print(f"{'cell':<12} {'column':<10} {'arcs':>4} {'decks':>6} {'instances':>9} {'instance-steps':>14} {'CPU s':>8} "
          f"{'per-state decks':>15} {'instances':>9} {'CPU s':>8}")
    totals = [0.0, 0.0]
    try:
        for column in options.columns:
            for name in options.cells:
                bench = benches.bench_for(name, column, options.corner, options.netlists, options.models)
                arcs, one, every = run_list(bench, options.corner)
                totals[0] += one["cpu_s"]
                totals[1] += every["cpu_s"]
                print(f"{kit.short_name(bench.cell.name):<12} {column:<10} {len(arcs):>4} {one['decks']:>6} "
                      f"{one['instances']:>9} {one['instance_steps']:>14} {one['cpu_s']:>8.0f} "
                      f"{every['decks']:>15} {every['instances']:>9} {every['cpu_s']:>8.0f}")
    except (MeasurementError, runner.SimulationError, kit.KitError, KeyError, ValueError) as error:
        print(f"arcplan: {error}", file=sys.stderr)
        return 1
    print(f"predicted CPU for the first pass: {totals[0]:.0f} s with one state per sense, {totals[1]:.0f} s with "
          "a group for every sensitising state")
    return 0
