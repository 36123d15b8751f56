"""Yosys maps a small design with one of our Liberty files, and Icarus Verilog compares the result."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from pincouple import cells, kit

PROGRAM = "python -m pincouple map"
LEAST_CLASSES = 3
TIMEOUT_SECONDS = 300
SCREEN_COLUMNS = 4096
CPU_SECONDS = 120
MOST_INPUT_BITS = 16
MAPPED_SUFFIX = "_mapped"
SEQUENTIAL_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
REFUSAL = re.compile(r"Library with only (\d+) cell classes cannot be used")
SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
UNSAFE_PATH = re.compile(r"[\s;\"#]")


class MappingError(RuntimeError):
    pass


class MappingRefused(MappingError):
    """ABC refused the library for its number of cell classes."""

    def __init__(self, message: str, classes: int):
        super().__init__(message)
        self.classes = classes


@dataclass
class CellClass:
    inputs: int
    outputs: int
    truth: tuple[str, ...]
    cells: list[str] = field(default_factory=list)


@dataclass
class Mapping:
    cells: dict[str, int]
    summary: str
    netlist: Path
    log: Path


# Cell classes as ABC counts them

def _library(path: Path):
    try:
        return kit.read_liberty(Path(path))
    except kit.KitError as error:
        raise MappingError(str(error)) from None


def library_cells(path: Path) -> list[str]:
    return [group.args[0] for group in _library(path).groups if group.name == "cell"]


def _usable_pins(cell, path: Path) -> tuple[list[str], list[tuple[str, str]]] | None:
    """The input names and the (output, function) pairs of a cell that ABC reads, in file order, or
    None for a cell that ABC skips."""
    name = cell.args[0] if cell.args else "?"
    if any(group.name in ("bus", "bundle") for group in cell.groups):
        raise MappingError(f"{path}:{cell.line}: {name} has bus or bundle pins, which are not read")
    pins = [group for group in cell.groups if group.name == "pin"]
    for pin in pins:
        if len(pin.args) != 1:
            raise MappingError(f"{path}:{pin.line}: {name} has a pin group of {len(pin.args)} names")

    # ABC 0.69 reads a statetable cell as a combinational one and then fails on its state
    # variable, so such a library fails to map whether or not the cell is counted
    if any(group.name in SEQUENTIAL_GROUPS for group in cell.groups):
        return None
    # ABC skips a cell with any dont_use attribute, even one set to false
    if "dont_use" in cell.attributes:
        return None
    if any("three_state" in pin.attributes for pin in pins):
        return None
    outputs = [(pin.args[0], pin.attributes["function"][0]) for pin in pins if "function" in pin.attributes]
    if not outputs:
        return None

    inputs = []
    for pin in pins:
        if "function" in pin.attributes:
            continue
        direction = pin.attributes.get("direction", ("",))[0]
        if direction not in ("input", "internal"):
            raise MappingError(f"{path}:{pin.line}: {name} pin {pin.args[0]} has no function and is not an input")
        inputs.append(pin.args[0])
    return inputs, outputs


def _truth(function: str, inputs: list[str], where: str) -> str:
    # the first input in file order is the least significant bit, as in ABC's truth tables
    try:
        return "".join(str(cells.evaluate(function, {pin: (row >> bit) & 1 for bit, pin in enumerate(inputs)}))
                       for row in range(2 ** len(inputs)))
    except ValueError as error:
        raise MappingError(f"{where}: {error}") from None


def cell_classes(path: Path) -> list[CellClass]:
    """The cell classes that ABC can use, in order of their first cell in the file. ABC puts two
    cells in one class when they have as many inputs and outputs and the same truth tables, with
    the pins taken in file order (Abc_SclLinkCells in ABC's sclLibUtil.c)."""
    classes = {}
    for cell in (group for group in _library(path).groups if group.name == "cell"):
        if not cell.args:
            raise MappingError(f"{path}:{cell.line}: cell group without a name")
        pins = _usable_pins(cell, path)
        if pins is None:
            continue
        inputs, outputs = pins
        if len(inputs) > MOST_INPUT_BITS:
            raise MappingError(f"{path}:{cell.line}: {cell.args[0]} has {len(inputs)} inputs")
        truth = tuple(_truth(function, inputs, f"{path}:{cell.line} {cell.args[0]} {pin}") for pin, function in outputs)
        key = (len(inputs), len(outputs), truth)
        classes.setdefault(key, CellClass(len(inputs), len(outputs), truth)).cells.append(cell.args[0])
    return list(classes.values())


def count_classes(path: Path) -> int:
    return len(cell_classes(path))


# Running tools

def _cpu_limit(seconds: int):
    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds))
    return limit


