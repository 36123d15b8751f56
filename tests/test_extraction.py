import os
import re
import shutil
import tempfile
import threading
from pathlib import Path

import pytest

from pincouple import netlists
from pincouple.netlists import NetlistError

REPAIR = Path(__file__).parent / "cases" / "netlists" / "repair"
CELLS = ("clkinv_8", "a2bb2oi_1", "mux4_2", "fa_2", "ebufn_4", "sdfrtp_1", "buf_2", "clkbuf_8", "nand2_1")
CASE = "case_repair"
CASE_PORTS = ["A", "Y", "VGND", "VNB"]


def repair_case(conly="conly.spice", rnodes="cell.res.ext"):
    text, _ = netlists.repair_files(REPAIR / "rc.spice", REPAIR / conly, REPAIR / rnodes, CASE, CASE_PORTS)
    return text


def case_subcircuit(text, source="repaired"):
    return netlists.read_subcircuit(text, CASE, source)


def capacitor_lines(text):
    return [line for line in text.splitlines() if line.startswith("C")]


def line_number(path, text):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)


def net_total(subcircuit, nets, net):
    nodes = netlists.node_nets(subcircuit, nets)
    total = 0.0
    for element in subcircuit.elements:
        if element.letter != "C":
            continue
        pair = {nodes[node] for node in element.nodes}
        if net in pair and len(pair) == 2:
            total += netlists.capacitor_value(element)
    return total


# hand case

def test_capacitors_are_placed_on_the_resistor_nodes():
    text = repair_case()

    # Along x, A's shares are A.n0 600, A 50 (100 and -50 aF, so at x 10) and A.t0 400 aF, and Y's are
    # Y 200 and Y.t0 800 aF. The 1 fF from A to Y is cut at A's 4/7 and 13/21 and at Y's 1/5. Y.n0 sums
    # to -30 aF and takes nothing, and VGND and VNB have no rnode.
    assert capacitor_lines(text) == [
        "C0 A VNB 0.1f",
        "C1 A Y.t0 0.047619f",
        "C2 A.n0 VNB 1.2f",
        "C3 A.n0 Y 0.2f",
        "C4 A.n0 Y.t0 0.371429f",
        "C5 A.t0 VNB 0.8f",
        "C6 A.t0 Y.t0 0.380952f",
        "C7 VGND Y 0.1f",
        "C8 VGND Y.t0 0.4f",
    ]


def test_repaired_case_keeps_devices_and_resistors_and_drops_old_capacitors():
    text = repair_case()
    rc = netlists.read_subcircuit((REPAIR / "rc.spice").read_text(), CASE, "rc.spice")
    repaired = case_subcircuit(text)

    assert repaired.ports == CASE_PORTS
    assert [element.text for element in repaired.elements if element.letter != "C"] == [
        element.text for element in rc.elements if element.letter != "C"]
    old = {element.text.split(None, 1)[1] for element in rc.elements if element.letter == "C"}
    assert not old & {line.split(None, 1)[1] for line in capacitor_lines(text)}
    pairs = [tuple(element.nodes) for element in repaired.elements if element.letter == "C"]
    assert pairs == sorted(pairs)
    assert all(first < second for first, second in pairs)


def test_repaired_case_matches_the_c_only_netlist():
    conly = case_subcircuit((REPAIR / "conly.spice").read_text(), "conly.spice")
    assert netlists.capacitance_problems(case_subcircuit(repair_case()), conly) == []


# spread

@pytest.mark.parametrize("swapped", [False, True])
def test_spread_keeps_every_share(swapped):
    first = [("a", 3.0), ("b", 1.0), ("c", 2.0)]
    second = [("x", 1.0), ("y", 4.0)]
    if swapped:
        first, second = second, first
    placed = netlists.spread(6e-15, first, second)

    assert len(placed) <= len(first) + len(second) - 1
    for side, shares in ((0, first), (1, second)):
        total = sum(share for _, share in shares)
        for node, share in shares:
            found = sum(value for pair, value in placed.items() if pair[side] == node)
            assert found == pytest.approx(6e-15 * share / total, rel=1e-12), node


# tolerance

@pytest.mark.parametrize("change, passes", [(1.0011, False), (0.9989, False), (1.0009, True), (0.9991, True)],
                         ids=["over_large", "over_small", "within_large", "within_small"])
def test_capacitance_limit_is_a_tenth_of_a_percent(change, passes):
    # VGND's only coupling is to Y (0.5 fF), so moving C8 by 0.5 fF times the change moves VGND's total and
    # the VGND to Y pair by the same fraction, and Y's 1.5 fF total by a third of it.
    text = repair_case().replace("C8 VGND Y.t0 0.4f", f"C8 VGND Y.t0 {0.4 + 0.5 * (change - 1):.6f}f")
    conly = case_subcircuit((REPAIR / "conly.spice").read_text(), "conly.spice")
    problems = netlists.capacitance_problems(case_subcircuit(text), conly)
    if passes:
        assert problems == []
    else:
        assert [problem.split(":")[0] for problem in problems] == ["total of VGND", "coupling VGND to Y"]


# faulty inputs

def test_missing_inputs_fail_with_their_names():
    with pytest.raises(NetlistError, match=re.escape(str(REPAIR / "absent.spice"))):
        repair_case(conly="absent.spice")
    with pytest.raises(NetlistError, match=re.escape(str(REPAIR / "absent.res.ext"))):
        repair_case(rnodes="absent.res.ext")


