from dataclasses import replace
from pathlib import Path

import pytest

from pincouple import cells
from pincouple.pincap import measure
from pincouple.pincap.method import MeasurementError
from pincouple.spice import runner


def bench(name="a2bb2oi_1"):
    flop = cells.cell(name).ff is not None
    return measure.Bench(
        ramp_start_s=measure.FLOP_RAMP_START_S if flop else measure.RAMP_START_S,
        cell=cells.cell(name),
        column="extracted",
        corner="tt",
        netlist=Path("cell.spice"),
        vdd=1.8,
        temp=25.0,
        threshold={"rise": 0.5, "fall": 0.5},
        slew_span={"rise": 0.6, "fall": 0.6},
    )


STATE = (("A1_N", 0), ("A2_N", 0), ("B1", 1))


def test_saved_vectors_of_a_pin_capacitance_deck():
    free = measure.Spec("B2", "rise", STATE, "free", 0.15)
    held = measure.Spec("B2", "rise", STATE, "clamped", 0.15)
    job = measure.build_job(bench(), [free, held], "vectors")
    assert job.vectors == ("i(vu00)", "v(u00_b2)", "v(u00_y)", "i(vu01)", "v(u01_b2)")
    assert "save i(vu00) v(u00_b2) v(u00_y) i(vu01) v(u01_b2)\n" in job.deck


def test_instance_fixture_and_ramp():
    spec = measure.Spec("B2", "rise", STATE, "clamped", 0.15)
    text = measure.instance_lines(bench(), spec, "u07")
    # 0.15 ns between 20% and 80% is a 0.25 ns ramp
    assert "vu07 u07_B2 0 pwl(0 0 1e-10 0 3.5e-10 1.8)" in text
    assert "vu07_A1_N u07_A1_N 0 0" in text and "vu07_B1 u07_B1 0 1.8" in text
    # before the edge Y = !((!A1_N & !A2_N) | (B1 & B2)) = 0, so the clamp holds 0 V
    assert "vu07_Y u07_Y 0 0" in text
    assert "xu07 u07_A1_N u07_A2_N u07_B1 u07_B2 0 0 vdd vdd u07_Y sky130_fd_sc_hd__a2bb2oi_1" in text
    free = measure.instance_lines(bench(), measure.Spec("B2", "fall", STATE, "free", 0.15), "u08")
    assert "vu08 u08_B2 0 pwl(0 1.8 1e-10 1.8 3.5e-10 0)" in free and "cu08_Y u08_Y 0 5e-15" in free


def test_decks_hold_one_slew_and_at_most_32_instances():
    specs, _ = measure.first_specs(bench())
    assert len(specs) == 4 * 8 * 2 * 2
    groups = measure.plan_decks(bench(), specs)
    assert all(len(group) <= runner.MAX_INSTANCES for group in groups)
    assert sum(len(group) for group in groups) == len(specs)
    mixed = [measure.Spec("B2", "rise", STATE, "free", slew) for slew in (0.15, 1.5)]
    assert len(measure.plan_decks(bench(), mixed)) == 2
    with pytest.raises(MeasurementError):
        measure.build_job(bench(), mixed, "mixed")


def test_raw_budget_limits_instances_at_fast_slews():
    specs = [measure.Spec("B2", "rise", STATE, "free", 0.01)] * 32
    for group in measure.plan_decks(bench(), specs):
        vectors = 1 + 3 * len(group)
        assert vectors * measure.estimated_points(bench(), 0.01) * 8 <= measure.RAW_BUDGET_BYTES


def test_step_resolves_the_fastest_ramp():
    assert measure.step_s(bench(), 0.01) == pytest.approx(0.01e-9 / 0.6 / 25)
    assert measure.step_s(bench(), 1.5) == measure.MAX_STEP_S


def test_deck_loads_the_bench_models(tmp_path):
    subset = tmp_path / "sky130_subset.lib.spice"
    subset.write_text("* models\n.lib tt\n.endl tt\n")
    spec = measure.Spec("B2", "rise", STATE, "free", 0.15)
    job = measure.build_job(replace(bench(), models=subset), [spec], "models")
    assert "\n.lib sky130_subset.lib.spice tt\n" in job.deck
    assert job.models == subset


