from pathlib import Path

import pytest

from pincouple.pincap import measure
from pincouple.pincap.method import NotSettled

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
