"""The Python side of the benches, one module a bench: post scripts, hand checks and command lines."""

from pathlib import Path


def read_deck(path, error):
    """The text of a bench deck whose first line is a title; a missing deck or title raises error."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: bench deck not found") from None
    title = text.partition("\n")[0]
    if not title.strip() or title.lstrip()[0] in ".*+":
        raise error(f"{path}: the first line must be a title, got '{title}'")
    return text
