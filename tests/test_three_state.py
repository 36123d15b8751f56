import dataclasses
import json
import re
from pathlib import Path

import numpy as np
import pytest

from pincouple import cells, kit
from pincouple.pincap.method import EDGES
from pincouple.spice import models, runner
from pincouple.timing import arcrun, arcs, characterise, plan
from pincouple.timing import bench as benches
from pincouple.timing.arcrun import Candidate, CharacterisationError
from pincouple.timing.bench import ArcError, NotSettled, Point

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "three_state"
EMPTY_MODELS = (Path(__file__).parent / "cases" / "timing_bench" / "models.lib.spice").resolve()
NETLISTS = ROOT / "build" / "netlists"
VDD = 1.8
THRESHOLDS = {
    **{f"input_threshold_pct_{edge}": 50.0 for edge in EDGES},
    **{f"output_threshold_pct_{edge}": 50.0 for edge in EDGES},
    **{f"slew_lower_threshold_pct_{edge}": 20.0 for edge in EDGES},
    **{f"slew_upper_threshold_pct_{edge}": 80.0 for edge in EDGES},
}
SLEW_NS = 0.06          # a 0.1 ns ramp, so the input crosses 50% at 70 ps
OWN_PF = 0.005
ENABLE, DISABLE = "three_state_enable", "three_state_disable"
INSTANCE = re.compile(r"^\* (u\d+): (\S+) (rise|fall), (\S+), slew (\S+) ns, load (\S+) pF with (\S+) pF of Z's own, "
                      r"side state A=(\d)$", re.MULTILINE)


def hand_bench(name, netlist=None, column="extracted", own=None, cell=None):
    cell = cell or cells.cell(name)
    return benches.Bench(cell=cell, column=column, corner="tt", netlist=netlist or Path(f"{cell.name}.spice"),
                         models=EMPTY_MODELS, vdd=VDD, temp=25.0, thresholds=THRESHOLDS,
                         own_load_pf={} if own is None else own)


def ebufn(own=OWN_PF):
    return hand_bench("ebufn_4", own={"Z": own})


def te_point(kind, a, load=0.03, slew=SLEW_NS):
    return Point("TE_B", "Z", "fall" if kind == ENABLE else "rise", (("A", a),), slew, load, kind)


def picoseconds(end_ps):
    return np.linspace(0, end_ps * 1e-12, end_ps + 1)


def te_vectors(bench, point, time, z):
    ramp = bench.ramp_s(point.edge, point.slew_ns)
    levels = (0.0, VDD) if point.edge == "rise" else (VDD, 0.0)
    te = np.interp(time, [benches.RAMP_START_S, benches.RAMP_START_S + ramp], levels)
    return {"time": time, "v(u00_te_b)": te, "v(u00_z)": z}


# decks of the combinational cells, as rendered before the three-state benches

def test_a2bb2oi_deck_is_unchanged():
    side = (("A1_N", 1), ("A2_N", 1), ("B2", 1))
    points = [Point("B1", "Y", "rise", side, 0.0531329, 0.0017224), Point("B1", "Y", "fall", side, 0.0531329, 0.0339051)]
    job = benches.build_job(hand_bench("a2bb2oi_1"), points, 0.32e-9,
                            "a2bb2oi_1 extracted 0.0531329 ns window 0.32 ns deck 0")
    assert job.deck == (CASES / "a2bb2oi_1_b1_deck.sp").read_text()


def test_fa_2_deck_is_unchanged():
    points = [Point("CIN", "SUM", "fall", (("A", 0), ("B", 1)), 1.5, 0.0848957)]
    job = benches.build_job(hand_bench("fa_2", column="plain"), points, 1.28e-9, "fa_2 plain 1.5 ns window 1.28 ns deck 3")
    assert job.deck == (CASES / "fa_2_cin_deck.sp").read_text()


def test_combinational_cell_takes_no_load_of_its_own():
    bench = hand_bench("clkinv_8", own={"Y": 0.001})
    with pytest.raises(ArcError, match="only a three-state output"):
        benches.instance_lines(bench, Point("A", "Y", "rise", (), SLEW_NS, 0.01), "u00")


