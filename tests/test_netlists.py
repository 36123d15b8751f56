import importlib.util
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pincouple import cells, kit, netlists
from pincouple.netlists import NetlistError

CASES = Path(__file__).parent / "cases" / "netlists"
FAULT = Path(__file__).parent / "faults" / "mux4_2_select_length.py"
CELLS = ("clkinv_8", "a2bb2oi_1", "mux4_2", "fa_2")
CDL_ONLY = {"m", "mult", "sa", "sb", "sd", "topography", "area", "perim"}
SUPPLIES = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}

# One input vector per cell and the rail the function gives.
# clkinv_8: Y = !A. a2bb2oi_1: Y = !((!A1_N & !A2_N) | (B1 & B2)). mux4_2 with S0 high and S1
# low passes A1. fa_2 with A and B high carries out.
VECTORS = {
    "clkinv_8": ({"A": 0.0}, "Y", 1.8),
    "a2bb2oi_1": ({"A1_N": 0.0, "A2_N": 0.0, "B1": 1.8, "B2": 0.0}, "Y", 0.0),
    "mux4_2": ({"A0": 0.0, "A1": 1.8, "A2": 0.0, "A3": 0.0, "S0": 1.8, "S1": 0.0}, "X", 1.8),
    "fa_2": ({"A": 1.8, "B": 1.8, "CIN": 0.0}, "COUT", 1.8),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory, extracted):
    """This module's netlist folder: the session's extracted, C-only and connectivity netlists of
    its cells, copied, and the plain netlists beside them."""
    shared, extractions = extracted
    out = tmp_path_factory.mktemp("netlists")
    for cell in CELLS:
        for column in ("extracted", "conly", "connectivity"):
            target = netlists.netlist_path(column, cell, out)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(netlists.netlist_path(column, cell, shared), target)
        netlists.write_plain(cell, out)
    return out, {cell: extractions[cell] for cell in CELLS}


def sizes_case(name):
    return netlists.read_subcircuit((CASES / "sizes.spice").read_text(), name, "sizes.spice")


def with_doubled_length(source, target, instance):
    lines = source.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.split()[:1] == [instance])
    assert " l=0.15" in lines[index]
    lines[index] = lines[index].replace(" l=0.15", " l=0.3")
    target.write_text("\n".join(lines) + "\n")
    return target


# extraction

def test_extraction_of_clkinv_8(extracted):
    out, extractions = extracted
    result = extractions["clkinv_8"]
    rc = netlists.read_netlist(result.extracted, "clkinv_8", "R+C")
    connectivity = netlists.read_netlist(result.connectivity, "clkinv_8", "connectivity")
    cdl = netlists.read_cdl_cell("clkinv_8")

    assert result.extracted == out / "extracted" / "sky130_fd_sc_hd__clkinv_8.spice"
    assert result.connectivity == out / "connectivity" / "sky130_fd_sc_hd__clkinv_8.spice"
    assert result.work.parent == out / "work" / "sky130_fd_sc_hd__clkinv_8"
    assert (result.work / "magic.txt").is_file()
    assert rc.count("R") == result.resistors > 0
    assert rc.count("C") == result.capacitors > 0
    assert connectivity.count("R") == connectivity.count("C") == 0
    assert rc.ports == connectivity.ports == cdl.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert netlists.size_multiset(rc) == netlists.size_multiset(connectivity)
    assert sum(netlists.size_multiset(connectivity).values()) == 20


def test_extraction_of_a2bb2oi_1_keeps_cdl_ports(built):
    _, extractions = built
    result = extractions["a2bb2oi_1"]
    for path in (result.extracted, result.connectivity):
        assert netlists.read_netlist(path, "a2bb2oi_1", "netlist").ports == netlists.read_cdl_cell("a2bb2oi_1").ports


def test_every_run_gets_its_own_work_folder(tmp_path):
    folders = [netlists.work_folder("clkinv_8", tmp_path) for _ in range(2)]
    assert folders[0] != folders[1]
    for folder in folders:
        assert folder.is_dir() and not any(folder.iterdir())
        assert folder.parent == tmp_path / "work" / "sky130_fd_sc_hd__clkinv_8"


def test_extractions_of_one_cell_at_the_same_time(built, tech, tmp_path):
    reference, _ = built
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda _: netlists.extract("clkinv_8", tmp_path, tech, keep=True), range(3)))
    assert len({result.work for result in results}) == 3
    for result in results:
        assert (result.work / "magic.txt").is_file()
        assert result.extracted == tmp_path / "extracted" / "sky130_fd_sc_hd__clkinv_8.spice"

    for column in ("extracted", "connectivity", "conly"):
        written, built_before = (netlists.netlist_path(column, "clkinv_8", out).read_text() for out in (tmp_path, reference))
        assert written == built_before, column


