"""Written tables against direct runs at points that no characterisation run saw.

clkinv_8 cell_fall at a 1.5 ns input and 0.70 pF lies on the slowest slew of the table and a third
of the way into its widest load interval, where the bilinear error peaks. The specification's bound
is 5% of the direct run or 2 ps, whichever is larger."""

from pathlib import Path

import pytest

from pincouple.liberty import readback
from pincouple.timing import arcrun
from pincouple.timing import bench as benches

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
CORNER_NAME = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__clkinv_8"
# A rising makes Y fall
GROUP = ("A", "Y", "combinational", "negative_unate", None)
SLEW_NS = 1.5
LOAD_PF = 0.70


def written_table(column: str) -> dict:
    path = ROOT / "build" / "lib" / column / CORNER / f"pincouple_{column}__{CORNER_NAME}.lib"
    assert path.is_file(), f"{path} is missing: make lib writes it"
    text = path.read_text()
    assert 'time_unit : "1ns";' in text and 'capacitive_load_unit (1, "pf");' in text, path
    written = readback.library_timing(path)
    assert CELL in written, f"{path} writes no {CELL}"
    return written[CELL][GROUP]["tables"]["cell_fall"]


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """The delay of each column's netlist at the point, from the characterisation bench."""
    found = {}
    for column in ("extracted", "plain"):
        bench = benches.bench_for(CELL, column, CORNER, ROOT / "build" / "netlists",
                                  ROOT / "build" / "models" / CORNER / "sky130_subset.lib.spice")
        point = benches.Point("A", "Y", "rise", (), SLEW_NS, LOAD_PF)
        timing = benches.run_points(bench, [point], tmp_path_factory.mktemp(column), 1, {})[point]
        assert timing.output_edge == "fall"
        found[column] = timing.delay_ns
    return found


@pytest.mark.ngspice
@pytest.mark.parametrize("column", ["extracted", "plain"])
def test_cell_fall_of_clkinv_8_at_the_slowest_slew_and_a_third_into_the_last_load_interval(column, direct):
    table = written_table(column)
    # the point is seen by no run: neither axis holds it
    assert SLEW_NS in table["index_1"] and LOAD_PF not in table["index_2"]
    value = arcrun.interpolate(table["index_1"], table["index_2"], table["values"], SLEW_NS, LOAD_PF)
    simulated = direct[column]
    figures = arcrun.error_figures(value, simulated)
    assert figures["passes"], (f"{column} clkinv_8 cell_fall at {SLEW_NS} ns and {LOAD_PF} pF: table "
                               f"{value * 1e3:.1f} ps, direct run {simulated * 1e3:.1f} ps, "
                               f"{figures['error_pct']:+.2f}%, past {arcrun.bound_ps(simulated):.1f} ps")
