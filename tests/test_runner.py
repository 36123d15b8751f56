import shutil
from pathlib import Path

import numpy as np
import pytest

from pincouple.spice import deck, runner

CASES = Path(__file__).parent / "cases" / "runner"


def rc_deck(resistance="1k", extra=""):
    return deck.render(
        (CASES / "rc.sp").read_text(),
        resistance=resistance,
        extra=extra,
        raw=runner.RAW_NAME,
    )


def job(text, vectors=("v(out)",), includes=()):
    return runner.Job(deck=text, vectors=vectors, includes=includes, label="rc test")


def test_rc_step_and_cache(tmp_path):
    first = runner.run(job(rc_deck()), tmp_path)
    assert not first.cached
    time, out = first.vectors["time"], first.vectors["v(out)"]
    # R = 1 kohm, C = 1 pF, so v(out) reaches 1 - 1/e of the step at 1 ns
    assert np.interp(1e-9, time, out) == pytest.approx(1 - np.exp(-1), rel=2e-3)
    second = runner.run(job(rc_deck()), tmp_path)
    assert second.cached and second.key == first.key
    assert np.array_equal(second.vectors["v(out)"], out)


def test_only_the_asked_vectors_are_saved(tmp_path):
    result = runner.run(job(rc_deck()), tmp_path)
    header = (result.entry / runner.RAW_NAME).read_bytes().split(b"Binary:")[0].decode()
    assert "v(out)" in header and "v(in)" not in header


def test_failing_deck_raises(tmp_path):
    with pytest.raises(runner.SimulationError):
        runner.run(job(rc_deck(extra="xbad in out nosuchsubckt")), tmp_path)


def test_error_line_in_log_raises(tmp_path):
    text = rc_deck(extra=".control\necho Error: planted line\n.endc")
    with pytest.raises(runner.SimulationError, match="error line"):
        runner.run(job(text), tmp_path)


def test_missing_vector_raises(tmp_path):
    with pytest.raises(runner.SimulationError, match="v\\(nowhere\\)"):
        runner.run(job(rc_deck(), vectors=("v(out)", "v(nowhere)")), tmp_path)


def test_changed_include_changes_the_key(tmp_path):
    netlist = tmp_path / "part.spice"
    netlist.write_text("* part\n.subckt part a b\nr1 a b 1k\n.ends\n")
    text = rc_deck(extra=".include part.spice\nxpart out 0 part")
    before = runner.cache_key(job(text, includes=(netlist,)))
    netlist.write_text("* part\n.subckt part a b\nr1 a b 2k\n.ends\n")
    after = runner.cache_key(job(text, includes=(netlist,)))
    assert before != after
    assert runner.run(job(text, includes=(netlist,)), tmp_path / "cache").vectors["v(out)"][-1] < 0.7


def test_changed_model_file_changes_the_key(tmp_path):
    top = tmp_path / "top.lib.spice"
    reached = tmp_path / "part.spice"
    top.write_text("* models\n.lib tt\n.include part.spice\n.endl tt\n")
    reached.write_text("* part\n.subckt part a b\nr1 a b 1k\n.ends\n")
    text = rc_deck(extra=f".lib {top} tt\nxpart out 0 part")

    def key():
        return runner.cache_key(runner.Job(deck=text, vectors=("v(out)",), label="rc test", models=top))

    first = key()
    assert key() == first
    reached.write_text("* part\n.subckt part a b\nr1 a b 2k\n.ends\n")
    second = key()
    top.write_text("* models, edited\n.lib tt\n.include part.spice\n.endl tt\n")
    assert len({first, second, key()}) == 3


def test_deck_must_load_the_job_models(tmp_path):
    top = tmp_path / "top.lib.spice"
    top.write_text("* models\n.lib tt\n.endl tt\n")
    with pytest.raises(runner.SimulationError, match="the job names none"):
        job(rc_deck(extra=f".lib {top} tt"))
    with pytest.raises(runner.SimulationError, match="absolute"):
        runner.Job(deck=rc_deck(extra=".lib top.lib.spice tt"), vectors=(), models=Path("top.lib.spice"))
    runner.Job(deck=rc_deck(extra=f".lib {top} tt"), vectors=(), models=top)


