"""Pins, logic and supplies of the cells we measure."""

import itertools
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .kit import LIBRARY, full_name, short_name, verilog_file

PIN_CLASSES = ("data", "select", "carry", "clock", "reset", "scan", "enable", "three-state output")
RAIL_LEVELS = ("VPWR", "VGND")
THREE_STATE_CLASS = "three-state output"


# Liberty function expressions

_EXPRESSION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01](?![A-Za-z0-9_]))|(?P<operator>[!'&*|+^()]))")


def _expression_tokens(expression: str) -> list[tuple[str, str]]:
    tokens = []
    position = 0
    while expression[position:].strip():
        match = _EXPRESSION_TOKEN.match(expression, position)
        if match is None:
            raise ValueError(f"garbled expression {expression!r} at {expression[position:].strip()!r}")
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    return tokens


class _Evaluator:
    # Liberty binds inversion first, then XOR, then AND, then OR.

    def __init__(self, expression: str, values: dict[str, int]):
        self.expression = expression
        self.values = values
        self.tokens = _expression_tokens(expression)
        self.position = 0

    def fail(self, reason: str):
        raise ValueError(f"garbled expression {self.expression!r}: {reason}")

    def peek(self) -> tuple[str, str] | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def accept(self, *operators: str) -> bool:
        token = self.peek()
        if token and token[0] == "operator" and token[1] in operators:
            self.position += 1
            return True
        return False

    def run(self) -> int:
        if not self.tokens:
            self.fail("it is empty")
        result = self.either()
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()[1]!r}")
        return result

    def either(self) -> int:
        result = self.both()
        while self.accept("|", "+"):
            result |= self.both()
        return result

    def both(self) -> int:
        result = self.exclusive()
        while True:
            token = self.peek()
            if self.accept("&", "*"):
                result &= self.exclusive()
            elif token and (token[0] != "operator" or token[1] in "(!"):
                result &= self.exclusive()
            else:
                return result

    def exclusive(self) -> int:
        result = self.inverted()
        while self.accept("^"):
            result ^= self.inverted()
        return result

    def inverted(self) -> int:
        if self.accept("!"):
            return 1 - self.inverted()
        result = self.primary()
        while self.accept("'"):
            result = 1 - result
        return result

    def primary(self) -> int:
        token = self.peek()
        if token is None:
            self.fail("it ends early")
        kind, text = token
        self.position += 1
        if kind == "constant":
            return int(text)
        if kind == "name":
            if text not in self.values:
                raise ValueError(f"unknown pin {text} in {self.expression!r}")
            return self.values[text]
        if text == "(":
            result = self.either()
            if not self.accept(")"):
                self.fail("unbalanced parenthesis")
            return result
        self.fail(f"unexpected {text!r}")


def evaluate(expression: str, values: dict[str, int]) -> int:
    for pin, value in values.items():
        if value not in (0, 1):
            raise ValueError(f"pin {pin} is {value!r}, not 0 or 1")
    return _Evaluator(expression, {pin: int(value) for pin, value in values.items()}).run()


# Cell descriptions

@dataclass(frozen=True)
class FlipFlop:
    # the ff ("IQ", "IQ_N") group of Liberty
    state: str
    inverted_state: str
    clocked_on: str
    next_state: str
    clear: str | None = None

    @property
    def variables(self) -> tuple[str, str]:
        return (self.state, self.inverted_state)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]
    pin_class: dict[str, str]
    power: dict[str, str]
    three_state: dict[str, str] = field(default_factory=dict)
    ff: FlipFlop | None = None

    def __post_init__(self):
        problems = []
        if len(set(self.ports)) != len(self.ports):
            problems.append("a port is listed twice")
        named = [*self.inputs, *self.outputs, *self.power]
        if sorted(named) != sorted(self.ports):
            problems.append("inputs, outputs and supplies do not cover the ports exactly once")
        if tuple(pin for pin in self.ports if pin in self.inputs) != self.inputs:
            problems.append("inputs are not in port order")
        if set(self.functions) != set(self.outputs):
            problems.append("every output needs one function")
        if not set(self.three_state) <= set(self.outputs):
            problems.append("a three_state expression names a pin that is not an output")
        if set(self.pin_class) != set(self.inputs) | set(self.three_state):
            problems.append("every input and three-state output needs one pin class")
        if not set(self.pin_class.values()) <= set(PIN_CLASSES):
            problems.append(f"pin classes must be among {', '.join(PIN_CLASSES)}")
        elif {pin for pin, kind in self.pin_class.items() if kind == THREE_STATE_CLASS} != set(self.three_state):
            problems.append(f"exactly the outputs with a three_state expression are of class {THREE_STATE_CLASS}")
        if not set(self.power.values()) <= set(RAIL_LEVELS):
            problems.append("supply ports must sit at VPWR or VGND")

        # every expression must parse and name only pins it may use
        state = self.ff.variables if self.ff else ()
        if self.ff and (len(set(state)) != 2 or set(state) & set(self.ports)):
            problems.append("the ff state variables must be two names that are not ports")
        expressions = [(f"function of {pin}", text, (*self.inputs, *state)) for pin, text in self.functions.items()]
        expressions += [(f"three_state of {pin}", text, self.inputs) for pin, text in self.three_state.items()]
        if self.ff:
            expressions += [("ff clocked_on", self.ff.clocked_on, self.inputs)]
            expressions += [("ff next_state", self.ff.next_state, (*self.inputs, *state))]
            if self.ff.clear is not None:
                expressions += [("ff clear", self.ff.clear, self.inputs)]
        for owner, text, allowed in expressions:
            try:
                evaluate(text, dict.fromkeys(allowed, 0))
            except ValueError as error:
                problems.append(f"{owner}: {error}")

        if problems:
            raise ValueError(f"cell {self.name}: " + "; ".join(problems))

    @property
    def state_variables(self) -> tuple[str, ...]:
        return self.ff.variables if self.ff else ()