def _run(command: list[str], folder: Path, timeout: float, cpu_seconds: int, env=None) -> subprocess.CompletedProcess:
    # The CPU limit stops a runaway tool after the same amount of work on a busy or an idle machine.
    # The wall-clock timeout is only a guard, and either one ends the check as a failure.
    if shutil.which(command[0]) is None:
        raise MappingError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder, env=env, timeout=timeout,
                                preexec_fn=_cpu_limit(cpu_seconds))
    except subprocess.TimeoutExpired:
        raise MappingError(f"{command[0]} timed out after {timeout} s") from None
    if result.returncode < 0:
        raise MappingError(f"{command[0]} was stopped by signal {-result.returncode} "
                           f"(the CPU limit is {cpu_seconds} s)\n{result.stderr[-2000:]}")
    return result


def _safe_path(path: Path, what: str) -> Path:
    path = Path(path).resolve()
    if not path.is_file():
        raise MappingError(f"{what} {path} is missing")
    if UNSAFE_PATH.search(str(path)):
        raise MappingError(f"{what} {path}: a path with spaces, quotes, ';' or '#' cannot go in a Yosys script")
    return path


# Mapping with Yosys

def _statistics(log: str, top: str) -> tuple[dict[str, int], str]:
    """Cell counts and the total line of the last top-level stat section of a Yosys log."""
    headers = list(re.finditer(r"^\d+\. Printing statistics\.$", log, re.M))
    if not headers:
        raise MappingError("the Yosys log holds no stat section")
    section = log[headers[-1].end():]
    module = re.search(rf"^=== {re.escape(top)} ===$", section, re.M)
    if not module:
        raise MappingError(f"the stat section has no module {top}")

    lines = section[module.end():].splitlines()
    row = re.compile(r"\s*(\d+)\s+(?:(?:[0-9.eE+-]+|-)\s+)?(\S+)")
    for index, line in enumerate(lines):
        match = row.fullmatch(line)
        if match and match.group(2) == "cells":
            break
    else:
        raise MappingError(f"the stat section of {top} gives no cell count")
    total, summary = int(match.group(1)), line.strip()

    used = {}
    for line in lines[index + 1:]:
        if not line.strip():
            break
        match = row.fullmatch(line)
        if not match:
            raise MappingError(f"cannot parse the stat line {line.strip()!r}")
        if match.group(2) in used:
            raise MappingError(f"the stat section lists {match.group(2)} twice")
        used[match.group(2)] = int(match.group(1))
    if sum(used.values()) != total:
        raise MappingError(f"the stat section gives {total} cells, but its cell types add up to {sum(used.values())}")
    return used, summary


def mapped_cells(log: str, top: str, known) -> tuple[dict[str, int], str]:
    """The cells of the last stat section, which must all be among the known ones, and its total line."""
    used, summary = _statistics(log, top)
    internal = {name: count for name, count in used.items() if name.startswith("$")}
    if internal:
        shown = ", ".join(f"{name} {count}" for name, count in sorted(internal.items()))
        raise MappingError(f"Yosys internal gates are left after mapping: {shown}")
    foreign = sorted(set(used) - set(known))
    if foreign:
        raise MappingError(f"the mapped design uses {', '.join(foreign)}, which the library does not hold")
    if not used:
        raise MappingError("the mapped design holds no cell")
    return used, summary


