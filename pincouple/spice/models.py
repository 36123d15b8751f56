"""Device-model subset of the kit's combined library.

Loading the whole combined library costs about 6 s of CPU time in every ngspice run, while our
cells use three FETs. We copy one corner section's parameters, the global models and only the FET
subckts that the given netlists instantiate into a single file with a .lib section of the same
name, so decks keep their `.lib FILE CORNER` line.

A device that models_fet.spice lacks (mux4_2's sky130_fd_pr__special_nfet_01v8) comes from the
section's legacy corner file (corners/tt.spice), which includes the device's own model files
(SKY130's discrete model and its mismatch parameters). Those files are copied whole.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pincouple import cli, kit
from pincouple.netlists import MODEL_PREFIX

PROGRAM = "python -m pincouple models"
FET_FILE = "models_fet.spice"
GLOBAL_FILE = "models_global.spice"
PARAMETER_PREFIX = "parameters_"
LICENSE_END = "limitations under the License."

DEVICE_NAME = re.compile(re.escape(MODEL_PREFIX) + r"[a-z0-9_]+")
SUBCKT_LINE = re.compile(r"^[ \t]*\.subckt\b[ \t]*(\S*)", re.IGNORECASE)
ENDS_LINE = re.compile(r"^[ \t]*\.ends\b[ \t]*(\S*)", re.IGNORECASE)
LIB_LINE = re.compile(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*$", re.IGNORECASE)
ENDL_LINE = re.compile(r"^[ \t]*\.endl\b[ \t]*(\S*)", re.IGNORECASE)
PARAM_LINE = re.compile(r"^[ \t]*\.param\b", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^[ \t]*\.(?:include|inc)[ \t]+\"?([^\"\s]+)\"?[ \t]*$", re.IGNORECASE)
REFERENCE_LINE = re.compile(r"^[ \t]*\.(?:include|inc|lib)\b.*$", re.IGNORECASE | re.MULTILINE)
SPACED_EQUALS = re.compile(r"\s*=\s*")


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Section:
    library: Path
    corner: str
    parameters: tuple[str, ...]   # the section's own .param lines, verbatim
    includes: tuple[str, ...]     # file names as the section writes them


@dataclass(frozen=True)
class Block:
    name: str
    line: int
    text: str
    uses: tuple[str, ...]         # other subckts it instantiates


def is_comment(line: str) -> bool:
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def read_text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"cannot read {what} {path}: {error.strerror}") from None


def statements(text: str, source: str) -> list[tuple[int, str]]:
    """Lines joined with their + continuations, comments and blank lines left out as ngspice does."""
    joined: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ModelError(f"{source} line {number}: continuation line with nothing before it")
            start, before = joined[-1]
            joined[-1] = (start, f"{before} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return joined


# devices of our netlists

def instance_model(line: str) -> str:
    """The subckt or model an X or M line names, lower case, or '' for any other line."""
    letter = line[:1].upper()
    if letter not in ("X", "M"):
        return ""
    positional = []
    for word in SPACED_EQUALS.sub("=", line).split()[1:]:
        if "=" in word:
            break
        positional.append(word)
    if letter == "X":
        return positional[-1].lower() if len(positional) >= 2 else ""
    return positional[4].lower() if len(positional) >= 5 else ""


def netlist_devices(netlist: Path) -> list[str]:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ModelError(f"netlist {netlist} is missing")
    text = read_text(netlist, "netlist")
    if not text.strip():
        raise ModelError(f"netlist {netlist} is empty")
    found = []
    for number, line in statements(text, str(netlist)):
        model = instance_model(line)
        if not model.startswith(MODEL_PREFIX):
            continue
        if not DEVICE_NAME.fullmatch(model):
            raise ModelError(f"{netlist} line {number}: {model!r} is not a device name")
        if model not in found:
            found.append(model)
    if not found:
        raise ModelError(f"netlist {netlist} instantiates no {MODEL_PREFIX}* device")
    return found


# kit library

def read_section(library: Path, corner: str) -> Section:
    library = Path(library)
    lines = read_text(library, "model library").splitlines()
    start = next((index for index, line in enumerate(lines) if (match := LIB_LINE.match(line))
                  and match.group(1).lower() == corner.lower()), None)
    if start is None:
        raise ModelError(f"{library} has no .lib {corner} section")

    parameters, includes = [], []
    in_parameter = False
    for index in range(start + 1, len(lines)):
        line = lines[index]
        where = f"{library} line {index + 1}"
        if is_comment(line):
            continue
        stripped = line.strip()
        if stripped.startswith("+"):
            if not in_parameter:
                raise ModelError(f"{where}: continuation line outside a .param in section {corner}")
            parameters.append(line)
            continue
        in_parameter = False
        if LIB_LINE.match(line):
            raise ModelError(f"{library}: section {corner} opened on line {start + 1} is never closed, "
                             f"line {index + 1} opens {stripped}")
        if (match := ENDL_LINE.match(line)):
            if match.group(1) and match.group(1).lower() != corner.lower():
                raise ModelError(f"{where}: .endl {match.group(1)} closes section {corner}")
            return Section(library, corner, tuple(parameters), tuple(includes))
        if PARAM_LINE.match(line):
            parameters.append(line)
            in_parameter = True
        elif (match := INCLUDE_LINE.match(line)):
            includes.append(match.group(1))
        else:
            # Anything else could change a model, so it stops us rather than being dropped.
            raise ModelError(f"{where}: section {corner} holds a statement we cannot carry over: {stripped!r}")
    raise ModelError(f"{library}: section {corner} opened on line {start + 1} is never closed by .endl")


def section_files(section: Section) -> tuple[list[str], str, str]:
    """Parameter files, global models and FET models, as the section names them."""
    def named(test, what):
        found = [name for name in section.includes if test(Path(name).name)]
        if not found:
            raise ModelError(f"{section.library}: section {section.corner} includes no {what}")
        return found

    parameter_files = named(lambda name: name.startswith(PARAMETER_PREFIX), f"{PARAMETER_PREFIX}* file")
    named(lambda name: name.startswith(PARAMETER_PREFIX + "fet_"), f"{PARAMETER_PREFIX}fet_* file")
    global_files = named(lambda name: name == GLOBAL_FILE, GLOBAL_FILE)
    fet_files = named(lambda name: name == FET_FILE, FET_FILE)
    if len(global_files) > 1 or len(fet_files) > 1:
        raise ModelError(f"{section.library}: section {section.corner} includes {GLOBAL_FILE} or {FET_FILE} twice")
    return parameter_files, global_files[0], fet_files[0]


def copied_text(path: Path) -> str:
    text = read_text(path, "kit file")
    if not text.strip():
        raise ModelError(f"kit file {path} is empty")

    # A relative include would point elsewhere once the text moves into build/.
    match = REFERENCE_LINE.search(text)
    if match:
        raise ModelError(f"{path}: the copied text may not include other files: {match.group(0).strip()!r}")
    return text if text.endswith("\n") else text + "\n"


def license_notice(lines: list[str]) -> list[str]:
    for index, line in enumerate(lines):
        if not line.startswith("*"):
            return []
        if LICENSE_END in line:
            return lines[:index + 1]
    return []


def read_blocks(path: Path) -> tuple[list[str], dict[str, Block]]:
    """The file's license notice and every .subckt ... .ends block by lower-case name."""
    path = Path(path)
    lines = read_text(path, "kit file").splitlines()

    spans: dict[str, tuple[int, int]] = {}
    name, start = "", 0
    for index, line in enumerate(lines):
        where = f"{path} line {index + 1}"
        if (match := SUBCKT_LINE.match(line)):
            if name:
                raise ModelError(f"{where}: .subckt inside {name}, which opened on line {start + 1}")
            if not match.group(1):
                raise ModelError(f"{where}: .subckt without a name")
            name, start = match.group(1).lower(), index
            if name in spans:
                raise ModelError(f"{where}: {name} is defined twice (first on line {spans[name][0] + 1})")
        elif (match := ENDS_LINE.match(line)):
            if not name:
                raise ModelError(f"{where}: .ends outside any subckt")
            if match.group(1) and match.group(1).lower() != name:
                raise ModelError(f"{where}: .ends {match.group(1)} closes {name}")
            spans[name] = (start, index)
            name = ""
        elif not name and not is_comment(line):
            # A statement between blocks would be lost in the subset, so we refuse it.
            raise ModelError(f"{where}: statement outside any subckt: {line.strip()!r}")
    if name:
        raise ModelError(f"{path}: {name} opened on line {start + 1} is never closed by .ends")
    if not spans:
        raise ModelError(f"{path} defines no subckt")

    # other subckts each block instantiates
    blocks = {}
    for name, (start, end) in spans.items():
        text = "\n".join(lines[start:end + 1]) + "\n"
        uses = []
        for _, line in statements(text, f"{path} {name}"):
            model = instance_model(line)
            if line[:1].upper() == "X" and model != name and model not in uses:
                uses.append(model)
        blocks[name] = Block(name, start + 1, text, tuple(uses))
    return license_notice(lines), blocks


