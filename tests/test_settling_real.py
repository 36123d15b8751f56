from pathlib import Path

import numpy as np
import pytest

from pincouple.pincap import measure
from pincouple.pincap.method import NotSettled, cumulative_charge, first_crossing
from pincouple.spice import runner

ROOT = Path(__file__).resolve().parents[1]

# a2bb2oi_1 A2_N falling with A1_N high: the PMOS stack passes a low level to its middle node
# slowly, so the whole-swing charge still moves 0.12% in the last fifth of the first window.
SLOW = measure.Spec("A2_N", "fall", (("A1_N", 1), ("B1", 0), ("B2", 0)), "free", 0.15)


def run(doublings, monkeypatch, tmp_path):
    netlists = ROOT / "build" / "netlists"
    assert (netlists / "extracted" / "sky130_fd_sc_hd__a2bb2oi_1.spice").is_file(), "make lib builds the netlist"
    monkeypatch.setattr(measure, "WINDOW_DOUBLINGS", doublings)
    bench = measure.bench_for("a2bb2oi_1", "extracted", "tt", netlists)
    tally = {"decks": 0, "ngspice_runs": 0, "largest_raw_bytes": 0}
    return measure.run_specs(bench, [SLOW], tmp_path, 1, tally), tally


def test_first_window_alone_is_too_short(monkeypatch, tmp_path):
    with pytest.raises(NotSettled, match="last fifth"):
        run(0, monkeypatch, tmp_path)


def test_doubled_window_settles(monkeypatch, tmp_path):
    records, tally = run(measure.WINDOW_DOUBLINGS, monkeypatch, tmp_path)
    assert tally["rerun_longer"] >= 1
    assert records[0].threshold_ff > 0


# Design review R1: mux4_2 S0 rising at 0.01 ns with A0 high and A1 low, so X falls. The select
# passes through the S0 inverter and the pass devices before X moves, about 0.5 ns after the edge.
MUX_SLOW = measure.Spec("S0", "rise", (("A0", 1), ("A1", 0), ("A2", 0), ("A3", 0), ("S1", 0)), "free", 0.01)
FIVE_RAMPS = 5


def mux_run(settle_s, tmp_path):
    netlists = ROOT / "build" / "netlists"
    assert (netlists / "extracted" / "sky130_fd_sc_hd__mux4_2.spice").is_file(), "make lib builds the netlist"
    bench = measure.bench_for("mux4_2", "extracted", "tt", netlists, ROOT / "build" / "models" / "tt" / "sky130_subset.lib.spice")
    job = measure.build_job(bench, [MUX_SLOW], "design review R1", settle_s)
    return bench, runner.run(job, tmp_path).vectors


def swing_ff(bench, vectors):
    charge = cumulative_charge(vectors["time"], -np.asarray(vectors["i(vu00)"]))
    start = np.interp(measure.RAMP_START_S, vectors["time"], charge)
    return 1e15 * (charge[-1] - start) / bench.vdd


def test_mux4_2_select_settles_late_and_a_window_of_five_ramps_reads_it_wrong(tmp_path):
    bench, settled = mux_run(measure.FIRST_SETTLE_S, tmp_path)
    ramp = measure.ramp_time_s(bench, MUX_SLOW)
    record = measure.evaluate(bench, MUX_SLOW, "u00", settled)
    assert record.outputs_before == {"X": 1} and record.outputs_after == {"X": 0}
    x_delay = first_crossing(settled["time"], settled["v(u00_x)"], bench.vdd / 2, measure.RAMP_START_S) - measure.RAMP_START_S
    assert x_delay > 20 * ramp   # 0.53 ns against a ramp of 16.7 ps

    # a window that ends five ramp times after the edge starts: X has not moved, and the charge is off
    bench, short = mux_run((FIVE_RAMPS - 1) * ramp, tmp_path)
    assert short["time"][-1] == pytest.approx(measure.RAMP_START_S + FIVE_RAMPS * ramp)
    assert short["v(u00_x)"][-1] > 0.99 * bench.vdd
    with pytest.raises(NotSettled, match="at least 2.0 ns is needed"):
        measure.evaluate(bench, MUX_SLOW, "u00", short)
    off = swing_ff(bench, short) / swing_ff(bench, settled) - 1
    assert abs(off) > 0.02    # +5.4% when written
    assert swing_ff(bench, settled) == pytest.approx(record.swing_ff, rel=1e-9)
