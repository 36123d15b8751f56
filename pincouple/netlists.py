"""Netlists of a library cell: Magic extraction (R+C and connectivity), the plain CDL column, LVS."""

import argparse
import contextlib
import fcntl
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from pincouple import kit, magictech

DEFAULT_OUT = Path("build/netlists")
DEFAULT_LVS = Path("build/lvs")
COLUMNS = ("extracted", "connectivity", "conly", "plain")
EXTRACT_SCRIPT = Path(__file__).resolve().parent.parent / "tcl" / "extract.tcl"
TECH_NAME = "sky130A.tech"

MAGIC_LIMIT_S = 120
# Every Magic run works in this one folder, taken in turn under the lock file beside it; see extract.
MAGIC_FOLDER = Path("/tmp/pincouple-magic")
NETGEN_LIMIT_S = 300

# Relative limit on W and L between the plain and connectivity netlists.
TOLERANCE = 0.01

# Relative limit on each net's total and each pair's coupling between the repaired R+C netlist
# and the C-only extraction.
CAPACITANCE_TOLERANCE = 0.001

MODEL_PREFIX = "sky130_fd_pr__"

# Parameters of the sky130_fd_pr FET subcircuits that the plain column keeps from the CDL.
# Every other CDL parameter is dropped: mult, topography, area and perim exist only in the CDL,
# and sa, sb and sd are dropped because Magic writes none, so both columns use the same
# (default) stress setting of the models. m is not passed on but expanded into parallel devices.
KEPT_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps", "nrd", "nrs", "nf")

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s\$.*$")
SCALE = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6,
}


class NetlistError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: dict[str, str]
    text: str
    where: str

    @property
    def letter(self) -> str:
        return self.name[0].upper()

    @property
    def is_device(self) -> bool:
        return self.letter in "XM"


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: list[Element]
    directions: dict[str, str] = field(default_factory=dict)
    source: str = ""

    def devices(self) -> list[Element]:
        return [element for element in self.elements if element.is_device]

    def count(self, letter: str) -> int:
        return sum(1 for element in self.elements if element.letter == letter)


@dataclass
class Extraction:
    cell: str
    extracted: Path
    connectivity: Path
    conly: Path
    seconds: float
    resistors: int
    capacitors: int
    reordered: bool
    work: Path | None   # the run folder, where it is kept


@dataclass
class LvsResult:
    cell: str
    passed: bool
    failures: list[str]
    report: Path
    netgen_verdict: str


def netlist_path(column: str, cell: str, out: Path | str = DEFAULT_OUT) -> Path:
    if column not in COLUMNS:
        raise NetlistError(f"no netlist column named {column}")
    return Path(out) / column / f"{kit.full_name(cell)}.spice"


def require_file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise NetlistError(f"missing {what}: {path}")
    return path


def require_tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise NetlistError(f"{name} is not on PATH")
    return found


# number and line parsing

def spice_number(text: str, where: str = "") -> float:
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SCALE[suffix.lower()] if suffix else value


def logical_lines(text: str, source: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = INLINE_COMMENT.sub("", raw).strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source} line {number}: continuation line with nothing before it")
            start, joined = lines[-1]
            lines[-1] = (start, f"{joined} {stripped[1:].strip()}".strip())
        else:
            lines.append((number, stripped))
    return lines


def parse_element(line: str, where: str) -> Element:
    words = line.split()
    name = words[0]
    positional: list[str] = []
    parameters: dict[str, str] = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: cannot read parameter '{word}' in '{line}'")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{where}: '{word}' follows the parameters in '{line}'")
        elif word != "/":
            positional.append(word)

    letter = name[0].upper()
    if letter == "X" and len(positional) >= 2:
        return Element(name, tuple(positional[:-1]), positional[-1], parameters, line, where)
    if letter == "M" and len(positional) == 5:
        return Element(name, tuple(positional[:4]), positional[4], parameters, line, where)
    if letter in "RC" and len(positional) == 3:
        return Element(name, tuple(positional[:2]), positional[2], parameters, line, where)
    raise NetlistError(f"{where}: cannot read element '{line}'")


def parse_pininfo(line: str, where: str) -> dict[str, str]:
    directions = {}
    for word in line.split()[1:]:
        port, colon, direction = word.rpartition(":")
        if not colon or not port or not direction:
            raise NetlistError(f"{where}: cannot read '{word}' in '{line}'")
        directions[port] = direction.upper()
    return directions


def read_subcircuit(text: str, cell: str, source: str) -> Subcircuit:
    lines = logical_lines(text, source)
    start = next(
        (index for index, (_, line) in enumerate(lines)
         if line.lower().startswith(".subckt") and line.split()[1:2] == [cell]),
        None,
    )
    if start is None:
        raise NetlistError(f"{source}: no .subckt {cell}")

    header = lines[start][1].split()
    subcircuit = Subcircuit(cell, [word for word in header[2:] if "=" not in word], [], source=source)
    for number, line in lines[start + 1:]:
        where = f"{source} line {number}"
        lowered = line.lower()
        if not line:
            continue
        if lowered.startswith(".ends"):
            break
        if lowered.startswith("*.pininfo"):
            subcircuit.directions.update(parse_pininfo(line, where))
        elif line.startswith("*"):
            continue
        elif line.startswith("."):
            raise NetlistError(f"{where}: unexpected '{line}' inside {cell}")
        else:
            subcircuit.elements.append(parse_element(line, where))
    else:
        raise NetlistError(f"{source}: .subckt {cell} has no .ends")

    if not subcircuit.ports:
        raise NetlistError(f"{source}: .subckt {cell} has no ports")
    return subcircuit