def test_ports_are_put_in_cdl_order():
    text = (CASES / "magic_order.spice").read_text()
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    reordered, changed = netlists.order_ports(text, "sky130_fd_sc_hd__clkinv_8", ports, "magic_order.spice")
    subcircuit = netlists.read_subcircuit(reordered, "sky130_fd_sc_hd__clkinv_8", "reordered")
    assert changed
    assert subcircuit.ports == ports
    assert [element.text for element in subcircuit.elements] == [
        element.text for element in netlists.read_subcircuit(text, "sky130_fd_sc_hd__clkinv_8", "magic").elements
    ]
    assert netlists.order_ports(reordered, "sky130_fd_sc_hd__clkinv_8", ports, "again") == (reordered, False)


def test_ports_other_than_cdl_fail():
    text = (CASES / "magic_order.spice").read_text()
    ports = [port for port, _ in netlists.cdl_ports("a2bb2oi_1")]
    with pytest.raises(NetlistError, match="extra: X"):
        netlists.order_ports(text, "sky130_fd_sc_hd__a2bb2oi_1", ports, "magic_order.spice")
    with pytest.raises(NetlistError, match="missing: VNB VPB"):
        netlists.order_ports(text.replace("+ VNB VPB\n", ""), "sky130_fd_sc_hd__clkinv_8",
                             ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "magic_order.spice")


# plain column

