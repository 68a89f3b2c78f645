from contextlib import contextmanager
from dataclasses import dataclass, field

import klayout.db as db

from cusplace.netlist import NetlistError, Subcircuit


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


# A pin on a tap ring holds its net for the level above even where no device of the cell uses it.
@dataclass
class Pin:
    net: str
    layer: str
    box: db.DBox
    tap_ring: bool = False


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

    def subcircuit(self, name=None, ports=None):
        """The record's devices as one subcircuit named as the cell, its pin nets the ports in order of first pin,
        then any body net without a pin.

        A port that only a tap ring holds is kept and noted in the netlist. Any other port that no device uses
        is refused.
        """
        if name is None:
            # A cell whose layout Python has freed raises a RuntimeError on any call but this one.
            if not isinstance(self.cell, db.Cell) or self.cell._destroyed():
                raise NetlistError(f"the record's cell is {self.cell!r}, so the subcircuit needs a name")
            name = self.cell.name
        for what, items in (("pins", self.pins), ("devices", self.devices)):
            if not isinstance(items, (list, tuple)):
                raise NetlistError(f"{name}: the record's {what} are {items!r}, not a list")
        for pin in self.pins:
            if not isinstance(pin, Pin):
                raise NetlistError(f"{name}: {pin!r} is not a pin of the record")
        if ports is None and not self.pins:
            raise NetlistError(f"{name} has no ports: the record holds no pin")
        if ports is None:
            # A lone device draws no tap, so its body terminal is a port that the level above ties.
            bodies = [record.terminals.get(key) for record in self.devices if isinstance(record, Device)
                      and isinstance(record.terminals, dict) for key in ("b", "sub") if key in record.terminals]
            ports = list(dict.fromkeys([pin.net for pin in self.pins] + bodies))
        elif not isinstance(ports, (list, tuple)):
            raise NetlistError(f"{name}: ports must be a list of net names, got {ports!r}")
        cell = Subcircuit(name, ports)
        for record in self.devices:
            cell.add(record)
        rings = {str(pin.net).lower() for pin in self.pins if pin.tap_ring}
        for port in cell.ports:
            if port.lower() in rings:
                cell.tap_ring(port)
        # Written once here, so that an open port fails at this call rather than at the write.
        cell.text()
        return cell


@contextmanager
def all_or_nothing(layout):
    """Cells made inside the block are removed again if it raises, so that a refused primitive draws nothing."""
    before = {cell.cell_index() for cell in layout.each_cell()}
    try:
        yield
    except Exception:
        layout.delete_cells([cell.cell_index() for cell in list(layout.each_cell()) if cell.cell_index() not in before])
        raise