def read_netlist(path: Path, cell: str, what: str) -> Subcircuit:
    require_file(path, what)
    return read_subcircuit(path.read_text(), kit.full_name(cell), str(path))


# kit CDL

def read_cdl_cell(cell: str, cdl: Path | None = None) -> Subcircuit:
    cdl = require_file(cdl or kit.cdl_file(), "CDL")
    return read_subcircuit(cdl.read_text(), kit.full_name(cell), str(cdl))


def cdl_ports(cell: str, cdl: Path | None = None) -> list[tuple[str, str]]:
    subcircuit = read_cdl_cell(cell, cdl)
    missing = [port for port in subcircuit.ports if port not in subcircuit.directions]
    if missing:
        raise NetlistError(f"{subcircuit.source}: no *.PININFO direction for {', '.join(missing)} of {subcircuit.name}")
    return [(port, subcircuit.directions[port]) for port in subcircuit.ports]


def model_name(model: str) -> str:
    return model if model.startswith(MODEL_PREFIX) else MODEL_PREFIX + model


def multiplicity(element: Element, key: str) -> int:
    text = element.parameters.get(key, "1")
    try:
        count = int(text)
    except ValueError:
        raise NetlistError(f"{element.where}: {key}={text} of {element.name} is not a whole number") from None
    if count < 1:
        raise NetlistError(f"{element.where}: {key}={text} of {element.name} is below 1")
    return count


def plain_lines(element: Element, cell: str) -> list[str]:
    if element.letter == "X":
        if element.parameters:
            raise NetlistError(f"{element.where}: parameters on subcell instance '{element.text}'")
        return [" ".join((element.name, *element.nodes, element.model))]

    if element.letter != "M":
        raise NetlistError(f"{element.where}: no plain form for '{element.text}' in {cell} (only M and X lines are converted)")

    # We expand m ourselves, and mult has no agreed meaning next to it, so anything but 1 stops.
    if multiplicity(element, "mult") != 1:
        raise NetlistError(f"{element.where}: mult={element.parameters['mult']} of {element.name}")
    for size in ("w", "l"):
        if size not in element.parameters:
            raise NetlistError(f"{element.where}: {element.name} has no {size}")
        spice_number(element.parameters[size], element.where)

    kept = " ".join(f"{key}={element.parameters[key]}" for key in KEPT_PARAMETERS if key in element.parameters)
    count = multiplicity(element, "m")
    base = "X" + element.name[1:]
    names = [base] if count == 1 else [f"{base}_{index}" for index in range(1, count + 1)]
    return [" ".join((name, *element.nodes, model_name(element.model), kept)) for name in names]