def test_fa_2_held_run_clamps_both_outputs():
    """Design review R4: fa_2's held value clamps SUM and COUT at their levels before the edge."""
    state = (("B", 1), ("CIN", 0))
    held = measure.instance_lines(bench("fa_2"), measure.Spec("A", "rise", state, "clamped", 0.15), "u03")
    # before the edge A=0, B=1, CIN=0: SUM = 1 and COUT = 0
    assert "vu03_SUM u03_SUM 0 1.8" in held and "vu03_COUT u03_COUT 0 0" in held
    assert "cu03_" not in held
    free = measure.instance_lines(bench("fa_2"), measure.Spec("A", "rise", state, "free", 0.15), "u04")
    assert "cu04_SUM u04_SUM 0 5e-15" in free and "cu04_COUT u04_COUT 0 5e-15" in free
    assert "vu04_SUM" not in free and "vu04_COUT" not in free
    # the edge moves both outputs here, and SUM alone with B low
    spec = measure.Spec("A", "rise", state, "free", 0.15)
    assert measure.levels(bench("fa_2"), spec) == ({"COUT": 0, "SUM": 1}, {"COUT": 1, "SUM": 0})
    spec = measure.Spec("A", "rise", (("B", 0), ("CIN", 0)), "free", 0.15)
    assert measure.levels(bench("fa_2"), spec) == ({"COUT": 0, "SUM": 0}, {"COUT": 0, "SUM": 1})


# flop and three-state fixtures

def levels_at(points, time_ns):
    times = [time for time, _ in points]
    values = [value for _, value in points]
    import numpy as np
    return float(np.interp(time_ns * 1e-9, times, values))


def test_flop_deck_clears_loads_and_then_sets_the_side_state():
    state = (("CLK", 1), ("D", 0), ("IQ", 1), ("RESET_B", 1), ("SCE", 0))
    spec = measure.Spec("SCD", "rise", state, "free", 0.15)
    sources = measure.flop_sources(bench("sdfrtp_1"), spec)
    # cleared at the start, then a 1 is clocked in through SCD with SCE high (the first loading vector)
    assert levels_at(sources["RESET_B"], 0.2) == 0.0 and levels_at(sources["RESET_B"], 0.6) == 1.8
    assert levels_at(sources["SCD"], 0.8) == 1.8 and levels_at(sources["SCE"], 0.8) == 1.8
    assert levels_at(sources["D"], 0.8) == 0.0
    assert levels_at(sources["CLK"], 0.7) == 0.0 and levels_at(sources["CLK"], 1.0) == 1.8
    # the clock stays high for this state, and SCE falls only after it rose
    assert levels_at(sources["CLK"], 2.5) == 1.8
    assert levels_at(sources["SCE"], 1.5) == 1.8 and levels_at(sources["SCE"], 2.5) == 0.0
    # the measured pin sits at its start level before its ramp
    assert levels_at(sources["SCD"], 2.5) == 0.0
    text = measure.instance_lines(bench("sdfrtp_1"), spec, "u03")
    assert "vu03 u03_SCD 0 pwl(" in text and " 2.6e-09 0 2.85e-09 1.8)" in text
    assert "cu03_Q u03_Q 0 5e-15" in text


def test_flop_deck_returns_the_clock_low_for_a_low_clock_state():
    state = (("D", 1), ("IQ", 0), ("RESET_B", 0), ("SCD", 1), ("SCE", 1))
    spec = measure.Spec("CLK", "rise", state, "clamped", 0.15)
    sources = measure.flop_sources(bench("sdfrtp_1"), spec)
    assert levels_at(sources["CLK"], 1.0) == 1.8 and levels_at(sources["CLK"], 2.5) == 0.0
    assert levels_at(sources["RESET_B"], 2.5) == 0.0
    text = measure.instance_lines(bench("sdfrtp_1"), spec, "u00")
    assert "vu00_Q u00_Q 0 0" in text


