"""Timing arcs that follow from a cell's functions, three_state expressions and ff group."""

import itertools
from dataclasses import dataclass
from pathlib import Path

from pincouple.cells import Cell, clock_of, evaluate, expression_pins, outputs_for, side_states
from pincouple.timing.kittables import kit_arc_senses

SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
DELAY_TYPES = ("combinational", "three_state_enable", "three_state_disable", "rising_edge", "falling_edge", "clear")
CONSTRAINT_TYPES = (
    "setup_rising", "hold_rising", "recovery_rising", "removal_rising",
    "setup_falling", "hold_falling", "recovery_falling", "removal_falling",
    "min_pulse_width",
)
TIMING_TYPES = DELAY_TYPES + CONSTRAINT_TYPES


@dataclass(frozen=True)
class Arc:
    """A delay arc has an output and a sense; a constraint arc has a constrained input and no sense."""

    related_pin: str
    output: str | None
    timing_sense: str | None
    timing_type: str
    constrained: str | None = None

    def __post_init__(self):
        if self.timing_type not in TIMING_TYPES:
            raise ValueError(f"unknown timing_type {self.timing_type!r}")
        if self.timing_type in DELAY_TYPES:
            if self.output is None or self.constrained is not None or self.timing_sense not in SENSES:
                raise ValueError(f"a {self.timing_type} arc needs an output and a sense, and no constrained pin")
        elif self.constrained is None or self.output is not None or self.timing_sense is not None:
            raise ValueError(f"a {self.timing_type} arc needs a constrained pin, and no output or sense")

    @property
    def pin(self) -> str:
        """The pin whose timing group holds the arc in Liberty."""
        return self.output if self.output is not None else self.constrained


@dataclass(frozen=True)
class State:
    """side holds the other inputs as cells.side_states orders them, then a flop's state variable.
    edge is the output's edge for a rising pin."""

    side: dict[str, int]
    edge: str


def _sense(edges: set[str]) -> str:
    if edges == {"rise"}:
        return "positive_unate"
    if edges == {"fall"}:
        return "negative_unate"
    return "non_unate"


def _inverse(sense: str) -> str:
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(sense, sense)


def _through(outer: str, inner: str) -> str:
    """The sense of f(g(x)) from the sense of f in g (outer) and of g in x (inner)."""
    if "non_unate" in (outer, inner):
        return "non_unate"
    return inner if outer == "positive_unate" else _inverse(inner)


def _expression_sense(cell: Cell, expression: str, pin: str) -> str | None:
    """How the expression follows pin (an input or the flop's state) over every assignment of the
    other inputs and the state, or None if it never does."""
    variables = [*cell.inputs, *cell.state_variables[:1]]
    others = [name for name in variables if name != pin]
    edges = set()
    for bits in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, bits))
        low, high = (_evaluate(cell, expression, {**values, pin: level}) for level in (0, 1))
        if low != high:
            edges.add("rise" if high else "fall")
    return _sense(edges) if edges else None


def _evaluate(cell: Cell, expression: str, values: dict[str, int]) -> int:
    if cell.ff:
        values = {**values, cell.ff.inverted_state: 1 - values[cell.ff.state]}
    return evaluate(expression, values)


def _check_pins(cell: Cell, pin: str, output: str):
    if pin not in cell.inputs:
        raise ValueError(f"{pin} is not an input of {cell.name}")
    if output not in cell.outputs:
        raise ValueError(f"{output} is not an output of {cell.name}")


def sensitising_states(cell: Cell, pin: str, output: str) -> list[State]:
    """The side states in which flipping pin flips output; an output that is off in either state does not flip."""
    _check_pins(cell, pin, output)
    state_values = [{cell.ff.state: level} for level in (0, 1)] if cell.ff else [{}]
    found = []
    for side in side_states(cell, pin):
        for state in state_values:
            context = {**side, **state}
            low = outputs_for(cell, {**context, pin: 0})[output]
            high = outputs_for(cell, {**context, pin: 1})[output]
            if low is not None and high is not None and low != high:
                found.append(State(side=context, edge="rise" if high else "fall"))
    return found