def plain_block(subcircuit: Subcircuit) -> list[str]:
    lines = [f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    if subcircuit.directions:
        lines.append("*.PININFO " + " ".join(f"{port}:{subcircuit.directions[port]}" for port in subcircuit.ports
                                             if port in subcircuit.directions))
    devices = [line for element in subcircuit.elements for line in plain_lines(element, subcircuit.name)]
    names = Counter(line.split()[0].upper() for line in devices)
    repeated = sorted(name for name, count in names.items() if count > 1)
    if repeated:
        raise NetlistError(f"{subcircuit.source}: instance names repeat after m expansion in {subcircuit.name}: {', '.join(repeated)}")
    return lines + devices + [f".ends {subcircuit.name}"]


def plain_netlist(cell: str, cdl: Path | None = None) -> str:
    cell = kit.full_name(cell)
    cdl = require_file(cdl or kit.cdl_file(), "CDL")
    text = cdl.read_text()

    # children are written ahead of the cells that use them
    ordered: list[Subcircuit] = []

    def visit(name: str, path: tuple[str, ...]) -> None:
        if name in path:
            raise NetlistError(f"{cdl}: {name} contains itself")
        if any(done.name == name for done in ordered):
            return
        subcircuit = read_subcircuit(text, name, str(cdl))
        for element in subcircuit.elements:
            if element.letter == "X":
                visit(element.model, path + (name,))
        ordered.append(subcircuit)

    visit(cell, ())
    lines = [f"* plain netlist of {cell}, generated by pincouple.netlists from the kit CDL"]
    for subcircuit in ordered:
        lines += [""] + plain_block(subcircuit)
    return "\n".join(lines) + "\n"


def write_plain(cell: str, out: Path | str = DEFAULT_OUT, cdl: Path | None = None) -> Path:
    path = netlist_path("plain", cell, out)
    path.unlink(missing_ok=True)
    text = plain_netlist(cell, cdl)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# capacitance repair

# extresist moves every coupling of a net it splits to ground on both sides, ext2spice still writes
# the coupling where both nets keep their names (ports and rails), and an internal net that extresist
# replaces loses its own area and fringe capacitance (Magic 8.3.629, resis/ResRex.c and
# extflat/EFflat.c). So every capacitor is taken from the C-only extraction and placed on the R+C
# network, each net's share at a node following the capacitance that extresist gave that node.
# Supply and well nets keep their whole share at their own node (the port). Every bench holds them
# at a rail through that port, and the rail pieces sit a few ohms from it, while spreading their ends
# over those pieces trebled the capacitor count and doubled the simulation time (a 32-instance
# mux4_2 deck took 126.6 CPU s with the ends spread and 70.3 s with them at the port).

SUPPLY_NETS = ("VGND", "VNB", "VPB", "VPWR")
RESISTOR_NODE = re.compile(r"^(?P<net>.+)\.[tn]\d+$")
RNODE = re.compile(r'^rnode\s+"(?P<name>[^"]+)"\s+(?P<r>\S+)\s+(?P<c>\S+)\s+(?P<x>\S+)\s+(?P<y>\S+)\s+\S+\s*$')


@dataclass(frozen=True)
class Site:
    """A point of a net where extresist put capacitance (aF), at its layout position."""

    node: str
    weight: float
    x: float
    y: float


def net_name(name: str) -> str:
    """ext2spice writes internal nets as a_X_Y# alone and as a_X_Y.tN once extresist splits them."""
    return name.removesuffix("#")


def read_rnodes(text: str, source: str) -> list[Site]:
    """One site per node, with the sum of its rnode capacitances at the mean of their positions.
    A net's own node appears once per label and can carry negative entries, because extresist gives
    it what is left of the net's couplings after its pieces took theirs."""
    entries: dict[str, list[tuple[float, float, float]]] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("rnode"):
            continue
        match = RNODE.match(line)
        try:
            if not match:
                raise ValueError
            values = tuple(float(match.group(key)) for key in ("c", "x", "y"))
        except ValueError:
            raise NetlistError(f"{source} line {number}: cannot read '{line}'") from None
        entries.setdefault(match.group("name"), []).append(values)
    if not entries:
        raise NetlistError(f"{source}: no rnode line")
    return [Site(node, sum(entry[0] for entry in found), sum(entry[1] for entry in found) / len(found),
                 sum(entry[2] for entry in found) / len(found)) for node, found in entries.items()]


def capacitor_value(element: Element) -> float:
    return spice_number(element.model, element.where)


def net_couplings(subcircuit: Subcircuit, net_of) -> dict[tuple[str, str], float]:
    """Capacitance between each pair of nets, summed over every capacitor between their nodes."""
    pairs: dict[tuple[str, str], float] = {}
    for element in subcircuit.elements:
        if element.letter != "C":
            continue
        first, second = (net_of(node, element.where) for node in element.nodes)
        if first == second:
            raise NetlistError(f"{element.where}: {element.name} lies between two nodes of {first}")
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + capacitor_value(element)
    return pairs


def plain_net(node: str, where: str) -> str:
    return net_name(node)


def node_nets(subcircuit: Subcircuit, nets: set[str]) -> dict[str, str]:
    """Every node of the R+C netlist with the C-only net it belongs to."""
    found = {}
    for element in subcircuit.elements:
        for node in element.nodes:
            if node in found:
                continue
            match = RESISTOR_NODE.match(node)
            if net_name(node) in nets:
                found[node] = net_name(node)
            elif match and net_name(match.group("net")) in nets:
                found[node] = net_name(match.group("net"))
            else:
                raise NetlistError(f"{element.where}: node {node} belongs to no net of the C-only extraction")
    for port in subcircuit.ports:
        if port not in found:
            found[port] = net_name(port)
    return found


def spread(value: float, first: list[tuple[str, float]], second: list[tuple[str, float]]) -> dict[tuple[str, str], float]:
    """One coupling over the sites of both nets, each side in proportion to its shares. Magic gives
    no place for a coupling, so the sites are paired in their order across the cell (the least
    movement along the row), which keeps every site's share exact with at most n + m - 1 capacitors."""
    def edges(shares):
        total = sum(share for _, share in shares)
        running, found = 0.0, []
        for node, share in shares:
            running += share
            found.append((running / total, node))
        found[-1] = (1.0, found[-1][1])
        return found

    upper_first, upper_second = edges(first), edges(second)
    placed: dict[tuple[str, str], float] = {}
    lower, i, j = 0.0, 0, 0
    while i < len(upper_first) and j < len(upper_second):
        upper = min(upper_first[i][0], upper_second[j][0])
        if upper > lower:
            key = (upper_first[i][1], upper_second[j][1])
            placed[key] = placed.get(key, 0.0) + value * (upper - lower)
        lower = upper
        if upper_first[i][0] <= upper:
            i += 1
        if upper_second[j][0] <= upper:
            j += 1
    return placed


def net_sites(subcircuit: Subcircuit, nodes: dict[str, str], rnodes: list[Site], where: str) -> dict[str, list[tuple[str, float]]]:
    """Each net's nodes with their shares, ordered along the cell. A node whose sum is negative
    (sdfrtp_1's D, -8.4 aF) takes no share. A supply or well net, a net that extresist left whole, and
    one whose pieces it gave no capacitance keep everything at their own node."""
    by_net: dict[str, list[Site]] = {}
    for site in rnodes:
        if site.node not in nodes:
            raise NetlistError(f"{where}: extresist node {site.node} is not in the R+C netlist")
        by_net.setdefault(nodes[site.node], []).append(site)
    whole = {}
    for node, net in nodes.items():
        if net_name(node) == net:
            whole[net] = node
    shares = {}
    for net in sorted(set(nodes.values())):
        sites = [site for site in by_net.get(net, []) if site.weight > 0]
        if net in SUPPLY_NETS and net in whole:
            shares[net] = [(whole[net], 1.0)]
        elif sites:
            sites.sort(key=lambda site: (site.x, site.y, site.node))
            shares[net] = [(site.node, site.weight) for site in sites]
        elif net in whole:
            shares[net] = [(whole[net], 1.0)]
        else:
            raise NetlistError(f"{where}: net {net} has neither a node of its own nor capacitance on its pieces")
    return shares


def placed_capacitors(rc: Subcircuit, conly: Subcircuit, rnodes: list[Site], where: str) -> dict[tuple[str, str], float]:
    nets = {net_name(node) for element in conly.elements for node in element.nodes} | {net_name(port) for port in conly.ports}
    nodes = node_nets(rc, nets)
    couplings = net_couplings(conly, plain_net)
    missing = sorted({net for pair in couplings for net in pair} - set(nodes.values()))
    if missing:
        raise NetlistError(f"{conly.source}: nets {', '.join(missing)} have no node in the R+C netlist")
    shares = net_sites(rc, nodes, rnodes, where)
    placed: dict[tuple[str, str], float] = {}
    for (first, second), value in sorted(couplings.items()):
        if value == 0:
            continue
        for (one, other), part in spread(value, shares[first], shares[second]).items():
            key = tuple(sorted((one, other)))
            placed[key] = placed.get(key, 0.0) + part
    return placed


def capacitance_problems(repaired: Subcircuit, conly: Subcircuit, tolerance: float = CAPACITANCE_TOLERANCE) -> list[str]:
    """Each net's total and each pair's coupling of the repaired netlist against the C-only one."""
    nets = {net_name(node) for element in conly.elements for node in element.nodes} | {net_name(port) for port in conly.ports}
    nodes = node_nets(repaired, nets)
    ours = net_couplings(repaired, lambda node, where: nodes[node])
    theirs = {pair: value for pair, value in net_couplings(conly, plain_net).items() if value != 0}
    problems = []

    def totals(pairs):
        found: dict[str, float] = {}
        for pair, value in pairs.items():
            for net in pair:
                found[net] = found.get(net, 0.0) + value
        return found

    def compare(what, one, other):
        for key in sorted(set(one) | set(other)):
            a, b = one.get(key, 0.0), other.get(key, 0.0)
            if abs(a - b) > tolerance * max(abs(a), abs(b)):
                label = key if isinstance(key, str) else " to ".join(key)
                problems.append(f"{what} {label}: {a * 1e15:.5f} fF in {repaired.source} against {b * 1e15:.5f} fF "
                                f"in {conly.source}")

    compare("total of", totals(ours), totals(theirs))
    compare("coupling", ours, theirs)
    return problems


def repaired_text(rc_text: str, conly_text: str, rnode_text: str, cell: str, sources: tuple[str, str, str],
                  reordered_from: list[str] | None = None) -> str:
    """The R+C netlist's devices and resistors with the C-only capacitors placed on them, capacitors
    sorted by their nodes."""
    rc_source, conly_source, rnode_source = sources
    rc = read_subcircuit(rc_text, cell, rc_source)
    conly = read_subcircuit(conly_text, cell, conly_source)
    if not any(element.letter == "C" for element in conly.elements):
        raise NetlistError(f"{conly_source}: the C-only netlist of {cell} holds no capacitor")
    placed = placed_capacitors(rc, conly, read_rnodes(rnode_text, rnode_source), rnode_source)

    lines = [f"* R+C netlist of {cell}: Magic's devices and resistors with the capacitors of its C-only "
             "extraction, written by pincouple.netlists"]
    if reordered_from:
        lines.append(f"* ports reordered to the CDL order (Magic wrote {' '.join(reordered_from)})")
    lines.append(f".subckt {cell} {' '.join(rc.ports)}")
    lines += [element.text for element in rc.elements if element.letter != "C"]
    for number, ((first, second), value) in enumerate(sorted(placed.items())):
        lines.append(f"C{number} {first} {second} {value * 1e15:.6g}f")
    lines.append(f".ends {cell}")
    repaired = "\n".join(lines) + "\n"

    problems = capacitance_problems(read_subcircuit(repaired, cell, "the repaired netlist"), conly)
    if problems:
        raise NetlistError(f"{cell}: the repaired netlist does not keep the C-only capacitance: " + "; ".join(problems[:5]))
    return repaired


def repair_files(rc: Path, conly: Path, rnodes: Path, cell: str, ports: list[str]) -> tuple[str, bool]:
    texts = [require_file(path, what).read_text() for path, what in
             ((rc, "R+C netlist from Magic"), (conly, "C-only netlist from Magic"), (rnodes, "extresist output"))]
    original = read_subcircuit(texts[0], cell, str(rc)).ports
    rc_text, reordered = order_ports(texts[0], cell, ports, str(rc))
    text = repaired_text(rc_text, texts[1], texts[2], cell, (str(rc), str(conly), str(rnodes)),
                         original if reordered else None)
    return text, reordered


# Magic extraction

def order_ports(text: str, cell: str, ports: list[str], source: str) -> tuple[str, bool]:
    subcircuit = read_subcircuit(text, cell, source)
    if sorted(subcircuit.ports) != sorted(ports):
        extra = sorted(set(subcircuit.ports) - set(ports))
        missing = sorted(set(ports) - set(subcircuit.ports))
        raise NetlistError(
            f"{source}: ports of {cell} differ from the CDL (extra: {' '.join(extra) or 'none'}, "
            f"missing: {' '.join(missing) or 'none'}, repeated: {len(subcircuit.ports) != len(set(subcircuit.ports))})"
        )
    if subcircuit.ports == ports:
        return text, False

    # Port names are names, so the header is rewritten in the CDL order and the body stays as it is.
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.strip().lower().startswith(".subckt") and line.split()[1:2] == [cell])
    end = start + 1
    while end < len(lines) and lines[end].strip().startswith("+"):
        end += 1
    header = [
        f"* ports of {cell} reordered to the CDL order by pincouple.netlists (Magic wrote {' '.join(subcircuit.ports)})",
        f".subckt {cell} {' '.join(ports)}",
    ]
    return "\n".join(lines[:start] + header + lines[end:]) + "\n", True


