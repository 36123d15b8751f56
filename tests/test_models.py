import shutil
from pathlib import Path

import pytest

from pincouple import kit
from pincouple.pincap import measure
from pincouple.pincap.method import first_crossing, pin_charge
from pincouple.spice import deck, models, runner

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "models"
NETLISTS = ROOT / "build" / "netlists"
CELLS = ("clkinv_8", "a2bb2oi_1", "mux4_2", "fa_2")
WANTED = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
SPECIAL_FILES = (f"{SPECIAL}__tt.pm3.spice", f"{SPECIAL}__mismatch.corner.spice")
SAME = 1e-6
INSTANCES = 4
KIT_FILES = (
    "sky130.lib.spice",
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
)

INVERTER_DECK = """* subset test: {cell}
.lib {models} tt
.include {netlist}
vdd vdd 0 1.8
vin in 0 pwl(0 0 0.1n 0 0.35n 1.8)
xcell in out vdd 0 {cell}
cout out 0 5f
.control
set num_threads=1
save v(out)
tran 2p 1n
write {raw}
.endc
.end
"""


def built_netlist(cell: str) -> Path:
    path = NETLISTS / "extracted" / f"{kit.full_name(cell)}.spice"
    assert path.is_file(), f"{path} is missing, `make netlists` builds it"
    return path


@pytest.fixture(scope="module")
def cell_subset(tmp_path_factory):
    out = tmp_path_factory.mktemp("models") / "tt" / "sky130_subset.lib.spice"
    return models.write_subset([built_netlist(cell) for cell in CELLS], out)


def copy_kit(folder: Path) -> Path:
    """The part of the kit's combined library that the builder reads, to be garbled by a test."""
    source = kit.model_library().parent
    for name in KIT_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / name, folder / name)
    return folder / "sky130.lib.spice"


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


# subset against the whole library

def comparison_job(cell: str, library: Path) -> tuple[measure.Bench, list[measure.Spec], runner.Job]:
    bench = measure.bench_for(cell, "extracted", "tt", NETLISTS, library)
    switching = []
    for spec in measure.first_specs(bench)[0]:
        before, after = measure.levels(bench, spec)
        if before != after:
            switching.append(spec)
    specs = switching[:INSTANCES]
    return bench, specs, measure.build_job(bench, specs, f"{cell} subset comparison")


def quantities(bench: measure.Bench, specs: list[measure.Spec], vectors: dict) -> dict[str, float]:
    time = vectors["time"]
    found = {}
    for index, spec in enumerate(specs):
        name = measure.instance_name(index)
        pin = vectors[f"v({name}_{spec.pin})".lower()]
        threshold_v = bench.threshold[spec.edge] * bench.vdd
        charge = pin_charge(time, pin, vectors[f"i(v{name})"], measure.RAMP_START_S, threshold_v)
        found[f"{name} threshold charge"] = charge.threshold_f
        found[f"{name} swing charge"] = charge.swing_f
        found[f"{name} {spec.pin} crossing"] = charge.crossing_s
        if spec.mode == "free":
            before, after = measure.levels(bench, spec)
            for output in [output for output in bench.cell.outputs if before[output] != after[output]]:
                voltage = vectors[f"v({name}_{output})".lower()]
                found[f"{name} {output} crossing"] = first_crossing(time, voltage, bench.vdd / 2, measure.RAMP_START_S)
    return found


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", CELLS)
def test_subset_matches_the_whole_library(cell, cell_subset, tmp_path):
    built_netlist(cell)
    bench, specs, subset_job = comparison_job(cell, cell_subset)
    whole_bench, _, whole_job = comparison_job(cell, kit.model_library())
    assert len(specs) == INSTANCES
    subset_line = f"\n.lib {bench.models.name} tt\n"
    whole_line = f"\n.lib {whole_bench.models} tt\n"
    assert subset_line in subset_job.deck and whole_line in whole_job.deck
    assert subset_job.deck.replace(subset_line, "MODELS") == whole_job.deck.replace(whole_line, "MODELS")

    subset_result, whole_result = runner.run_all([subset_job, whole_job], tmp_path, workers=2)
    assert not subset_result.cached and not whole_result.cached
    subset_values = quantities(bench, specs, subset_result.vectors)
    whole_values = quantities(whole_bench, specs, whole_result.vectors)
    assert subset_values.keys() == whole_values.keys()
    for key, value in whole_values.items():
        assert subset_values[key] == pytest.approx(value, rel=SAME, abs=0), key


