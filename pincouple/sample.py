"""The CI sample: the cells that `make test` builds, each whole, and the written states it signs off.

The sample file holds `cell NAME` rows, the cells that CI builds with every state, slew and arc,
and `state COLUMN CELL PIN EDGE SIDE-STATE` rows, the side state that the full `make lib` chose for
the written value of each pin and edge. `make lib` fails when a sampled cell's chosen state is not
the listed one, so CI never signs off a state that the full build would not write. The state rows
are written by `python -m pincouple sample write` from the measurements of a full build.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from pincouple import cells, kit
from pincouple.cli import read_json, write_text
from pincouple.pincap.method import EDGES

PROGRAM = "python -m pincouple sample"
COLUMNS = ("extracted", "plain")
ASSIGNMENT = re.compile(r"([A-Za-z0-9_]+)=([01])")


class SampleError(Exception):
    pass


@dataclass
class Sample:
    cells: list[str] = field(default_factory=list)
    # (column, cell, pin, edge) -> side state
    states: dict[tuple[str, str, str, str], dict[str, int]] = field(default_factory=dict)


def state_text(state: dict[str, int]) -> str:
    return " ".join(f"{name}={value}" for name, value in sorted(state.items())) or "none"


def parse_state(words: list[str], where: str) -> dict[str, int]:
    if words == ["none"]:
        return {}
    state = {}
    for word in words:
        match = ASSIGNMENT.fullmatch(word)
        if not match:
            raise SampleError(f"{where}: {word!r} is not NAME=0 or NAME=1")
        if match.group(1) in state:
            raise SampleError(f"{where}: {match.group(1)} is set twice")
        state[match.group(1)] = int(match.group(2))
    if not state:
        raise SampleError(f"{where}: no side state (write 'none' for a cell without side inputs)")
    return state


def read_sample(path: Path) -> Sample:
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"sample file {path} is missing")
    sample = Sample()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path} line {number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "cell" and len(words) == 2:
            name = kit.full_name(words[1])
            cells.cell(name)
            if name in sample.cells:
                raise SampleError(f"{where}: {words[1]} is listed twice")
            sample.cells.append(name)
        elif words[0] == "state" and len(words) >= 6:
            column, cell_name, pin, edge = words[1:5]
            if column not in COLUMNS:
                raise SampleError(f"{where}: column {column!r} is not one of {', '.join(COLUMNS)}")
            if edge not in EDGES:
                raise SampleError(f"{where}: edge {edge!r} is not rise or fall")
            name = kit.full_name(cell_name)
            cell = cells.cell(name)
            if pin not in cells.measured_pins(cell):
                raise SampleError(f"{where}: {pin} is not a measured pin of {cell_name}")
            state = parse_state(words[5:], where)
            others = cells.side_names(cell, pin)
            if sorted(state) != others:
                raise SampleError(f"{where}: the side state sets {sorted(state)}, {cell_name} {pin} needs {others}")
            key = (column, name, pin, edge)
            if key in sample.states:
                raise SampleError(f"{where}: {column} {cell_name} {pin} {edge} is listed twice")
            sample.states[key] = state
        else:
            raise SampleError(f"{where}: cannot read {line.strip()!r}")
    if not sample.cells:
        raise SampleError(f"{path} lists no cell")
    for column, name, pin, edge in sample.states:
        if name not in sample.cells:
            raise SampleError(f"{path}: a state is listed for {kit.short_name(name)}, which is not sampled")
    return sample


def check(sample: Sample, measurements: list[dict]) -> list[str]:
    """Problems with the written states of the sampled cells among the measurements; empty when
    every sampled cell that was measured chose the listed state for every pin and edge."""
    problems = []
    for measurement in measurements:
        name, column = measurement["cell"], measurement["column"]
        if name not in sample.cells:
            continue
        short = kit.short_name(name)
        chosen = measurement["written_states"]
        cell = cells.cell(name)
        for pin in cells.measured_pins(cell):
            for edge in EDGES:
                key = (column, name, pin, edge)
                if f"{pin}/{edge}" not in chosen:
                    problems.append(f"{column} {short} {pin} {edge}: the measurement chose no written state")
                elif key not in sample.states:
                    problems.append(f"{column} {short} {pin} {edge}: the sample lists no state, make lib chose "
                                    f"[{state_text(chosen[f'{pin}/{edge}'])}]")
                elif chosen[f"{pin}/{edge}"] != sample.states[key]:
                    problems.append(f"{column} {short} {pin} {edge}: make lib chose [{state_text(chosen[f'{pin}/{edge}'])}], "
                                    f"the sample signs off [{state_text(sample.states[key])}]")
    return problems


def render(sample_cells: list[str], measurements: list[dict], command: str) -> str:
    names = [kit.full_name(name) for name in sample_cells]
    for name in names:
        cells.cell(name)
    lines = [
        f"# CI sample, generated by {command}, from the measurements of a full make lib.",
        "# `make test` (and so .ci/run) builds these cells whole: every state, slew and arc.",
        "# make lib fails when a sampled cell's written state differs from the state listed here.",
        "",
        *(f"cell {kit.short_name(name)}" for name in names),
        "",
    ]
    found = set()
    for measurement in sorted(measurements, key=lambda m: (m["column"], names.index(m["cell"]) if m["cell"] in names else -1)):
        name, column = measurement["cell"], measurement["column"]
        if name not in names:
            continue
        if (column, name) in found:
            raise SampleError(f"two measurements of {kit.short_name(name)} in the {column} column")
        found.add((column, name))
        cell = cells.cell(name)
        for pin in cells.measured_pins(cell):
            for edge in EDGES:
                state = measurement["written_states"].get(f"{pin}/{edge}")
                if state is None:
                    raise SampleError(f"{column} {kit.short_name(name)} {pin} {edge}: no written state")
                lines.append(f"state {column} {kit.short_name(name)} {pin} {edge} {state_text(state)}")
    missing = [f"{column} {kit.short_name(name)}" for name in names for column in COLUMNS if (column, name) not in found]
    if missing:
        raise SampleError(f"no measurement of {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def read_measurements(paths: list[Path]) -> list[dict]:
    return [read_json(path, SampleError, "measurement") for path in paths]


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog=PROGRAM)
    steps = parser.add_subparsers(dest="step", required=True)
    listing = steps.add_parser("cells", help="print the sampled cells, one line")
    listing.add_argument("--sample", type=Path, required=True)
    checking = steps.add_parser("check", help="fail when a sampled cell's written state is not the listed one")
    checking.add_argument("--sample", type=Path, required=True)
    checking.add_argument("measurements", nargs="+", type=Path)
    writing = steps.add_parser("write", help="write the sample file from a full build's measurements")
    writing.add_argument("--out", type=Path, required=True)
    writing.add_argument("--cells", required=True, help="the sampled cells, separated by spaces")
    writing.add_argument("measurements", nargs="+", type=Path)
    options = parser.parse_args(argv)
    try:
        if options.step == "cells":
            print(" ".join(kit.short_name(name) for name in read_sample(options.sample).cells))
            return 0
        measurements = read_measurements(options.measurements)
        if options.step == "check":
            problems = check(read_sample(options.sample), measurements)
            for problem in problems:
                print(f"sample: {problem}", file=sys.stderr)
            if problems:
                print(f"sample: {len(problems)} written states differ from {options.sample}; a full make lib "
                      f"and `{PROGRAM} write` renew it", file=sys.stderr)
                return 1
            sampled = sorted({m["cell"] for m in measurements} & set(read_sample(options.sample).cells))
            print(f"sample: the written states of {', '.join(kit.short_name(n) for n in sampled) or 'no sampled cell'} "
                  f"are those {options.sample} lists")
            return 0
        command = f"{PROGRAM} write --out {options.out} --cells '{options.cells}'"
        text = render(options.cells.split(), measurements, command)
        write_text(options.out, text)
        print(f"sample: wrote {options.out}")
        return 0
    except (SampleError, KeyError, kit.KitError, ValueError) as error:
        print(f"sample: {error}", file=sys.stderr)
        return 1