def work_folder(cell: str, out: Path | str = DEFAULT_OUT) -> Path:
    """A new folder under work/CELL for one extraction, so that runs of one cell at the same time never meet."""
    parent = Path(out) / "work" / kit.full_name(cell)
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"run-{os.getpid()}-", dir=parent))


@contextlib.contextmanager
def magic_folder(folder: Path | None = None):
    """MAGIC_FOLDER, emptied, for one Magic run at a time on this machine: the lock file beside it is
    held until the caller has moved every file out."""
    folder = Path(folder or MAGIC_FOLDER)
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(folder.with_name(folder.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir()
            yield folder
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def extract(cell: str, out: Path | str = DEFAULT_OUT, tech: Path | str = magictech.DEFAULT_COPY,
            keep: bool = False) -> Extraction:
    """The run folder is removed after a clean extraction unless keep is set, and kept after a failure."""
    cell = kit.full_name(cell)
    out = Path(out)
    targets = {column: netlist_path(column, cell, out) for column in ("extracted", "connectivity", "conly")}
    for path in targets.values():
        path.unlink(missing_ok=True)

    layout = require_file(kit.mag_dir() / f"{cell}.mag", f"layout of {cell}")
    rcfile = require_file(kit.magicrc(), "kit magicrc")
    tech = require_file(Path(tech).resolve(), "Magic technology copy (make tech writes it)")
    script = require_file(EXTRACT_SCRIPT, "Magic extraction script")
    magic = require_tool("magic")
    setarch = require_tool("setarch")
    reference = read_cdl_cell(cell)
    ports = reference.ports

    work = work_folder(cell, out)

    # Magic's hash tables follow heap addresses, so with address randomisation its capacitors come
    # out in another order and with other last digits on every run, and the heap also moves with
    # the environment that Tcl copies and with the path of the working folder (run folders of 98 and
    # 117 characters gave clkinv_8's capacitors in two orders). Magic therefore runs without
    # randomisation, in an environment of its own whose values are the same in every clone, in one
    # fixed folder, and reads the technology copy by a relative name, as it does the script.
    environment = {
        "PATH": f"{Path(magic).parent}:/usr/bin:/bin",
        # Magic stops with a segmentation fault when HOME is unset; it finds no .magicrc here
        "HOME": "/nonexistent",
        "PDK_ROOT": str(kit.pdk_root()),
        "OMP_NUM_THREADS": "1",
        "PINCOUPLE_CELL": cell,
        "PINCOUPLE_MAG_DIR": str(layout.parent),
        "PINCOUPLE_TECH": TECH_NAME,
        "PINCOUPLE_RC_NETLIST": "rc.spice",
        "PINCOUPLE_CONLY_NETLIST": "conly.spice",
        "PINCOUPLE_CONNECTIVITY_NETLIST": "connectivity.spice",
    }
    with magic_folder() as folder:
        shutil.copyfile(tech, folder / TECH_NAME)
        shutil.copyfile(script, folder / script.name)
        started = time.monotonic()
        try:
            run = subprocess.run(
                [setarch, os.uname().machine, "-R", magic, "-dnull", "-noconsole", "-rcfile", str(rcfile)],
                input=f"source {script.name}\nquit -noprompt\n",
                cwd=folder, env=environment, capture_output=True, text=True, timeout=MAGIC_LIMIT_S,
            )
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{cell}: Magic did not finish within {MAGIC_LIMIT_S} s") from None
        finally:
            for path in folder.iterdir():
                shutil.move(path, work / path.name)
        seconds = time.monotonic() - started

    transcript = work / "magic.txt"
    transcript.write_text(run.stdout + run.stderr)
    failed = [line for line in run.stdout.splitlines() if line.startswith("extract.tcl failed")]
    if failed:
        raise NetlistError(f"{cell}: {failed[0]} (see {transcript})")
    if f"extract.tcl done: {cell}" not in run.stdout:
        raise NetlistError(f"{cell}: Magic stopped before the end of the extraction script, exit {run.returncode} (see {transcript})")

    rc_text, reordered = repair_files(work / "rc.spice", work / "conly.spice", work / f"{cell}.res.ext", cell, ports)
    connectivity_path = require_file(work / "connectivity.spice", "connectivity netlist from Magic")
    connectivity_text, _ = order_ports(connectivity_path.read_text(), cell, ports, str(connectivity_path))
    conly_text, _ = order_ports((work / "conly.spice").read_text(), cell, ports, str(work / "conly.spice"))

    rc = read_subcircuit(rc_text, cell, str(work / "rc.spice"))
    plain_wires = read_subcircuit(connectivity_text, cell, str(connectivity_path))
    if plain_wires.count("R") or plain_wires.count("C"):
        raise NetlistError(f"{connectivity_path}: connectivity netlist of {cell} holds "
                           f"{plain_wires.count('R')} resistors and {plain_wires.count('C')} capacitors")
    if reference.devices() and not rc.devices():
        raise NetlistError(f"{work / 'rc.spice'}: no devices in {cell}")

    # Each netlist is written in the run's folder and then renamed into place,
    # so that another run of the cell never reads a half-written file.
    texts = {"extracted": rc_text, "connectivity": connectivity_text, "conly": conly_text}
    for column, path in targets.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        finished = work / f"{column}_in_cdl_order.spice"
        finished.write_text(texts[column])
        os.replace(finished, path)
    if not keep:
        shutil.rmtree(work)
    return Extraction(cell, targets["extracted"], targets["connectivity"], targets["conly"], seconds,
                      rc.count("R"), rc.count("C"), reordered, work if keep else None)


# device comparisons

def device_size(element: Element) -> tuple[float | None, float | None]:
    sizes = []
    for key in ("w", "l"):
        text = element.parameters.get(key)
        sizes.append(None if text is None else float(f"{spice_number(text, element.where):.9g}"))
    return sizes[0], sizes[1]


def device_count(element: Element) -> int:
    return multiplicity(element, "m") * multiplicity(element, "mult")


def size_multiset(subcircuit: Subcircuit) -> Counter:
    sizes: Counter = Counter()
    for element in subcircuit.devices():
        sizes[(element.model, *device_size(element))] += device_count(element)
    return sizes


def format_size(value: float | None) -> str:
    return "none" if value is None else f"{value:g}"


def list_names(names: list[str]) -> str:
    return ", ".join(names) if len(names) <= 4 else ", ".join(names[:4]) + f" and {len(names) - 4} more"


def compare_instances(first: Subcircuit, second: Subcircuit, first_label: str, second_label: str) -> list[str]:
    """Same devices in two netlists of one extraction: equal (model, W, L) multisets, named by instance."""
    failures = []
    first_devices = {element.name: element for element in first.devices()}
    second_devices = {element.name: element for element in second.devices()}

    for name in sorted(first_devices.keys() & second_devices.keys()):
        one, other = first_devices[name], second_devices[name]
        if one.model != other.model:
            failures.append(f"model of {name} is {one.model} in the {first_label} netlist against {other.model} "
                            f"in the {second_label} netlist")
        for label, one_size, other_size in zip(("W", "L"), device_size(one), device_size(other)):
            if one_size != other_size:
                failures.append(f"{label} of {name} ({one.model}) is {format_size(one_size)} in the {first_label} "
                                f"netlist against {format_size(other_size)} in the {second_label} netlist")
        if device_count(one) != device_count(other):
            failures.append(f"multiplier of {name} is {device_count(one)} in the {first_label} netlist against "
                            f"{device_count(other)} in the {second_label} netlist")
    for name in sorted(first_devices.keys() - second_devices.keys()):
        failures.append(f"{name} ({first_devices[name].model}) is in the {first_label} netlist only")
    for name in sorted(second_devices.keys() - first_devices.keys()):
        failures.append(f"{name} ({second_devices[name].model}) is in the {second_label} netlist only")

    first_sizes, second_sizes = size_multiset(first), size_multiset(second)
    for key in sorted(first_sizes.keys() | second_sizes.keys(), key=str):
        if first_sizes[key] != second_sizes[key]:
            model, width, length = key
            failures.append(f"{model} W {format_size(width)} L {format_size(length)}: {first_sizes[key]} in the "
                            f"{first_label} netlist against {second_sizes[key]} in the {second_label} netlist")
    return failures


def within(one: float, other: float, tolerance: float = TOLERANCE) -> bool:
    return abs(one - other) <= tolerance * max(abs(one), abs(other))


@dataclass
class LengthGroup:
    length: float
    width: float = 0.0
    names: list[str] = field(default_factory=list)


def length_groups(subcircuit: Subcircuit) -> tuple[dict[str, list[LengthGroup]], Counter]:
    sized: dict[str, list[LengthGroup]] = {}
    unsized: Counter = Counter()
    for element in sorted(subcircuit.devices(), key=lambda element: device_size(element)[1] or 0.0):
        width, length = device_size(element)
        if width is None or length is None:
            unsized[element.model] += device_count(element)
            continue
        groups = sized.setdefault(element.model, [])
        if not groups or not within(groups[-1].length, length):
            groups.append(LengthGroup(length))
        groups[-1].width += width * device_count(element)
        groups[-1].names.append(element.name)
    return sized, unsized


def compare_totals(first: Subcircuit, second: Subcircuit, first_label: str, second_label: str,
                   tolerance: float = TOLERANCE) -> list[str]:
    """Netlists of one circuit in different device splits: per model, the same L values and total W."""
    failures = []
    first_groups, first_unsized = length_groups(first)
    second_groups, second_unsized = length_groups(second)

    for model in sorted(first_groups.keys() | second_groups.keys()):
        ones, others = first_groups.get(model, []), second_groups.get(model, [])
        if not ones or not others:
            failures.append(f"{model}: {sum(len(group.names) for group in ones)} devices in the {first_label} netlist "
                            f"against {sum(len(group.names) for group in others)} in the {second_label} netlist")
            continue
        matched = set()
        for group in ones:
            partner = next((other for other in others if within(other.length, group.length, tolerance)), None)
            if partner is None:
                failures.append(f"L of {list_names(group.names)} ({model}) is {group.length:g} in the {first_label} netlist "
                                f"against {', '.join(f'{other.length:g}' for other in others)} in the {second_label} netlist")
                continue
            matched.add(id(partner))
            if not within(group.width, partner.width, tolerance):
                failures.append(f"total W of {model} at L {group.length:g} is {group.width:.6g} in the {first_label} "
                                f"netlist against {partner.width:.6g} in the {second_label} netlist")
        for other in others:
            if id(other) not in matched:
                failures.append(f"L of {list_names(other.names)} ({model}) is {other.length:g} in the {second_label} netlist "
                                f"against {', '.join(f'{group.length:g}' for group in ones)} in the {first_label} netlist")

    for model in sorted(first_unsized.keys() | second_unsized.keys()):
        if first_unsized[model] != second_unsized[model]:
            failures.append(f"{model}: {first_unsized[model]} instances in the {first_label} netlist against "
                            f"{second_unsized[model]} in the {second_label} netlist")
    return failures


def compare_ports(subcircuits: dict[str, Subcircuit], ports: list[str]) -> list[str]:
    return [f"ports of the {label} netlist are {' '.join(subcircuit.ports)} against {' '.join(ports)} in the CDL"
            for label, subcircuit in subcircuits.items() if subcircuit.ports != ports]


# netgen

def final_verdict(transcript: str) -> str:
    if "Final result:" not in transcript:
        return ""
    tail = transcript.rsplit("Final result:", 1)[1]
    lines = []
    for line in tail.splitlines():
        if line.startswith(("Logging to file", "LVS Done")):
            break
        if line.strip() and line.strip() != ".":
            lines.append(line.strip())
    return " ".join(lines)


def netgen_findings(report: Path, cell: str) -> list[str]:
    if not report.is_file():
        return [f"netgen wrote no {report.name}"]
    try:
        entries = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        return [f"cannot read {report}: {error}"]
    circuits = [entry for entry in entries if isinstance(entry, dict) and entry.get("name", [None])[0] == cell]
    if not circuits:
        return [f"{report} holds no comparison of {cell}"]

    findings = []
    circuit = circuits[-1]
    first_devices, second_devices = (dict(map(tuple, devices)) for devices in circuit.get("devices", [[], []]))
    for model in sorted(first_devices.keys() | second_devices.keys()):
        if first_devices.get(model, 0) != second_devices.get(model, 0):
            findings.append(f"netgen: {first_devices.get(model, 0)} {model} after merging in the connectivity netlist "
                            f"against {second_devices.get(model, 0)} in the plain netlist")
    nets = circuit.get("nets", [0, 0])
    if nets[0] != nets[1]:
        findings.append(f"netgen: {nets[0]} nets in the connectivity netlist against {nets[1]} in the plain netlist")
    for key, label in (("badnets", "nets"), ("badelements", "devices")):
        if circuit.get(key):
            findings.append(f"netgen: {len(circuit[key])} unmatched {label} groups: {json.dumps(circuit[key])[:400]}")
    for pair in circuit.get("properties", []):
        (first_name, first_values), (second_name, second_values) = pair
        second_by_name = dict(map(tuple, second_values))
        for name, value in first_values:
            findings.append(f"netgen: {name} of {first_name} is {value} in the connectivity netlist against "
                            f"{second_by_name.get(name, 'none')} in the plain netlist ({second_name})")
    pins = circuit.get("pins", [[], []])
    if sorted(pins[0]) != sorted(pins[1]):
        findings.append(f"netgen: pins {' '.join(pins[0])} in the connectivity netlist against {' '.join(pins[1])} "
                        f"in the plain netlist")
    return findings


def run_netgen(cell: str, connectivity: Path, plain: Path, parent: Path) -> tuple[bool, str, list[str]]:
    """netgen in a new folder under parent, so that two runs of one cell never meet; the folder is
    removed after a match and kept, and named, after a mismatch."""
    setup = require_file(kit.netgen_setup(), "kit netgen setup")
    netgen = require_tool("netgen")
    parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"run-{os.getpid()}-", dir=parent))

    # netgen splits its file arguments on spaces, so it reads copies under fixed names.
    shutil.copyfile(connectivity, work / "connectivity.spice")
    shutil.copyfile(plain, work / "plain.spice")
    command = [netgen, "-batch", "lvs", f"connectivity.spice {cell}", f"plain.spice {cell}",
               str(setup), "netgen.out", "-json"]
    try:
        run = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=NETGEN_LIMIT_S,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise NetlistError(f"{cell}: netgen did not finish within {NETGEN_LIMIT_S} s") from None
    transcript = run.stdout + run.stderr
    (work / "netgen.txt").write_text(transcript)

    verdict = final_verdict(transcript)
    matched = verdict.startswith("Circuits match uniquely.") and "error" not in verdict.lower()
    findings = [] if matched else netgen_findings(work / "netgen.json", cell)
    if not matched:
        tail = " | ".join(line.strip() for line in transcript.strip().splitlines()[-3:])
        findings.insert(0, f"netgen: {verdict}" if verdict else f"netgen gave no final result ({tail})")
        findings.append(f"netgen's files are kept in {work}")
    else:
        shutil.rmtree(work)
    return matched, verdict, findings


