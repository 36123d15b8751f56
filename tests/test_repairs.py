import re
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np
import pytest

from pincouple import cells, netlists
from pincouple.pincap.method import MIN_MOVE_V, MeasurementError, pin_charge
from pincouple.timing import bench as benches
from pincouple.timing import flop
from pincouple.timing import kitproof as timing_kitproof
from pincouple.spice import runner
from pincouple.timing.arcrun import ArcRun, midpoint_error
from pincouple.timing.characterise import merged_tally
from pincouple.timing.kittables import Table

FLOP = "sky130_fd_sc_hd__sdfrtp_1"


# pin charge: a pin that hardly moves gives no capacitance

def ramp_run(swing_v):
    time = np.linspace(0.0, 1e-9, 101)
    voltage = np.clip((time - 0.1e-9) / 0.5e-9, 0, 1) * swing_v
    current = -1e-15 * np.gradient(voltage, time)
    return time, voltage, current


@pytest.mark.parametrize("swing, moves", [(2 * MIN_MOVE_V * 1.001, True), (2 * MIN_MOVE_V * 0.999, False), (1e-16, False)])
def test_pin_charge_needs_the_pin_to_move(swing, moves):
    # the threshold sits at half the swing, so the step to it is the smaller of the two moves
    time, voltage, current = ramp_run(swing)
    if moves:
        assert pin_charge(time, voltage, current, 0.1e-9, swing / 2).threshold_f == pytest.approx(1e-15, rel=1e-3)
    else:
        with pytest.raises(MeasurementError, match="at least"):
            pin_charge(time, voltage, current, 0.1e-9, swing / 2)


def test_pin_charge_needs_the_whole_swing_to_move_too():
    # 1.8 V to the threshold and back leaves a swing of almost nothing
    time = np.linspace(0.0, 1e-9, 101)
    voltage = np.interp(time, [0, 0.1e-9, 0.4e-9, 0.7e-9, 1e-9], [0, 0, 1.8, 0.5e-3, 0.5e-3])
    current = -1e-15 * np.gradient(voltage, time)
    with pytest.raises(MeasurementError, match="at least"):
        pin_charge(time, voltage, current, 0.1e-9, 0.9)


# run folders of Magic and netgen

@pytest.fixture(scope="module")
def inverter(tmp_path_factory, tech):
    out = tmp_path_factory.mktemp("inverter")
    result = netlists.extract("inv_1", out, tech)
    netlists.write_plain("inv_1", out)
    return out, result


def test_a_clean_extraction_leaves_no_run_folder(inverter):
    out, result = inverter
    assert result.work is None
    assert not any((out / "work" / "sky130_fd_sc_hd__inv_1").iterdir())
    assert result.extracted.is_file()


def test_lvs_runs_of_one_cell_at_the_same_time_leave_no_run_folder(inverter, tmp_path):
    out, _ = inverter
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda _: netlists.lvs("inv_1", out, tmp_path), range(2)))
    assert all(result.passed for result in results), [result.failures for result in results]
    assert not any((tmp_path / "work" / "sky130_fd_sc_hd__inv_1").iterdir())


def test_lvs_keeps_and_names_the_run_folder_of_a_mismatch(inverter, tmp_path):
    out, _ = inverter
    plain = tmp_path / "plain.spice"
    text = netlists.netlist_path("plain", "inv_1", out).read_text()
    plain.write_text(re.sub(r"\bl=0\.15\b", "l=0.3", text, count=1))
    result = netlists.lvs("inv_1", out, tmp_path / "lvs", plain=plain)
    assert not result.passed
    kept = [failure for failure in result.failures if failure.startswith("netgen's files are kept in ")]
    assert len(kept) == 1
    folder = kept[0].removeprefix("netgen's files are kept in ")
    assert (tmp_path / "lvs" / "work" / "sky130_fd_sc_hd__inv_1").samefile(folder.rsplit("/", 1)[0])
    assert (tmp_path / "lvs" / "work" / "sky130_fd_sc_hd__inv_1" / folder.rsplit("/", 1)[1] / "netgen.txt").is_file()


# the check between points

