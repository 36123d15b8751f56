"""Written values, ranges and the Miller split from a cell's measurement records."""

from pincouple.pincap.method import EDGES, MeasurementError


def _key(record: dict) -> tuple:
    return (record["pin"], record["edge"], tuple(sorted(record["state"].items())), record["mode"], record["slew_ns"])


def index_records(records: list[dict]) -> dict:
    index = {}
    for record in records:
        key = _key(record)
        if key in index:
            raise MeasurementError(f"two records for {key}")
        index[key] = record
    return index


def lookup(index: dict, pin: str, edge: str, state: dict, mode: str, slew_ns: float) -> dict:
    key = (pin, edge, tuple(sorted(state.items())), mode, slew_ns)
    if key not in index:
        raise MeasurementError(f"no record for {pin} {edge} {mode} at {slew_ns} ns in state {state}")
    return index[key]


def miller_share(free: float, held: float | None) -> float | None:
    """None where there is no held value (a three-state output driven from outside)."""
    if held is None:
        return None
    if free == 0:
        raise MeasurementError("a free value of zero has no Miller share")
    return (free - held) / free


def switching_outputs(record: dict) -> list[str]:
    """The outputs that the function moves on this edge, in port order. An output that is enabled
    by the edge starts at the opposite rail, so it moves; one that is disabled floats, so it does not."""
    before, after = record["outputs_before"], record["outputs_after"]
    if set(before) != set(after):
        raise MeasurementError(f"outputs before {sorted(before)} and after {sorted(after)} the edge differ")
    return [output for output in before if after[output] is not None and before[output] != after[output]]


def held_record(index: dict, record: dict, slew_ns: float) -> dict | None:
    """The clamped record of the same pin, edge and state, or None for a pin that has no clamped runs
    at all; a pin that has some must have every one."""
    try:
        return lookup(index, record["pin"], record["edge"], record["state"], "clamped", slew_ns)
    except MeasurementError:
        if any(key[0] == record["pin"] and key[3] == "clamped" for key in index):
            raise
        return None


def _threshold(record: dict | None) -> float | None:
    return None if record is None else record["threshold_ff"]


def _swing(record: dict | None) -> float | None:
    return None if record is None else record["swing_ff"]


def summarize(measurement: dict) -> dict:
    index = index_records(measurement["records"])
    slew = measurement["written_slew_ns"]
    pins = {}
    for record in measurement["records"]:
        pins.setdefault(record["pin"], {})
    for pin in pins:
        for edge in EDGES:
            state = measurement["written_states"][f"{pin}/{edge}"]
            free = lookup(index, pin, edge, state, "free", slew)
            held = held_record(index, free, slew)
            grid = {}
            for grid_slew in measurement["slew_grid_ns"]:
                grid_free = lookup(index, pin, edge, state, "free", grid_slew)
                grid_held = held_record(index, grid_free, grid_slew)
                grid[grid_slew] = {
                    "free_ff": grid_free["threshold_ff"],
                    "held_ff": _threshold(grid_held),
                    "share": miller_share(grid_free["threshold_ff"], _threshold(grid_held)),
                    "free_swing_ff": grid_free["swing_ff"],
                    "held_swing_ff": _swing(grid_held),
                }
            values = [entry["free_ff"] for entry in grid.values()]
            pins[pin][edge] = {
                "state": state,
                "value_ff": free["threshold_ff"],
                "held_ff": _threshold(held),
                "swing_ff": free["swing_ff"],
                "held_swing_ff": _swing(held),
                "share": miller_share(free["threshold_ff"], _threshold(held)),
                "switching": free["switching"],
                "range_ff": [min(values), max(values)],
                "grid": grid,
            }

    arcs = []
    for record in measurement["records"]:
        if record["mode"] != "free" or record["slew_ns"] != slew:
            continue
        held = held_record(index, record, slew)
        arcs.append(
            {
                "pin": record["pin"],
                "edge": record["edge"],
                "state": record["state"],
                "switching": record["switching"],
                "switching_outputs": switching_outputs(record),
                "free_ff": record["threshold_ff"],
                "held_ff": _threshold(held),
                "difference_ff": None if held is None else record["threshold_ff"] - held["threshold_ff"],
                "share": miller_share(record["threshold_ff"], _threshold(held)),
                "free_swing_ff": record["swing_ff"],
                "held_swing_ff": _swing(held),
                "swing_share": miller_share(record["swing_ff"], _swing(held)),
            }
        )
    return {"pins": pins, "arcs": arcs}
