import ast
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import pincouple
from pincouple import cli, magictech
from pincouple.pincap import kitproof, measure
from pincouple.pincap.histograms import BIN_COUNT, BIN_EDGES_PCT, BIN_WIDTH_PCT, column_figure, group
from pincouple.timing import arcrun, bench, characterise, constraints, flop
from pincouple.timing import kitproof as timing_kitproof
from tests.test_histograms import mux_proof

CASES = Path(__file__).parent / "cases"
PACKAGE = Path(pincouple.__file__).parent


# extract section right after another section's end

def test_extract_section_that_follows_an_end_directly():
    source = CASES / "magictech" / "end_before_extract.tech"
    lines = source.read_text().splitlines()
    assert lines[lines.index("extract") - 1] == "end"
    assert magictech.extract_section(lines, str(source)) == (lines.index("extract"), len(lines) - 1)


# histogram figure

def test_legend_names_the_outermost_edges_as_open_bins():
    figure, _ = column_figure(group(mux_proof([0.01, -0.02])))
    labels = [text.get_text() for text in figure.legends[0].get_texts()]
    assert "open bin (below -60%, 130% and up)" in labels, labels


def test_drawn_range_holds_every_bin():
    figure, _ = column_figure(group(mux_proof([-0.7, 1.5])))
    drawn = [axes for axes in figure.axes if axes.patches]
    assert drawn
    for axes in drawn:
        left, right = axes.get_xlim()
        assert len(axes.patches) == 2 * BIN_COUNT
        for patch in axes.patches:
            assert left <= patch.get_x() and patch.get_x() + patch.get_width() <= right, (left, right, patch.get_x())
        # the open bins are drawn one bin wide beyond the outermost edges
        assert left <= BIN_EDGES_PCT[0] - BIN_WIDTH_PCT and right >= BIN_EDGES_PCT[-1] + BIN_WIDTH_PCT


# histogram counts against the kit proof's verdict

# ours 1.1 fF against the kit's 1.0 fF is 10.000000000000009% in floating point, which
# rounds to exactly 10% at 1e-9
PAST_TEN = (1.1 - 1.0) / 1.0


@pytest.mark.parametrize("errors", [[PAST_TEN, -0.0999, -PAST_TEN], [-PAST_TEN, -0.0999, PAST_TEN]])
def test_histogram_limit_count_agrees_with_the_kit_proof(errors):
    grouped = group(mux_proof(errors, limit=10.0))["classes"]["data"]
    rows = [{"cell": f"case_{number}", "error": error} for number, error in enumerate(errors)]
    verdict = kitproof.verdicts(rows, 10.0)
    assert grouped["within"] == len(verdict["written"]) == 1
    assert grouped["median_pct"] == verdict["all_median_pct"] == kitproof.median_error_pct(rows)


# corners

def test_every_side_reads_one_corner_table():
    for module in (bench, arcrun, characterise, constraints, flop, timing_kitproof):
        assert module.CORNERS is measure.CORNERS, module.__name__
    defined = [path.relative_to(PACKAGE).as_posix() for path in sorted(PACKAGE.rglob("*.py"))
               for node in ast.walk(ast.parse(path.read_text()))
               if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "CORNERS" for target in node.targets)]
    assert defined == ["pincap/measure.py"]


# kit proof files

def write_half(monkeypatch):
    """Every later write_text stops halfway with a full disk."""
    whole = Path.write_text

    def half(path, text, *args, **kwargs):
        whole(path, text[: len(text) // 2], *args, **kwargs)
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(Path, "write_text", half)


PROOF_MAINS = {
    "kitproof": (kitproof, "three_state/ebufn_4_measurement.json",
                 {"left_out": [], "cell_median_pct": {}, "median_pct": 4.0, "limit_pct": 25.0}),
    "timingproof": (timing_kitproof, "timing_report/a21oi_extracted.json",
                    {"cells": {}, "left_out": [], "not_characterised": {}, "both_median_pct": 4.0,
                     "limit_pct": 10.0, "passes": True}),
}


@pytest.mark.parametrize("name", PROOF_MAINS)
def test_failed_write_leaves_the_old_proof_whole(name, tmp_path, monkeypatch, capsys):
    module, given, result = PROOF_MAINS[name]
    # the shipped library has no case cells, so the proof itself is stubbed
    monkeypatch.setattr(module, "proof", lambda *arguments, **options: result)
    out = tmp_path / "proof" / "kit.json"
    arguments = [str(CASES / given), "--column", "extracted", "--out", str(out)]

    assert module.main(arguments) == 0
    assert json.loads(out.read_text()) == result
    assert [path.name for path in out.parent.iterdir()] == ["kit.json"]

    written = out.read_text()
    write_half(monkeypatch)
    try:
        status = module.main(arguments)
    except OSError as error:
        status = error
    assert out.read_text() == written
    assert status == 1 and "No space left on device" in capsys.readouterr().err


def test_failed_text_write_leaves_the_old_file_and_no_part(tmp_path, monkeypatch):
    out = tmp_path / "sample"
    cli.write_text(out, "whole\n")
    write_half(monkeypatch)
    with pytest.raises(OSError, match="No space left on device"):
        cli.write_text(out, "new text that stops halfway\n")
    assert out.read_text() == "whole\n"
    assert [path.name for path in tmp_path.iterdir()] == ["sample"]


# runner messages

LIBRARIES = [f"/models/{name}.lib.spice" for name in ("zeta", "alpha", "mu", "beta", "omega", "kappa")]
ORDER_SCRIPT = """
import sys
from pathlib import Path
from pincouple.spice import runner
deck = "".join(f".lib {library} tt\\n" for library in sys.argv[1:])
try:
    runner.Job(deck=deck, vectors=(), label="six libraries", models=Path("/models/other.lib.spice"))
except runner.SimulationError as error:
    print(error)
print(list(map(str, {Path(library) for library in sys.argv[1:]})))
"""


def test_model_library_message_reads_the_same_under_every_hash_seed():
    expected = f"six libraries: the deck loads {sorted(LIBRARIES)}, the job names ['/models/other.lib.spice']"
    set_orders = []
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(PACKAGE.parent))
        run = subprocess.run([sys.executable, "-c", ORDER_SCRIPT, *LIBRARIES], capture_output=True, text=True,
                             env=environment, timeout=60)
        assert run.returncode == 0, run.stderr
        message, set_order = run.stdout.splitlines()
        assert message == expected, f"PYTHONHASHSEED={seed}"
        set_orders.append(set_order)
    # the case tells only if some seed's set order is not the sorted one
    assert any(order != str(sorted(LIBRARIES)) for order in set_orders), set_orders
