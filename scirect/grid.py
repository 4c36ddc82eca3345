# Parameter grid
import csv
from dataclasses import dataclass
from pathlib import Path

from . import kit

SHORT_NAMES = {
    "sg13_lv_nmos": "lvn",
    "sg13_lv_pmos": "lvp",
    "sg13_hv_nmos": "hvn",
    "sg13_hv_pmos": "hvp",
}


def number_tag(value):
    text = f"{value:.2f}"
    return text.replace(".", "p")


@dataclass(frozen=True)
class MosEntry:
    device: str
    w: float
    l: float
    nf: int

    @property
    def cell(self):
        return f"{SHORT_NAMES[self.device]}_w{number_tag(self.w)}_l{number_tag(self.l)}_nf{self.nf}"


@dataclass(frozen=True)
class PairEntry(MosEntry):
    """A common-centroid pair: W, L and nf of each of its two devices."""

    @property
    def cell(self):
        return f"centroid_{super().cell}"


def read_table(path, columns, make):
    """Grid entries, one per CSV row, made by make(row, where); each cell name once."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"grid file {path} missing")
    entries = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or list(reader.fieldnames) != columns:
            raise ValueError(f"{path}: columns must be {columns}, found {reader.fieldnames}")
        for number, row in enumerate(reader, start=2):
            where = f"{path}:{number}"
            if None in row:
                raise ValueError(f"{where}: unreadable row {row}, more fields than columns")
            entry = make(row, where)
            if entry.cell in (other.cell for other in entries):
                raise ValueError(f"{where}: repeated cell {entry.cell}, listed twice")
            entries.append(entry)
    if not entries:
        raise ValueError(f"{path}: no entries")
    return entries


def read_grid(path, kind=MosEntry):
    def make(row, where):
        try:
            entry = kind(row["device"].strip(), float(row["w_um"]), float(row["l_um"]), int(row["nf"]))
        except (AttributeError, TypeError, ValueError) as error:
            raise ValueError(f"{where}: unreadable row {row}") from error
        kit.device(entry.device)

        # Refuse sizes that the cell name cannot tell apart
        for label, value in (("w_um", entry.w), ("l_um", entry.l)):
            if abs(float(number_tag(value).replace("p", ".")) - value) > 1e-9:
                raise ValueError(f"{where}: {label} {value} has more than two decimals, "
                                 f"so the cell name {entry.cell} would not tell it apart")
        return entry

    return read_table(path, ["device", "w_um", "l_um", "nf"], make)


def read_mos_grid(path):
    return read_grid(path, MosEntry)


def read_pair_grid(path):
    return read_grid(path, PairEntry)


def total_tag(value):
    return f"{value:g}".replace(".", "p")


@dataclass(frozen=True)
class CmimEntry:
    rows: int
    columns: int
    total_ff: float

    @property
    def count(self):
        return self.rows * self.columns

    @property
    def cell(self):
        return f"cmim_{self.rows}x{self.columns}_{total_tag(self.total_ff)}f"


def read_cmim_grid(path):
    def make(row, where):
        try:
            entry = CmimEntry(int(row["rows"]), int(row["columns"]), float(row["total_ff"]))
        except (TypeError, ValueError) as error:
            raise ValueError(f"{where}: unreadable row {row}") from error
        if entry.rows < 1 or entry.columns < 1 or not entry.total_ff > 0:
            raise ValueError(f"{where}: rows and columns must be at least 1 and total_ff positive, found {row}")
        return entry

    return read_table(path, ["rows", "columns", "total_ff"], make)
