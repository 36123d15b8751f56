"""Pins, logic and supplies of the cells we measure."""

import itertools
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import LIBRARY, full_name, short_name, verilog_file

PIN_CLASSES = ("data", "select", "carry", "clock", "reset", "scan", "enable", "three-state output")
RAIL_LEVELS = ("VPWR", "VGND")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]
    pin_class: dict[str, str]
    power: dict[str, str]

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
        if set(self.pin_class) != set(self.inputs):
            problems.append("every input needs one pin class")
        if not set(self.pin_class.values()) <= set(PIN_CLASSES):
            problems.append(f"pin classes must be among {', '.join(PIN_CLASSES)}")
        if not set(self.power.values()) <= set(RAIL_LEVELS):
            problems.append("supply ports must sit at VPWR or VGND")
        if problems:
            raise ValueError(f"cell {self.name}: " + "; ".join(problems))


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
        _inverter("inv_4"),
    )
}


def cell(name: str) -> Cell:
    try:
        return CELLS[full_name(name)]
    except KeyError:
        raise KeyError(f"no cell description for {name}") from None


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


def outputs_for(cell: Cell, values: dict[str, int]) -> dict[str, int]:
    if set(values) != set(cell.inputs):
        raise ValueError(f"{cell.name} needs values for exactly {', '.join(cell.inputs)}, got {', '.join(values)}")
    return {pin: evaluate(cell.functions[pin], values) for pin in cell.outputs}


def side_states(cell: Cell, pin: str) -> list[dict[str, int]]:
    if pin not in cell.inputs:
        raise ValueError(f"{pin} is not an input of {cell.name}")
    others = [name for name in cell.ports if name in cell.inputs and name != pin]
    # the first of the other inputs is the most significant bit
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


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


def compare_printout(cell: Cell, text: str) -> int:
    seen = set()
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise VerilogCheckError(f"{cell.name} line {number}: output after the end marker: {line!r}")
        if fields == ["end"]:
            ended = True
            continue

        shape_ok = (
            fields[0] == "vector"
            and len(fields) == 2 + len(cell.outputs)
            and len(fields[1]) == len(cell.inputs)
            and all(len(bit) == 1 for bit in fields[2:])
        )
        if not shape_ok:
            raise VerilogCheckError(f"{cell.name} line {number}: cannot parse {line!r}")
        bits = "".join(fields[1:])
        if re.search(r"[xXzZ]", bits):
            raise VerilogCheckError(f"{cell.name} line {number}: x or z in {line!r}")
        if set(bits) - {"0", "1"}:
            raise VerilogCheckError(f"{cell.name} line {number}: cannot parse {line!r}")
        if fields[1] in seen:
            raise VerilogCheckError(f"{cell.name} line {number}: vector {fields[1]} is printed twice")
        seen.add(fields[1])

        values = {pin: int(bit) for pin, bit in zip(cell.inputs, fields[1])}
        printed = {pin: int(bit) for pin, bit in zip(cell.outputs, fields[2:])}
        expected = outputs_for(cell, values)
        if printed != expected:
            raise VerilogCheckError(f"{cell.name} line {number}: {values} gives {printed} in Verilog, {expected} from our functions")

    if not ended:
        raise VerilogCheckError(f"{cell.name}: printout has no end marker")
    if len(seen) != 2 ** len(cell.inputs):
        raise VerilogCheckError(f"{cell.name}: {len(seen)} vectors printed, {2 ** len(cell.inputs)} expected")
    return len(seen)


def check_verilog(cell: Cell, folder: Path, timeout: float = 120) -> int:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise VerilogCheckError(f"{tool} is not on PATH")
    model = verilog_file()
    primitives = model.with_name("primitives.v")
    for source in (model, primitives):
        if not source.is_file():
            raise VerilogCheckError(f"kit Verilog {source} is missing")

    folder = Path(folder)
    bench = folder / f"{short_name(cell.name)}_tb.v"
    image = folder / f"{short_name(cell.name)}.vvp"
    bench.write_text(testbench(cell))

    # FUNCTIONAL selects the zero-delay models. The sequential models in the
    # same file expand UNIT_DELAY, so it must be defined for the file to compile.
    commands = [
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "pincouple_tb", "-o", str(image),
         str(primitives), str(model), str(bench)],
        ["vvp", "-n", str(image)],
    ]
    for command in commands:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=folder)
        except subprocess.TimeoutExpired:
            raise VerilogCheckError(f"{command[0]} timed out after {timeout} s for {cell.name}") from None
        if result.returncode != 0:
            raise VerilogCheckError(f"{command[0]} failed for {cell.name} (exit {result.returncode}):\n{result.stderr}{result.stdout}")
    return compare_printout(cell, result.stdout)
