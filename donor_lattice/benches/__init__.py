"""The Python side of the benches, one module a bench: post scripts, hand checks and command lines."""

import os
from pathlib import Path

from donor_lattice.design import REPOSITORY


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


def environment(name, error):
    """A variable of signoff's environment for a [[bench]] command; a missing one raises error."""
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set; the run command is for signoff's [[bench]] entry")
    return value


def relative(path):
    """path inside the repository as it is named in generated files, or as given outside it."""
    try:
        return Path(path).resolve().relative_to(REPOSITORY).as_posix()
    except ValueError:
        return Path(path).as_posix()