def test_midpoint_error_uses_the_interval_and_its_neighbours():
    # A cubic gives each choice of three neighbours another quadratic, so a wrong choice shows.
    axis = [0.0, 1.0, 2.5, 3.0, 4.5]

    def cubic(x):
        return x ** 3 - 2 * x ** 2 + 0.5 * x

    values = [cubic(x) for x in axis]

    def expected(k, first):
        xs = axis[first:first + 3]
        middle = (axis[k] + axis[k + 1]) / 2
        lagrange = sum(values[first + i] * np.prod([(middle - xs[j]) / (xs[i] - xs[j]) for j in range(3) if j != i])
                       for i in range(3))
        return abs(lagrange - (values[k] + values[k + 1]) / 2)

    firsts = {0: 0, 1: 0, 2: 1, 3: 2}
    for k, first in firsts.items():
        assert midpoint_error(axis, values, k) == pytest.approx(expected(k, first), rel=1e-9)
        others = [expected(k, other) for other in range(3) if other != first and other <= k <= other + 2]
        assert all(abs(other - expected(k, first)) > 1e-3 for other in others)


# crossings and settling of the arc bench

def test_a_crossing_exactly_at_the_start_of_the_search_counts():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.9, 1.8, 1.8])
    assert benches.last_crossing(time, voltage, 0.9, 1.0, "node") == pytest.approx(1.0)
    with pytest.raises(benches.ArcError):
        benches.last_crossing(time, voltage, 0.9, 1.0 + 1e-12, "node")


def timing(settle_s):
    return benches.Timing(delay_ns=0.1, transition_ns=0.1, output_edge="fall", settle_s=settle_s, window_s=1e-9)


def point(load_pf):
    return benches.Point("A", "Y", "rise", (), 0.05, load_pf)


def test_settle_estimate_fits_two_earlier_points():
    run = ArcRun(None, None, None, None, {})
    run.found = {point(0.001): timing(100e-12), point(0.005): timing(300e-12)}
    # the line through both gives 200 ps at 3 fF, above the nearer point's 100 ps
    assert run.settle_estimate(point(0.003)) == pytest.approx(benches.SETTLE_MARGIN * 200e-12)
    assert benches.first_settle(point(0.003)) != pytest.approx(benches.SETTLE_MARGIN * 200e-12)
    run.found = {point(0.001): timing(100e-12)}
    assert run.settle_estimate(point(0.003)) == benches.first_settle(point(0.003))


@pytest.mark.parametrize("sizes", [(1000, 500), (500, 1000)])
def test_the_tally_keeps_the_largest_raw_file(sizes):
    tally = {}
    for size in sizes:
        result = SimpleNamespace(cached=True, raw_bytes=size, vectors={"time": np.zeros(3)}, cpu_s=1.0)
        benches.count_run(tally, result, 1)
    assert tally["largest_raw_bytes"] == 1000


# the kit comparison names the table it fails on

def test_a_one_dimensional_second_table_is_named_by_its_own_line():
    two_d = Table(name="cell_rise", template="t", index_1=[0.01, 0.5], index_2=[0.001, 0.01],
                  values=[[0.1, 0.2], [0.3, 0.4]], line=10)
    one_d = Table(name="cell_fall", template="t", index_1=[], index_2=[], values=[[0.1]], line=20)
    group = SimpleNamespace(tables={"cell_rise": two_d, "cell_fall": one_d}, line=5)
    tables = {"cell_rise": [[0.1, 0.2], [0.3, 0.4]], "cell_fall": [[0.1, 0.2], [0.3, 0.4]]}
    arc = {"related_pin": "A", "output": "Y", "timing_type": "combinational", "timing_sense": "negative_unate",
           "index_1": [0.01, 0.5], "index_2": [0.001, 0.01], "tables": tables}
    with pytest.raises(timing_kitproof.ProofError, match=r"cell_fall table \(line 20\)"):
        timing_kitproof.arc_errors("sky130_fd_sc_hd__clkinv_8", arc, group)


# the flop's stored state: which latch nodes the initial conditions set

def gate_signature(path, roles):
    """Per role, the (model, W, L) of the transistors whose gate is on that net."""
    subcircuit = netlists.read_netlist(path, FLOP, "netlist")
    net_of = flop.net_groups(subcircuit)
    found = {}
    for role, nodes in roles.items():
        net = net_of[nodes[0]]
        found[role] = Counter(
            (element.model, float(element.parameters["w"]), float(element.parameters["l"]))
            for element in subcircuit.elements if element.letter not in "RC" and net_of[element.nodes[1]] == net)
    return found


@pytest.fixture(scope="module")
def flop_netlists(extracted, tmp_path_factory):
    out, _ = extracted
    plain = tmp_path_factory.mktemp("flop_plain")
    return {"extracted": netlists.netlist_path("extracted", FLOP, out),
            "plain": netlists.write_plain(FLOP, plain)}


