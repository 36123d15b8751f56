import math
from pathlib import Path

import numpy as np
import pytest

from pincouple.spice.raw import Plot, RawError, read_raw

CASES = Path(__file__).parent / "cases" / "raw"
RC_VARIABLES = [("v(in)", "voltage"), ("v(out)", "voltage"), ("i(v1)", "current")]
R_AC = 159.15494309189535


def size(name):
    return (CASES / name).stat().st_size


def binary_start(name):
    return (CASES / name).read_bytes().index(b"Binary:\n") + len(b"Binary:\n")


def only_plot(name):
    plots = read_raw(CASES / name)
    assert len(plots) == 1
    return plots[0]


# good files

@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw"])
def test_rc_step(name):
    plot = only_plot(name)
    assert plot.name == "Transient Analysis"
    assert plot.title == "rc step response, 1k and 1u"
    assert plot.flags == ["real"]
    assert plot.variables == [("time", "time")] + RC_VARIABLES
    assert plot.points == 71
    for values in plot.data.values():
        assert values.dtype == np.float64 and values.shape == (71,)

    time = plot.vector("time")
    assert time[0] == 0.0 and time[-1] == pytest.approx(2e-3, rel=1e-12)
    assert np.all(np.diff(time) > 0)

    # v(out) at t = RC is 1 - 1/e of the 1 V step
    out = plot.vector("v(out)")
    assert np.interp(1e-3, time, out) == pytest.approx(1 - math.exp(-1), abs=1e-3)
    assert plot.vector("v(in)")[-1] == pytest.approx(1.0, abs=1e-12)

    # the source current flows out of its positive node
    drop = plot.vector("v(in)") - out
    assert np.allclose(plot.vector("i(v1)"), -drop / 1e3, rtol=0, atol=1e-12)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_rc_low_pass(name):
    plot = only_plot(name)
    assert plot.name == "AC Analysis"
    assert plot.flags == ["complex"]
    assert plot.variables == [("frequency", "frequency")] + RC_VARIABLES
    assert plot.points == 11
    for values in plot.data.values():
        assert values.dtype == np.complex128 and values.shape == (11,)

    frequency = plot.vector("frequency")
    assert np.all(frequency.imag == 0)
    assert frequency.real == pytest.approx(np.logspace(2, 4, 11), rel=1e-12)

    # corner at 1 kHz, where H = (1 - j) / 2
    out = plot.vector("v(out)")
    assert frequency[5].real == pytest.approx(1e3, rel=1e-12)
    assert out[5].real == pytest.approx(0.5, abs=1e-9)
    assert out[5].imag == pytest.approx(-0.5, abs=1e-9)
    assert abs(out[5]) == pytest.approx(1 / math.sqrt(2), abs=1e-9)
    assert np.allclose(out, 1 / (1 + 1j * frequency.real / 1e3), rtol=0, atol=1e-9)
    assert np.allclose(plot.vector("v(in)"), 1.0, rtol=0, atol=1e-12)
    assert np.allclose(plot.vector("i(v1)"), -(1 - out) / R_AC, rtol=0, atol=1e-12)


@pytest.mark.parametrize("stem", ["rc_tran", "rc_ac"])
def test_ascii_matches_binary(stem):
    binary = only_plot(f"{stem}_binary.raw")
    ascii = only_plot(f"{stem}_ascii.raw")
    assert list(ascii.data) == list(binary.data)
    for name, values in binary.data.items():
        assert np.allclose(ascii.data[name], values, rtol=1e-14, atol=1e-300)


def test_two_plots():
    operating, transient = read_raw(CASES / "op_tran_binary.raw")

    assert operating.name == "Operating Point"
    assert operating.flags == ["real"]
    assert operating.variables == RC_VARIABLES
    assert operating.points == 1
    assert operating.vector("v(in)")[0] == pytest.approx(2.0, abs=1e-12)
    assert operating.vector("v(out)")[0] == pytest.approx(1.5, abs=1e-12)
    assert operating.vector("i(v1)")[0] == pytest.approx(-0.5e-3, abs=1e-12)

    # Thevenin 1.5 V behind 750 ohm charging 1 uF
    assert transient.name == "Transient Analysis"
    assert transient.variables == [("time", "time")] + RC_VARIABLES
    assert transient.points == 61
    time = transient.vector("time")
    out = transient.vector("v(out)")
    assert np.interp(0.75e-3, time, out) == pytest.approx(1.5 * (1 - math.exp(-1)), abs=1e-3)
    assert out[-1] == pytest.approx(1.5 * (1 - math.exp(-2)), abs=1e-3)


