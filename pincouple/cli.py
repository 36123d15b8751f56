"""Arguments and JSON files shared by the command-line steps."""

import argparse
import json
from pathlib import Path

COLUMNS = ("extracted", "plain")


def cell_parser(prog: str, corners, models_required: bool, models_help: str | None = None,
                extra: dict[str, dict] | None = None) -> argparse.ArgumentParser:
    """The arguments of a step that runs one cell in one column. extra holds a step's own options,
    which go ahead of --out so that the usage line keeps its order."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("cell")
    parser.add_argument("--column", required=True, choices=COLUMNS)
    parser.add_argument("--corner", default="tt", choices=tuple(corners))
    parser.add_argument("--netlists", type=Path, default=Path("build/netlists"))
    parser.add_argument("--models", type=Path, required=models_required, default=None, help=models_help)
    parser.add_argument("--cache", type=Path, default=Path("build/cache"))
    for option, settings in (extra or {}).items():
        parser.add_argument(option, **settings)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=None)
    return parser


def write_text(path: Path, text: str) -> None:
    """Write through a .part file renamed into place, so that make never sees half a result."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    try:
        temporary.write_text(text)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    temporary.rename(path)


def write_json(path: Path, data) -> None:
    write_text(path, json.dumps(data, indent=1) + "\n")


def read_json(path: Path, error: type[Exception], holds: str, name: str | None = None) -> dict:
    """A JSON object from a file. Every failure is raised as error, naming the file as name (the
    path by default); holds says what the object should be, for a file that holds something else."""
    name = name or str(path)
    try:
        found = json.loads(Path(path).read_text())
    except OSError as failure:
        raise error(f"cannot read {name}: {failure.strerror or failure}") from None
    except ValueError as failure:
        raise error(f"{name} is not JSON: {failure}") from None
    if not isinstance(found, dict):
        raise error(f"{name} holds no {holds}")
    return found
