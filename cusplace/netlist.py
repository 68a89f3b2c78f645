import re
from pathlib import Path

KIT_MODELS = {
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
}
# The kit writes one subcircuit for each width it allows, and that subcircuit takes L alone.
KIT_RESISTORS = {
    "res_xhigh_po": {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"},
}
TERMINALS = ("d", "g", "s", "b")
RESISTOR_TERMINALS = ("r0", "r1", "sub")
MULTIPLIERS = ("m", "mult")
NAME = re.compile(r"[A-Za-z_][\w.\[\]<>-]*")


class NetlistError(ValueError):
    pass


def kit_model(model):
    """The kit's subcircuit name of a device model, given short or in full."""
    short = model[len("sky130_fd_pr__"):] if model.startswith("sky130_fd_pr__") else model
    if short not in KIT_MODELS:
        raise NetlistError(f"unknown model {model!r}: the writer knows {', '.join(sorted(KIT_MODELS))}")
    return KIT_MODELS[short]


def short_model(model):
    return model[len("sky130_fd_pr__"):] if isinstance(model, str) and model.startswith("sky130_fd_pr__") else model


def is_resistor(model):
    return short_model(model) in KIT_RESISTORS


def kit_resistor(model, w):
    """The kit's subcircuit name of a resistor model at one of its widths."""
    short = short_model(model)
    if short not in KIT_RESISTORS:
        raise NetlistError(f"unknown resistor model {model!r}: the writer knows {', '.join(sorted(KIT_RESISTORS))}")
    widths = KIT_RESISTORS[short]
    found = next((tag for width, tag in widths.items() if abs(width - w) < 1e-6), None)
    if found is None:
        raise NetlistError(f"{short} has no width {w:g} um: the kit gives {', '.join(f'{width:g}' for width in widths)}")
    return f"sky130_fd_pr__{short}_{found}"


def number(value):
    return f"{value:.6g}"


def _field(record, key):
    if isinstance(record, dict):
        return record.get(key)
    return getattr(record, key, None)


class Subcircuit:
    def __init__(self, name, ports):
        if not NAME.fullmatch(name):
            raise NetlistError(f"subcircuit name {name!r} is not a SPICE name")
        if isinstance(ports, str):
            raise NetlistError(f"subcircuit {name}: ports must be a list of names, got the string {ports!r}")
        ports = list(ports)
        if not ports:
            raise NetlistError(f"subcircuit {name} has no ports")
        for port in ports:
            if not isinstance(port, str) or not NAME.fullmatch(port):
                raise NetlistError(f"subcircuit {name}: port {port!r} is not a SPICE name")
        if len({port.lower() for port in ports}) != len(ports):
            raise NetlistError(f"subcircuit {name} names a port twice: {' '.join(ports)}")
        self.name = name
        self.ports = ports
        self.lines = []
        self.names = set()
        self.nets = set()
        self.rings = set()
        self.children = []

    def _claim(self, name):
        if not NAME.fullmatch(name):
            raise NetlistError(f"{self.name}: instance name {name!r} is not a SPICE name")
        card = name if name[0] in "xX" else "X" + name
        if card.lower() in self.names:
            raise NetlistError(f"{self.name}: duplicate instance name {name!r}")
        self.names.add(card.lower())
        return card

    def _net(self, net, where):
        net = str(net) if net is not None else ""
        if not NAME.fullmatch(net):
            raise NetlistError(f"{self.name}: {where} is tied to {net!r}, which is not a net name")
        self.nets.add(net.lower())
        return net

    def device(self, name, model, terminals, w, l, fingers=1, **extra):
        """One kit transistor. terminals maps d, g, s, b to nets; w is the total width in um."""
        if used := [key for key in extra if key.lower() in MULTIPLIERS]:
            raise NetlistError(f"{self.name}: device {name} has {used[0]}=: draw one instance for each device")
        if extra:
            raise NetlistError(f"{self.name}: device {name} has unknown parameters {', '.join(extra)}")
        full = kit_model(model)
        if not isinstance(terminals, dict) or sorted(key.lower() for key in terminals) != sorted(TERMINALS):
            raise NetlistError(f"{self.name}: device {name} needs terminals d g s b, got {terminals!r}")
        nets = {key.lower(): value for key, value in terminals.items()}
        try:
            w, l, fingers = float(w), float(l), int(fingers)
        except (TypeError, ValueError):
            raise NetlistError(f"{self.name}: device {name} has a size that is not a number") from None
        if w <= 0 or l <= 0 or fingers < 1:
            raise NetlistError(f"{self.name}: device {name} needs w > 0, l > 0 and at least one finger")
        card = self._claim(name)
        wired = [self._net(nets[key], f"{name}.{key}") for key in TERMINALS]
        self.lines.append(f"{card} {' '.join(wired)} {full} W={number(w)} L={number(l)} nf={fingers}")
        return card

    def resistor(self, name, model, terminals, w, l):
        """One kit resistor. terminals maps r0, r1 and sub to nets; w is one of the kit's widths, l the body in um."""
        if not isinstance(terminals, dict) or sorted(key.lower() for key in terminals) != sorted(RESISTOR_TERMINALS):
            raise NetlistError(f"{self.name}: resistor {name} needs terminals r0 r1 sub, got {terminals!r}")
        try:
            w, l = float(w), float(l)
        except (TypeError, ValueError):
            raise NetlistError(f"{self.name}: resistor {name} has a size that is not a number") from None
        if l <= 0:
            raise NetlistError(f"{self.name}: resistor {name} needs l > 0")
        full = kit_resistor(model, w)
        nets = {key.lower(): value for key, value in terminals.items()}
        card = self._claim(name)
        wired = [self._net(nets[key], f"{name}.{key}") for key in RESISTOR_TERMINALS]
        self.lines.append(f"{card} {' '.join(wired)} {full} L={number(l)}")
        return card

    def add(self, record):
        """A device record as the layout gives it: name, model, w, l, fingers, terminals."""
        missing = [key for key in ("name", "model", "w", "l", "terminals") if _field(record, key) is None]
        if missing:
            raise NetlistError(f"{self.name}: device record lacks {', '.join(missing)}")
        extra = {key: _field(record, key) for key in MULTIPLIERS if _field(record, key) not in (None, 1)}
        if is_resistor(_field(record, "model")):
            if extra:
                raise NetlistError(f"{self.name}: resistor {_field(record, 'name')} has a multiplier: "
                                   "draw one record for each segment")
            return self.resistor(_field(record, "name"), _field(record, "model"), _field(record, "terminals"),
                                 _field(record, "w"), _field(record, "l"))
        return self.device(_field(record, "name"), _field(record, "model"), _field(record, "terminals"),
                           _field(record, "w"), _field(record, "l"), _field(record, "fingers") or 1, **extra)

    def tap_ring(self, port):
        """Mark a port as held by a tap ring, which the level above ties to its net, so that no device needs it."""
        found = next((name for name in self.ports if name.lower() == str(port).lower()), None)
        if found is None:
            raise NetlistError(f"{self.name}: {port!r} is not a port, so no tap ring can hold it")
        self.rings.add(found.lower())

    def instance(self, name, subcircuit, nets, **parameters):
        """One instance of an own subcircuit. nets is a list in port order or a dict by port."""
        if used := [key for key in parameters if key.lower() in MULTIPLIERS]:
            raise NetlistError(f"{self.name}: instance {name} of {subcircuit.name} has {used[0]}=: "
                               "repeat the instance instead, since ngspice can drop m on a subcircuit")
        if parameters:
            raise NetlistError(f"{self.name}: instance {name} of {subcircuit.name} takes no parameters")
        if not isinstance(subcircuit, Subcircuit):
            raise NetlistError(f"{self.name}: instance {name} is not of an own subcircuit")
        if subcircuit is self:
            raise NetlistError(f"{self.name}: instance {name} instantiates its own subcircuit")
        if isinstance(nets, dict):
            given = {str(key).lower(): value for key, value in nets.items()}
            unknown = sorted(set(given) - {port.lower() for port in subcircuit.ports})
            if unknown:
                raise NetlistError(f"{self.name}: instance {name} ties {', '.join(unknown)}, "
                                   f"which {subcircuit.name} does not have")
            open_ports = [port for port in subcircuit.ports if port.lower() not in given]
            if open_ports:
                raise NetlistError(f"{self.name}: instance {name} leaves port {', '.join(open_ports)} "
                                   f"of {subcircuit.name} unconnected")
            nets = [given[port.lower()] for port in subcircuit.ports]
        nets = list(nets)
        if len(nets) != len(subcircuit.ports):
            raise NetlistError(f"{self.name}: instance {name} gives {len(nets)} nets to the "
                               f"{len(subcircuit.ports)} ports of {subcircuit.name}")
        card = self._claim(name)
        wired = [self._net(net, f"{name}.{port}") for net, port in zip(nets, subcircuit.ports)]
        self.lines.append(f"{card} {' '.join(wired)} {subcircuit.name}")
        if subcircuit not in self.children:
            self.children.append(subcircuit)
        return card

    def text(self):
        if not self.lines:
            raise NetlistError(f"{self.name} holds no device")
        open_ports = [port for port in self.ports if port.lower() not in self.nets | self.rings]
        if open_ports:
            raise NetlistError(f"{self.name}: port {', '.join(open_ports)} is connected to nothing inside")
        notes = [f"* {port} holds a tap ring and no device" for port in self.ports
                 if port.lower() in self.rings - self.nets]
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *notes, *self.lines, f".ends {self.name}",
                          ""])

    def hierarchy(self):
        """This subcircuit and every one below it, each once, leaves first."""
        found = []
        for child in self.children:
            for one in child.hierarchy():
                if one not in found:
                    found.append(one)
        found.append(self)
        return found


def write(path, top, generator):
    """Write top and the subcircuits it uses to one file, leaves first."""
    cells = top.hierarchy()
    names = [cell.name.lower() for cell in cells]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise NetlistError(f"two different subcircuits are named {twice[0]}")
    text = f"* Generated by {generator}. Do not edit.\n\n" + "\n".join(cell.text() for cell in cells)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