# instance lines

def test_enable_starts_z_at_the_opposite_rail():
    bench = ebufn()
    rising = benches.instance_lines(bench, te_point(ENABLE, 1), "u00")
    falling = benches.instance_lines(bench, te_point(ENABLE, 0), "u01")
    assert ".ic v(u00_Z)=0\n" in rising + "\n"
    assert ".ic v(u01_Z)=1.8\n" in falling + "\n"
    assert "ru0" not in rising + falling


@pytest.mark.parametrize("a, rail", [(1, "0"), (0, "vdd")])
def test_disable_pulls_z_toward_the_opposite_rail(a, rail):
    text = benches.instance_lines(ebufn(), te_point(DISABLE, a), "u00")
    assert f"ru00_Z u00_Z {rail} {benches.PULL_OHM:g}" in text.splitlines()
    assert ".ic" not in text


def test_bench_attaches_the_load_less_z_own_capacitance():
    text = benches.instance_lines(ebufn(), Point("A", "Z", "rise", (("TE_B", 0),), SLEW_NS, 0.03), "u00")
    assert "cu00_Z u00_Z 0 0.025p" in text.splitlines()
    assert "load 0.03 pF with 0.005 pF of Z's own" in text.splitlines()[0]


@pytest.mark.parametrize("load, attached", [(OWN_PF, None), (OWN_PF * (1 + 1e-6), "5e-09p")])
def test_load_at_the_own_capacitance_attaches_nothing(load, attached):
    lines = benches.instance_lines(ebufn(), te_point(ENABLE, 1, load=load), "u00").splitlines()
    capacitors = [line for line in lines if line.startswith("cu00_Z")]
    assert capacitors == ([] if attached is None else [f"cu00_Z u00_Z 0 {attached}"])


def test_load_just_below_the_own_capacitance_fails():
    with pytest.raises(ArcError, match="below Z's own capacitance of 0.005 pF"):
        benches.instance_lines(ebufn(), te_point(ENABLE, 1, load=OWN_PF * (1 - 1e-6)), "u00")


@pytest.mark.parametrize("kind, edge, message", [(ENABLE, "rise", "does not enable"), (DISABLE, "fall", "does not disable")])
def test_edge_of_the_wrong_way_fails(kind, edge, message):
    point = Point("TE_B", "Z", edge, (("A", 1),), SLEW_NS, 0.03, kind)
    with pytest.raises(ArcError, match=message):
        benches.instance_lines(ebufn(), point, "u00")


def test_unknown_kind_fails():
    with pytest.raises(ArcError, match="unknown kind"):
        Point("TE_B", "Z", "rise", (("A", 1),), SLEW_NS, 0.03, "three_state")


# one point from synthetic vectors

@pytest.mark.parametrize("a", [0, 1])
def test_disable_delay_runs_to_the_share_off_the_driven_level(a):
    bench = ebufn()
    point = te_point(DISABLE, a)
    time = picoseconds(3000)
    driven = 0.2 if a == 0 else VDD - 0.3
    far = VDD if a == 0 else 0.0
    leaves = 150e-12
    z = np.where(time < leaves, driven, far + (driven - far) * np.exp(-(time - leaves) / 200e-12))

    timing = benches.evaluate(bench, point, "u00", te_vectors(bench, point, time, z))
    share_time = 200e-12 * np.log(abs(far - driven) / (abs(far - driven) - benches.SHARE * VDD))
    assert timing.output_edge == ("rise" if a == 0 else "fall")
    # 20% to 80% of the swing left from the driven level to the far rail, on an exponential of 200 ps
    assert timing.transition_ns == pytest.approx(200e-3 * np.log(4), abs=2e-3)
    assert timing.driven_v == pytest.approx(driven)
    assert timing.delay_ns == pytest.approx((leaves + share_time - 70e-12) * 1e9, abs=2e-3)