def lvs(cell: str, netlists: Path | str = DEFAULT_OUT, reports: Path | str = DEFAULT_LVS,
        plain: Path | None = None, connectivity: Path | None = None, extracted: Path | None = None) -> LvsResult:
    cell = kit.full_name(cell)
    reports = Path(reports)
    report = reports / f"{cell}.txt"
    report.unlink(missing_ok=True)
    paths = {
        "connectivity": Path(connectivity or netlist_path("connectivity", cell, netlists)),
        "plain": Path(plain or netlist_path("plain", cell, netlists)),
        "R+C": Path(extracted or netlist_path("extracted", cell, netlists)),
    }
    subcircuits = {label: read_netlist(path, cell, f"{label} netlist of {cell}") for label, path in paths.items()}
    ports = [port for port, _ in cdl_ports(cell)]

    matched, verdict, failures = run_netgen(cell, paths["connectivity"], paths["plain"], reports / "work" / cell)
    failures += compare_ports(subcircuits, ports)
    failures += compare_totals(subcircuits["plain"], subcircuits["connectivity"], "plain", "connectivity")
    rc_failures = compare_instances(subcircuits["R+C"], subcircuits["connectivity"], "R+C", "connectivity")
    failures += rc_failures
    passed = matched and not failures

    lines = [
        f"LVS of {cell}: {'pass' if passed else 'FAIL'}",
        "",
        *(f"{label} netlist: {path}" for label, path in paths.items()),
        f"netgen setup: {kit.netgen_setup()}",
        f"netgen final result: {verdict or 'none'}",
        "W and L tolerance: the kit setup's own for netgen (1% on MOS W and L), "
        f"and {TOLERANCE:.0%} on L and total W per model in the plain against connectivity check",
        f"R+C against connectivity: {sum(size_multiset(subcircuits['R+C']).values())} against "
        f"{sum(size_multiset(subcircuits['connectivity']).values())} devices, "
        f"{'same (model, W, L) multiset' if not rc_failures else 'different devices'}",
    ]
    if failures:
        lines += ["", "Failures:", *(f"  {failure}" for failure in failures)]
    reports.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    return LvsResult(cell, passed, failures, report, verdict)


