import dataclasses
from pathlib import Path

import pytest

from pincouple import kit
from pincouple.pincap.method import EDGES
from pincouple.spice import models
from pincouple.timing import arcrun, arcs
from pincouple.timing import bench as benches

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlists"
STEP_CHANGE = 5e-3

# one sensitising state per arc
ARCS = {
    "clkinv_8": ("A", ()),
    "a2bb2oi_1": ("B1", (("A1_N", 1), ("A2_N", 1), ("B2", 1))),
    "buf_2": ("A", ()),
    "clkbuf_8": ("A", ()),
    "nand2_1": ("A", (("B", 1),)),
}


def built_netlist(cell):
    path = NETLISTS / "extracted" / f"{kit.full_name(cell)}.spice"
    assert path.is_file(), f"{path} is missing, `make netlists` builds it"
    return path


@pytest.fixture(scope="module")
def subset(tmp_path_factory):
    out = tmp_path_factory.mktemp("models") / "tt" / "sky130_subset.lib.spice"
    return models.write_subset([built_netlist(cell) for cell in ARCS], out, corner="tt")


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", ARCS)
def test_half_step_moves_delay_and_transition_less_than_half_a_percent(cell, subset, tmp_path):
    built_netlist(cell)
    pin, state = ARCS[cell]
    bench = benches.bench_for(cell, "extracted", "tt", NETLISTS, subset)
    (arc,) = [arc for arc in arcs.derive_arcs(bench.cell) if arc.related_pin == pin]
    slews, loads = arcrun.axes_of(bench.cell, arc, "tt")
    points = [benches.Point(pin, arc.output, edge, state, slew, load)
              for edge in EDGES for slew, load in ((slews[0], loads[0]), (slews[-1], loads[-1]))]

    built = benches.run_points(bench, points, tmp_path, None, {})
    halved = benches.run_points(dataclasses.replace(bench, step_scale=0.5), points, tmp_path, None, {})

    moved = []
    for point in points:
        for quantity in ("delay_ns", "transition_ns"):
            coarse, fine = getattr(built[point], quantity), getattr(halved[point], quantity)
            change = abs(coarse - fine) / abs(fine)
            if change >= STEP_CHANGE:
                moved.append(f"{point.describe(bench.cell.name)} {quantity}: {coarse:.6g} at the built step, "
                             f"{fine:.6g} at half of it ({100 * change:.3f}%)")
    assert not moved, "\n".join(moved)
