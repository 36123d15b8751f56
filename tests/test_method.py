import numpy as np
import pytest

from pincouple.pincap.measure import Record, pick_written
from pincouple.pincap.method import (
    SETTLE_AFTER_RAMP_S,
    MeasurementError,
    check_settled,
    cumulative_charge,
    logic_level,
    pin_charge,
)

VDD = 1.8


def ramp_case(capacitance=10e-15, ramp=0.25e-9, start=0.1e-9, stop=2.5e-9, points=2001, rising=True):
    time = np.linspace(0, stop, points)
    fraction = np.clip((time - start) / ramp, 0, 1)
    voltage = VDD * fraction if rising else VDD * (1 - fraction)
    slope = np.gradient(voltage, time)
    slope[(time < start) | (time > start + ramp)] = 0
    # branch current of the driving source, which ngspice counts into its positive node
    return time, voltage, -capacitance * slope


def settled_case(stop_after_ramp=2.1e-9, output_level=VDD, drift=0.0):
    start, ramp = 0.1e-9, 0.25e-9
    time = np.linspace(0, start + ramp + stop_after_ramp, 3001)
    charge = 1e-14 * np.clip((time - start) / ramp, 0, 1)
    window = time[-1] - start
    tail = time >= time[-1] - 0.2 * window
    charge = charge + np.where(tail, drift * 1e-14 * (time - (time[-1] - 0.2 * window)) / (0.2 * window), 0)
    outputs = {"Y": np.full_like(time, output_level)}
    return time, charge, outputs, start, start + ramp


# threshold and whole-swing charge


@pytest.mark.parametrize("rising", [True, False])
def test_linear_capacitor_by_both_definitions(rising):
    time, voltage, current = ramp_case(rising=rising)
    charge = pin_charge(time, voltage, current, 0.1e-9, VDD / 2)
    assert charge.threshold_f == pytest.approx(10e-15, rel=1e-3)
    assert charge.swing_f == pytest.approx(10e-15, rel=1e-3)
    assert charge.crossing_s == pytest.approx(0.1e-9 + 0.125e-9, rel=1e-3)


def test_threshold_charge_counts_only_up_to_the_crossing():
    time, voltage, current = ramp_case()
    late = time > 0.1e-9 + 0.125e-9
    current = np.where(late, 3 * current, current)
    charge = pin_charge(time, voltage, current, 0.1e-9, VDD / 2)
    assert charge.threshold_f == pytest.approx(10e-15, rel=2e-2)
    assert charge.swing_f == pytest.approx(20e-15, rel=2e-2)


def test_cumulative_charge_of_constant_current():
    time = np.linspace(0, 1e-9, 11)
    assert cumulative_charge(time, np.full(11, 1e-3))[-1] == pytest.approx(1e-12)


@pytest.mark.parametrize(
    "mangle",
    [
        lambda t, v, i: (t, v[:-1], i),
        lambda t, v, i: (t[:2], v[:2], i[:2]),
        lambda t, v, i: (t, np.zeros_like(v), i),
    ],
)
def test_garbled_input_fails(mangle):
    time, voltage, current = ramp_case()
    with pytest.raises(MeasurementError):
        pin_charge(*mangle(time, voltage, current), 0.1e-9, VDD / 2)


def test_three_points_are_enough():
    # 10 fF driven by a 1 ns ramp, with the current back to zero by the last point
    current = 10e-15 * VDD / 1e-9
    time = np.array([0.0, 1e-9, 2e-9])
    voltage = np.array([0.0, VDD, VDD])
    into_pin = np.array([current, current, -current])
    charge = pin_charge(time, voltage, -into_pin, 0.0, VDD / 2)
    assert charge.threshold_f == pytest.approx(10e-15)
    assert charge.swing_f == pytest.approx(10e-15)
    assert charge.crossing_s == pytest.approx(0.5e-9)


def test_pin_that_returns_to_its_start_fails():
    time, voltage, current = ramp_case()
    falling = time > 1.0e-9
    voltage = np.where(falling, np.clip(VDD - VDD * (time - 1.0e-9) / 0.25e-9, 0, VDD), voltage)
    assert voltage[-1] == 0.0
    # Measure from 0.05 ns, where the pin still sits at exactly 0 V, so the swing is exactly zero.
    with pytest.raises(MeasurementError, match="does not move"):
        pin_charge(time, voltage, current, 0.05e-9, VDD / 2)


def test_ramp_start_outside_the_run_fails():
    time, voltage, current = ramp_case()
    with pytest.raises(MeasurementError):
        pin_charge(time, voltage, current, 5e-9, VDD / 2)


# settling rule, a case on each side of every limit


def test_settled_run_passes():
    check_settled(*settled_case(), VDD)


def test_window_just_short_of_two_nanoseconds_fails():
    check_settled(*settled_case(stop_after_ramp=2.0e-9), VDD)
    with pytest.raises(MeasurementError, match="after the ramp"):
        check_settled(*settled_case(stop_after_ramp=1.99e-9), VDD)


def test_run_ending_at_the_settling_limit_passes():
    check_settled(*settled_case(stop_after_ramp=SETTLE_AFTER_RAMP_S), VDD)

    # The rule allows one part in 1e9 for rounding of the time axis, so the
    # last accepted end lies that far short of 2 ns.
    time, charge, outputs, start, end = settled_case(stop_after_ramp=SETTLE_AFTER_RAMP_S * (1 - 1e-9))
    assert time[-1] - end == SETTLE_AFTER_RAMP_S * (1 - 1e-9)
    check_settled(time, charge, outputs, start, end, VDD)


def test_output_just_outside_one_percent_of_a_rail_fails():
    check_settled(*settled_case(output_level=VDD * 0.991), VDD)
    with pytest.raises(MeasurementError, match="within 1%"):
        check_settled(*settled_case(output_level=VDD * 0.989), VDD)
    check_settled(*settled_case(output_level=VDD * 0.009), VDD)
    with pytest.raises(MeasurementError, match="within 1%"):
        check_settled(*settled_case(output_level=VDD * 0.011), VDD)


def test_charge_drift_just_past_a_tenth_of_a_percent_fails():
    check_settled(*settled_case(drift=0.0009), VDD)
    with pytest.raises(MeasurementError, match="last fifth"):
        check_settled(*settled_case(drift=0.0011), VDD)


def test_logic_level():
    assert logic_level(1.79, VDD, "") == 1
    assert logic_level(0.01, VDD, "") == 0
    with pytest.raises(MeasurementError):
        logic_level(0.9, VDD, "")


# written state: the greatest free value at 0.15 ns


def record(state, value, mode="free", slew=0.15):
    return Record("A", "rise", state, mode, slew, value, value, True, {}, {})


@pytest.mark.parametrize("order", [1, -1])
def test_written_state_is_the_greatest_in_either_order(order):
    records = [record({"B": 0}, 2.0), record({"B": 1}, 2.5), record({"B": 1}, 9.0, mode="clamped"), record({"B": 0}, 9.0, slew=1.5)]
    best = pick_written(records[::order], "A", "rise")
    assert best.state == {"B": 1} and best.threshold_ff == 2.5


def test_written_state_needs_a_free_record():
    with pytest.raises(MeasurementError):
        pick_written([record({"B": 0}, 2.0, mode="clamped")], "A", "rise")