# devices outside the subset

@pytest.mark.parametrize("netlist, device", [
    ("nokit_fet.spice", "sky130_fd_pr__nokit_fet"),
    ("resistor.spice", "sky130_fd_pr__res_xhigh_po"),
])
def test_device_without_a_fet_subckt_stops_the_builder(netlist, device, tmp_path):
    out = tmp_path / "subset.lib.spice"
    for netlists in ([CASES / netlist], [CASES / "inverter.spice", CASES / netlist]):
        with pytest.raises(models.ModelError, match=f"{device} \\(in [^)]*{netlist}\\)"):
            models.write_subset(netlists, out)
        assert not out.exists()


def test_fet_that_needs_another_kit_file_stops_the_builder(tmp_path):
    with pytest.raises(models.ModelError, match="sky130_fd_pr__nfet_20v0 in .* instantiates sky130_fd_pr__[a-z0-9_]*diode"):
        models.write_subset([CASES / "high_voltage.spice"], tmp_path / "subset.lib.spice")


def inverter_job(cell: str, netlist: Path, subset: Path) -> runner.Job:
    text = deck.render(INVERTER_DECK, cell=cell, models=subset, netlist=netlist.name, raw=runner.RAW_NAME)
    return runner.Job(deck=text, vectors=("v(out)",), includes=(netlist,), label=f"{cell} on {subset.name}",
                      models=subset)


@pytest.mark.ngspice
def test_deck_with_a_device_outside_the_subset_fails_in_ngspice(tmp_path):
    plain = models.write_subset([CASES / "inverter.spice"], tmp_path / "plain.lib.spice")
    lvt = models.write_subset([CASES / "lvt_inverter.spice"], tmp_path / "lvt.lib.spice")
    assert models.subckt_names(plain) == WANTED
    assert models.subckt_names(lvt) == ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt"]

    with pytest.raises(runner.SimulationError, match="ngspice exited"):
        runner.run(inverter_job("lvt_inverter", CASES / "lvt_inverter.spice", plain), tmp_path / "cache")
    (log,) = (tmp_path / "cache" / "runs").glob(f"*/{runner.LOG_NAME}")
    assert "unknown subckt" in log.read_text() and "sky130_fd_pr__nfet_01v8_lvt" in log.read_text()

    # both netlists simulate on a subset that holds their devices
    for cell, subset in (("inverter", plain), ("lvt_inverter", lvt)):
        result = runner.run(inverter_job(cell, CASES / f"{cell}.spice", subset), tmp_path / "cache")
        assert result.vectors["v(out)"][-1] < 0.05 * 1.8


# contents of the subset

def test_subset_of_the_built_cells(cell_subset):
    text = cell_subset.read_text()
    lines = text.splitlines()
    assert lines[0] == f"* generated by {models.PROGRAM} --corner tt from the devices of the cell netlists, do not edit"
    for name in KIT_FILES[1:]:
        assert name in lines[2]
    assert models.subckt_names(cell_subset) == WANTED + [SPECIAL]
    assert [line for line in lines if line.startswith((".lib", ".endl"))] == [".lib tt", ".endl tt"]
    assert runner.included_files(cell_subset) == [cell_subset.resolve()]

    # every block is the kit's text, unchanged, and mux4_2's special FET comes whole from its own files
    _, blocks = models.read_blocks(kit.model_library().parent / "continuous" / "models_fet.spice")
    for name in WANTED:
        assert blocks[name].text in text
    for name in SPECIAL_FILES:
        assert (kit.model_library().parents[2] / "libs.ref" / "sky130_fd_pr" / "spice" / name).read_text() in text