def map_design(design: Path, top: str, library: Path, folder: Path, timeout: float = TIMEOUT_SECONDS,
               cpu_seconds: int = CPU_SECONDS) -> Mapping:
    """Maps the design with the library alone and returns the cells that stat counts."""
    if not SIMPLE_NAME.fullmatch(top):
        raise MappingError(f"top module {top!r} is not a plain Verilog name")
    design, library = _safe_path(design, "design"), _safe_path(library, "library")
    known = set(library_cells(library))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist, log_path = folder / "mapped.v", folder / "yosys.log"
    netlist.unlink(missing_ok=True)
    if UNSAFE_PATH.search(str(folder)):
        raise MappingError(f"folder {folder}: a path with spaces, quotes, ';' or '#' cannot go in a Yosys script")

    script = folder / "map.ys"
    script.write_text("\n".join([
        f"read_verilog {design}",
        f"read_liberty -lib {library}",
        f"synth -top {top}",
        f"abc -liberty {library}",
        "opt_clean",
        f"stat -liberty {library}",
        f"write_verilog -noattr {netlist}",
    ]) + "\n")

    # Yosys 0.69 caches each library's SCL form in $TMPDIR under a name made from the library's path,
    # and reuses it while it is no older than the file by whole seconds. A library rewritten in
    # the same second would be read stale, and a cached SCL skips ABC's class check, so every run
    # gets a cache of its own.
    # Yosys feeds ABC its commands through readline on a pipe, and ABC hangs at 0% CPU once the
    # echoed "source <abc-temp-dir>/abc.script" line passes the screen width (80 columns without
    # a terminal): a TMPDIR of 58 characters hung every run, one of 30 none. So the scratch folder
    # sits directly in the system's temporary folder and COLUMNS widens the screen.
    with tempfile.TemporaryDirectory(prefix="pincouple-abc-") as scratch:
        environment = {**os.environ, "TMPDIR": scratch, "COLUMNS": str(SCREEN_COLUMNS)}
        result = _run(["yosys", "-s", str(script)], folder, timeout, cpu_seconds, env=environment)
    log = result.stdout + result.stderr
    log_path.write_text(log)

    refusals = {int(count) for count in REFUSAL.findall(log)}
    if len(refusals) > 1:
        raise MappingError(f"ABC gives two class counts {sorted(refusals)} for {library}")
    if result.returncode != 0:
        if refusals:
            count = refusals.pop()
            raise MappingRefused(f"ABC: Library with only {count} cell classes cannot be used ({library})", count)
        errors = [line.strip() for line in log.splitlines() if line.startswith("ERROR")]
        reason = errors[-1] if errors else f"exit {result.returncode}"
        tail = "\n".join(log.splitlines()[-12:])
        raise MappingError(f"yosys failed on {library}: {reason}\n{tail}")
    if refusals:
        raise MappingError(f"yosys ended cleanly, but ABC refused {library} (log {log_path})")

    used, summary = mapped_cells(log, top, known)
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist {netlist}")
    return Mapping(used, summary, netlist, log_path)


# Vector comparison in Icarus Verilog

TESTBENCH = "mapping_tb"
TESTBENCH_NAMES = {"vector_index", "reference", "mapped", TESTBENCH}
DECLARATION = re.compile(r"\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)\s*;")


@dataclass
class Port:
    name: str
    direction: str
    range: str

    @property
    def width(self) -> int:
        if not self.range:
            return 1
        high, low = (int(value) for value in self.range.strip("[]").split(":"))
        return abs(high - low) + 1