@pytest.mark.parametrize("off, passes", [(benches.DRIVEN_LIMIT - 0.01, True), (benches.DRIVEN_LIMIT + 0.01, False)])
def test_driven_level_too_far_off_its_rail_fails(off, passes):
    bench = ebufn()
    point = te_point(DISABLE, 0)
    time = picoseconds(3000)
    z = np.where(time < 150e-12, off * VDD, VDD - (VDD - off * VDD) * np.exp(-(time - 150e-12) / 200e-12))
    vectors = te_vectors(bench, point, time, z)
    if passes:
        assert benches.evaluate(bench, point, "u00", vectors).delay_ns > 0
        return
    with pytest.raises(ArcError, match="against the pull resistor"):
        benches.evaluate(bench, point, "u00", vectors)


@pytest.mark.parametrize("end, settles", [(0.02, False), (0.005, True)])
def test_disabled_z_must_end_within_1_percent_of_the_far_rail(end, settles):
    bench = ebufn()
    point = te_point(DISABLE, 1)
    time = picoseconds(1000)
    z = np.interp(time, [150e-12, 400e-12], [VDD - 0.1, end * VDD])
    vectors = te_vectors(bench, point, time, z)
    if settles:
        assert benches.evaluate(bench, point, "u00", vectors).delay_ns > 0
        return
    with pytest.raises(NotSettled, match=f"Z ends at {end * VDD:.4f} V"):
        benches.evaluate(bench, point, "u00", vectors)


@pytest.mark.parametrize("start, passes", [(0.0, True), (VDD, False), (VDD / 2, False)])
def test_enabled_z_must_start_at_the_opposite_rail(start, passes):
    bench = ebufn()
    point = te_point(ENABLE, 1)
    time = picoseconds(1000)
    z = np.interp(time, [100e-12, 150e-12], [start, VDD])
    vectors = te_vectors(bench, point, time, z)
    if passes:
        timing = benches.evaluate(bench, point, "u00", vectors)
        assert timing.output_edge == "rise"
        assert timing.delay_ns == pytest.approx(0.055, rel=1e-6)
        assert timing.transition_ns == pytest.approx(0.030, rel=1e-6)
        return
    with pytest.raises(ArcError, match="Z starts at"):
        benches.evaluate(bench, point, "u00", vectors)


# candidates, axes and the run list

def test_candidates_of_ebufn_4():
    cell = cells.cell("ebufn_4")
    high, low = (("A", 1),), (("A", 0),)
    assert arcrun.candidates(cell, "TE_B", "Z", ENABLE) == {
        "rise": [Candidate(high, "fall")], "fall": [Candidate(low, "fall")]}
    assert arcrun.candidates(cell, "TE_B", "Z", DISABLE) == {
        "rise": [Candidate(low, "rise")], "fall": [Candidate(high, "rise")]}
    assert arcrun.candidates(cell, "A", "Z") == {
        "rise": [Candidate((("TE_B", 0),), "rise")], "fall": [Candidate((("TE_B", 0),), "fall")]}


def test_disable_axes_come_from_the_delays():
    cell = cells.cell("ebufn_4")
    (arc,) = [arc for arc in arcs.derive_arcs(cell) if arc.timing_type == DISABLE]
    index_1, index_2 = arcrun.axes_of(cell, arc, "tt")
    assert len(index_1) == len(index_2) == 7
    assert index_2[0] == pytest.approx(0.0057039)


def test_run_list_counts_the_three_state_arcs():
    bench = ebufn()
    found = {}
    for arc in arcs.derive_arcs(bench.cell):
        index_1, index_2 = arcrun.axes_of(bench.cell, arc, "tt")
        points = plan.first_pass(bench, arc, index_1, index_2)
        found[arc.timing_type] = {point.kind for point in points}, len(points)
    # one candidate per output edge: 7 x 7 grid and 6 x 6 centres for each
    assert found == {kind: ({kind}, 2 * (49 + 36)) for kind in ("combinational", ENABLE, DISABLE)}


