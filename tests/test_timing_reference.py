from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pincouple import cells
from pincouple.pincap.method import EDGES
from pincouple.timing import bench as benches

CASES = Path(__file__).parent / "cases" / "timing_bench"
RESISTANCE = 1.5e3
RAMP_S = 0.1e-9
SLEW_NS = 0.06          # 20-80% of the ramp
LOADS_PF = (0.02, 0.04)
THRESHOLDS = {
    **{f"input_threshold_pct_{edge}": 50.0 for edge in EDGES},
    **{f"output_threshold_pct_{edge}": 50.0 for edge in EDGES},
    **{f"slew_lower_threshold_pct_{edge}": 20.0 for edge in EDGES},
    **{f"slew_upper_threshold_pct_{edge}": 80.0 for edge in EDGES},
}


def reference_bench():
    cell = cells.Cell("refrc", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), {"Y": "A"},
                      {"A": "data"}, {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"})
    return benches.Bench(cell=cell, column="reference", corner="tt", netlist=CASES / "reference.spice",
                         models=(CASES / "models.lib.spice").resolve(), vdd=1.8, temp=25.0, thresholds=THRESHOLDS)


# closed form of a unit ramp of duration T into RC, from the ramp's start

def response(t, ramp, tau):
    if t <= ramp:
        return (t - tau * (1 - np.exp(-t / tau))) / ramp
    return 1 - tau / ramp * np.expm1(ramp / tau) * np.exp(-t / tau)


def expected(ramp, tau):
    """(delay from the ramp's 50% point, 20-80% transition), in seconds."""
    def reach(level):
        return brentq(lambda t: response(t, ramp, tau) - level, 0, ramp + 50 * tau, xtol=1e-18)

    return reach(0.5) - ramp / 2, reach(0.8) - reach(0.2)


def test_closed_form_tends_to_the_step_response():
    tau = 30e-12
    delay, transition = expected(1e-6 * tau, tau)
    assert delay == pytest.approx(tau * np.log(2), rel=1e-4)
    assert transition == pytest.approx(tau * np.log(4), rel=1e-4)


# the bench on the reference

@pytest.fixture(scope="module")
def timings(tmp_path_factory):
    bench = reference_bench()
    points = [benches.Point("A", "Y", edge, (), SLEW_NS, load) for edge in EDGES for load in LOADS_PF]
    return benches.run_points(bench, points, tmp_path_factory.mktemp("cache"), 2, {})


@pytest.mark.ngspice
@pytest.mark.parametrize("load", LOADS_PF)
@pytest.mark.parametrize("edge", EDGES)
def test_rc_ramp_matches_the_closed_form(timings, edge, load):
    timing = timings[benches.Point("A", "Y", edge, (), SLEW_NS, load)]
    delay, transition = expected(RAMP_S, RESISTANCE * load * 1e-12)
    assert 10e-12 < delay < 100e-12
    assert timing.output_edge == edge
    assert timing.delay_ns == pytest.approx(delay * 1e9, rel=5e-3)
    assert timing.transition_ns == pytest.approx(transition * 1e9, rel=5e-3)