def legacy_kit(folder: Path, device_files: dict[str, str]) -> Path:
    """A copy of the kit's continuous part with a legacy corner file that includes the given files."""
    library = copy_kit(folder)
    text = library.read_text()
    start = text.index(".lib tt\n")
    end = text.index(".endl tt", start)
    section = text[start:end]
    kept = "".join(line + "\n" for line in section.splitlines() if not line.startswith(".include")
                   or any(name in line for name in KIT_FILES[1:]))
    library.write_text(text[:start] + kept + ".include corners/tt.spice\n" + text[end:])
    (folder / "corners").mkdir()
    (folder / "corners" / "tt.spice").write_text(
        "* legacy corner file\n" + "".join(f'.include "../devices/{name}"\n' for name in device_files))
    (folder / "devices").mkdir()
    for name, body in device_files.items():
        (folder / "devices" / name).write_text(body)
    return library


SPECIAL_SUBCKT = f""".param {SPECIAL}__slope = 0
.subckt {SPECIAL} d g s b
.param l = 1 w = 1
m0 d g s b {SPECIAL}__model l={{l}} w={{w}}
.model {SPECIAL}__model nmos level = 54 version = 4.5
.ends {SPECIAL}
"""


def test_legacy_device_comes_whole_from_its_files(tmp_path):
    library = legacy_kit(tmp_path / "combined", {
        f"{SPECIAL}__tt.pm3.spice": SPECIAL_SUBCKT,
        f"{SPECIAL}__mismatch.corner.spice": f".param {SPECIAL}__other = 1\n",
        "sky130_fd_pr__nokit_fet__tt.pm3.spice": ".subckt sky130_fd_pr__nokit_fet d g s b\n.ends\n",
    })
    out = models.write_subset([CASES / "inverter.spice", CASES / "special.spice"], tmp_path / "subset.lib.spice",
                              library=library)
    text = out.read_text()
    assert models.subckt_names(out) == WANTED + [SPECIAL]
    assert SPECIAL_SUBCKT in text and f".param {SPECIAL}__other = 1\n" in text
    assert "nokit_fet" not in text


@pytest.mark.parametrize("device_files, message", [
    ({f"{SPECIAL}__mismatch.corner.spice": f".param {SPECIAL}__other = 1\n"}, "none of them defines its subckt"),
    ({f"{SPECIAL}__tt.pm3.spice": SPECIAL_SUBCKT + ".subckt nokit_extra a\n.ends\n"},
     "defines nokit_extra beside"),
    ({f"{SPECIAL}__tt.pm3.spice": '.include "elsewhere.spice"\n' + SPECIAL_SUBCKT}, "may not include other files"),
])
def test_bad_legacy_device_files_stop_the_builder(device_files, message, tmp_path):
    library = legacy_kit(tmp_path / "combined", device_files)
    with pytest.raises(models.ModelError, match=message):
        models.write_subset([CASES / "special.spice"], tmp_path / "subset.lib.spice", library=library)


def test_missing_legacy_device_file_stops_the_builder(tmp_path):
    library = legacy_kit(tmp_path / "combined", {f"{SPECIAL}__tt.pm3.spice": SPECIAL_SUBCKT})
    (tmp_path / "combined" / "devices" / f"{SPECIAL}__tt.pm3.spice").unlink()
    with pytest.raises(models.ModelError, match="which is missing"):
        models.write_subset([CASES / "special.spice"], tmp_path / "subset.lib.spice", library=library)


def test_command_line_writes_the_subset(tmp_path, capsys):
    out = tmp_path / "tt" / "sky130_subset.lib.spice"
    netlist = CASES / "inverter.spice"
    assert models.main(["--corner", "tt", "--out", str(out), str(netlist)]) == 0
    first = out.read_text().splitlines()[0]
    assert first == f"* generated by {models.PROGRAM} --corner tt from the devices of the cell netlists, do not edit"
    assert models.subckt_names(out) == WANTED
    assert "sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt" in capsys.readouterr().out


def test_untouched_copy_of_the_kit_builds(tmp_path):
    library = copy_kit(tmp_path / "combined")
    out = models.write_subset([CASES / "inverter.spice"], tmp_path / "subset.lib.spice", library=library)
    assert models.subckt_names(out) == WANTED


# missing and garbled inputs