def test_clocked_and_constraint_arcs_are_refused():
    flop = arcs.derive_arcs(cells.cell("sdfrtp_1"))
    with pytest.raises(CharacterisationError) as refused:
        characterise.built_arcs(cells.cell("sdfrtp_1"), flop)
    for kind in ("rising_edge", "clear", "setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                 "min_pulse_width"):
        assert kind in str(refused.value)
    ebufn_arcs = arcs.derive_arcs(cells.cell("ebufn_4"))
    assert characterise.built_arcs(cells.cell("ebufn_4"), ebufn_arcs) == ebufn_arcs


# Z's own capacitance

def test_own_capacitance_from_a_measurement():
    measurement = json.loads((CASES / "ebufn_4_measurement.json").read_text())
    assert characterise.own_capacitance_pf(measurement, "Z") == pytest.approx(0.0052, rel=1e-12)


def test_pin_missing_from_the_measurement_fails():
    measurement = json.loads((CASES / "ebufn_4_measurement.json").read_text())
    with pytest.raises(CharacterisationError, match="no written capacitance of A"):
        characterise.own_capacitance_pf(measurement, "A")


@pytest.mark.parametrize("rise, fall", [(5.3, 5.1), (5.1, 5.3)])
def test_mean_of_rise_and_fall(rise, fall):
    assert characterise.mean_capacitance_pf(rise, fall) == pytest.approx(0.0052, rel=1e-12)


@pytest.mark.parametrize("value", [None, "5.2", float("nan"), float("inf"), 0.0, -5.2, True])
def test_garbled_capacitance_fails(value):
    with pytest.raises(CharacterisationError, match="written capacitance"):
        characterise.mean_capacitance_pf(5.2, value)


def test_three_state_output_without_a_measurement_fails():
    with pytest.raises(CharacterisationError, match="needs? the pin-capacitance measurement"):
        characterise.own_loads(cells.cell("ebufn_4"), "extracted", None)
    assert characterise.own_loads(cells.cell("clkinv_8"), "extracted", None) == {}


@pytest.mark.parametrize("column, message", [("plain", r"of sky130_fd_sc_hd__ebufn_4 \(extracted\), not of"),
                                             ("extracted", None)])
def test_measurement_of_another_column_fails(column, message):
    path = CASES / "ebufn_4_measurement.json"
    if message is None:
        assert characterise.own_loads(cells.cell("ebufn_4"), column, path) == {"Z": pytest.approx(0.0052)}
        return
    with pytest.raises(CharacterisationError, match=message):
        characterise.own_loads(cells.cell("ebufn_4"), column, path)


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("{", "not JSON"), ("[]", "holds no cell")])
def test_missing_or_garbled_measurement_fails(tmp_path, text, message):
    path = tmp_path / "measurement.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacterisationError, match=message):
        characterise.read_measurement(path, cells.cell("ebufn_4"), "extracted")


KIT_Z_AXIS = [0.0057039, 0.0065826, 0.0090053, 0.0156857, 0.0341057, 0.0848957, 0.22494]


def test_axis_at_or_above_the_own_capacitance_is_kept():
    assert characterise.fit_load_axis(KIT_Z_AXIS, 0.0057039) == (KIT_Z_AXIS, [])
    assert characterise.fit_load_axis(KIT_Z_AXIS, 0.0) == (KIT_Z_AXIS, [])


def test_axis_points_below_the_own_capacitance_give_way_to_it():
    # just past the first point, then past the third, as the measured Z of the extracted column is
    own = 0.0057039 * (1 + 1e-6)
    assert characterise.fit_load_axis(KIT_Z_AXIS, own) == ([own, *KIT_Z_AXIS[1:]], [0.0057039])
    index_2, below = characterise.fit_load_axis(KIT_Z_AXIS, 0.011)
    assert index_2 == [0.011, *KIT_Z_AXIS[3:]] and below == KIT_Z_AXIS[:3]
    with pytest.raises(CharacterisationError, match="every load of the axis lies below"):
        characterise.fit_load_axis(KIT_Z_AXIS, 0.3)


# the load-offset check of one point: the right difference, none, twice it, and the wrong sign

