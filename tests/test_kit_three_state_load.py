"""The kit's ebufn timing tables are indexed by the load plus Z's own capacitance."""

import math

import pytest

from pincouple import kit
from pincouple.timing.kittables import kit_timing

CORNER_NAME = "tt_025C_1v80"
CELLS = ("ebufn_1", "ebufn_2", "ebufn_4", "ebufn_8")

# The kit prints pin capacitance to 1e-6 pF and its timing axes to six significant digits, so a point
# is matched within half a printed step of each. A tighter bound fails on the kit's own rounding
# (ebufn_4's last load point is 5e-7 pF off).
CAPACITANCE_STEP = 1e-6


def axis_step(value: float) -> float:
    return 10.0 ** (math.floor(math.log10(abs(value))) - 5)


def z_pin(cell):
    group = kit.cell_group(kit.full_name(cell), kit.shipped_liberty(CORNER_NAME))
    pins = [pin for pin in group.groups if pin.name == "pin" and pin.args == ["Z"]]
    assert len(pins) == 1, f"{cell} has {len(pins)} Z pin groups"
    return pins[0]


def power_axis(cell, pin) -> list[float]:
    axes = set()
    for power in (group for group in pin.groups if group.name == "internal_power"):
        for table in power.groups:
            axes |= {args[0] for name, args, _ in table.complex if name == "index_2"}
    assert len(axes) == 1, f"{cell} Z: {len(axes)} different internal_power index_2 axes"
    return [float(value) for value in axes.pop().split(",")]


def timing_axes(cell) -> list[tuple[str, tuple[float, ...]]]:
    return [(f"{cell} {group.related_pin} to Z {group.timing_type} {name}", table.index_2)
            for group in kit_timing(cell, CORNER_NAME) if group.pin == "Z"
            for name, table in group.tables.items() if table.index_2]


def misses(power, axes, capacitance) -> list[str]:
    found = []
    for where, axis in axes:
        assert len(axis) == len(power), f"{where}: {len(axis)} loads against {len(power)} internal_power loads"
        for point, load in zip(axis, power):
            tolerance = 0.5 * axis_step(point) + 0.5 * CAPACITANCE_STEP
            if abs(point - (load + capacitance)) > tolerance * (1 + 1e-9):
                found.append(f"{where}: {point} pF against {load} + {capacitance:.6f} pF")
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_z_load_axis_is_the_power_axis_plus_z_capacitance(cell):
    pin = z_pin(cell)
    capacitance = float(pin.attributes["capacitance"][0])
    power = power_axis(cell, pin)
    axes = timing_axes(cell)

    # A to Z and the enable arc have four tables each, the disable arc two with loads
    assert len(axes) == 10, [where for where, _ in axes]
    assert misses(power, axes, capacitance) == []

    # one printed step of Z's capacitance either way misses
    for other in (capacitance - CAPACITANCE_STEP, capacitance + CAPACITANCE_STEP):
        assert misses(power, axes, other), f"{cell}: Z at {other:.6f} pF fits every point too"
