import math
from dataclasses import dataclass

from cusplace.primitive import LayoutError

# SKY130 LAYERS (GDS layer, datatype)

SKY130_LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "urpm": (79, 20),
    "poly_resistor": (66, 13),
}

# SKY130 PERIPHERY RULES (um, um2 for areas)

SKY130_RULES = {
    # grid
    "x.1b": 0.005,
    # nwell
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    # diff and tap
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    # diff and tap under hvi
    "difftap.14": 0.29,
    "difftap.15a": 0.30,
    "difftap.15b": 0.37,
    "difftap.17": 0.33,
    "difftap.18": 0.43,
    "difftap.19": 0.33,
    "difftap.20": 0.43,
    "difftap.22": 0.18,
    "difftap.23": 0.18,
    # poly
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.5": 0.055,
    "poly.7": 0.25,
    "poly.8": 0.13,
    # poly under hvi
    "poly.13": 0.50,
    # npc
    "npc.1": 0.27,
    "npc.2": 0.27,
    "npc.4": 0.09,
    # implants
    "nsd.1": 0.38,
    "nsd.2": 0.38,
    "nsd.5a": 0.125,
    "nsd.5b": 0.125,
    "nsd.7": 0.13,
    "nsd.10a": 0.265,
    "psd.1": 0.38,
    "psd.2": 0.38,
    "psd.5a": 0.125,
    "psd.5b": 0.125,
    "psd.7": 0.13,
    "psd.10b": 0.255,
    # licon
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.13": 0.09,
    "licon.14": 0.19,
    "licon.15": 0.10,
    # li1
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    # mcon
    "ct.1": 0.17,
    "ct.2": 0.19,
    "ct.4": 0.0,
    # met1
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    "m1.7": 0.14,
    # via
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    # met2
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    # via2
    "via2.1a": 0.20,
    "via2.2": 0.20,
    "via2.4": 0.04,
    "via2.4a": 0.085,
    "via2.5": 0.085,
    # met3
    "m3.1": 0.30,
    "m3.2": 0.30,
    "m3.4": 0.065,
    "m3.6": 0.24,
    # hvi
    "hvi.1": 0.60,
    "hvi.2a": 0.70,
    "hvi.5": 0.70,
    # hvntm
    "hvntm.1": 0.70,
    "hvntm.2": 0.70,
    "hvntm.3": 0.185,
    "hvntm.4": 0.185,
    "hvntm.5": 0.185,
    "hvntm.6a": 0.185,
    # precision poly resistor
    "poly.9": 0.48,
    "licon.1b": 0.19,
    "licon.1c": 2.0,
    "licon.2b": 0.35,
    "licon.2c": 0.51,
    "rpm.1a": 1.27,
    "rpm.2": 0.84,
    "rpm.3": 0.2,
    "rpm.4": 0.11,
    "rpm.5": 0.095,
}


@dataclass(frozen=True)
class DeviceModel:
    model: str
    spice_name: str
    polarity: str
    bin_l_min: float
    bin_w_min: float


# Smallest L and W of the kit's model bins (lmin 5E-7, wmin 4.2E-7 in the combined models)
SKY130_DEVICES = {
    "pfet_g5v0d10v5": DeviceModel("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "p",
                                  bin_l_min=0.50, bin_w_min=0.42),
    "nfet_g5v0d10v5": DeviceModel("nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", "n",
                                  bin_l_min=0.50, bin_w_min=0.42),
}


@dataclass(frozen=True)
class ResistorModel:
    model: str
    widths: tuple
    l_min: float
    implant: str


# Widths of the kit's res_xhigh_po subcircuits, and the smallest body length of its generator
SKY130_RESISTORS = {
    "res_xhigh_po": ResistorModel("res_xhigh_po", (0.35, 0.69, 1.41, 2.85, 5.73), l_min=0.50, implant="urpm"),
}