def legacy_files(section: Section, devices: list[str]) -> dict[str, list[Path]]:
    """For each device, the files that the section's other includes name after it (DEVICE__*), in
    include order. A device with no such file is left out; for the others one file must define its
    subckt, and none may define another."""
    base = section.library.parent
    found: dict[str, list[Path]] = {device: [] for device in devices}
    if not devices:
        return found
    for name in section.includes:
        if Path(name).name.startswith(PARAMETER_PREFIX) or Path(name).name in (GLOBAL_FILE, FET_FILE):
            continue
        including = base / name
        for number, line in statements(read_text(including, "kit file"), str(including)):
            match = INCLUDE_LINE.match(line)
            if not match:
                continue
            target = (including.parent / match.group(1)).resolve()
            for device in devices:
                if target.name.lower().startswith(device + "__"):
                    if not target.is_file():
                        raise ModelError(f"{including} line {number} includes {match.group(1)}, which is missing")
                    if target not in found[device]:
                        found[device].append(target)
    found = {device: paths for device, paths in found.items() if paths}
    for device, paths in found.items():
        if not any(device in subckt_names(path) for path in paths):
            raise ModelError(f"section {section.corner} of {section.library} names {device} in "
                             f"{', '.join(str(path) for path in paths)}, and none of them defines its subckt")
        for path in paths:
            for other in subckt_names(path):
                if other != device:
                    raise ModelError(f"{path} defines {other} beside {device}, so it can't be copied whole")
    return found