@pytest.mark.parametrize("difference_ps, passes", [
    (26.0, True),
    (30.0 * (1 - arcrun.OFFSET_CHECK_SHARE) - 0.01, False),
    (30.0 * (1 - arcrun.OFFSET_CHECK_SHARE) + 0.01, True),
    (30.0 * (1 + arcrun.OFFSET_CHECK_SHARE) + 0.01, False),
    (0.0, False),
    (60.0, False),
    (-30.0, False),
])
def test_load_offset_check(difference_ps, passes):
    slope = 30.0e-3 / 0.005       # 30 ps over Z's 5 fF
    check = arcrun.load_offset_check(0.062, 0.062 + difference_ps * 1e-3, slope, 0.005)
    assert check["predicted_ns"] == pytest.approx(0.030)
    assert check["difference_ns"] == pytest.approx(difference_ps * 1e-3)
    assert check["passes"] is passes


@pytest.mark.parametrize("slope, own", [(0.0, 0.005), (-6.0, 0.005), (6.0, 0.0)])
def test_load_offset_check_without_a_predicted_change_fails(slope, own):
    with pytest.raises(CharacterisationError, match="predict no change"):
        arcrun.load_offset_check(0.062, 0.09, slope, own)


# the whole arc with ngspice replaced

def disable_delay_s(a, slew, load):
    """The fake cell's turn-off time: bent along the load so that interpolation misses once."""
    return 20e-12 + 40e-12 * slew + 4e-9 * load ** 2 + (10e-12 if a else 0.0)


class FakeThreeStateRunner:
    """Stands in for runner.run_all with a cell whose Z starts where the deck's .ic puts it (halfway
    without one), follows the enable by a 40 ps edge, and after the disable relaxes through the
    deck's pull resistor and the attached load."""

    def __init__(self, bench):
        self.bench = bench
        self.decks = 0

    def __call__(self, jobs, cache, workers=None):
        results = []
        for job in jobs:
            self.decks += 1
            stop = float(re.search(r"^tran \S+ (\S+)", job.deck, re.MULTILINE).group(1))
            time = np.linspace(0, stop, int(round(stop / 1e-12)) + 1)
            vectors = {"time": time}
            for name, pin, edge, kind, slew, load, own, a in INSTANCE.findall(job.deck):
                a, slew, load, own = int(a), float(slew), float(load), float(own)
                ramp = self.bench.ramp_s(edge, slew)
                levels = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
                vectors[f"v({name}_te_b)"] = np.interp(time, [benches.RAMP_START_S, benches.RAMP_START_S + ramp], levels)
                crossing = benches.RAMP_START_S + ramp / 2
                driven = VDD * a
                if kind == ENABLE:
                    start = re.search(rf"^\.ic v\({name}_Z\)=(\S+)$", job.deck, re.MULTILINE)
                    start = float(start.group(1)) if start else VDD / 2
                    begins = crossing + 30e-12 + 100e-12 * load
                    vectors[f"v({name}_z)"] = np.interp(time, [begins, begins + 40e-12], [start, driven])
                else:
                    leaves = crossing + disable_delay_s(a, slew, load)
                    tau = benches.PULL_OHM * (load - own) * 1e-12
                    far = VDD - driven
                    after = far + (driven - far) * np.exp(-np.clip(time - leaves, 0, None) / tau)
                    vectors[f"v({name}_z)"] = np.where(time < leaves, driven, after)
            results.append(runner.Result("fake", vectors, 0, False, Path("fake")))
        return results


SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.006, 0.05, 0.2)