# Bias ports follow their rails, so the wells sit at vdd and 0.
_POWER = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}


def _inverter(base: str) -> Cell:
    return Cell(
        name=f"{LIBRARY}__{base}",
        ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
        inputs=("A",),
        outputs=("Y",),
        functions={"Y": "!A"},
        pin_class={"A": "data"},
        power=dict(_POWER),
    )


def _buffer(base: str) -> Cell:
    return Cell(
        name=f"{LIBRARY}__{base}",
        ports=("A", "VGND", "VNB", "VPB", "VPWR", "X"),
        inputs=("A",),
        outputs=("X",),
        functions={"X": "A"},
        pin_class={"A": "data"},
        power=dict(_POWER),
    )


def _two_input(base: str, output: str, function: str) -> Cell:
    return Cell(
        name=f"{LIBRARY}__{base}",
        ports=("A", "B", "VGND", "VNB", "VPB", "VPWR", output),
        inputs=("A", "B"),
        outputs=(output,),
        functions={output: function},
        pin_class={"A": "data", "B": "data"},
        power=dict(_POWER),
    )


# Candidates for the mapping cells (architecture, Cells for mapping): ABC needs a buffer and a
# two-input gate besides an inverter, and they are chosen by their measured pin capacitance.
BUFFER_CANDIDATES = ("buf_1", "buf_2", "buf_4", "buf_8", "clkbuf_4", "clkbuf_8")
GATE_CANDIDATES = ("nand2_1", "nor2_1", "and2_1")