class Tech:
    def __init__(self, name, grid, layers, rules, devices, resistors=None):
        self.name = name
        self.grid = grid
        self.layers = dict(layers)
        self.rules = dict(rules)
        self.devices = dict(devices)
        self.resistors = dict(resistors or {})
        self.grid_nm = round(grid * 1000)

    # LOOKUP

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise LayoutError(f"kit {self.name} has no rule '{name}'") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise LayoutError(f"kit {self.name} has no layer '{name}'") from None

    def device(self, model):
        try:
            return self.devices[model]
        except KeyError:
            known = ", ".join(sorted(self.devices))
            raise LayoutError(f"unknown device '{model}' in kit {self.name}; known: {known}") from None

    def resistor(self, model):
        try:
            return self.resistors[model]
        except (KeyError, TypeError):
            known = ", ".join(sorted(self.resistors)) or "none"
            raise LayoutError(f"unknown resistor '{model}' in kit {self.name}; known: {known}") from None

    def l_min(self, model):
        return max(self.device(model).bin_l_min, self.rule("poly.13"))

    def w_min(self, model):
        """Per finger: the model bins, the channel width rule and the thick-oxide diffusion width."""
        return max(self.device(model).bin_w_min, self.rule("difftap.2"), self.rule("difftap.14"))

    # GRID

    def nm(self, value, what="value"):
        """Value in um as whole nanometres, refused unless it lies on the grid."""
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutError(f"{what} must be a number in um, got {value!r}")
        scaled = value * 1000
        whole = round(scaled)
        if abs(scaled - whole) > 1e-6 or whole % self.grid_nm:
            raise LayoutError(f"{what} = {value} um is off the {self.grid} um grid")
        return whole

    def rule_nm(self, name):
        return self.nm(self.rule(name), name)

    def rule_area(self, name):
        """Area rule in square nanometres."""
        return round(self.rule(name) * 1e6)

    def snap_up(self, nm):
        return -(-nm // self.grid_nm) * self.grid_nm

    def snap_down(self, nm):
        return nm // self.grid_nm * self.grid_nm

    # DERIVED PITCHES AND WIDTHS (nm)

    CUT_RULES = {"licon1": ("licon.1", "licon.2"), "mcon": ("ct.1", "ct.2"), "via": ("via.1a", "via.2"),
                 "via2": ("via2.1a", "via2.2")}

    def contact_size(self, cut):
        if cut not in self.CUT_RULES:
            raise LayoutError(f"no contact rules for layer '{cut}'")
        return self.rule_nm(self.CUT_RULES[cut][0])

    def contact_pitch(self, cut):
        return self.contact_size(cut) + self.rule_nm(self.CUT_RULES[cut][1])

    def cut_positions(self, lo, hi, cut):
        """Left or lower edges of as many cuts as fit in [lo, hi] at the cut pitch, centred."""
        size = self.contact_size(cut)
        pitch = self.contact_pitch(cut)
        if hi - lo < size:
            return []
        count = (hi - lo - size) // pitch + 1
        span = size + (count - 1) * pitch
        start = lo + self.snap_down((hi - lo - span) // 2)
        return [start + index * pitch for index in range(count)]

    def contact_to_gate(self):
        return max(self.rule_nm("licon.11"), self.rule_nm("licon.5c"))

    def sd_width(self):
        width = self.rule_nm("licon.1") + 2 * self.contact_to_gate()
        return max(width, self.rule_nm("poly.7"))

    def finger_pitch(self, l_nm):
        return l_nm + self.sd_width()

    def track_width(self, metal):
        if metal == "met1":
            return max(self.rule_nm("m1.1"),
                       self.rule_nm("via.1a") + 2 * self.rule_nm("via.4a"),
                       self.rule_nm("ct.1") + 2 * self.rule_nm("m1.4"))
        if metal == "met2":
            return max(self.rule_nm("m2.1"), self.rule_nm("via.1a") + 2 * self.rule_nm("m2.4"))
        raise LayoutError(f"no track width for layer '{metal}'")

    def track_pitch(self, metal):
        spacing = {"met1": "m1.2", "met2": "m2.2"}.get(metal)
        if spacing is None:
            raise LayoutError(f"no track pitch for layer '{metal}'")
        return self.track_width(metal) + self.rule_nm(spacing)

    # VIA PADS AND THE ROUTING GRID (nm)

    VIA_ENCLOSURES = {("via", "met1"): "via.5a", ("via", "met2"): "m2.5",
                      ("via2", "met2"): "via2.4a", ("via2", "met3"): "via2.5"}
    SPACING_RULES = {"met1": "m1.2", "met2": "m2.2", "met3": "m3.2"}
    WIDTH_RULES = {"met1": "m1.1", "met2": "m2.1", "met3": "m3.1"}

    def cut_between(self, lower, upper):
        cut = {("met1", "met2"): "via", ("met2", "met3"): "via2"}.get((lower, upper))
        if cut is None:
            raise LayoutError(f"no via from {lower} to {upper}")
        return cut

    def via_pad(self, metal):
        """Square pad that encloses every via it meets on both sides by the two-edge enclosure."""
        sizes = [self.contact_size(cut) + 2 * self.rule_nm(rule)
                 for (cut, layer), rule in self.VIA_ENCLOSURES.items() if layer == metal]
        if not sizes:
            raise LayoutError(f"no via pad for layer '{metal}'")
        return max(sizes)

    def spacing(self, metal):
        if metal not in self.SPACING_RULES:
            raise LayoutError(f"no spacing rule for layer '{metal}'")
        return self.rule_nm(self.SPACING_RULES[metal])

    def min_width(self, metal):
        if metal not in self.WIDTH_RULES:
            raise LayoutError(f"no width rule for layer '{metal}'")
        return self.rule_nm(self.WIDTH_RULES[metal])

    def lane_pitch(self):
        """Vertical lanes on met1 or met3, each a via pad wide."""
        return max(self.via_pad(metal) + self.spacing(metal) for metal in ("met1", "met3"))

    def channel_pitch(self):
        """Horizontal tracks on met2, each a via pad wide."""
        return self.via_pad("met2") + self.spacing("met2")

    def rail_width(self):
        """A met1 rail that holds one row of mcons with the one-direction enclosure."""
        return self.rule_nm("ct.1") + 2 * self.rule_nm("m1.5")

    def gate_contact_gap(self):
        """Diffusion edge to the poly licon row above it."""
        return max(self.rule_nm("licon.14"),
                   self.rule_nm("licon.9") + self.rule_nm("psd.5a"),
                   self.rule_nm("npc.4") + self.rule_nm("licon.15"))

    def tap_width(self):
        return max(self.rule_nm("difftap.14"),
                   self.rule_nm("licon.1") + 2 * self.rule_nm("licon.5c"))

    def hvi_enclosure(self):
        return max(self.rule_nm("difftap.22"), self.rule_nm("hvntm.3"))

    def ring_clearance(self, kind):
        """Tap ring inner edge to the bounding box of what it guards."""
        common = max(self.rule_nm("difftap.3"), self.rule_nm("li.3"),
                     self.rule_nm("m1.2"), self.rule_nm("poly.5"))
        if kind == "ptap":
            return max(common, self.rule_nm("difftap.15b"), self.rule_nm("hvntm.6a"),
                       self.rule_nm("nsd.7"))
        if kind == "ntap":
            return max(common, self.rule_nm("psd.7"))
        raise LayoutError(f"unknown tap kind '{kind}': use 'ntap' or 'ptap'")


KITS = {
    "sky130": lambda: Tech("sky130", SKY130_RULES["x.1b"], SKY130_LAYERS, SKY130_RULES, SKY130_DEVICES,
                           SKY130_RESISTORS),
}


def load(kit="sky130"):
    try:
        make = KITS[kit]
    except (KeyError, TypeError):
        known = ", ".join(sorted(KITS))
        raise LayoutError(f"unknown kit '{kit}': cusplace knows {known}") from None
    return make()