def test_flop_deck_saves_from_just_before_the_ramp():
    spec = measure.Spec("D", "rise", (("CLK", 0), ("IQ", 0), ("RESET_B", 1), ("SCD", 0), ("SCE", 0)), "free", 0.15)
    job = measure.build_job(bench("sdfrtp_1"), [spec], "saving")
    assert "tran 2e-12 4.95e-09 2.5e-09 2e-12" in job.deck


def test_three_state_fixtures():
    ebufn = bench("ebufn_4")
    enable = measure.instance_lines(ebufn, measure.Spec("TE_B", "fall", (("A", 1),), "free", 0.15), "u00")
    # Z floats before the edge, so it starts at the rail opposite to the one it is driven to
    assert "cu00_Z u00_Z 0 5e-15" in enable and ".ic v(u00_Z)=0" in enable
    held = measure.instance_lines(ebufn, measure.Spec("TE_B", "fall", (("A", 1),), "clamped", 0.15), "u01")
    assert "vu01_Z u01_Z 0 1.8" in held
    disable = measure.instance_lines(ebufn, measure.Spec("TE_B", "rise", (("A", 1),), "clamped", 0.15), "u02")
    assert "vu02_Z u02_Z 0 1.8" in disable
    driven = measure.instance_lines(ebufn, measure.Spec("Z", "rise", (("A", 0), ("TE_B", 1)), "free", 0.15), "u03")
    assert "vu03 u03_Z 0 pwl(0 0 1e-10 0 3.5e-10 1.8)" in driven and "cu03_Z" not in driven
    assert measure.saved_vectors(ebufn, measure.Spec("Z", "rise", (("A", 0), ("TE_B", 1)), "free", 0.15), "u03") == [
        "i(vu03)", "v(u03_z)"]
    assert measure.modes_of(ebufn.cell, "Z") == ("free",) and measure.modes_of(ebufn.cell, "A") == measure.MODES


def driven_z_vectors(pin, tail_amps):
    import numpy as np
    time = np.linspace(0, 2.5e-9, 2501)
    ramp = measure.ramp_time_s(bench("ebufn_4"), measure.Spec(pin, "rise", (), "free", 0.15))
    voltage = np.interp(time, [measure.RAMP_START_S, measure.RAMP_START_S + ramp], [0.0, 1.8])
    # 10 fF charged along the ramp, then a tail current into the pin
    current = -np.gradient(10e-15 * voltage, time) - tail_amps * (time > measure.RAMP_START_S + ramp)
    return {"time": time, f"v(u00_{pin.lower()})": voltage, "i(vu00)": current}


def test_driven_three_state_output_keeps_a_tail_and_an_input_does_not():
    ebufn = bench("ebufn_4")
    spec = measure.Spec("Z", "rise", (("A", 0), ("TE_B", 1)), "free", 0.15)
    settled = measure.evaluate(ebufn, spec, "u00", driven_z_vectors("Z", 0.0))
    assert settled.tail is None and abs(settled.threshold_ff - 10.0) < 0.05
    # 30 nA moves the charge by 0.08% over the last fifth, inside the rule; 300 nA by 0.8%
    assert measure.evaluate(ebufn, spec, "u00", driven_z_vectors("Z", 30e-9)).tail is None
    tailed = measure.evaluate(ebufn, spec, "u00", driven_z_vectors("Z", 300e-9))
    assert tailed.tail["end_current_a"] == pytest.approx(300e-9, rel=0.05)
    assert abs(tailed.threshold_ff - 10.0) < 0.05 and tailed.swing_ff > settled.swing_ff
    # the same drift on an input pin is not kept
    side = measure.Spec("A", "rise", (("TE_B", 1),), "clamped", 0.15)
    with pytest.raises(measure.NotSettled, match="whole-swing charge moves"):
        measure.evaluate(ebufn, side, "u00", driven_z_vectors("A", 300e-9))
