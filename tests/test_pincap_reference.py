from pathlib import Path

import pytest

from pincouple import cells
from pincouple.pincap import measure
from pincouple.pincap.method import MeasurementError

NETLIST = Path(__file__).parent / "cases" / "pincap" / "reference.spice"
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
POWER = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}


def reference_bench(name, function="!A"):
    cell = cells.Cell(name, PORTS, ("A",), ("Y",), {"Y": function}, {"A": "data"}, POWER)
    return measure.Bench(
        cell=cell,
        column="reference",
        corner="tt",
        netlist=NETLIST,
        vdd=1.8,
        temp=25.0,
        threshold={"rise": 0.5, "fall": 0.5},
        slew_span={"rise": 0.6, "fall": 0.6},
    )


def specs(modes=measure.MODES):
    return [measure.Spec("A", edge, (), mode, 0.15) for edge in measure.EDGES for mode in modes]


def records(bench, cache, modes=measure.MODES):
    tally = {"decks": 0, "ngspice_runs": 0, "largest_raw_bytes": 0}
    return {(record.edge, record.mode): record for record in measure.run_specs(bench, specs(modes), cache, 2, tally)}


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("cache")


def test_linear_capacitor_measures_10_ff_by_both_definitions(cache):
    for (edge, mode), record in records(reference_bench("refcap_linear"), cache).items():
        assert record.threshold_ff == pytest.approx(10.0, rel=1e-3), (edge, mode)
        assert record.swing_ff == pytest.approx(10.0, rel=1e-3), (edge, mode)


def test_miller_reference_free_and_clamped(cache):
    found = records(reference_bench("refcap_miller"), cache)
    for edge in measure.EDGES:
        assert found[(edge, "free")].threshold_ff == pytest.approx(10.0, rel=1e-3)
        assert found[(edge, "free")].swing_ff == pytest.approx(10.0, rel=1e-3)
        assert found[(edge, "clamped")].threshold_ff == pytest.approx(7.0, rel=1e-3)
        assert found[(edge, "clamped")].swing_ff == pytest.approx(7.0, rel=1e-3)


def test_simulation_disagreeing_with_the_function_fails(cache):
    with pytest.raises(MeasurementError, match="disagree"):
        records(reference_bench("refcap_miller", function="A"), cache, modes=("free",))