def test_storage_roles_of_the_extracted_flop_match_the_cdl(flop_netlists):
    plain_roles = flop.storage_nodes(FLOP, flop_netlists["plain"])
    assert {role: nodes for role, nodes in plain_roles.items()} == {role: (role,) for role in ("net84", "S0", "M1", "M0")}
    extracted_roles = flop.storage_nodes(FLOP, flop_netlists["extracted"])
    wanted = gate_signature(flop_netlists["plain"], plain_roles)
    assert gate_signature(flop_netlists["extracted"], extracted_roles) == wanted
    # the slave pair and the master pair differ, so a swap of the two would show
    assert (wanted["net84"], wanted["S0"]) != (wanted["M1"], wanted["M0"])


@pytest.mark.parametrize("column", ["extracted", "plain"])
@pytest.mark.parametrize("stored", [0, 1])
def test_initial_conditions_set_the_slave_always_and_the_master_while_it_is_closed(flop_netlists, column, stored):
    path = flop_netlists[column]
    roles = flop.storage_nodes(FLOP, path)
    bench = SimpleNamespace(cell=cells.cell(FLOP), netlist=path, vdd=1.8)
    inverted = {"net84": True, "S0": False, "M1": False, "M0": True}
    for clock_level, set_roles in ((0, ("net84", "S0")), (1, ("net84", "S0", "M1", "M0"))):
        forced = {}
        for line in flop.state_lines(bench, "u00", stored, clock_level):
            for node, level in re.findall(r"v\(xu00\.([^)]+)\)=([0-9.]+)", line):
                forced[node] = float(level)
        wanted = {node: (1 - stored if inverted[role] else stored) * 1.8 for role in set_roles for node in roles[role]}
        assert forced == wanted, f"CLK={clock_level}"


# the arcs of a cell share one process pool

@pytest.mark.parametrize("sizes", [(1000, 500), (500, 1000)])
def test_merged_tallies_keep_the_largest_raw_file_and_add_the_rest(sizes):
    parts = [{"decks": 2, "largest_raw_bytes": size, "ngspice_cpu_s": 1.5} for size in sizes]
    merged = merged_tally(parts, {"decks": 0, "largest_raw_bytes": 0, "ngspice_cpu_s": 0.0})
    assert merged == {"decks": 4, "largest_raw_bytes": 1000, "ngspice_cpu_s": 3.0}


def test_progress_owes_a_line_when_threads_pass_fifty_together(capsys):
    progress = benches.Progress("a2bb2oi_1 extracted arcs")
    first, second = progress.tally({"decks": 49}), progress.tally({"decks": 0})
    second["decks"] = 2
    progress.deck_counted()
    progress.deck_counted()
    assert capsys.readouterr().out.splitlines() == ["a2bb2oi_1 extracted arcs: 51 decks, 0 points, ngspice CPU 0.0 s"]
    first["decks"] = 99
    progress.deck_counted()
    assert len(capsys.readouterr().out.splitlines()) == 1


def rc_job(resistance, stop="5n"):
    text = (f"* shared pool test\nv1 in 0 pwl(0 0 1n 1)\nr1 in out {resistance}\nc1 out 0 1p\n"
            f".control\nset num_threads=1\nsave v(out)\ntran 10p {stop} 0 10p\nwrite out.raw\n.endc\n.end\n")
    return runner.Job(deck=text, vectors=("v(out)",), label=f"rc {resistance}")


def test_threads_share_one_pool_and_get_their_own_results(tmp_path):
    resistances = ["1k", "2k", "3k", "4k"]
    alone = [runner.run_all([rc_job(value)], tmp_path / "alone")[0].vectors["v(out)"][-1] for value in resistances]
    with runner.shared_pool(2), ThreadPoolExecutor(max_workers=2) as threads:
        shared = list(threads.map(lambda pair: runner.run_all([rc_job(value) for value in pair], tmp_path / "shared"),
                                  [resistances[:2], resistances[2:]]))
    values = [result.vectors["v(out)"][-1] for results in shared for result in results]
    assert values == pytest.approx(alone, rel=1e-12)
    assert len(set(values)) == 4


def test_a_shared_pool_opens_once_and_raises_a_failure_after_its_call(tmp_path):
    with runner.shared_pool(2):
        with pytest.raises(runner.SimulationError, match="already"):
            with runner.shared_pool(2):
                pass
        # the job after the broken one runs far longer than the broken one takes to fail
        broken = runner.Job(deck="* broken\nr1 a\n.end\n", vectors=("v(out)",), label="broken")
        slow = rc_job("2k", stop="2u")
        with pytest.raises(runner.SimulationError):
            runner.run_all([rc_job("1k"), broken, slow], tmp_path)
        # it had finished when the failure came, so it is in the cache
        assert runner.run_all([slow], tmp_path)[0].cached
