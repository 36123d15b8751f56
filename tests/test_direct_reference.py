import math
from pathlib import Path

import pytest

from pincouple import netlists
from pincouple.pincap import direct
from pincouple.pincap.method import EDGES
from pincouple.spice import models

OHMS = 10e3
LOADS_FF = (5.0, 7.5, 10.0)     # RC of 50 to 100 ps settles inside the first window
RECEIVER_FF = 10.0
CENTRES_FF = (10.0, 8.5)        # a bracket centred on 8.5 fF puts 10 fF between two of its points


@pytest.fixture(scope="module")
def netlist_dir(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    netlists.write_plain("inv_1", out)
    return out


@pytest.fixture(scope="module")
def setting(tmp_path_factory, netlist_dir):
    driver = netlists.netlist_path("plain", "inv_1", netlist_dir).resolve()
    library = models.write_subset([driver], tmp_path_factory.mktemp("models") / "tt" / "sky130_subset.lib.spice")
    levels, _ = direct.header_levels("tt")
    return direct.Setting(library.resolve(), "tt", levels, "reference", (driver,))


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("cache")


def test_kit_thresholds_match_the_hand_values():
    levels, _ = direct.header_levels("tt")
    for edge in EDGES:
        assert levels.input_threshold(edge) == 0.5
        assert levels.slew_levels(edge) == (0.2, 0.8)


# ideal step through a resistor

@pytest.fixture(scope="module")
def rc_timings(setting, cache):
    # The receiver's own 1 fF must not count, because load_ff stands in for it.
    groups = [[direct.Copy(direct.Resistor(OHMS), 0.0, direct.Capacitor(1e-15), edge, load_ff=load)
               for load in LOADS_FF] for edge in EDGES]
    found = direct.run_groups(setting, groups, direct.PROOF_STEP_S, direct.PROOF_SETTLE_S, cache, 2, {}, "reference")
    return {(edge, load): timing for edge, timings in zip(EDGES, found) for load, timing in zip(LOADS_FF, timings)}


@pytest.mark.ngspice
@pytest.mark.parametrize("load", LOADS_FF)
@pytest.mark.parametrize("edge", EDGES)
def test_step_delay_is_ln2_rc(rc_timings, edge, load):
    tau_ps = OHMS * load * 1e-3
    assert rc_timings[edge, load].delay_ps == pytest.approx(math.log(2) * tau_ps, rel=5e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("load", LOADS_FF)
@pytest.mark.parametrize("edge", EDGES)
def test_step_edge_is_ln4_rc(rc_timings, edge, load):
    tau_ns = OHMS * load * 1e-6
    assert rc_timings[edge, load].edge_ns == pytest.approx(math.log(4) * tau_ns, rel=1e-2)


# linear capacitor as the receiver

@pytest.fixture(scope="module")
def proved(setting, netlist_dir, cache):
    cases = [direct.Case(pin="P", edge=edge, role="fixed", driver="inv_1", measured_ff=centre, state={})
             for edge in EDGES for centre in CENTRES_FF]
    receivers = {("P", edge): direct.Capacitor(RECEIVER_FF * 1e-15) for edge in EDGES}
    drivers = direct.driver_netlists("plain", netlist_dir, ("inv_1",))
    direct.prove_loads(cases, receivers, drivers, setting, None, cache, 2, {})
    return {(case.edge, case.measured_ff): case for case in cases}


@pytest.mark.ngspice
@pytest.mark.parametrize("centre", CENTRES_FF)
@pytest.mark.parametrize("edge", EDGES)
def test_linear_capacitor_proves_its_own_value(proved, edge, centre):
    case = proved[edge, centre]
    assert case.status == "proved", case.reason
    assert case.ceq_ff == pytest.approx(RECEIVER_FF, rel=5e-3)


# threshold crossing of the driver's input

def test_input_crossing_follows_the_ramp_away_from_half_supply():
    levels, _ = direct.header_levels("tt")
    thresholds = dict(levels.thresholds, input_threshold_pct_rise=30.0, input_threshold_pct_fall=30.0)
    levels = direct.Levels(levels.vdd, levels.temp, thresholds)
    for edge in EDGES:
        copy = direct.Copy(direct.Inverter("inv_1", Path("unused.spice")), 0.0, direct.Capacitor(1e-15), edge)
        (start, first), (end, last) = copy.source_points(levels)[-2:]
        crossing = start + (0.3 * levels.vdd - first) / (last - first) * (end - start)
        assert copy.input_crossing_s(levels) == pytest.approx(crossing, rel=1e-9), edge