def wanted_blocks(devices: dict[str, list[Path]], blocks: dict[str, Block], fet_path: Path) -> list[Block]:
    missing = [device for device in devices if device not in blocks]
    if missing:
        named = "; ".join(f"{device} (in {', '.join(str(path) for path in devices[device])})" for device in missing)
        raise ModelError(f"no subckt in {fet_path} for {named}")

    # Follow the instances inside each block. One that reaches past models_fet.spice (the
    # parasitic diodes of the 20 V FETs, for one) would leave the subset short, so it stops us.
    chosen, waiting = set(), list(devices)
    while waiting:
        name = waiting.pop()
        if name in chosen:
            continue
        chosen.add(name)
        outside = [used for used in blocks[name].uses if used not in blocks]
        if outside:
            raise ModelError(f"{name} in {fet_path} instantiates {', '.join(outside)}, which that file does not define")
        waiting.extend(blocks[name].uses)
    return sorted((blocks[name] for name in chosen), key=lambda block: block.line)


# the subset file

def subset_text(netlists: list[Path], corner: str = "tt", library: Path | None = None) -> str:
    if not netlists:
        raise ModelError("no netlist given")
    library = Path(library) if library is not None else kit.model_library()

    devices: dict[str, list[Path]] = {}
    for netlist in netlists:
        for device in netlist_devices(netlist):
            devices.setdefault(device, []).append(Path(netlist))

    section = read_section(library, corner)
    parameter_files, global_file, fet_file = section_files(section)
    base = library.parent
    notice, blocks = read_blocks(base / fet_file)
    legacy = legacy_files(section, [device for device in devices if device not in blocks])
    chosen = wanted_blocks({device: paths for device, paths in devices.items() if device not in legacy},
                           blocks, base / fet_file)

    # header
    copied = parameter_files + [global_file, f"{fet_file} (subckts only)"]
    # The header names the devices, not the netlists, so a new cell built of the same devices
    # leaves the subset, and so every cache key, as it was.
    lines = [
        f"* generated by {PROGRAM} --corner {corner} from the devices of the cell netlists, do not edit",
        f"* kit library {library}, section {corner}",
        f"* kit files copied from {base}: {', '.join(copied)}",
        f"* subckts: {' '.join([block.name for block in chosen] + list(legacy))}",
        "",
        f".lib {corner}",
        f"* parameters of section {corner}",
        *section.parameters,
        "",
    ]

    # parameters and global models
    for name in parameter_files + [global_file]:
        lines += [f"* {name}", copied_text(base / name)]

    # FET subckts
    lines += [f"* {fet_file}", *notice]
    for block in chosen:
        lines += ["", f"* {fet_file} line {block.line}", block.text]

    # devices of the legacy corner file, each from its own files, whole
    for device, paths in legacy.items():
        for path in paths:
            lines += ["", f"* {path.name}, for {device}", copied_text(path)]
    lines += [f".endl {corner}", ""]
    return "\n".join(lines)


def write_subset(netlists: list[Path], out: Path, corner: str = "tt", library: Path | None = None) -> Path:
    netlists = [Path(path) for path in netlists]
    out = Path(out)
    cli.write_text(out, subset_text(netlists, corner, library))
    return out


def subckt_names(path: Path) -> list[str]:
    """The subckts a model file defines, in file order."""
    return [match.group(1).lower() for line in read_text(path, "model file").splitlines()
            if (match := SUBCKT_LINE.match(line))]


def main(argv) -> int:
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--library", type=Path, default=None, help="combined model library (default: the kit's)")
    options = parser.parse_args(argv)
    try:
        out = write_subset(options.netlists, options.out, options.corner, options.library)
    except (ModelError, kit.KitError) as error:
        print(f"models: {error}", file=sys.stderr)
        return 1
    print(f"{out}: {' '.join(subckt_names(out))}")
    return 0
