import csv
import math
from dataclasses import dataclass
from pathlib import Path

from donor_lattice.design import REPOSITORY
from donor_lattice.sizing.model import ModelError

TABLE = REPOSITORY / "doc" / "body_bias.csv"
GENERATOR = "python -m donor_lattice.benches.body_bias table"

# field, column of the bench's table, scale to volts or farads
COLUMNS = (("alpha", "alpha_meas", 1.0), ("offset", "offset_mv", 1e-3), ("knee", "knee_mv", 1e-3),
           ("input_capacitance", "input_ff", 1e-15))


class TransferError(ModelError):
    pass


@dataclass(frozen=True)
class Transfer:
    """the body_bias cell at one corner, in V and F."""
    alpha: float
    offset: float
    knee: float
    input_capacitance: float

    def body_line(self, replica, lowest, lowering=0.0):
        """VBI from the replica base and the lowest isolated base, with the offset lowered by lowering."""
        return replica - (self.offset - lowering) - self.alpha * max(0.0, lowest - replica + self.knee)


def number(text, column, corner, path):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TransferError(f"{path}: {column} at {corner} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise TransferError(f"{path}: {column} at {corner} is {value}")
    return value


def load(path=TABLE, names=None):
    """transfer of the cell at each named corner (every corner of the table without names)."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except FileNotFoundError:
        raise TransferError(f"{path}: body_bias table not found, run {GENERATOR}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TransferError(f"{path}: cannot read the body_bias table ({error})") from None
    reader = csv.DictReader(lines)
    header = reader.fieldnames or []
    missing = [column for _, column, _ in COLUMNS if column not in header]
    if "corner" not in header or missing:
        raise TransferError(f"{path}: no column {', '.join((['corner'] if 'corner' not in header else []) + missing)}")

    transfers = {}
    for row in reader:
        corner = row["corner"]
        if corner in transfers:
            raise TransferError(f"{path}: corner {corner} has two rows")
        values = {field: scale * number(row[column], column, corner, path) for field, column, scale in COLUMNS}
        if values["alpha"] <= 0 or values["input_capacitance"] < 0:
            raise TransferError(f"{path}: alpha_meas must be positive and input_ff not negative at {corner}")
        transfers[corner] = Transfer(**values)

    names = list(transfers) if names is None else list(names)
    absent = [name for name in names if name not in transfers]
    if absent or not names:
        raise TransferError(f"{path}: no row for corner {', '.join(absent) or 'any'}")
    return {name: transfers[name] for name in names}
