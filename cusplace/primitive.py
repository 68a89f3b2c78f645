from contextlib import contextmanager
from dataclasses import dataclass, field

import klayout.db as db


class LayoutError(ValueError):
    """A primitive or a kit was asked for something it cannot draw or give."""


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    fingers: int
    terminals: dict


@dataclass
class Pin:
    net: str
    layer: str
    box: db.DBox


@dataclass
class Primitive:
    cell: db.Cell
    devices: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    nets: set = field(default_factory=set)
    frame: dict = field(default_factory=dict)

    def pins_of(self, net):
        found = [pin for pin in self.pins if pin.net == net]
        if not found:
            raise LayoutError(f"{self.cell.name} has no pin on net '{net}'")
        return found


@contextmanager
def all_or_nothing(layout):
    """Cells made inside the block are removed again if it raises, so that a refused primitive draws nothing."""
    before = {cell.cell_index() for cell in layout.each_cell()}
    try:
        yield
    except Exception:
        layout.delete_cells([cell.cell_index() for cell in list(layout.each_cell()) if cell.cell_index() not in before])
        raise