# command line

def cell_arguments(program: str) -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog=f"python -m pincouple {program}")
    parser.add_argument("cells", nargs="+", help="cell names, short (clkinv_8) or full")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="netlist folder")
    return parser


def main_extract(argv: list[str]) -> int:
    parser = cell_arguments("extract")
    parser.add_argument("--tech", type=Path, default=magictech.DEFAULT_COPY, help="Magic technology copy")
    args = parser.parse_args(argv)
    status = 0
    for cell in args.cells:
        try:
            result = extract(cell, args.out, args.tech)
        except (NetlistError, kit.KitError) as error:
            print(f"extract: {error}", file=sys.stderr)
            status = 1
            continue
        note = ", ports reordered" if result.reordered else ""
        print(f"{result.cell}: {result.resistors} R, {result.capacitors} C, {result.seconds:.2f} s{note}")
    return status


def main_plain(argv: list[str]) -> int:
    args = cell_arguments("plain").parse_args(argv)
    status = 0
    for cell in args.cells:
        try:
            path = write_plain(cell, args.out)
        except (NetlistError, kit.KitError) as error:
            print(f"plain: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{kit.full_name(cell)}: {path}")
    return status


def main_lvs(argv: list[str]) -> int:
    parser = cell_arguments("lvs")
    parser.add_argument("--reports", type=Path, help="report folder, by default lvs next to the netlist folder")
    args = parser.parse_args(argv)
    reports = args.reports or args.out.parent / "lvs"
    status = 0
    for cell in args.cells:
        try:
            result = lvs(cell, args.out, reports)
        except (NetlistError, kit.KitError) as error:
            print(f"lvs: {error}", file=sys.stderr)
            status = 1
            continue
        if result.passed:
            print(f"{result.cell}: LVS pass")
        else:
            status = 1
            print(f"{result.cell}: LVS FAIL, see {result.report}", file=sys.stderr)
            for failure in result.failures:
                print(f"  {failure}", file=sys.stderr)
    return status
