"""Pin capacitance from one driven pin: threshold and whole-swing charge, and the settling rule."""

from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall")

# settling rule
SETTLE_AFTER_RAMP_S = 2e-9
# A pin that moves less than this gives a charge over a step of rounding noise, not a capacitance.
MIN_MOVE_V = 1e-3
RAIL_FRACTION = 0.01
CHARGE_DRIFT_FRACTION = 0.001
TAIL_FRACTION = 0.2


class MeasurementError(RuntimeError):
    pass


class NotSettled(MeasurementError):
    pass


@dataclass(frozen=True)
class Charge:
    threshold_f: float   # charge to the threshold crossing over the voltage change to it
    swing_f: float       # charge over the whole swing
    crossing_s: float


def cumulative_charge(time: np.ndarray, current_into_pin: np.ndarray) -> np.ndarray:
    steps = np.diff(time) * (current_into_pin[1:] + current_into_pin[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def first_crossing(time: np.ndarray, voltage: np.ndarray, level: float, after: float) -> float:
    """Time of the first crossing of level after a given time, by linear interpolation."""
    start = int(np.searchsorted(time, after))
    offset = voltage[start:] - level
    signs = np.sign(offset)
    changes = np.nonzero(signs[1:] * signs[:-1] <= 0)[0]
    changes = [index for index in changes if signs[index] != 0 or index == 0]
    if not changes:
        raise MeasurementError(f"the pin never crosses {level:.4g} V after {after:.4g} s")
    index = start + changes[0]
    v0, v1 = voltage[index], voltage[index + 1]
    if v1 == v0:
        return float(time[index])
    return float(time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0))


def pin_charge(time, pin_voltage, source_current, ramp_start_s, threshold_v) -> Charge:
    """ngspice gives the source's branch current into its positive node, so the pin receives its negative."""
    time = np.asarray(time, dtype=float)
    pin_voltage = np.asarray(pin_voltage, dtype=float)
    into_pin = -np.asarray(source_current, dtype=float)
    if time.ndim != 1 or time.size < 3 or pin_voltage.shape != time.shape or into_pin.shape != time.shape:
        raise MeasurementError("time, pin voltage and current must be equal-length vectors of at least 3 points")
    if ramp_start_s < time[0] or ramp_start_s >= time[-1]:
        raise MeasurementError(f"ramp start {ramp_start_s:.4g} s lies outside the run")

    charge = cumulative_charge(time, into_pin)
    charge = charge - np.interp(ramp_start_s, time, charge)
    start_v = float(np.interp(ramp_start_s, time, pin_voltage))
    crossing = first_crossing(time, pin_voltage, threshold_v, ramp_start_s)
    step_to_threshold = threshold_v - start_v
    swing = float(pin_voltage[-1]) - start_v
    if abs(step_to_threshold) < MIN_MOVE_V or abs(swing) < MIN_MOVE_V:
        raise MeasurementError(
            f"the pin does not move: {step_to_threshold:.3g} V to the threshold and {swing:.3g} V in all, "
            f"where each must be at least {MIN_MOVE_V:g} V"
        )
    return Charge(
        threshold_f=float(np.interp(crossing, time, charge)) / step_to_threshold,
        swing_f=float(charge[-1]) / swing,
        crossing_s=crossing,
    )


def check_settled(time, charge_swing, outputs: dict[str, np.ndarray], ramp_start_s, ramp_end_s, vdd, label="") -> None:
    """The run must reach 2 ns past the ramp, every output must end within 1% of a rail, and the
    whole-swing charge must move by less than 0.1% over the last fifth of the window."""
    time = np.asarray(time, dtype=float)
    charge_swing = np.asarray(charge_swing, dtype=float)
    if time[-1] - ramp_end_s < SETTLE_AFTER_RAMP_S * (1 - 1e-9):
        raise NotSettled(
            f"{label}: the run ends {1e9 * (time[-1] - ramp_end_s):.3f} ns after the ramp, at least "
            f"{1e9 * SETTLE_AFTER_RAMP_S:.1f} ns is needed"
        )
    for name, voltage in outputs.items():
        level = float(np.asarray(voltage)[-1])
        if min(abs(level), abs(level - vdd)) > RAIL_FRACTION * vdd:
            raise NotSettled(f"{label}: output {name} ends at {level:.4f} V, not within 1% of a rail")
    window = time[-1] - ramp_start_s
    tail_start = time[-1] - TAIL_FRACTION * window
    final = charge_swing[-1]
    drift = abs(final - np.interp(tail_start, time, charge_swing))
    if final == 0 or drift > CHARGE_DRIFT_FRACTION * abs(final):
        raise NotSettled(
            f"{label}: the whole-swing charge moves by {drift:.4g} of {final:.4g} C over the last fifth of the window"
        )


def logic_level(voltage: float, vdd: float, label: str) -> int:
    if abs(voltage) <= RAIL_FRACTION * vdd:
        return 0
    if abs(voltage - vdd) <= RAIL_FRACTION * vdd:
        return 1
    raise MeasurementError(f"{label}: {voltage:.4f} V is not within 1% of a rail")
