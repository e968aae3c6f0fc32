import math
from dataclasses import dataclass, field, replace

from .kit import RESISTORS

LENGTH_GRID = 0.01
# sw_polycd of parameters_fet_*.spice, in um
POLY_CD = {"tt": 0.0, "sf": 0.0, "fs": 0.0, "ss": 5.5e-3, "ff": -5.5e-3}
# sw_poly_head_res of parameters_res_*.spice
HEAD_FACTOR = {"low": 0.875, "nom": 1.0, "high": 1.125}
# narrow-width current crowding
CROWDING = 0.0672
CROWDING_WIDTH = 0.69


def lookup(table, key, what):
    if key not in table:
        raise ValueError(f"unknown {what} {key!r}, expected one of {', '.join(table)}")
    return table[key]


@dataclass(frozen=True)
class Condition:
    res: str = "nom"
    process: str = "tt"
    temp: float = 27.0


@dataclass(frozen=True)
class Tempco:
    tc1: float = 0.0
    tc2: float = 0.0
    tnom: float = 27.0

    def factor(self, temp):
        dt = temp - self.tnom
        return 1 + self.tc1 * dt + self.tc2 * dt * dt


@dataclass(frozen=True)
class Model:
    device: str
    drawn_widths: tuple
    # Ohm/sq per res corner
    sheet: dict = field(hash=False)
    length_extra: float
    width_extra: float
    # width per um of poly CD bias
    cd_gain: float
    head_sheet: float
    head_width_extra: float
    heads: int
    head_tempco: Tempco
    body_tempco: Tempco
    body_tc1_per_sheet: float
    body_mismatch: float
    head_mismatch: float
    min_length: float = 0.5

    def effective_width(self, width, process="tt"):
        if width not in self.drawn_widths:
            raise ValueError(f"width {width} um is not a drawn width of {self.device} ({self.drawn_widths})")
        return (width + self.width_extra + self.cd_gain * lookup(POLY_CD, process, "process corner")
                - CROWDING * max(CROWDING_WIDTH - width, 0.0))

    def body_sheet(self, condition=Condition()):
        sheet = lookup(self.sheet, condition.res, "res corner")
        tempco = replace(self.body_tempco, tc1=self.body_tempco.tc1 + self.body_tc1_per_sheet * sheet)
        return sheet * tempco.factor(condition.temp)

    def head(self, width, condition=Condition()):
        """Both heads of one device in series."""
        one = self.head_sheet / (self.effective_width(width, condition.process) + self.head_width_extra)
        factor = lookup(HEAD_FACTOR, condition.res, "res corner")
        return self.heads * one * factor * self.head_tempco.factor(condition.temp)

    def body(self, width, length, condition=Condition()):
        width_eff = self.effective_width(width, condition.process)
        return self.body_sheet(condition) * (length + self.length_extra) / width_eff

    def resistance(self, width, length, condition=Condition()):
        return self.head(width, condition) + self.body(width, length, condition)

    def length_for(self, width, resistance, condition=Condition()):
        """Drawn length that gives the resistance, on the layout grid."""
        rest = resistance - self.head(width, condition)
        if rest <= 0:
            raise ValueError(f"{resistance:.1f} Ohm is below the head resistance of a {width} um {self.device}")
        length = rest * self.effective_width(width, condition.process) / self.body_sheet(condition) - self.length_extra
        length = round(round(length / LENGTH_GRID) * LENGTH_GRID, 4)
        if length < self.min_length:
            raise ValueError(f"{resistance:.1f} Ohm needs l = {length} um of {self.device}, "
                             f"under the {self.min_length} um minimum")
        return length

    def device_sigma(self, width, length, condition=Condition()):
        """Relative sigma of one device from the kit's body and head mismatch coefficients."""
        head = self.head(width, condition)
        body = self.body(width, length, condition)
        # heads mismatch independently (xhigh_po has two)
        head_sigma = head * self.head_mismatch / math.sqrt(self.heads * width)
        body_sigma = body * self.body_mismatch / math.sqrt(width * length)
        return math.hypot(head_sigma, body_sigma) / (head + body)

    def unit(self, width, length, parallel, condition=Condition()):
        return self.resistance(width, length, condition) / parallel

    def unit_sigma(self, width, length, parallel, condition=Condition()):
        return self.device_sigma(width, length, condition) / math.sqrt(parallel)


# from the kit's parameters_res_*, models_global and models_resistors files
HIGH_PO = Model(
    device="sky130_fd_pr__res_high_po",
    drawn_widths=RESISTORS["sky130_fd_pr__res_high_po"],
    sheet={"low": 277.0, "nom": 325.0, "high": 370.0},
    length_extra=0.247,
    width_extra=-0.001,
    cd_gain=2.0,
    head_sheet=345.8312,
    head_width_extra=0.1558,
    heads=1,
    # no tempco on the head
    head_tempco=Tempco(),
    body_tempco=Tempco(tc1=0.514e-3, tc2=0.122e-5, tnom=30.0),
    body_tc1_per_sheet=0.0,
    body_mismatch=2.06e-2,
    head_mismatch=6.3e-2,
)

# cd_gain 0, because the kit adds sw_polycd in metres to this width in um
XHIGH_PO = Model(
    device="sky130_fd_pr__res_xhigh_po",
    drawn_widths=RESISTORS["sky130_fd_pr__res_xhigh_po"],
    sheet={"low": 1700.0, "nom": 2000.0, "high": 2300.0},
    length_extra=-0.0592,
    width_extra=-0.056,
    cd_gain=0.0,
    head_sheet=188.2,
    head_width_extra=1.41,
    heads=2,
    head_tempco=Tempco(tc1=-4.3e-4, tc2=-1.3e-5, tnom=25.0),
    body_tempco=Tempco(tc1=-1.47e-3, tc2=2.7e-6, tnom=25.0),
    body_tc1_per_sheet=-5e-7,
    body_mismatch=4.64e-2,
    head_mismatch=6.3e-2,
)

MODELS = {entry.device: entry for entry in (HIGH_PO, XHIGH_PO)}


def model(device):
    if device not in MODELS:
        raise ValueError(f"no resistor model for {device!r}, expected one of {', '.join(MODELS)}")
    return MODELS[device]
