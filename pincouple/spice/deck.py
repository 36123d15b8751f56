"""Deck templates from decks/ with {name} fields."""

import re
from pathlib import Path

from pincouple.spice import runner

DECK_DIR = Path(__file__).resolve().parents[2] / "decks"
FIELD = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*)\}")


class DeckError(ValueError):
    pass


def template(template_name: str) -> str:
    path = DECK_DIR / f"{template_name}.sp"
    if not path.is_file():
        raise DeckError(f"no deck template {path}")
    return path.read_text()


def render(text: str, **fields) -> str:
    """Fill every {name} field. A field left unfilled or a value given for no field is an error."""
    wanted = set(FIELD.findall(text))
    missing = wanted - set(fields)
    if missing:
        raise DeckError(f"deck fields without a value: {', '.join(sorted(missing))}")
    unused = set(fields) - wanted
    if unused:
        raise DeckError(f"values for fields the deck does not have: {', '.join(sorted(unused))}")
    return FIELD.sub(lambda match: str(fields[match.group(1)]), text)


def render_template(template_name: str, **fields) -> str:
    return render(template(template_name), **fields)


def instance_nodes(cell, name: str) -> list[str]:
    """Nodes of one cell instance in port order: supplies on the deck's rails, signals named after it."""
    rail = {"VPWR": "vdd", "VGND": "0"}
    return [rail[cell.power[port]] if port in cell.power else f"{name}_{port}" for port in cell.ports]


def bench_job(template_name: str, bench, label: str, instances: list[str], vectors: list[str],
              step_s: float, stop_s: float, start_s: float | None = None, fields: dict | None = None) -> runner.Job:
    """A many-instance bench deck of one cell and column; bench gives the cell, netlist, models,
    supply and temperature. start_s, for a template that has it, is where saving begins, and fields
    fill or replace any other field of the template."""
    filled = dict(
        cell=bench.cell.name,
        column=bench.column,
        corner=bench.corner,
        label=label,
        models=runner.deck_models_name(bench.models),
        netlist=bench.netlist.name,
        temp=f"{bench.temp:g}",
        seed=runner.SEED,
        vdd=f"{bench.vdd:g}",
        instances="\n".join(instances),
        vectors=" ".join(vectors),
        step=f"{step_s:.4g}",
        stop=f"{stop_s:.6g}",
        raw=runner.RAW_NAME,
    )
    if start_s is not None:
        filled["start"] = f"{start_s:.6g}"
    text = render_template(template_name, **{**filled, **(fields or {})})
    return runner.Job(deck=text, vectors=tuple(vectors), includes=(bench.netlist,), label=label,
                      instances=len(instances), models=bench.models)
