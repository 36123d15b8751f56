"""Reader and guard for the sign-off pending list."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ACCURACY_CHECKS = ("arcs", "reference")

KEY_CHARS = re.compile(r"[A-Za-z0-9_*./:-]+")
NAME_FIELD = re.compile(r"[A-Za-z0-9_*.-]*")
CHECK_FIELD = re.compile(r"[A-Za-z0-9_.-]+")


@dataclass(frozen=True)
class Row:
    key: str
    name: str
    check: str
    item: str | None
    reason: str
    line: int


class PendingError(Exception):
    pass


def _key_problem(key: str) -> str | None:
    if not KEY_CHARS.fullmatch(key):
        return "key may hold only letters, digits and _*./:-"
    fields = key.split(":")
    if len(fields) < 2:
        return "key needs NAME:CHECK or NAME:CHECK:ITEM"
    if len(fields) > 3:
        return "key has more than three fields"

    # An empty NAME is signoff's own form for a row that covers every design.
    if not NAME_FIELD.fullmatch(fields[0]):
        return "NAME may not hold '/'"
    if not fields[1]:
        return "key has an empty CHECK field"
    if not CHECK_FIELD.fullmatch(fields[1]):
        return "CHECK may not hold '*' or '/'"
    if len(fields) == 3 and not fields[2]:
        return "key has an empty ITEM field"
    return None


def read_pending(path) -> list[Row]:
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise PendingError(f"{path}: cannot read the pending list ({error.strerror or error})") from error

    rows = []
    first_lines: dict[str, int] = {}
    for number, raw in enumerate(data.split(b"\n"), start=1):
        try:
            text = raw.decode("utf-8").strip()
        except UnicodeDecodeError as error:
            raise PendingError(f"{path}:{number}: not UTF-8 text") from error
        if not text or text.startswith("#"):
            continue

        parts = text.split(None, 1)
        key = parts[0]
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row {key} has no reason")
        problem = _key_problem(key)
        if problem:
            raise PendingError(f"{path}:{number}: {problem}: {key}")
        if key in first_lines:
            raise PendingError(f"{path}:{number}: row {key} is given twice (first on line {first_lines[key]})")
        first_lines[key] = number

        fields = key.split(":")
        rows.append(Row(
            key=key,
            name=fields[0],
            check=fields[1],
            item=fields[2] if len(fields) == 3 else None,
            reason=parts[1].strip(),
            line=number,
        ))
    return rows


def accuracy_rows(rows) -> list[Row]:
    """Rows keyed to an accuracy check, whatever their item or reason. A 'tool:' reason excuses none."""
    # Compare without case so that a respelled check name can't slip through.
    return [row for row in rows if row.check.lower() in ACCURACY_CHECKS]


def main(argv) -> int:
    if len(argv) != 1:
        print("usage: python -m pincouple pending PENDING_FILE", file=sys.stderr)
        return 2
    path = argv[0]

    try:
        rows = read_pending(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2

    print(f"Pending rows in {path} ({len(rows)})")
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"  {row.key:<{width}}  {row.reason}")

    blocked = accuracy_rows(rows)
    if blocked:
        for row in blocked:
            print(f"pending: {path}:{row.line}: {row.key} waives the {row.check} check, "
                  "and accuracy rows may not stand", file=sys.stderr)
        print(f"pending: {len(blocked)} accuracy row(s) on the list", file=sys.stderr)
        return 1
    return 0
