"""Channel as built"""

from dataclasses import dataclass, field, replace

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# Transistor groups by role, with their terminals in the channel
TRANSISTORS = {
    "csa_n1": ("n1c", "IN", "0", "0"),
    "csa_n2": ("csa_out", "vcn", "n1c", "0"),
    "csa_p4": ("csa_out", "vbp", "vxc", "vxc"),
    "csa_header": ("vxc", "hgc", "vdd", "vdd"),
    "csa_diode": ("iref_csa", "iref_csa", "vdd", "vdd"),
    "sh_n1": ("n1s", "x", "0", "0"),
    "sh_n2": ("OUT", "vcn", "n1s", "0"),
    "sh_p4": ("OUT", "vbp", "vxs", "vxs"),
    "sh_header": ("vxs", "hgs", "vdd", "vdd"),
    "sh_diode": ("iref_sh", "iref_sh", "vdd", "vdd"),
    "bias_p": ("nbias", "hgc", "vdd", "vdd"),
    "bias_diode": ("nbias", "nbias", "0", "0"),
    "bias_n": ("vbp", "nbias", "0", "0"),
    "vbp_diode": ("vbp", "vbp", "vdd", "vdd"),
    "rep_n1": ("n1r", "rc", "0", "0"),
    "rep_n2": ("rc", "vcn", "n1r", "0"),
    "rep_p4": ("rc", "vbp", "vxr", "vxr"),
    "rep_header": ("vxr", "hgc", "vdd", "vdd"),
    "fb_diode": ("iref_fb", "iref_fb", "vdd", "vdd"),
    "fb_mirror": ("fbg", "iref_fb", "vdd", "vdd"),
    "rfed_replica": ("fbg", "fbg", "rc", "0"),
}

# Groups whose white noise reaches IN as a current, through the gates of R_FED
REPLICA = ("rep_n1", "rep_n2", "rep_p4", "rep_header", "fb_diode", "fb_mirror", "rfed_replica")

# R_FED: equal units in series from IN down to csa_out, with their gates on fbg and bodies on VSS
STRING_ROLE = "rfed"
STRING_TERMINALS = ("IN", "fbg", "csa_out", "0")

CAPACITORS = ("cf", "cdiff", "csh", "csa_filter_c", "sh_filter_c")
RESISTORS = ("ri", "rsh", "csa_filter_r", "sh_filter_r")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Group:
    """Equal unit transistors of one role, with the kit's polarity of their model (1 n, -1 p).

    The offset is the group's mismatch as a shift of every unit's gate, in volts, positive for
    more current at the same terminal voltages.
    """
    count: int
    width: float
    length: float
    model: str
    polarity: int
    offset: float = 0.0


@dataclass(frozen=True)
class Passive:
    """Equal unit capacitors or resistor strips of one role, at one corner.

    A strip's noise is its current noise density, as the kit's model gives it in ngspice.
    """
    count: int
    value: float
    substrate: float = 0.0
    noise: float = 0.0
    size: tuple = ()
    kind: str = "capacitor"


@dataclass(frozen=True)
class Design:
    transistors: dict
    passives: dict

    def group(self, role):
        if role not in self.transistors:
            raise DesignError(f"the design has no transistors of role {role}")
        return self.transistors[role]

    def passive(self, role):
        if role not in self.passives:
            raise DesignError(f"the design has no passives of role {role}")
        return self.passives[role]

    def with_passives(self, **values):
        return replace(self, passives={**self.passives, **values})

    def with_transistors(self, **groups):
        return replace(self, transistors={**self.transistors, **groups})


@dataclass(frozen=True)
class Bench:
    """What the benches put around the channel."""
    vdd: float
    temp: float
    iref_csa: float = 2e-6
    iref_sh: float = 0.5e-6
    iref_fb: float = 1.5e-9
    vcn: float = 0.77
    c_det: float = 100e-15
    c_coupling: float = 50e-15
    c_discriminator: float = 10e-15
    restorer: float = 1e9
    leakage: float = 100e-12
    charge: float = 333.33e-18
    step: float = 0.01
    line_capacitance: float = 1e-12
    bias_resistance: float = 20e3
    noise_band: tuple = (100.0, 1e9)
    window: float = 600e-9
    step_window: float = 3e-6

    @property
    def kelvin(self):
        return self.temp + 273.15


@dataclass
class Operating:
    """Node voltages and branch currents of the solved bias."""
    voltages: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    string: list = field(default_factory=list)
    drop: float = 0.0