def netlist_ports(text: str, top: str) -> list[Port]:
    """The ports of the one module of a netlist that write_verilog gives, in declaration order."""
    modules = re.findall(r"^module\s+(\S+?)\s*\(", text, re.M)
    if modules != [top]:
        raise MappingError(f"the mapped netlist holds modules {modules}, expected {top} alone")
    ports = []
    for line in text.splitlines():
        match = DECLARATION.fullmatch(line)
        if not match:
            continue
        direction, high, low, name = match.groups()
        if direction == "inout":
            raise MappingError(f"the mapped netlist has an inout port {name}")
        if not SIMPLE_NAME.fullmatch(name) or name in TESTBENCH_NAMES or name.startswith("mapped_"):
            raise MappingError(f"port name {name!r} cannot be used in the testbench")
        ports.append(Port(name, direction, f"[{high}:{low}]" if high is not None else ""))
    if not any(port.direction == "input" for port in ports) or not any(port.direction == "output" for port in ports):
        raise MappingError(f"the mapped netlist of {top} declares no input or no output")
    return ports


def rename_module(text: str, top: str) -> str:
    renamed, count = re.subn(rf"^module\s+{re.escape(top)}\s*\(", f"module {top}{MAPPED_SUFFIX}(", text, flags=re.M)
    if count != 1:
        raise MappingError(f"the mapped netlist declares module {top} {count} times")
    return renamed


def _declaration(kind: str, port: Port, prefix: str = "") -> str:
    return "  " + " ".join(filter(None, (kind, port.range, prefix + port.name))) + ";"