# vector lookup

def test_vector_ignores_case():
    plot = only_plot("rc_tran_binary.raw")
    assert plot.vector("V(OUT)") is plot.data["v(out)"]
    assert plot.vector("I(V1)") is plot.data["i(v1)"]


@pytest.mark.parametrize("missing", ["v(nothere)", "v(ou)", "v(out) ", "out"])
def test_missing_vector(missing):
    plot = only_plot("rc_tran_binary.raw")
    with pytest.raises(RawError) as caught:
        plot.vector(missing)
    assert "rc_tran_binary.raw" in str(caught.value)
    assert repr(missing)[1:-1] in str(caught.value)


def test_plot_without_path_still_names_vector():
    plot = Plot("t", "d", "Operating Point", ["real"], [("v(a)", "voltage")], 1, {"v(a)": np.zeros(1)})
    with pytest.raises(RawError, match="^plot .Operating Point. has no vector .v\\(b\\).$"):
        plot.vector("v(b)")


# damaged files

DAMAGED = [
    ("empty.raw", "line 1"),
    ("rc_tran_binary_truncated.raw", f"byte {size('rc_tran_binary_truncated.raw')}"),
    ("rc_tran_binary_padded.raw", f"byte {size('rc_tran_binary.raw')}"),
    ("rc_tran_binary_points.raw", f"byte {size('rc_tran_binary.raw')}"),
    ("rc_tran_binary_header.raw", "line 5"),
    ("rc_tran_binary_variables.raw", "line 12"),
    ("rc_tran_binary_nopoints.raw", "line 7"),
    ("rc_tran_binary_zeropoints.raw", "line 7"),
    ("rc_tran_binary_names.raw", "line 12"),
    ("rc_tran_binary_nan.raw", f"byte {binary_start('rc_tran_binary.raw') + 42 * 8}"),
    ("rc_tran_ascii_truncated.raw", "line 366"),
    ("rc_tran_ascii_padded.raw", "line 369"),
    ("rc_tran_ascii_nonnumeric.raw", "line 116"),
    ("rc_tran_ascii_nan.raw", "line 116"),
    ("rc_tran_ascii_index.raw", "line 114"),
    ("rc_tran_ascii_points.raw", "line 364"),
    ("rc_ac_ascii_complex.raw", "line 16"),
    ("rc_ac_ascii_flags.raw", "line 5"),
    ("rc_ac_ascii_variables.raw", "line 13"),
    ("rc_ac_binary_truncated.raw", f"byte {size('rc_ac_binary_truncated.raw')}"),
    ("rc_ac_binary_padded.raw", f"byte {size('rc_ac_binary.raw')}"),
    ("rc_ac_binary_newline.raw", f"byte {size('rc_ac_binary.raw')}"),
    ("op_tran_binary_truncated.raw", f"byte {size('op_tran_binary_truncated.raw')}"),
    ("op_tran_binary_points.raw", f"byte {binary_start('op_tran_binary.raw') + 2 * 3 * 8}"),
]


@pytest.mark.parametrize("name, where", DAMAGED)
def test_damaged_file_fails(name, where):
    with pytest.raises(RawError) as caught:
        read_raw(CASES / name)
    assert name in str(caught.value)
    assert f": {where}: " in str(caught.value)


def test_every_damaged_file_is_listed():
    good = {"rc_tran_binary.raw", "rc_tran_ascii.raw", "rc_ac_binary.raw", "rc_ac_ascii.raw", "op_tran_binary.raw"}
    on_disk = {path.name for path in CASES.glob("*.raw")}
    assert on_disk - good == {name for name, _ in DAMAGED}


def test_missing_file_fails():
    with pytest.raises(RawError, match="absent.raw"):
        read_raw(CASES / "absent.raw")
