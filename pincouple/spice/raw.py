"""Reader for ngspice raw files, binary or ASCII."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED = ("title", "date", "plotname", "flags", "no. variables", "no. points")
REPEATABLE = ("command", "option")
NEWLINE = b"\n"
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    date: str
    name: str
    flags: list[str]
    variables: list[tuple[str, str]]
    points: int
    data: dict[str, np.ndarray]
    path: str = field(default="", repr=False)

    def vector(self, name: str) -> np.ndarray:
        for key, values in self.data.items():
            if key.lower() == name.lower():
                return values
        source = f"{self.path}: " if self.path else ""
        raise RawError(f"{source}plot '{self.name}' has no vector '{name}'")


class _Reader:
    def __init__(self, path):
        self.path = str(path)
        try:
            self.raw = Path(path).read_bytes()
        except OSError as error:
            raise RawError(f"{self.path}: cannot read ({error.strerror})") from error
        self.pos = 0
        self.binary_from = None

    def fail(self, message, pos):
        if self.binary_from is not None and pos >= self.binary_from:
            where = f"byte {pos}"
        else:
            where = f"line {self.raw.count(NEWLINE, 0, pos) + 1}"
        return RawError(f"{self.path}: {where}: {message}")

    def line(self):
        start = self.pos
        if start >= len(self.raw):
            raise self.fail("unexpected end of file", start)
        end = self.raw.find(NEWLINE, start)
        end = len(self.raw) if end < 0 else end
        self.pos = end + 1
        return start, self.raw[start:end].decode("latin-1")

    def header(self):
        fields = {}
        starts = {}
        while True:
            start, text = self.line()
            key, colon, value = text.partition(":")
            key = key.strip().lower()
            if not fields and key != "title":
                raise self.fail(f"expected 'Title:', found {text!r}", start)
            if key == "variables" and colon and not value.strip():
                break
            if not colon or key not in REQUIRED + REPEATABLE:
                raise self.fail(f"unknown header line {text!r}", start)
            if key in fields:
                raise self.fail(f"repeated header line {text!r}", start)
            if key not in REPEATABLE:
                fields[key] = value.strip()
                starts[key] = start
        missing = [key for key in REQUIRED if key not in fields]
        if missing:
            raise self.fail(f"header lacks {', '.join(missing)}", start)
        return fields, starts

    def count(self, fields, starts, key):
        text = fields[key]
        if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
            raise self.fail(f"'{key}' is {text!r}, not a positive integer", starts[key])
        return int(text)

    def plot(self):
        fields, starts = self.header()
        flags = fields["flags"].split()
        kinds = [flag for flag in flags if flag in ("real", "complex")]
        if len(kinds) != 1 or set(flags) - {"real", "complex", "padded"}:
            raise self.fail(f"unsupported flags {fields['flags']!r}", starts["flags"])
        complex_data = kinds[0] == "complex"
        nvars = self.count(fields, starts, "no. variables")
        npoints = self.count(fields, starts, "no. points")

        variables = []
        for index in range(nvars):
            start, text = self.line()
            words = text.split()
            if len(words) < 3 or words[0] != str(index) or any("=" not in word for word in words[3:]):
                raise self.fail(f"bad line for variable {index}: {text!r}", start)
            variables.append((words[1], words[2]))
        names = [name.lower() for name, _ in variables]
        if len(set(names)) != nvars:
            raise self.fail("variable names repeat", start)

        start, text = self.line()
        if text.strip() == "Binary:":
            table = self.binary(nvars, npoints, complex_data)
        elif text.strip() == "Values:":
            table = self.ascii(nvars, npoints, complex_data)
        else:
            raise self.fail(f"expected 'Binary:' or 'Values:', found {text!r}", start)

        data = {name: table[:, column].copy() for column, (name, _) in enumerate(variables)}
        return Plot(fields["title"], fields["date"], fields["plotname"], flags, variables, npoints, data, self.path)

    def binary(self, nvars, npoints, complex_data):
        dtype = np.dtype("<c16" if complex_data else "<f8")
        size = nvars * npoints * dtype.itemsize
        start = self.pos
        if self.binary_from is None:
            self.binary_from = start
        if start + size > len(self.raw):
            short = start + size - len(self.raw)
            raise self.fail(f"file ends {short} bytes short of {npoints} points", len(self.raw))
        table = np.frombuffer(self.raw, dtype, nvars * npoints, start).reshape(npoints, nvars)
        bad = np.flatnonzero(~np.isfinite(table))
        if bad.size:
            raise self.fail("value is not finite", start + int(bad[0]) * dtype.itemsize)
        self.pos = start + size
        return table

    def ascii(self, nvars, npoints, complex_data):
        values = []
        for point in range(npoints):
            for column in range(nvars):
                start, text = self.line()
                words = text.split()
                if column == 0:
                    if len(words) != 2 or words[0] != str(point):
                        raise self.fail(f"expected point {point} and its scale value, found {text!r}", start)
                    words = words[1:]
                if len(words) != 1:
                    raise self.fail(f"expected one value, found {text!r}", start)
                parts = words[0].split(",")
                if len(parts) != (2 if complex_data else 1) or not all(NUMBER.fullmatch(part) for part in parts):
                    raise self.fail(f"bad value {words[0]!r}", start)
                numbers = [float(part) for part in parts]
                if not all(math.isfinite(number) for number in numbers):
                    raise self.fail(f"value {words[0]!r} is not finite", start)
                values.append(complex(*numbers) if complex_data else numbers[0])
            start, text = self.line()
            if text.strip():
                raise self.fail(f"expected a blank line after point {point}, found {text!r}", start)
        table = np.array(values, np.complex128 if complex_data else np.float64)
        return table.reshape(npoints, nvars)


def read_raw(path) -> list[Plot]:
    reader = _Reader(path)
    if not reader.raw:
        raise RawError(f"{reader.path}: line 1: empty file")
    plots = []
    while reader.pos < len(reader.raw):
        plots.append(reader.plot())
    return plots