@pytest.mark.parametrize("conly, rnodes, garbled, bad, message", [
    ("conly_value.spice", "cell.res.ext", "conly_value.spice", "2.1.5f", "'2.1.5f' is not a number"),
    ("conly_line.spice", "cell.res.ext", "conly_line.spice", "C3 Y VGND", "cannot read element 'C3 Y VGND'"),
    ("conly.spice", "garbled.res.ext", "garbled.res.ext", "4o0", "cannot read"),
], ids=["conly_value", "conly_line", "rnode_value"])
def test_garbled_inputs_fail_with_file_and_line(conly, rnodes, garbled, bad, message):
    path = REPAIR / garbled
    where = f"{path} line {line_number(path, bad)}: "
    with pytest.raises(NetlistError, match=re.escape(where + message)):
        repair_case(conly, rnodes)


def test_c_only_net_without_an_r_c_node_fails():
    with pytest.raises(NetlistError, match=r"conly_extra_net\.spice: nets B have no node in the R\+C netlist"):
        repair_case(conly="conly_extra_net.spice")


# real cells

@pytest.mark.parametrize("cell", CELLS)
def test_extracted_cell_keeps_c_only_capacitance_and_devices(extracted, cell):
    _, results = extracted
    result = results[cell]
    repaired = netlists.read_netlist(result.extracted, cell, "R+C")
    conly = netlists.read_netlist(result.conly, cell, "C-only")
    connectivity = netlists.read_netlist(result.connectivity, cell, "connectivity")

    assert repaired.count("C") > 0 and repaired.count("R") > 0
    assert netlists.capacitance_problems(repaired, conly) == []
    assert netlists.compare_instances(repaired, connectivity, "R+C", "connectivity") == []


@pytest.mark.parametrize("cell", ["clkinv_8", "fa_2"])
def test_extraction_gives_the_same_bytes_every_time(extracted, tech, tmp_path, monkeypatch, cell):
    out, _ = extracted
    monkeypatch.setenv("PINCOUPLE_UNRELATED", "x" * 4000)
    monkeypatch.setenv("LC_ALL", "C")
    monkeypatch.setenv("HOME", str(tmp_path))
    netlists.extract(cell, tmp_path, tech)

    for column in ("extracted", "conly", "connectivity"):
        again = netlists.netlist_path(column, cell, tmp_path).read_bytes()
        assert again == netlists.netlist_path(column, cell, out).read_bytes(), column


def test_extraction_does_not_follow_the_run_folder(tech):
    # Before Magic ran in one fixed folder, clkinv_8's C-only capacitors came out in another order
    # with a run folder path of 117 characters than with one of 98 (five-digit process numbers).
    # pytest's own temporary folders are too long for the shorter path.
    base = Path(tempfile.mkdtemp(prefix="pincouple-", dir="/tmp"))
    run_name = len(f"/work/sky130_fd_sc_hd__clkinv_8/run-{os.getpid()}-") + 8
    texts = []
    for length in (98, 117):
        pad = length - run_name - len(str(base)) - 1
        out = base / ("x" * pad)
        result = netlists.extract("clkinv_8", out, tech, keep=True)
        assert len(str(result.work)) == length
        texts.append([netlists.netlist_path(column, "clkinv_8", out).read_bytes()
                      for column in ("extracted", "conly", "connectivity")])
    shutil.rmtree(base)
    assert texts[0] == texts[1]


def test_magic_folder_is_emptied_and_taken_in_turn(tmp_path):
    folder = tmp_path / "magic"
    folder.mkdir()
    (folder / "left.ext").write_text("from an earlier run")
    order = []
    with netlists.magic_folder(folder) as found:
        assert found == folder and list(folder.iterdir()) == []
        waiting = threading.Thread(target=lambda: order.append(enter_and_leave(folder)))
        waiting.start()
        waiting.join(0.5)
        order.append("first leaves")
    waiting.join(10)
    assert order == ["first leaves", "second enters"]


def enter_and_leave(folder):
    with netlists.magic_folder(folder):
        return "second enters"


def test_fa_2_input_a_keeps_its_c_only_total(extracted):
    _, results = extracted
    result = results["fa_2"]
    cell = "sky130_fd_sc_hd__fa_2"
    conly = netlists.read_netlist(result.conly, cell, "C-only")
    nets = {netlists.net_name(node) for element in conly.elements for node in element.nodes} | set(conly.ports)
    magic_rc = netlists.read_subcircuit((result.work / "rc.spice").read_text(), cell, "rc.spice")

    wanted = net_total(conly, nets, "A")
    repaired = net_total(netlists.read_netlist(result.extracted, cell, "R+C"), nets, "A")
    before = net_total(magic_rc, nets, "A")
    figures = f"repaired {repaired * 1e15:.4f} fF, C-only {wanted * 1e15:.4f} fF, Magic R+C {before * 1e15:.4f} fF"
    assert wanted == pytest.approx(3.02e-15, rel=0.01), figures
    assert repaired == pytest.approx(wanted, rel=netlists.CAPACITANCE_TOLERANCE), figures
    assert before == pytest.approx(4.64e-15, rel=0.01), figures


def test_supply_nets_keep_their_share_at_their_own_node():
    text, _ = netlists.repair_files(REPAIR / "rail_rc.spice", REPAIR / "rail_conly.spice", REPAIR / "rail.res.ext",
                                    "case_rail", ["A", "VPWR", "VNB"])
    placed = {tuple(line.split()[1:3]): float(line.split()[3].rstrip("f")) for line in capacitor_lines(text)}

    # A's end follows its rnodes (100 and 300 aF), VPWR's stays at VPWR although its pieces carry 350 of 400 aF
    assert placed == pytest.approx({("A", "VNB"): 0.025, ("A", "VPWR"): 0.1, ("A.t0", "VNB"): 0.075,
                                    ("A.t0", "VPWR"): 0.3, ("VNB", "VPWR"): 0.3})