def testbench(top: str, ports: list[Port]) -> str:
    # The reference binds its ports by name with .*, so a design port that the mapped netlist
    # lacks stops the compile instead of staying unconnected.
    inputs = [port for port in ports if port.direction == "input"]
    outputs = [port for port in ports if port.direction == "output"]
    width = sum(port.width for port in inputs)
    if width > MOST_INPUT_BITS:
        raise MappingError(f"{top} has {width} input bits, more than the {MOST_INPUT_BITS} that are run exhaustively")
    vector = "{" + ", ".join(port.name for port in inputs) + "}"
    reference = "{" + ", ".join(port.name for port in outputs) + "}"
    mapped = "{" + ", ".join(f"mapped_{port.name}" for port in outputs) + "}"
    connections = [f".{port.name}({port.name})" for port in inputs]
    connections += [f".{port.name}(mapped_{port.name})" for port in outputs]
    lines = [
        "`timescale 1ns / 1ps",
        f"module {TESTBENCH};",
        *(_declaration("reg", port) for port in inputs),
        *(_declaration("wire", port) for port in outputs),
        *(_declaration("wire", port, "mapped_") for port in outputs),
        "  integer vector_index;",
        "",
        f"  {top} reference (.*);",
        f"  {top}{MAPPED_SUFFIX} mapped ({', '.join(connections)});",
        "",
        "  initial begin",
        f"    for (vector_index = 0; vector_index < {2 ** width}; vector_index = vector_index + 1) begin",
        f"      {vector} = vector_index;",
        f'      #10 $display("vector %b reference %b mapped %b", {vector}, {reference}, {mapped});',
        "    end",
        '    $display("end");',
        "  end",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def _bits_of(field_text: str, width: int, number: int, line: str) -> str:
    if len(field_text) != width:
        raise MappingError(f"printout line {number}: {width} bits expected in {line!r}")
    if any(bit in "xXzZ" for bit in field_text):
        raise MappingError(f"printout line {number}: x or z in {line!r}")
    if any(bit not in "01" for bit in field_text):
        raise MappingError(f"printout line {number}: cannot parse {line!r}")
    return field_text


def compare_printout(text: str, inputs: list[Port], outputs: list[Port]) -> int:
    """Checks every vector line against the reference and returns the number of vectors."""
    input_bits = sum(port.width for port in inputs)
    output_bits = sum(port.width for port in outputs)
    names = [f"{port.name}[{index}]" if port.range else port.name
             for port in outputs for index in reversed(range(port.width))]
    seen = set()
    for number, fields, line in cells.printout_rows(text, MappingError, "printout"):
        if len(fields) != 6 or (fields[0], fields[2], fields[4]) != ("vector", "reference", "mapped"):
            raise MappingError(f"printout line {number}: cannot parse {line!r}")
        vector = _bits_of(fields[1], input_bits, number, line)
        reference = _bits_of(fields[3], output_bits, number, line)
        mapped = _bits_of(fields[5], output_bits, number, line)
        if vector in seen:
            raise MappingError(f"printout line {number}: vector {vector} is printed twice")
        seen.add(vector)
        if reference != mapped:
            wrong = [name for name, ours, theirs in zip(names, reference, mapped) if ours != theirs]
            raise MappingError(f"printout line {number}: vector {vector} gives {reference} in the design and "
                               f"{mapped} in the mapped netlist ({', '.join(wrong)} differ)")
    if len(seen) != 2 ** input_bits:
        raise MappingError(f"{len(seen)} vectors printed, {2 ** input_bits} expected")
    return len(seen)


def compare_vectors(design: Path, top: str, netlist: Path, folder: Path, timeout: float = TIMEOUT_SECONDS,
                    cpu_seconds: int = CPU_SECONDS) -> int:
    """Runs every input vector through the design and its mapped netlist, on the kit's functional
    models of the cells, and returns the number of vectors that match."""
    try:
        models = cells.functional_sources(MappingError)
    except kit.KitError as error:
        raise MappingError(str(error)) from None
    design = Path(design).resolve()
    if not design.is_file():
        raise MappingError(f"design {design} is missing")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MappingError(f"cannot read the mapped netlist {netlist}: {error.strerror or error}") from None

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ports = netlist_ports(text, top)
    renamed, bench, image = folder / "renamed.v", folder / f"{TESTBENCH}.v", folder / f"{TESTBENCH}.vvp"
    renamed.write_text(rename_module(text, top))
    bench.write_text(testbench(top, ports))

    for command in cells.functional_commands(TESTBENCH, image, [*models, design, renamed, bench]):
        result = _run(command, folder, timeout, cpu_seconds)
        if result.returncode != 0:
            output = (result.stderr + result.stdout)[-3000:]
            raise MappingError(f"{command[0]} failed (exit {result.returncode}):\n{output}")
    return compare_printout(result.stdout, [port for port in ports if port.direction == "input"],
                            [port for port in ports if port.direction == "output"])


# Command line

def main(argv) -> int:
    parser = argparse.ArgumentParser(prog=PROGRAM, description="map a small design with one Liberty file in Yosys "
                                     "and compare every input vector in Icarus Verilog")
    parser.add_argument("library", type=Path)
    parser.add_argument("--design", type=Path, required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--work", type=Path, default=None, help="folder for the run's files (a temporary one by default)")
    options = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="pincouple-map-") as scratch:
        folder = options.work or Path(scratch)
        try:
            classes = count_classes(options.library)
            print(f"map: {options.library} holds {classes} cell class{'' if classes == 1 else 'es'} that ABC can use")
            try:
                mapping = map_design(options.design, options.top, options.library, folder)
            except MappingRefused as refusal:
                if refusal.classes != classes:
                    raise MappingError(f"ABC counts {refusal.classes} cell classes, we count {classes}") from None
                print(f"map: refused, {refusal}", file=sys.stderr)
                return 1
            if classes < LEAST_CLASSES:
                raise MappingError(f"yosys mapped with {classes} cell classes, fewer than ABC accepts")
            print(f"map: stat: {mapping.summary}")
            for name, count in sorted(mapping.cells.items()):
                print(f"map: {count:5d} {name}")
            vectors = compare_vectors(options.design, options.top, mapping.netlist, folder)
        except MappingError as error:
            print(f"map: FAIL, {error}", file=sys.stderr)
            return 1
    print(f"map: {vectors} vectors of {options.top} match the mapped netlist")
    return 0
