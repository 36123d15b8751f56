"""Deck templates from decks/ with {name} fields."""

import re
from pathlib import Path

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
