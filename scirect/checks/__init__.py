# Own layout checks
from dataclasses import dataclass, field

from .. import spice
from ..layout import inspect

PASS = "PASS"
FAIL = "FAIL"
NOTHING = "N/A"


class CheckError(ValueError):
    """An input the check cannot read: a missing or garbled file, an empty cell."""


@dataclass
class Outcome:
    check: str
    cell: str
    failures: list = field(default_factory=list)
    checked: list = field(default_factory=list)
    nothing: str = ""

    @property
    def status(self):
        if self.failures:
            return FAIL
        if self.nothing and not self.checked:
            return NOTHING
        if not self.checked:
            return FAIL
        return PASS

    @property
    def failed(self):
        return self.status == FAIL

    def line(self):
        if self.failures:
            text = "; ".join(self.failures)
        elif self.checked:
            text = "; ".join(self.checked)
        else:
            text = self.nothing or "nothing was checked"
        return f"{self.status:4}  {self.check:10} {self.cell}: {text}"


def um(value, dbu=0.001):
    return f"{value * dbu:.3f}"


def place(box, dbu=0.001):
    """A box in um, for messages."""
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)}) um"


def read_layout(path, cell=None):
    try:
        layout, top = inspect.read_cell(path, cell)
    except (FileNotFoundError, ValueError) as error:
        raise CheckError(str(error)) from None
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, name):
    """Merged shapes of one kit layer, through the whole hierarchy."""
    return inspect.layer_region(layout, top, name)


def walk(path, lines):
    """The subcircuit walk of a netlist's logical lines, with its structural faults as CheckError."""
    try:
        yield from spice.walk(lines, str(path))
    except spice.NetlistError as error:
        raise CheckError(str(error)) from None