def test_disable_arc_with_added_points(monkeypatch, tmp_path):
    bench = ebufn()
    fake = FakeThreeStateRunner(bench)
    monkeypatch.setattr(runner, "run_all", fake)
    arc = arcs.Arc("TE_B", "Z", "positive_unate", DISABLE)

    [result] = arcrun.characterise_arc(bench, arc, SLEWS, LOADS, tmp_path, 1, {})
    assert set(result["tables"]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert {entry["table"] for entry in result["between_points"]} == set(result["tables"])
    assert result["passes"]
    assert [entry["value"] for entry in result["added"]["index_2"]] == [pytest.approx(0.125)]
    assert result["index_2"] == [0.006, 0.05, 0.125, 0.2]
    assert result["pull_ohm"] == benches.PULL_OHM and result["share"] == benches.SHARE
    assert result["transitions"].startswith("the disabled output's slope through the pull resistor")
    assert result["load_offset_pf"] == OWN_PF
    assert result["driven_offset_worst_v"] == pytest.approx(0.0, abs=1e-12)

    # cell_rise is Z leaving low (A=0), cell_fall Z leaving high (A=1), which leaves 10 ps later
    for table, a in (("cell_rise", 0), ("cell_fall", 1)):
        for i, slew in enumerate(result["index_1"]):
            for j, load in enumerate(result["index_2"]):
                tau = benches.PULL_OHM * (load - OWN_PF) * 1e-12
                expected = disable_delay_s(a, slew, load) + tau * np.log(1 / (1 - benches.SHARE))
                assert result["tables"][table][i][j] == pytest.approx(expected * 1e9, abs=2e-3)


def test_enable_arc_writes_four_tables(monkeypatch, tmp_path):
    bench = ebufn()
    monkeypatch.setattr(runner, "run_all", FakeThreeStateRunner(bench))
    arc = arcs.Arc("TE_B", "Z", "negative_unate", ENABLE)

    [result] = arcrun.characterise_arc(bench, arc, SLEWS, LOADS, tmp_path, 1, {})
    assert set(result["tables"]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert result["passes"] and result["load_offset_pf"] == OWN_PF
    assert "pull_ohm" not in result
    assert result["tables"]["cell_rise"][0][0] == pytest.approx(1e9 * (50e-12 + 100e-12 * LOADS[0]), abs=2e-3)
    assert result["tables"]["rise_transition"][0][0] == pytest.approx(0.024, abs=1e-3)


def test_enable_without_its_start_fails(monkeypatch, tmp_path):
    # a copy of the instance lines that forgets the .ic line, so Z starts halfway
    bench = ebufn()
    monkeypatch.setattr(runner, "run_all", FakeThreeStateRunner(bench))
    original = benches.three_state_instance_lines

    def forgetful(bench, point, name):
        return "\n".join(line for line in original(bench, point, name).splitlines() if not line.startswith(".ic"))

    monkeypatch.setattr(benches, "three_state_instance_lines", forgetful)
    with pytest.raises(ArcError, match="Z starts at 0.9000 V"):
        benches.run_points(bench, [te_point(ENABLE, 1)], tmp_path, 1, {})


# second reference: ideal switches and the hand RC figure

def switch_cell():
    return cells.Cell("refswitch", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), ("A", "TE_B"), ("Z",), {"Z": "A"},
                      {"A": "data", "TE_B": "enable", "Z": cells.THREE_STATE_CLASS},
                      {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}, three_state={"Z": "TE_B"})


def switch_bench():
    return hand_bench("refswitch", netlist=CASES / "reference_switch.spice", column="reference", cell=switch_cell(),
                      own={"Z": OWN_PF})


# the switch to VPWR opens at 60% of TE_B, the one to VGND at 40%
OPENS_AT = {"fall": 0.6, "rise": 0.4}
REFERENCE_LOAD_PF = 0.03
REFERENCE_BOUND_PS = 0.5


def hand_disable_s(output_edge, pull_ohm=None, attached_pf=REFERENCE_LOAD_PF - OWN_PF):
    """From TE_B's 50% crossing: the switch opens, then Z moves the share through R and C."""
    ramp = 0.1e-9
    tau = (pull_ohm or benches.PULL_OHM) * attached_pf * 1e-12
    return (OPENS_AT[output_edge] - 0.5) * ramp + tau * np.log(1 / (1 - benches.SHARE))


def reference_misses(delays_ns: dict, **hand) -> list[str]:
    """Output edge -> delay; every edge that misses the hand figure."""
    misses = []
    for edge in EDGES:
        expected = hand_disable_s(edge, **hand) * 1e12
        if abs(delays_ns[edge] * 1e3 - expected) > REFERENCE_BOUND_PS:
            misses.append(f"{edge}: {delays_ns[edge] * 1e3:.3f} ps against {expected:.3f} ps by hand")
    return misses


def test_hand_figures_of_the_reference_differ_enough():
    # a swapped edge moves each delay by 20 ps, a factor of 2 in R C by about 21 ps
    rise, fall = hand_disable_s("rise"), hand_disable_s("fall")
    assert abs(fall - rise) * 1e12 > 10 * REFERENCE_BOUND_PS
    assert abs(hand_disable_s("rise", pull_ohm=2 * benches.PULL_OHM) - rise) * 1e12 > 10 * REFERENCE_BOUND_PS
    assert reference_misses({"rise": rise * 1e9, "fall": fall * 1e9}) == []
    assert len(reference_misses({"rise": fall * 1e9, "fall": rise * 1e9})) == 2


@pytest.fixture(scope="module")
def reference_disable(tmp_path_factory):
    bench = switch_bench()
    points = [te_point(DISABLE, a, load=REFERENCE_LOAD_PF) for a in (0, 1)]
    found = benches.run_points(bench, points, tmp_path_factory.mktemp("cache"), 2, {})
    return {found[point].output_edge: found[point] for point in points}


@pytest.mark.ngspice
def test_disable_matches_the_hand_rc_figure(reference_disable):
    delays = {edge: timing.delay_ns for edge, timing in reference_disable.items()}
    assert set(delays) == set(EDGES)
    assert reference_misses(delays) == []


@pytest.mark.ngspice
def test_exchanged_edges_miss_the_hand_figure(reference_disable):
    # a copy of the result with cell_rise and cell_fall exchanged
    swapped = {"rise": reference_disable["fall"].delay_ns, "fall": reference_disable["rise"].delay_ns}
    assert len(reference_misses(swapped)) == 2


@pytest.mark.ngspice
def test_pull_to_the_wrong_rail_fails(monkeypatch, tmp_path):
    # a copy of the bench whose resistor pulls Z toward the rail it is driven to
    monkeypatch.setattr(benches, "pull_node", lambda level: "0" if level else "vdd")
    bench = switch_bench()
    point = te_point(DISABLE, 1, load=REFERENCE_LOAD_PF)
    job = benches.build_job(bench, [point], benches.first_settle(point), "reference, pull swapped")
    (result,) = runner.run_all([job], tmp_path, 1)
    with pytest.raises(NotSettled, match="not within 1% of 0 V"):
        benches.evaluate(bench, point, "u00", result.vectors)


@pytest.mark.ngspice
def test_enable_starts_at_the_opposite_rail_in_ngspice(tmp_path):
    bench = switch_bench()
    points = [te_point(ENABLE, a, load=REFERENCE_LOAD_PF) for a in (0, 1)]
    job = benches.build_job(bench, points, 0.2e-9, "reference enable")
    (result,) = runner.run_all([job], tmp_path, 1)
    time = result.vectors["time"]
    before = time <= benches.RAMP_START_S
    for index, point in enumerate(points):
        z = result.vectors[f"v(u{index:02d}_z)"]
        a = point.state[0][1]
        assert np.abs(z[before] - VDD * (1 - a)).max() < 1e-3
        assert abs(z[-1] - VDD * a) < 1e-3
        timing = benches.evaluate(bench, point, f"u{index:02d}", result.vectors)
        # the switch closes at 60% (Z rises) or 40% (Z falls) of TE_B's fall, seen within a step
        closes = {1: -0.1e-9 * 0.1, 0: 0.1e-9 * 0.1}[a]
        assert timing.delay_ns == pytest.approx(closes * 1e9, abs=benches.step_s(bench, SLEW_NS) * 1e9)


# the real cell

def built_netlist(column):
    path = NETLISTS / column / f"{kit.full_name('ebufn_4')}.spice"
    assert path.is_file(), f"{path} is missing, `make netlists` builds it"
    return path


@pytest.fixture(scope="module")
def subset(tmp_path_factory):
    out = tmp_path_factory.mktemp("models") / "tt" / "sky130_subset.lib.spice"
    return models.write_subset([built_netlist("extracted")], out, corner="tt")


@pytest.mark.ngspice
def test_real_enable_and_disable(subset, tmp_path):
    bench = dataclasses.replace(benches.bench_for("ebufn_4", "extracted", "tt", NETLISTS, subset),
                                own_load_pf={"Z": 0.0052})
    points = [te_point(kind, a, load=0.0156857, slew=0.0531329) for kind in (ENABLE, DISABLE) for a in (0, 1)]
    job = benches.build_job(bench, points, 1.5e-9, "ebufn_4 enable and disable")
    (result,) = runner.run_all([job], tmp_path, 2)
    time = result.vectors["time"]
    for index, point in enumerate(points):
        name = f"u{index:02d}"
        z = result.vectors[f"v({name}_z)"]
        a = point.state[0][1]
        timing = benches.evaluate(bench, point, name, result.vectors)
        if point.kind == ENABLE:
            assert abs(z[0] - VDD * (1 - a)) < 1e-3 and abs(z[-1] - VDD * a) < 0.01 * VDD
            assert timing.output_edge == ("rise" if a else "fall")
        else:
            assert abs(z[0] - VDD * a) < benches.DRIVEN_LIMIT * VDD and abs(z[-1] - VDD * (1 - a)) < 0.01 * VDD
            assert timing.output_edge == ("fall" if a else "rise")
        assert 0.0 < timing.delay_ns < 0.5
    assert time[-1] > 1.5e-9


@pytest.mark.ngspice
def test_real_load_offset_matches_the_slope(subset, tmp_path):
    # A to Z cell_rise at the first slew: two loads with Z's capacitance taken off, one with the whole load
    bench = dataclasses.replace(benches.bench_for("ebufn_4", "extracted", "tt", NETLISTS, subset),
                                own_load_pf={"Z": 0.0052})
    loads = (0.0057039, 0.00658256)
    points = [Point("A", "Z", "rise", (("TE_B", 0),), 0.01, load) for load in loads]
    found = benches.run_points(bench, points, tmp_path, 2, {})
    whole = benches.run_points(dataclasses.replace(bench, own_load_pf={}), points[:1], tmp_path, 2, {})
    slope = (found[points[1]].delay_ns - found[points[0]].delay_ns) / (loads[1] - loads[0])
    delay, whole_delay = found[points[0]].delay_ns, whole[points[0]].delay_ns
    assert arcrun.load_offset_check(delay, whole_delay, slope, 0.0052)["passes"]

    # the same figures with the offset left out of the bench, or counted twice
    assert not arcrun.load_offset_check(whole_delay, whole_delay, slope, 0.0052)["passes"]
    assert not arcrun.load_offset_check(delay, whole_delay, slope, 2 * 0.0052)["passes"]


@pytest.mark.ngspice
def test_real_half_step_moves_enable_and_disable_less_than_half_a_percent(subset, tmp_path):
    bench = dataclasses.replace(benches.bench_for("ebufn_4", "extracted", "tt", NETLISTS, subset),
                                own_load_pf={"Z": 0.0052})
    points = [te_point(kind, 1, load=load, slew=slew) for kind in (ENABLE, DISABLE)
              for slew, load in ((0.01, 0.0057039), (1.5, 0.22494))]
    # windows long enough for the first run, so that no point runs twice
    settle = {point: 4 * benches.first_settle(point) for point in points}

    built = benches.run_points(bench, points, tmp_path, 2, {}, settle)
    halved = benches.run_points(dataclasses.replace(bench, step_scale=0.5), points, tmp_path, 2, {}, settle)
    moved = []
    for point in points:
        for quantity in ("delay_ns", "transition_ns"):
            coarse, fine = getattr(built[point], quantity), getattr(halved[point], quantity)
            if fine is not None and abs(coarse - fine) >= 5e-3 * abs(fine):
                moved.append(f"{point.describe(bench.cell.name)} {quantity}: {coarse:.6g} against {fine:.6g}")
    assert not moved, "\n".join(moved)