def test_missing_include_raises(tmp_path):
    with pytest.raises(runner.SimulationError, match="missing"):
        runner.cache_key(job(rc_deck(), includes=(tmp_path / "absent.spice",)))


def test_entry_without_marker_is_never_used(tmp_path):
    first = runner.run(job(rc_deck()), tmp_path)
    (first.entry / runner.MARKER).unlink()
    (first.entry / runner.RAW_NAME).write_bytes(b"garbage")
    again = runner.run(job(rc_deck()), tmp_path)
    assert not again.cached
    assert np.array_equal(again.vectors["v(out)"], first.vectors["v(out)"])


def test_instance_limit():
    with pytest.raises(runner.SimulationError, match="limit"):
        runner.Job(deck="", vectors=(), label="too many", instances=runner.MAX_INSTANCES + 1)
    runner.Job(deck="", vectors=(), label="at the limit", instances=runner.MAX_INSTANCES)


def test_pool_runs_every_job(tmp_path):
    jobs = [job(rc_deck(resistance=value)) for value in ("1k", "2k")]
    results = runner.run_all(jobs, tmp_path, workers=2)
    assert results[0].vectors["v(out)"][-1] > results[1].vectors["v(out)"][-1]


def test_deck_fields():
    assert deck.render("a {x} b", x=1) == "a 1 b"
    with pytest.raises(deck.DeckError):
        deck.render("a {x} {y}", x=1)
    with pytest.raises(deck.DeckError):
        deck.render("a {x}", x=1, z=2)
    with pytest.raises(deck.DeckError):
        deck.template("nokit_bench")


def test_model_identity_walks_every_include():
    models = CASES / "models"
    names = sorted(path.name for path in runner.included_files(models / "top.lib.spice"))
    assert names == ["corner.spice", "extra.spice", "fet.spice", "top.lib.spice"]


def test_missing_model_file_raises():
    with pytest.raises(runner.SimulationError, match="nokit"):
        runner.included_files(CASES / "models" / "broken.lib.spice")


def test_bare_model_name_keeps_the_key_in_a_moved_project(tmp_path):
    keys = []
    for folder in ("first", "second"):
        top = tmp_path / folder / "subset.lib.spice"
        top.parent.mkdir()
        top.write_text("* models\n.lib tt\n.param shift=0\n.endl tt\n")
        assert runner.deck_models_name(top) == "subset.lib.spice"
        text = rc_deck(extra=".lib subset.lib.spice tt")
        keys.append(runner.cache_key(runner.Job(deck=text, vectors=("v(out)",), label="rc test", models=top)))
    assert keys[0] == keys[1]


def test_bare_model_name_is_copied_into_the_run(tmp_path):
    top = tmp_path / "subset.lib.spice"
    top.write_text("* models\n.lib tt\n.param shift=0\n.endl tt\n")
    text = rc_deck(extra=".lib subset.lib.spice tt")
    result = runner.run(runner.Job(deck=text, vectors=("v(out)",), label="rc test", models=top), tmp_path / "cache")
    assert result.vectors["v(out)"].size > 3
    assert not (result.entry / "subset.lib.spice").exists()


def test_library_that_reaches_other_files_is_named_by_its_path(tmp_path):
    (tmp_path / "part.spice").write_text("* part\n.param shift=0\n")
    top = tmp_path / "top.lib.spice"
    top.write_text("* models\n.lib tt\n.include part.spice\n.endl tt\n")
    assert runner.deck_models_name(top) == str(top)
    text = rc_deck(extra=".lib top.lib.spice tt")
    with pytest.raises(runner.SimulationError, match="reaches other files"):
        runner.run(runner.Job(deck=text, vectors=("v(out)",), label="rc test", models=top), tmp_path / "cache")


def test_cpu_tally_adds_records_and_counts_decks_without_one():
    tally = {}
    for cpu in (1.25, None, 2.5, None):
        runner.count_cpu(tally, runner.Result("key", {}, 0, True, Path("entry"), cpu))
    assert tally == {"ngspice_cpu_s": 3.75, "decks_without_cpu": 2}