@pytest.mark.parametrize("netlist, message", [
    ("absent.spice", "is missing"),
    ("empty.spice", "is empty"),
    ("no_device.spice", "instantiates no sky130_fd_pr__"),
    ("garbled_name.spice", "is not a device name"),
])
def test_bad_netlist_stops_the_builder(netlist, message, tmp_path, capsys):
    out = tmp_path / "subset.lib.spice"
    with pytest.raises(models.ModelError, match=message):
        models.write_subset([CASES / "inverter.spice", CASES / netlist], out)
    assert models.main(["--out", str(out), str(CASES / netlist)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def garble_fet_end(library):
    edit(library.parent / "continuous" / "models_fet.spice", ".ends sky130_fd_pr__nfet_01v8\n", "")


def garble_fet_name(library):
    edit(library.parent / "continuous" / "models_fet.spice", ".ends sky130_fd_pr__nfet_01v8\n", ".ends sky130_fd_pr__pfet_01v8\n")


def garble_fet_stray(library):
    edit(library.parent / "continuous" / "models_fet.spice", ".ends sky130_fd_pr__nfet_01v8\n",
         ".ends sky130_fd_pr__nfet_01v8\n.param stray = 1\n")


def garble_fet_cut(library):
    path = library.parent / "continuous" / "models_fet.spice"
    text = path.read_text()
    path.write_text(text[:text.index(".ends sky130_fd_pr__pfet_01v8_hvt")])


def garble_no_endl(library):
    edit(library, ".endl tt\n", "")


def garble_no_fet_include(library):
    edit(library, ".include continuous/models_fet.spice\n", "")


def garble_section_statement(library):
    edit(library, ".lib tt\n", ".lib tt\n.option scale=2u\n")


def garble_missing_parameters(library):
    (library.parent / "continuous" / "parameters_res_nom.spice").unlink()


def garble_global_include(library):
    edit(library.parent / "continuous" / "models_global.spice", ".option scale=1.0u\n",
         ".option scale=1.0u\n.include ../corners/tt.spice\n")


def garble_empty_global(library):
    (library.parent / "continuous" / "models_global.spice").write_text("")


def garble_missing_library(library):
    library.unlink()


@pytest.mark.parametrize("garble, message", [
    (garble_fet_end, ".subckt inside sky130_fd_pr__nfet_01v8"),
    (garble_fet_name, ".ends sky130_fd_pr__pfet_01v8 closes sky130_fd_pr__nfet_01v8"),
    (garble_fet_stray, "statement outside any subckt"),
    (garble_fet_cut, "sky130_fd_pr__pfet_01v8_hvt opened on line .* is never closed"),
    (garble_no_endl, "section tt opened on line .* is never closed"),
    (garble_no_fet_include, "includes no models_fet.spice"),
    (garble_section_statement, "cannot carry over"),
    (garble_missing_parameters, "cannot read kit file .*parameters_res_nom.spice"),
    (garble_global_include, "may not include other files"),
    (garble_empty_global, "models_global.spice is empty"),
    (garble_missing_library, "cannot read model library"),
])
def test_garbled_kit_stops_the_builder(garble, message, tmp_path):
    library = copy_kit(tmp_path / "combined")
    garble(library)
    out = tmp_path / "subset.lib.spice"
    with pytest.raises(models.ModelError, match=message):
        models.write_subset([CASES / "inverter.spice"], out, library=library)
    assert not out.exists()


def test_missing_corner_section(tmp_path):
    with pytest.raises(models.ModelError, match="no .lib hot section"):
        models.write_subset([CASES / "inverter.spice"], tmp_path / "subset.lib.spice", corner="hot")


def test_no_netlist():
    with pytest.raises(models.ModelError, match="no netlist"):
        models.subset_text([])


def test_subset_does_not_change_with_a_cell_of_the_same_devices(tmp_path):
    second = tmp_path / "second_inverter.spice"
    second.write_text((CASES / "inverter.spice").read_text().replace("subckt inverter", "subckt second_inverter"))
    one = models.write_subset([CASES / "inverter.spice"], tmp_path / "one.lib.spice")
    two = models.write_subset([CASES / "inverter.spice", second], tmp_path / "two.lib.spice")
    other = models.write_subset([CASES / "inverter.spice", CASES / "special.spice"], tmp_path / "other.lib.spice")
    assert one.read_text() == two.read_text()
    assert other.read_text() != one.read_text()
