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
