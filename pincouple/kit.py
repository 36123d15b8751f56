"""Paths into the process kit and values read from it."""

import itertools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_NAME = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit: str = KIT_NAME) -> Path:
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"no process kit named {kit} under {pdk_root()}")
    return path


def model_library(kit: str = KIT_NAME) -> Path:
    return kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def library_dir(kit: str = KIT_NAME) -> Path:
    return kit_dir(kit) / "libs.ref" / LIBRARY


def shipped_liberty(corner: str = "tt_025C_1v80", kit: str = KIT_NAME) -> Path:
    return library_dir(kit) / "lib" / f"{LIBRARY}__{corner}.lib"


def cdl_file(kit: str = KIT_NAME) -> Path:
    return library_dir(kit) / "cdl" / f"{LIBRARY}.cdl"


def mag_dir(kit: str = KIT_NAME) -> Path:
    return library_dir(kit) / "mag"


def lef_file(kit: str = KIT_NAME) -> Path:
    return library_dir(kit) / "lef" / f"{LIBRARY}.lef"


def verilog_file(kit: str = KIT_NAME) -> Path:
    return library_dir(kit) / "verilog" / f"{LIBRARY}.v"


def magicrc(kit: str = KIT_NAME) -> Path:
    return kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"


def netgen_setup(kit: str = KIT_NAME) -> Path:
    return kit_dir(kit) / "libs.tech" / "netgen" / f"{kit}_setup.tcl"


def full_name(cell: str) -> str:
    # A name with "__" already carries a library prefix, and only our own library is accepted.
    if "__" not in cell:
        return f"{LIBRARY}__{cell}"
    if not cell.startswith(LIBRARY + "__") or "__" in cell.removeprefix(LIBRARY + "__"):
        raise KitError(f"{cell} is not a cell of {LIBRARY}")
    return cell


def short_name(cell: str) -> str:
    return cell.removeprefix(LIBRARY + "__")


# Liberty reader

THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")

_TIME_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAP_SCALE = {"pf": 1e-12, "ff": 1e-15}

_TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>/\*)
  | (?P<string>"[^"]*")
  | (?P<quote>")
  | (?P<punct>[:;(){},])
  | (?P<continuation>\\$)
  | (?P<word>[A-Za-z0-9_.+\-]+)
    """,
    re.VERBOSE,
)


@dataclass
class _Group:
    name: str
    args: list[str]
    line: int
    attributes: dict[str, tuple[str, int]] = field(default_factory=dict)
    complex: list[tuple[str, list[str], int]] = field(default_factory=list)
    groups: list["_Group"] = field(default_factory=list)


def _open(path: Path):
    try:
        return open(path, encoding="utf-8")
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def _liberty_tokens(lines, path):
    comment_line = 0
    for number, raw in lines:
        text = raw.rstrip()
        position = 0
        while position < len(text):
            if comment_line:
                end = text.find("*/", position)
                if end < 0:
                    break
                position = end + 2
                comment_line = 0
                continue
            match = _TOKEN.match(text, position)
            if match is None:
                raise KitError(f"{path}:{number}: line fits no Liberty form: {text.strip()!r}")
            position = match.end()
            kind = match.lastgroup
            if kind == "comment":
                comment_line = number
            elif kind == "quote":
                raise KitError(f"{path}:{number}: unbalanced quote")
            elif kind == "string":
                yield "string", match.group()[1:-1], number
            elif kind == "punct":
                yield match.group(), match.group(), number
            elif kind == "word":
                yield "word", match.group(), number
    if comment_line:
        raise KitError(f"{path}:{comment_line}: comment is never closed")


def _parse_liberty(lines, path, stop=None, single=False) -> _Group:
    # stop(group, depth) ends the parse as a group opens; single ends it as
    # the first top-level group closes. Either way the rest of the file is
    # never read.
    tokens = _liberty_tokens(lines, path)
    root = _Group("", [], 0)
    stack = [root]
    closed = 0

    def take(line):
        token = next(tokens, None)
        if token is None:
            raise KitError(f"{path}:{line}: file ends inside a statement")
        return token

    for kind, name, line in tokens:
        if closed:
            raise KitError(f"{path}:{line}: unbalanced '}}', the {root.groups[0].name} group closed on line {closed}")
        if kind == "}":
            if len(stack) == 1:
                raise KitError(f"{path}:{line}: unbalanced '}}'")
            stack.pop()
            if len(stack) == 1:
                if single:
                    return root
                closed = line
            continue
        if kind != "word":
            raise KitError(f"{path}:{line}: line fits no Liberty form (unexpected {name!r})")
        group = stack[-1]

        kind, _, where = take(line)
        if kind == ":":
            kind, value, where = take(line)
            if kind not in ("word", "string"):
                raise KitError(f"{path}:{where}: {name} has no value")
            kind, _, where = take(line)
            if kind != ";":
                raise KitError(f"{path}:{where}: line fits no Liberty form (expected ';' after {name})")
            if name in group.attributes:
                first = group.attributes[name][1]
                raise KitError(f"{path}:{line}: {name} is given twice (first on line {first})")
            group.attributes[name] = (value, line)
            continue
        if kind != "(":
            raise KitError(f"{path}:{where}: line fits no Liberty form (expected ':' or '(' after {name})")

        args = []
        kind, value, where = take(line)
        while kind != ")":
            if kind not in ("word", "string"):
                raise KitError(f"{path}:{where}: garbled argument list of {name}")
            args.append(value)
            kind, _, where = take(line)
            if kind == ",":
                kind, value, where = take(line)
            elif kind != ")":
                raise KitError(f"{path}:{where}: garbled argument list of {name}")

        kind, _, where = take(line)
        if kind == ";":
            group.complex.append((name, args, line))
        elif kind == "{":
            child = _Group(name, args, line)
            group.groups.append(child)
            stack.append(child)
            if stop is not None and stop(child, len(stack) - 1):
                return root
        else:
            raise KitError(f"{path}:{where}: line fits no Liberty form (expected ';' or '{{' after {name}(...))")

    if len(stack) > 1:
        raise KitError(f"{path}:{stack[-1].line}: unbalanced '{{', the {stack[-1].name} group is never closed")
    return root


def _need(group: _Group, key: str, path: Path, owner: str) -> tuple[str, int]:
    if key not in group.attributes:
        raise KitError(f"{path}: {owner} lacks {key}")
    return group.attributes[key]


def _number(group: _Group, key: str, path: Path, owner: str) -> float:
    value, line = _need(group, key, path, owner)
    try:
        return float(value)
    except ValueError:
        raise KitError(f"{path}:{line}: {key} is not a number: {value!r}") from None


def _complex(group: _Group, name: str) -> list[tuple[list[str], int]]:
    return [(args, line) for key, args, line in group.complex if key == name]


def _time_scale(text: str) -> float:
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", text)
    if not match or match.group(2) not in _TIME_SCALE:
        raise ValueError(f"unknown time unit {text!r}")
    return float(match.group(1)) * _TIME_SCALE[match.group(2)]


@dataclass(frozen=True)
class Header:
    path: Path
    library: str
    technology: str
    delay_model: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    default_operating_conditions: str
    operating_conditions: dict[str, dict[str, float | str]]
    voltage_map: dict[str, float]

    @property
    def cap_unit_farads(self) -> float:
        scale, unit = self.capacitive_load_unit
        return scale * CAP_SCALE[unit.lower()]

    @property
    def time_unit_seconds(self) -> float:
        return _time_scale(self.time_unit)

    def slew_span(self, edge: str) -> float:
        edge = _edge(edge)
        upper = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        lower = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        return (upper - lower) / 100

    def input_threshold(self, edge: str) -> float:
        return self.thresholds[f"input_threshold_pct_{_edge(edge)}"] / 100


def _edge(edge: str) -> str:
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return edge


def read_header(path: Path | None = None) -> Header:
    path = Path(path) if path is not None else shipped_liberty()
    with _open(path) as handle:
        root = _parse_liberty(
            enumerate(handle, 1), path, stop=lambda group, depth: group.name == "cell" and depth == 2
        )

    if root.attributes or root.complex or len(root.groups) != 1 or root.groups[0].name != "library":
        raise KitError(f"{path}: the file must hold exactly one library group")
    library = root.groups[0]
    if library.groups and library.groups[-1].name == "cell":
        library.groups.pop()
    if len(library.args) != 1:
        raise KitError(f"{path}:{library.line}: the library group needs exactly one name")
    owner = "header"

    # technology may be written either way
    technology = library.attributes.get("technology")
    if technology is not None:
        technology = technology[0]
    elif _complex(library, "technology"):
        args, line = _complex(library, "technology")[0]
        if len(args) != 1:
            raise KitError(f"{path}:{line}: technology needs one argument")
        technology = args[0]
    else:
        raise KitError(f"{path}: header lacks technology")

    units = {key: _need(library, key, path, owner)[0] for key in UNIT_KEYS}
    try:
        _time_scale(units["time_unit"])
    except ValueError as error:
        raise KitError(f"{path}:{library.attributes['time_unit'][1]}: {error}") from None

    loads = _complex(library, "capacitive_load_unit")
    if not loads:
        raise KitError(f"{path}: header lacks capacitive_load_unit")
    args, line = loads[0]
    if len(loads) > 1 or len(args) != 2 or args[1].lower() not in CAP_SCALE:
        raise KitError(f"{path}:{line}: capacitive_load_unit must be given once as (scale, pf or ff)")
    try:
        load_unit = (float(args[0]), args[1])
    except ValueError:
        raise KitError(f"{path}:{line}: capacitive_load_unit scale is not a number: {args[0]!r}") from None

    # thresholds
    thresholds = {key: _number(library, key, path, owner) for key in THRESHOLD_KEYS}
    for key, value in thresholds.items():
        if not 0 < value < 100:
            raise KitError(f"{path}:{library.attributes[key][1]}: {key} is {value}, outside 0 to 100 percent")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise KitError(f"{path}: slew_lower_threshold_pct_{edge} ({lower}) is not below the upper one ({upper})")

    # operating conditions
    conditions = {}
    for group in library.groups:
        if group.name != "operating_conditions":
            continue
        if len(group.args) != 1 or group.args[0] in conditions:
            raise KitError(f"{path}:{group.line}: operating_conditions needs one name used once")
        where = f"operating_conditions {group.args[0]}"
        entry: dict[str, float | str] = {key: _number(group, key, path, where) for key in ("process", "voltage", "temperature")}
        if "tree_type" in group.attributes:
            entry["tree_type"] = group.attributes["tree_type"][0]
        conditions[group.args[0]] = entry
    default = _need(library, "default_operating_conditions", path, owner)[0]
    if default not in conditions:
        raise KitError(f"{path}: header lacks the operating_conditions group {default} named by default_operating_conditions")

    voltages = {}
    for args, line in _complex(library, "voltage_map"):
        if len(args) != 2 or args[0] in voltages:
            raise KitError(f"{path}:{line}: voltage_map needs a name used once and a value")
        try:
            voltages[args[0]] = float(args[1])
        except ValueError:
            raise KitError(f"{path}:{line}: voltage_map value is not a number: {args[1]!r}") from None

    return Header(
        path=path,
        library=library.args[0],
        technology=technology,
        delay_model=_need(library, "delay_model", path, owner)[0],
        capacitive_load_unit=load_unit,
        thresholds=thresholds,
        slew_derate_from_library=_number(library, "slew_derate_from_library", path, owner),
        nom_process=_number(library, "nom_process", path, owner),
        nom_temperature=_number(library, "nom_temperature", path, owner),
        nom_voltage=_number(library, "nom_voltage", path, owner),
        default_operating_conditions=default,
        operating_conditions=conditions,
        voltage_map=voltages,
        **units,
    )


def lef_size(cell: str, path: Path | None = None) -> tuple[float, float]:
    name = full_name(cell)
    path = Path(path) if path is not None else lef_file()
    start = 0
    with _open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not start:
                if words[:2] == ["MACRO", name]:
                    start = number
                continue
            if words[:1] == ["SIZE"]:
                match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
                try:
                    return float(match.group(1)), float(match.group(2))
                except (AttributeError, ValueError):
                    raise KitError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
            if words[:2] == ["END", name]:
                raise KitError(f"{path}:{start}: macro {name} has no SIZE")
    if start:
        raise KitError(f"{path}:{start}: macro {name} is never closed")
    raise KitError(f"cell {name} is not in {path}")


_COMMENT_OR_STRING = re.compile(r'"[^"]*"|/\*')


def _blank_comments(line: str, in_comment: bool) -> tuple[str, bool]:
    """The line with its comments turned to spaces, and whether a comment is still open at its end."""
    if not in_comment and "/*" not in line:
        return line, False
    parts = []
    position = 0
    while position < len(line):
        if in_comment:
            end = line.find("*/", position)
            stop = len(line) if end < 0 else end + 2
            parts.append(" " * (stop - position))
            position = stop
            in_comment = end < 0
            continue
        match = _COMMENT_OR_STRING.search(line, position)
        if match is None:
            parts.append(line[position:])
            break
        if match.group() == "/*":
            parts.append(line[position:match.start()] + "  ")
            in_comment = True
        else:
            parts.append(line[position:match.end()])
        position = match.end()
    return "".join(parts), in_comment


def cell_group(name: str, path: Path) -> _Group:
    """One cell's group of a Liberty file, found by a text match outside comments (a library can
    hold an old copy of a cell in one) and parsed alone, because a full parse of the 13 MB shipped
    file takes about a second."""
    opening = re.compile(r'\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)')
    in_comment = False
    with _open(path) as handle:
        for number, line in enumerate(handle, 1):
            visible, in_comment = _blank_comments(line, in_comment)
            if name in visible and opening.match(visible):
                start = len(visible) - len(visible.lstrip())
                lines = itertools.chain([(number, line[start:])], enumerate(handle, number + 1))
                return _parse_liberty(lines, path, single=True).groups[0]
    raise KitError(f"cell {name} is not in {path}")


def kit_pin_caps(cell: str, corner: str = "tt_025C_1v80", path: Path | None = None) -> dict[str, dict[str, float]]:
    name = full_name(cell)
    path = Path(path) if path is not None else shipped_liberty(corner)
    group = cell_group(name, path)

    caps = {}
    for pin in group.groups:
        if pin.name in ("bus", "bundle"):
            raise KitError(f"{path}:{pin.line}: {pin.name} groups of {name} are not read")
        if pin.name != "pin":
            continue
        for pin_name in pin.args:
            owner = f"pin {pin_name} of {name}"
            direction = _need(pin, "direction", path, owner)[0]
            if direction == "input" or (direction in ("output", "inout") and "three_state" in pin.attributes):
                # Liberty applies capacitance to both edges where neither edge has a value of its own
                # (the kit's three-state outputs are written so)
                edges = ("rise_capacitance", "fall_capacitance")
                keys = ("capacitance", *edges)
                if not any(key in pin.attributes for key in edges):
                    keys = ("capacitance",)
                caps[pin_name] = {key: _number(pin, key, path, owner) for key in keys}
                for key in edges:
                    caps[pin_name].setdefault(key, caps[pin_name]["capacitance"])
    return caps


def read_liberty(path: Path) -> _Group:
    """Parse a whole Liberty file; meant for our own small libraries, not the 13 MB shipped ones."""
    with _open(Path(path)) as handle:
        root = _parse_liberty(enumerate(handle, 1), Path(path))
    return _one_library(root, path)


def read_liberty_text(text: str, name: str) -> _Group:
    """Parse Liberty text that holds one library group, such as a cell group under a header of its own."""
    return _one_library(_parse_liberty(enumerate(text.splitlines(keepends=True), 1), Path(name)), name)


def _one_library(root: _Group, path) -> _Group:
    if len(root.groups) != 1 or root.groups[0].name != "library":
        raise KitError(f"{path}: expected exactly one library group")
    return root.groups[0]
