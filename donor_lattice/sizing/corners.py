import tomllib
from dataclasses import dataclass
from pathlib import Path

from donor_lattice.design import REPOSITORY

LIMITS = REPOSITORY / "signoff" / "retina_line.limits.toml"


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def load(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: limits file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not valid TOML ({error})") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] entries")
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
    return corners


def by_name(name, path=LIMITS):
    for corner in load(path):
        if corner.name == name:
            return corner
    raise CornerError(f"{path}: no corner named {name}")
