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


def miller_share(free: float, held: float) -> float:
    if free == 0:
        raise MeasurementError("a free value of zero has no Miller share")
    return (free - held) / free


def switching_outputs(record: dict) -> list[str]:
    """The outputs that the function moves on this edge, in port order."""
    before, after = record["outputs_before"], record["outputs_after"]
    if set(before) != set(after):
        raise MeasurementError(f"outputs before {sorted(before)} and after {sorted(after)} the edge differ")
    return [output for output in before if before[output] != after[output]]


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
            held = lookup(index, pin, edge, state, "clamped", slew)
            grid = {}
            for grid_slew in measurement["slew_grid_ns"]:
                grid_free = lookup(index, pin, edge, state, "free", grid_slew)
                grid_held = lookup(index, pin, edge, state, "clamped", grid_slew)
                grid[grid_slew] = {
                    "free_ff": grid_free["threshold_ff"],
                    "held_ff": grid_held["threshold_ff"],
                    "share": miller_share(grid_free["threshold_ff"], grid_held["threshold_ff"]),
                    "free_swing_ff": grid_free["swing_ff"],
                    "held_swing_ff": grid_held["swing_ff"],
                }
            values = [entry["free_ff"] for entry in grid.values()]
            pins[pin][edge] = {
                "state": state,
                "value_ff": free["threshold_ff"],
                "held_ff": held["threshold_ff"],
                "swing_ff": free["swing_ff"],
                "held_swing_ff": held["swing_ff"],
                "share": miller_share(free["threshold_ff"], held["threshold_ff"]),
                "switching": free["switching"],
                "range_ff": [min(values), max(values)],
                "grid": grid,
            }

    arcs = []
    for record in measurement["records"]:
        if record["mode"] != "free" or record["slew_ns"] != slew:
            continue
        held = lookup(index, record["pin"], record["edge"], record["state"], "clamped", slew)
        arcs.append(
            {
                "pin": record["pin"],
                "edge": record["edge"],
                "state": record["state"],
                "switching": record["switching"],
                "switching_outputs": switching_outputs(record),
                "free_ff": record["threshold_ff"],
                "held_ff": held["threshold_ff"],
                "difference_ff": record["threshold_ff"] - held["threshold_ff"],
                "share": miller_share(record["threshold_ff"], held["threshold_ff"]),
                "free_swing_ff": record["swing_ff"],
                "held_swing_ff": held["swing_ff"],
                "swing_share": miller_share(record["swing_ff"], held["swing_ff"]),
            }
        )
    return {"pins": pins, "arcs": arcs}