CELLS: dict[str, Cell] = {
    entry.name: entry
    for entry in (
        _inverter("clkinv_8"),
        Cell(
            name=f"{LIBRARY}__a2bb2oi_1",
            ports=("A1_N", "A2_N", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "Y"),
            inputs=("A1_N", "A2_N", "B1", "B2"),
            outputs=("Y",),
            functions={"Y": "!((!A1_N & !A2_N) | (B1 & B2))"},
            pin_class={"A1_N": "data", "A2_N": "data", "B1": "data", "B2": "data"},
            power=dict(_POWER),
        ),
        _inverter("inv_1"),
        _inverter("inv_2"),
        _inverter("inv_4"),
        _inverter("inv_8"),
        _inverter("inv_16"),
        *(_buffer(base) for base in BUFFER_CANDIDATES),
        _two_input("nand2_1", "Y", "!(A & B)"),
        _two_input("nor2_1", "Y", "!(A | B)"),
        _two_input("and2_1", "X", "A & B"),
        Cell(
            name=f"{LIBRARY}__mux4_2",
            ports=("A0", "A1", "A2", "A3", "S0", "S1", "VGND", "VNB", "VPB", "VPWR", "X"),
            inputs=("A0", "A1", "A2", "A3", "S0", "S1"),
            outputs=("X",),
            functions={"X": "(A0 & !S0 & !S1) | (A1 & S0 & !S1) | (A2 & !S0 & S1) | (A3 & S0 & S1)"},
            pin_class={"A0": "data", "A1": "data", "A2": "data", "A3": "data", "S0": "select", "S1": "select"},
            power=dict(_POWER),
        ),
        Cell(
            name=f"{LIBRARY}__fa_2",
            ports=("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"),
            inputs=("A", "B", "CIN"),
            outputs=("COUT", "SUM"),
            functions={"COUT": "(A & B) | (A & CIN) | (B & CIN)", "SUM": "A ^ B ^ CIN"},
            pin_class={"A": "data", "B": "data", "CIN": "carry"},
            power=dict(_POWER),
        ),
        # Z is off while TE_B is high, as in Liberty's three_state attribute.
        Cell(
            name=f"{LIBRARY}__ebufn_4",
            ports=("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"),
            inputs=("A", "TE_B"),
            outputs=("Z",),
            functions={"Z": "A"},
            pin_class={"A": "data", "TE_B": "enable", "Z": THREE_STATE_CLASS},
            power=dict(_POWER),
            three_state={"Z": "TE_B"},
        ),
        Cell(
            name=f"{LIBRARY}__sdfrtp_1",
            ports=("CLK", "D", "RESET_B", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"),
            inputs=("CLK", "D", "RESET_B", "SCD", "SCE"),
            outputs=("Q",),
            functions={"Q": "IQ"},
            pin_class={"CLK": "clock", "D": "data", "RESET_B": "reset", "SCD": "scan", "SCE": "scan"},
            power=dict(_POWER),
            ff=FlipFlop(
                state="IQ",
                inverted_state="IQ_N",
                clocked_on="CLK",
                next_state="(D & !SCE) | (SCD & SCE)",
                clear="!RESET_B",
            ),
        ),
    )
}


def cell(name: str) -> Cell:
    try:
        return CELLS[full_name(name)]
    except KeyError:
        raise KeyError(f"no cell description for {name}") from None


def expression_pins(expression: str) -> set[str]:
    return {text for kind, text in _expression_tokens(expression) if kind == "name"}


def outputs_for(cell: Cell, values: dict[str, int]) -> dict[str, int | None]:
    """Output levels, with None for an output whose three_state expression holds (the driver is off).

    A flop's outputs also need its state variable (IQ), and the inverted one is derived from it.
    """
    names = [*cell.inputs, *cell.state_variables[:1]]
    if set(values) != set(names):
        raise ValueError(f"{cell.name} needs values for exactly {', '.join(names)}, got {', '.join(values)}")
    inputs = {pin: values[pin] for pin in cell.inputs}
    values = dict(values)
    if cell.ff:
        state = values[cell.ff.state]
        if state not in (0, 1):
            raise ValueError(f"state {cell.ff.state} is {state!r}, not 0 or 1")
        values[cell.ff.inverted_state] = 1 - state

    levels = {}
    for pin in cell.outputs:
        if pin not in cell.functions:
            raise ValueError(f"{cell.name} has no function for {pin}")
        if pin in cell.three_state and evaluate(cell.three_state[pin], inputs):
            levels[pin] = None
        else:
            levels[pin] = evaluate(cell.functions[pin], values)
    return levels


def side_states(cell: Cell, pin: str) -> list[dict[str, int]]:
    if pin not in cell.inputs:
        raise ValueError(f"{pin} is not an input of {cell.name}")
    others = [name for name in cell.ports if name in cell.inputs and name != pin]
    # the first of the other inputs is the most significant bit
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def edge_levels(cell: Cell, pin: str, edge: str, side: dict[str, int]) -> tuple[dict, dict]:
    """Output levels before and after one edge on pin (an input, or a three-state output driven from
    outside) in one side state, which for a flop also holds the stored state."""
    start = 0 if edge == "rise" else 1
    inputs = {name: value for name, value in side.items() if name in cell.inputs}
    before, after = dict(inputs), dict(inputs)
    if pin in cell.inputs:
        before[pin], after[pin] = start, 1 - start
    if not cell.ff:
        return outputs_for(cell, before), outputs_for(cell, after)
    state = side[cell.ff.state]
    clock, active = clock_of(cell)
    new_state = state_after(cell, after, state, clocked=pin == clock and edge == active)
    return (outputs_for(cell, {**before, cell.ff.state: state}),
            outputs_for(cell, {**after, cell.ff.state: new_state}))


def measured_pins(cell: Cell) -> list[str]:
    """Inputs in port order, then three-state outputs, which are measured with the driver off."""
    return [*cell.inputs, *(pin for pin in cell.outputs if pin in cell.three_state)]


def side_names(cell: Cell, pin: str) -> list[str]:
    """The names a measured pin's side state sets, sorted: every input for a three-state output, else
    the other inputs and a flop's stored state."""
    if pin in cell.three_state:
        return sorted(cell.inputs)
    if pin not in cell.inputs:
        raise ValueError(f"{pin} is not a measured pin of {cell.name}")
    return sorted([*(name for name in cell.inputs if name != pin), *cell.state_variables[:1]])


def measured_states(cell: Cell, pin: str, edge: str) -> tuple[list[dict[str, int]], list[dict]]:
    """Side states to run for one pin and edge, and the combinations left out with the reason.

    An input's side states are the other inputs, then a flop's stored state. A stored 1 is left out
    where the clear is asserted before the edge, because the clear forces the state to 0. A
    three-state output is measured with its driver off, so its states are the input assignments in
    which its three_state expression holds.
    """
    start = 0 if edge == "rise" else 1
    if pin in cell.three_state:
        kept, left_out = [], []
        for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
            values = dict(zip(cell.inputs, bits))
            if evaluate(cell.three_state[pin], values):
                kept.append(values)
            else:
                left_out.append({"state": values, "reason": f"{pin} is driven ({cell.three_state[pin]} is false)"})
        return kept, left_out

    kept, left_out = [], []
    stored = [{cell.ff.state: level} for level in (0, 1)] if cell.ff else [{}]
    for side in side_states(cell, pin):
        for state in stored:
            values = {**side, **state}
            if cell.ff and cell.ff.clear is not None and state[cell.ff.state] == 1:
                before = {**side, pin: start}
                if evaluate(cell.ff.clear, before):
                    left_out.append({"state": values, "reason": f"clear ({cell.ff.clear}) is asserted before the "
                                                                f"edge, so {cell.ff.state} cannot be 1"})
                    continue
            kept.append(values)
    return kept, left_out


def clock_of(cell: Cell) -> tuple[str, str]:
    """The clock pin of a flop and its active edge, "rise" or "fall"."""
    if cell.ff is None:
        raise ValueError(f"{cell.name} has no ff group")
    pins = expression_pins(cell.ff.clocked_on)
    if len(pins) != 1:
        raise ValueError(f"{cell.name}: clocked_on {cell.ff.clocked_on!r} must name exactly one pin")
    (pin,) = pins
    low, high = (evaluate(cell.ff.clocked_on, {pin: level}) for level in (0, 1))
    if low == high:
        raise ValueError(f"{cell.name}: clocked_on {cell.ff.clocked_on!r} never changes")
    return pin, "rise" if high else "fall"


def state_after(cell: Cell, values: dict[str, int], state: int, clocked: bool) -> int:
    """The flop's state once the inputs have settled, with or without an active clock edge."""
    if cell.ff.clear is not None and evaluate(cell.ff.clear, values):
        return 0
    if not clocked:
        return state
    return evaluate(cell.ff.next_state, {**values, cell.ff.state: state, cell.ff.inverted_state: 1 - state})


# Check against the kit's functional Verilog

class VerilogCheckError(RuntimeError):
    pass


def testbench(cell: Cell) -> str:
    width = len(cell.inputs)
    connections = [f".{pin}(vector[{width - 1 - index}])" for index, pin in enumerate(cell.inputs)]
    connections += [f".{pin}(out_{pin})" for pin in cell.outputs]
    formats = "vector %b" + " %b" * len(cell.outputs)
    shown = ", ".join(["vector", *(f"out_{pin}" for pin in cell.outputs)])
    lines = [
        "`timescale 1ns / 1ps",
        "module pincouple_tb;",
        f"  reg [{width - 1}:0] vector;",
        *(f"  wire out_{pin};" for pin in cell.outputs),
        "  integer index;",
        "",
        f"  {cell.name} dut ({', '.join(connections)});",
        "",
        "  initial begin",
        f"    for (index = 0; index < {2 ** width}; index = index + 1) begin",
        "      vector = index;",
        f'      #10 $display("{formats}", {shown});',
        "    end",
        '    $display("end");',
        "  end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


FLOP_PHASES = ("load", "held", "clocked", "released")


def _data_pins(cell: Cell) -> list[str]:
    clock, _ = clock_of(cell)
    return [pin for pin in cell.inputs if pin != clock]


def _data_values(cell: Cell, bits: str, clock_level: int) -> dict[str, int]:
    clock, _ = clock_of(cell)
    values = {pin: int(bit) for pin, bit in zip(_data_pins(cell), bits)}
    return {pin: clock_level if pin == clock else values[pin] for pin in cell.inputs}


def loading_vector(cell: Cell, state: int) -> str:
    """The first data vector that clocks the given state in whatever state the flop holds."""
    clock, edge = clock_of(cell)
    active = 1 if edge == "rise" else 0
    width = len(_data_pins(cell))
    for bits in itertools.product("01", repeat=width):
        values = _data_values(cell, "".join(bits), active)
        if cell.ff.clear is not None and evaluate(cell.ff.clear, values):
            continue
        if all(state_after(cell, values, prior, clocked=True) == state for prior in (0, 1)):
            return "".join(bits)
    raise VerilogCheckError(f"{cell.name}: no data vector loads state {state}")


def flop_testbench(cell: Cell) -> str:
    # Every trial loads a known state, applies one data vector with the clock
    # idle, then gives one active clock edge and releases the clock.
    clock, edge = clock_of(cell)
    data = _data_pins(cell)
    width = len(data)
    if width == 0:
        raise VerilogCheckError(f"{cell.name}: a flop without data inputs cannot be checked")
    idle = 0 if edge == "rise" else 1
    connections = [f".{clock}(clock)"]
    connections += [f".{pin}(vector[{width - 1 - index}])" for index, pin in enumerate(data)]
    connections += [f".{pin}(out_{pin})" for pin in cell.outputs]
    outputs = ", ".join(f"out_{pin}" for pin in cell.outputs)
    formats = " %b" * len(cell.outputs)

    def show(phase):
        return f'$display("state %b vector %b {phase}{formats}", state, test, {outputs});'

    lines = [
        "`timescale 1ns / 1ps",
        "module pincouple_tb;",
        f"  reg [{width - 1}:0] vector;",
        "  reg clock;",
        *(f"  wire out_{pin};" for pin in cell.outputs),
        "  integer index;",
        "",
        f"  {cell.name} dut ({', '.join(connections)});",
        "",
        f"  task trial(input state, input [{width - 1}:0] load, input [{width - 1}:0] test);",
        "    begin",
        "      vector = load;",
        f"      #10 clock = {1 - idle};",
        f"      #10 clock = {idle};",
        f"      #10 {show('load')}",
        "      vector = test;",
        f"      #10 {show('held')}",
        f"      clock = {1 - idle};",
        f"      #10 {show('clocked')}",
        f"      clock = {idle};",
        f"      #10 {show('released')}",
        "    end",
        "  endtask",
        "",
        "  initial begin",
        f"    clock = {idle};",
        f"    for (index = 0; index < {2 ** width}; index = index + 1) begin",
        f"      trial(1'b0, {width}'b{loading_vector(cell, 0)}, index);",
        f"      trial(1'b1, {width}'b{loading_vector(cell, 1)}, index);",
        "    end",
        '    $display("end");',
        "  end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def printout_rows(text: str, error: type[Exception], where: str):
    """The (number, fields, line) of every line of a testbench printout ahead of its end marker. A
    missing marker or a line after it raises error, with where ahead of the message."""
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise error(f"{where} line {number}: output after the end marker: {line!r}")
        if fields == ["end"]:
            ended = True
            continue
        yield number, fields, line
    if not ended:
        raise error(f"{where}: no end marker")


def _printout_rows(cell: Cell, text: str):
    return printout_rows(text, VerilogCheckError, cell.name)


def _printed_levels(cell: Cell, vector: str, levels: list[str], number: int, line: str) -> dict[str, int | None]:
    # z is a level only on an output that can be off; x never is
    for bit in vector:
        if bit in "xXzZ":
            raise VerilogCheckError(f"{cell.name} line {number}: x or z in {line!r}")
        if bit not in "01":
            raise VerilogCheckError(f"{cell.name} line {number}: cannot parse {line!r}")
    printed = {}
    for pin, bit in zip(cell.outputs, levels):
        if bit in "01":
            printed[pin] = int(bit)
        elif bit in "zZ" and pin in cell.three_state:
            printed[pin] = None
        elif bit in "xXzZ":
            raise VerilogCheckError(f"{cell.name} line {number}: x or z in {line!r}")
        else:
            raise VerilogCheckError(f"{cell.name} line {number}: cannot parse {line!r}")
    return printed


def _shown(levels: dict[str, int | None]) -> dict[str, int | str]:
    return {pin: "z" if level is None else level for pin, level in levels.items()}


def compare_printout(cell: Cell, text: str) -> int:
    seen = set()
    for number, fields, line in _printout_rows(cell, text):
        shape_ok = (
            fields[0] == "vector"
            and len(fields) == 2 + len(cell.outputs)
            and len(fields[1]) == len(cell.inputs)
            and all(len(bit) == 1 for bit in fields[2:])
        )
        if not shape_ok:
            raise VerilogCheckError(f"{cell.name} line {number}: cannot parse {line!r}")
        printed = _printed_levels(cell, fields[1], fields[2:], number, line)
        if fields[1] in seen:
            raise VerilogCheckError(f"{cell.name} line {number}: vector {fields[1]} is printed twice")
        seen.add(fields[1])

        values = {pin: int(bit) for pin, bit in zip(cell.inputs, fields[1])}
        expected = outputs_for(cell, values)
        if printed != expected:
            raise VerilogCheckError(
                f"{cell.name} line {number}: {values} gives {_shown(printed)} in Verilog, {_shown(expected)} from our functions"
            )

    if len(seen) != 2 ** len(cell.inputs):
        raise VerilogCheckError(f"{cell.name}: {len(seen)} vectors printed, {2 ** len(cell.inputs)} expected")
    return len(seen)


def compare_flop_printout(cell: Cell, text: str) -> int:
    """Returns the number of trials, two loaded states times every data vector."""
    _, edge = clock_of(cell)
    active = 1 if edge == "rise" else 0
    data = _data_pins(cell)
    seen = set()
    for number, fields, line in _printout_rows(cell, text):
        shape_ok = (
            len(fields) == 5 + len(cell.outputs)
            and fields[0] == "state"
            and fields[1] in ("0", "1")
            and fields[2] == "vector"
            and len(fields[3]) == len(data)
            and fields[4] in FLOP_PHASES
            and all(len(bit) == 1 for bit in fields[5:])
        )
        if not shape_ok:
            raise VerilogCheckError(f"{cell.name} line {number}: cannot parse {line!r}")
        state, vector, phase = int(fields[1]), fields[3], fields[4]
        printed = _printed_levels(cell, vector, fields[5:], number, line)
        if (state, vector, phase) in seen:
            raise VerilogCheckError(f"{cell.name} line {number}: state {state} vector {vector} {phase} is printed twice")
        seen.add((state, vector, phase))

        if phase == "load":
            values = _data_values(cell, loading_vector(cell, state), 1 - active)
            now = state
        else:
            clock_level = active if phase == "clocked" else 1 - active
            values = _data_values(cell, vector, clock_level)
            now = state_after(cell, values, state, clocked=phase != "held")
        expected = outputs_for(cell, {**values, cell.ff.state: now})
        if printed != expected:
            shown = {pin: values[pin] for pin in data}
            raise VerilogCheckError(
                f"{cell.name} line {number}: state {state}, {shown}, {phase}: {_shown(printed)} in Verilog, "
                f"{_shown(expected)} from our ff description"
            )

    trials = 2 * 2 ** len(data)
    if len(seen) != trials * len(FLOP_PHASES):
        raise VerilogCheckError(f"{cell.name}: {len(seen)} lines printed, {trials * len(FLOP_PHASES)} expected")
    return trials


def functional_sources(error: type[Exception]) -> list[Path]:
    """The kit's Verilog primitives and cell models, in the order iverilog reads them."""
    model = verilog_file()
    primitives = model.with_name("primitives.v")
    for source in (model, primitives):
        if not source.is_file():
            raise error(f"kit Verilog {source} is missing")
    return [primitives, model]


def functional_commands(top: str, image: Path, sources: list[Path]) -> list[list[str]]:
    # FUNCTIONAL selects the zero-delay models. The sequential models in the
    # same file expand UNIT_DELAY, so it must be defined for the file to compile.
    return [
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(image), *map(str, sources)],
        ["vvp", "-n", str(image)],
    ]


def check_verilog(cell: Cell, folder: Path, timeout: float = 120) -> int:
    """Runs every input vector (every data vector from both states for a flop) and returns the count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise VerilogCheckError(f"{tool} is not on PATH")
    models = functional_sources(VerilogCheckError)

    folder = Path(folder)
    bench = folder / f"{short_name(cell.name)}_tb.v"
    image = folder / f"{short_name(cell.name)}.vvp"
    bench.write_text(flop_testbench(cell) if cell.ff else testbench(cell))

    for command in functional_commands("pincouple_tb", image, [*models, bench]):
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=folder)
        except subprocess.TimeoutExpired:
            raise VerilogCheckError(f"{command[0]} timed out after {timeout} s for {cell.name}") from None
        if result.returncode != 0:
            raise VerilogCheckError(f"{command[0]} failed for {cell.name} (exit {result.returncode}):\n{result.stderr}{result.stdout}")
    if cell.ff:
        return compare_flop_printout(cell, result.stdout)
    return compare_printout(cell, result.stdout)