def test_plain_a2bb2oi_1_has_cdl_device_count(built):
    out, _ = built
    plain = netlists.netlist_path("plain", "a2bb2oi_1", out).read_text()
    cdl = kit.cdl_file().read_text()
    block = re.search(r"^\.SUBCKT sky130_fd_sc_hd__a2bb2oi_1 .*?^\.ENDS", cdl, re.MULTILINE | re.DOTALL).group(0)
    joined = block.replace("\n+", " ")
    expected = sum(int(re.search(r"\bm=(\d+)", line).group(1)) for line in joined.splitlines() if line.startswith("M"))

    devices = [line.split() for line in plain.splitlines() if line.startswith("X")]
    assert expected == 10
    assert len(devices) == expected
    for words in devices:
        names = {word.split("=")[0].lower() for word in words if "=" in word}
        assert names == {"w", "l"}
        assert not names & CDL_ONLY
        assert words[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
    assert "*.PININFO A1_N:I A2_N:I B1:I B2:I VGND:I VNB:I VPB:I VPWR:I Y:O" in plain
    assert ".subckt sky130_fd_sc_hd__a2bb2oi_1 A1_N A2_N B1 B2 VGND VNB VPB VPWR Y" in plain


def test_plain_expands_m_and_drops_cdl_parameters():
    text = netlists.plain_netlist("case_inv", CASES / "cells.cdl")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == [
        "XMN0_1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XMN0_2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XMN0_3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u ad=2.1725e+11p as=0p pd=2.13e+06u ps=0u",
    ]


def test_plain_writes_subcells_first():
    text = netlists.plain_netlist("case_buf", CASES / "cells.cdl")
    headers = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert headers == ["sky130_fd_sc_hd__case_inv", "sky130_fd_sc_hd__case_buf"]
    assert "XI0 A VGND VNB VPB VPWR mid sky130_fd_sc_hd__case_inv" in text


@pytest.mark.parametrize("cell, message", [
    ("case_mult", "mult=2"),
    ("case_nowidth", "has no w"),
    ("case_badcount", "m=two"),
    ("case_resistor", "no plain form for 'rI0"),
    ("case_garbled", "cannot read element"),
    ("case_unended", "has no .ends"),
    ("nokit_1", "no .subckt sky130_fd_sc_hd__nokit_1"),
])
def test_plain_refuses_bad_cdl(cell, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        netlists.plain_netlist(cell, CASES / "cells.cdl")


def test_port_directions_need_pininfo():
    assert netlists.cdl_ports("case_inv", CASES / "cells.cdl")[-1] == ("Y", "O")
    with pytest.raises(NetlistError, match="no \\*.PININFO direction for VNB"):
        netlists.cdl_ports("case_nodirection", CASES / "cells.cdl")


# simulation

def operating_point(cell, netlist, folder):
    inputs, output, _ = VECTORS[cell]
    full = kit.full_name(cell)
    ports = [port for port, _ in netlists.cdl_ports(cell)]
    sources = []
    for port in ports:
        if port in SUPPLIES or port in inputs:
            level = SUPPLIES.get(port, inputs.get(port))
            sources.append(f"V{port} {port} 0 {level}")
    unset = [port for port in ports if port not in SUPPLIES and port not in inputs and port not in cells.cell(cell).outputs]
    assert not unset
    deck = folder / f"{full}_{netlist.parent.name}.cir"
    deck.write_text("\n".join([
        f"* operating point of {full}, {netlist.parent.name} netlist",
        f".lib {kit.model_library()} tt",
        f".include {netlist}",
        f"Xcell {' '.join(ports)} {full}",
        *sources,
        ".control",
        "set num_threads=1",
        "op",
        f"print v({output})",
        ".endc",
        ".end",
    ]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.search(rf"^v\({output.lower()}\)\s*=\s*(\S+)", run.stdout, re.MULTILINE | re.IGNORECASE)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert found, run.stdout[-2000:]
    return float(found.group(1))


@pytest.mark.ngspice
def test_every_netlist_simulates(built, tmp_path):
    out, _ = built
    jobs = [(cell, netlists.netlist_path(column, cell, out)) for cell in CELLS for column in netlists.COLUMNS]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        levels = list(pool.map(lambda job: operating_point(*job, tmp_path), jobs))
    for (cell, netlist), level in zip(jobs, levels):
        rail = VECTORS[cell][2]
        assert abs(level - rail) <= 0.01 * 1.8, f"{cell} {netlist.parent.name}: {level} V against {rail} V"


# LVS

@pytest.mark.parametrize("cell", CELLS)
def test_lvs_passes(built, tmp_path, cell):
    out, _ = built
    result = netlists.lvs(cell, out, tmp_path)
    assert result.failures == []
    assert result.passed
    assert result.netgen_verdict == "Circuits match uniquely."
    assert result.report.read_text().startswith(f"LVS of {kit.full_name(cell)}: pass")


def test_lvs_names_doubled_length_in_plain(built, tmp_path):
    out, _ = built
    plain = with_doubled_length(netlists.netlist_path("plain", "a2bb2oi_1", out), tmp_path / "plain.spice", "XMNnor0")
    result = netlists.lvs("a2bb2oi_1", out, tmp_path / "lvs", plain=plain)
    assert not result.passed
    assert "Property errors" in result.netgen_verdict
    assert any(failure.startswith("netgen: l of") and "0.15" in failure and "0.3" in failure for failure in result.failures)
    assert "L of XMNnor0 (sky130_fd_pr__nfet_01v8) is 0.3 in the plain netlist against 0.15 in the connectivity netlist" \
        in result.failures
    assert "FAIL" in result.report.read_text().splitlines()[0]


def test_lvs_catches_doubled_length_in_rc_netlist(built, tmp_path):
    out, _ = built
    extracted = with_doubled_length(netlists.netlist_path("extracted", "clkinv_8", out), tmp_path / "rc.spice", "X3")
    result = netlists.lvs("clkinv_8", out, tmp_path / "lvs", extracted=extracted)
    assert result.netgen_verdict == "Circuits match uniquely."
    assert not result.passed
    assert "L of X3 (sky130_fd_pr__nfet_01v8) is 0.3 in the R+C netlist against 0.15 in the connectivity netlist" \
        in result.failures


def test_select_length_fault_hits_one_device_and_lvs_names_it(built, tmp_path, monkeypatch, capsys):
    out, _ = built
    netlist = tmp_path / "build" / "netlists" / "extracted" / "sky130_fd_sc_hd__mux4_2.spice"
    netlist.parent.mkdir(parents=True)
    shutil.copyfile(netlists.netlist_path("extracted", "mux4_2", out), netlist)
    before = netlist.read_text().splitlines()

    spec = importlib.util.spec_from_file_location("mux4_2_select_length", FAULT)
    fault = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fault)
    monkeypatch.chdir(tmp_path)
    assert fault.main() == 0, capsys.readouterr().err

    after = netlist.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(after) == len(before) and len(changed) == 1
    old, new = changed[0]
    assert new == old.removesuffix("l=0.15") + "l=0.3"
    instance = new.split()[0]

    result = netlists.lvs("mux4_2", out, tmp_path / "lvs", extracted=netlist)
    assert not result.passed
    assert (f"L of {instance} (sky130_fd_pr__pfet_01v8_hvt) is 0.3 in the R+C netlist against 0.15 in the "
            "connectivity netlist") in result.failures


def test_lvs_command_line(built, tmp_path):
    out, _ = built
    assert netlists.main_lvs([*CELLS, "--out", str(out), "--reports", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.glob("*.txt")) == [f"{kit.full_name(cell)}.txt" for cell in sorted(CELLS)]


def test_wrong_cell_fails(tmp_path, capsys):
    with pytest.raises(NetlistError, match="nokit_1"):
        netlists.extract("sky130_fd_sc_hd__nokit_1", tmp_path)
    with pytest.raises(NetlistError, match="nokit_1"):
        netlists.write_plain("sky130_fd_sc_hd__nokit_1", tmp_path)
    with pytest.raises(NetlistError, match="nokit_1"):
        netlists.lvs("sky130_fd_sc_hd__nokit_1", tmp_path, tmp_path / "lvs")
    capsys.readouterr()
    assert netlists.main_extract(["nokit_1", "--out", str(tmp_path)]) == 1
    assert netlists.main_plain(["nokit_1", "--out", str(tmp_path)]) == 1
    assert netlists.main_lvs(["nokit_1", "--out", str(tmp_path), "--reports", str(tmp_path / "lvs")]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert [line.split(":")[0] for line in lines] == ["extract", "plain", "lvs"]
    assert all("sky130_fd_sc_hd__nokit_1" in line for line in lines)


def test_missing_input_fails(built, tmp_path, capsys):
    out, _ = built
    with pytest.raises(NetlistError, match="missing plain netlist"):
        netlists.lvs("clkinv_8", out, tmp_path, plain=tmp_path / "absent.spice")
    assert netlists.main_lvs(["clkinv_8", "--out", str(tmp_path / "netlists"), "--reports", str(tmp_path)]) == 1
    assert "missing connectivity netlist" in capsys.readouterr().err


def test_garbled_netlist_fails(built, tmp_path):
    out, _ = built
    garbled = tmp_path / "plain.spice"
    shutil.copyfile(CASES / "sizes.spice", garbled)
    with pytest.raises(NetlistError, match="no .subckt sky130_fd_sc_hd__clkinv_8"):
        netlists.lvs("clkinv_8", out, tmp_path / "lvs", plain=garbled)
    with pytest.raises(NetlistError, match="cannot read parameter"):
        sizes_case("unreadable")
    with pytest.raises(NetlistError, match="not a number"):
        netlists.size_multiset(sizes_case("garbled"))


# device comparisons

def test_rc_comparison_takes_numbers_not_text():
    assert netlists.compare_instances(sizes_case("reference"), sizes_case("same_numbers"), "R+C", "connectivity") == []


@pytest.mark.parametrize("case, forward, backward", [
    ("long_device",
     "L of X1 (sky130_fd_pr__nfet_01v8) is 0.15 in the first netlist against 0.3 in the second netlist",
     "L of X1 (sky130_fd_pr__nfet_01v8) is 0.3 in the second netlist against 0.15 in the first netlist"),
    ("slightly_wide",
     "W of X2 (sky130_fd_pr__pfet_01v8_hvt) is 1 in the first netlist against 1.0001 in the second netlist",
     "W of X2 (sky130_fd_pr__pfet_01v8_hvt) is 1.0001 in the second netlist against 1 in the first netlist"),
    ("missing_device",
     "X1 (sky130_fd_pr__nfet_01v8) is in the first netlist only",
     "X1 (sky130_fd_pr__nfet_01v8) is in the first netlist only"),
])
def test_rc_comparison_finds_every_difference_both_ways(case, forward, backward):
    assert forward in netlists.compare_instances(sizes_case("reference"), sizes_case(case), "first", "second")
    assert backward in netlists.compare_instances(sizes_case(case), sizes_case("reference"), "second", "first")


def test_totals_allow_another_device_split():
    assert netlists.compare_totals(sizes_case("reference"), sizes_case("merged"), "plain", "connectivity") == []


@pytest.mark.parametrize("case, passes", [
    ("wide_within", True),
    ("wide_past", False),
    ("long_within", True),
    ("long_past", False),
])
def test_totals_limit_is_one_percent_both_ways(case, passes):
    forward = netlists.compare_totals(sizes_case("merged"), sizes_case(case), "plain", "connectivity")
    backward = netlists.compare_totals(sizes_case(case), sizes_case("merged"), "connectivity", "plain")
    assert (forward == []) == passes
    assert (backward == []) == passes


def test_totals_name_the_length():
    failures = netlists.compare_totals(sizes_case("long_device"), sizes_case("reference"), "plain", "connectivity")
    assert "L of X1 (sky130_fd_pr__nfet_01v8) is 0.3 in the plain netlist against 0.15 in the connectivity netlist" in failures


def test_spice_numbers():
    assert netlists.spice_number("150n") == pytest.approx(0.15e-6)
    assert netlists.spice_number("2.1725e+11p") == pytest.approx(0.21725)
    assert netlists.spice_number("1meg") == pytest.approx(1e6)
    assert netlists.spice_number("0.2f") == pytest.approx(0.2e-15)
    for text in ("abc", "{2*lmin}", "1.2.3", ""):
        with pytest.raises(NetlistError, match="not a number"):
            netlists.spice_number(text, "case")