def timing_sense_of(cell: Cell, pin: str, output: str) -> str:
    """positive_unate if the output follows pin in every sensitising state, negative_unate if it
    always inverts, non_unate otherwise."""
    states = sensitising_states(cell, pin, output)
    if not states:
        raise ValueError(f"{output} of {cell.name} does not depend on {pin}")
    return _sense({state.edge for state in states})


def derive_arcs(cell: Cell) -> list[Arc]:
    """Delay arcs by output in port order, then constraint arcs by constrained pin."""
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            states = sensitising_states(cell, pin, output)
            if states:
                arcs.append(Arc(pin, output, _sense({state.edge for state in states}), "combinational"))

        # Liberty's three_state is true while the output is off, so the
        # disable arc follows the expression and the enable arc opposes it.
        if output in cell.three_state:
            expression = cell.three_state[output]
            for pin in cell.inputs:
                sense = _expression_sense(cell, expression, pin)
                if sense is not None:
                    arcs.append(Arc(pin, output, _inverse(sense), "three_state_enable"))
                    arcs.append(Arc(pin, output, sense, "three_state_disable"))

        if cell.ff:
            arcs += _flop_delay_arcs(cell, output)

    if cell.ff:
        arcs += _flop_constraint_arcs(cell)
    return arcs


def _clear_pins(cell: Cell) -> list[str]:
    if cell.ff.clear is None:
        return []
    return [pin for pin in cell.inputs if pin in expression_pins(cell.ff.clear)]


def _flop_delay_arcs(cell: Cell, output: str) -> list[Arc]:
    follows_state = _expression_sense(cell, cell.functions[output], cell.ff.state)
    if follows_state is None:
        return []
    clock, edge = clock_of(cell)
    arcs = [Arc(clock, output, "non_unate", f"{EDGE_WORDS[edge]}_edge")]

    # an asserted clear drives the state low
    for pin in _clear_pins(cell):
        clearing = _expression_sense(cell, cell.ff.clear, pin)
        if clearing is not None:
            arcs.append(Arc(pin, output, _through(follows_state, _inverse(clearing)), "clear"))
    return arcs


def _flop_constraint_arcs(cell: Cell) -> list[Arc]:
    clock, edge = clock_of(cell)
    word = EDGE_WORDS[edge]
    clears = _clear_pins(cell)

    arcs = []
    for pin in cell.inputs:
        if pin != clock and _expression_sense(cell, cell.ff.next_state, pin) is not None:
            arcs.append(Arc(clock, None, None, f"setup_{word}", constrained=pin))
            arcs.append(Arc(clock, None, None, f"hold_{word}", constrained=pin))
        if pin in clears:
            arcs.append(Arc(clock, None, None, f"recovery_{word}", constrained=pin))
            arcs.append(Arc(clock, None, None, f"removal_{word}", constrained=pin))
        if pin == clock or pin in clears:
            arcs.append(Arc(pin, None, None, "min_pulse_width", constrained=pin))
    return arcs


def differences_from_kit(cell: Cell, corner: str = "tt_025C_1v80", path: Path | None = None) -> list[str]:
    """Arcs found on one side only, and arcs whose sense differs from the kit's; empty when they agree."""
    shipped = kit_arc_senses(cell.name, corner, path)
    ours = {(arc.related_pin, arc.pin, arc.timing_type): arc.timing_sense for arc in derive_arcs(cell)}

    def named(key):
        related, pin, kind = key
        return f"{related} to {pin} {kind}"

    problems = [f"{named(key)} is in the kit only" for key in shipped if key not in ours]
    problems += [f"{named(key)} is derived but not in the kit" for key in ours if key not in shipped]
    problems += [
        f"{named(key)}: {shipped[key]} in the kit, {ours[key]} from the description"
        for key in ours if key in shipped and ours[key] != shipped[key]
    ]
    return problems
