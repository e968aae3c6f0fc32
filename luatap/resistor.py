import math
from dataclasses import dataclass

from .kit import RESISTORS

# sky130_fd_pr__res_high_po, from the kit's continuous models
HEAD_SHEET = 345.8312
HEAD_WIDTH_EXTRA = 0.1558
BODY_LENGTH_EXTRA = 0.247
BODY_DW = -0.001
BODY_SHEET = {"low": 280.0, "nom": 325.0, "high": 370.0}
HEAD_FACTOR = {"low": 0.875, "nom": 1.0, "high": 1.125}
POLY_CD = {"tt": 0.0, "sf": 0.0, "fs": 0.0, "ss": 5.5e-3, "ff": -5.5e-3}
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0
BODY_MISMATCH = 2.06e-2
HEAD_MISMATCH = 6.3e-2
DRAWN_WIDTHS = RESISTORS["sky130_fd_pr__res_high_po"]
LENGTH_GRID = 0.01
MIN_LENGTH = 0.5


@dataclass(frozen=True)
class Condition:
    res: str = "nom"
    process: str = "tt"
    temp: float = 27.0


def effective_width(width, process="tt"):
    # the kit widens the body by twice the poly CD bias, given in um here
    polycd = POLY_CD[process]
    return width + BODY_DW + 2 * polycd - 0.0672 * max(0.69 - width, 0.0)


def head(width, condition=Condition()):
    return HEAD_SHEET * HEAD_FACTOR[condition.res] / (effective_width(width, condition.process) + HEAD_WIDTH_EXTRA)


def body(width, length, condition=Condition()):
    dt = condition.temp - TNOM
    sheet = BODY_SHEET[condition.res] * (1 + TC1 * dt + TC2 * dt * dt)
    return sheet * (length + BODY_LENGTH_EXTRA) / effective_width(width, condition.process)


def device(width, length, condition=Condition()):
    return head(width, condition) + body(width, length, condition)


def length_for(width, resistance, condition=Condition()):
    """Drawn length that gives the resistance, on the layout grid."""
    if width not in DRAWN_WIDTHS:
        raise ValueError(f"width {width} um is not a drawn width of res_high_po ({DRAWN_WIDTHS})")
    rest = resistance - head(width, condition)
    if rest <= 0:
        raise ValueError(f"{resistance:.1f} Ohm is below the head resistance of a {width} um device")
    dt = condition.temp - TNOM
    sheet = BODY_SHEET[condition.res] * (1 + TC1 * dt + TC2 * dt * dt)
    length = rest * effective_width(width, condition.process) / sheet - BODY_LENGTH_EXTRA
    length = round(round(length / LENGTH_GRID) * LENGTH_GRID, 4)
    if length < MIN_LENGTH:
        raise ValueError(f"{resistance:.1f} Ohm needs l = {length} um, under the {MIN_LENGTH} um minimum")
    return length


def device_sigma(width, length, condition=Condition()):
    """Relative sigma of one device from the kit's body and head mismatch coefficients."""
    rh = head(width, condition)
    rb = body(width, length, condition)
    sh = rh * HEAD_MISMATCH / math.sqrt(width)
    sb = rb * BODY_MISMATCH / math.sqrt(width * length)
    return math.hypot(sh, sb) / (rh + rb)


def unit(width, length, parallel, condition=Condition()):
    return device(width, length, condition) / parallel


def unit_sigma(width, length, parallel, condition=Condition()):
    return device_sigma(width, length, condition) / math.sqrt(parallel)


@dataclass(frozen=True)
class Model:
    device: str = "sky130_fd_pr__res_high_po"
    drawn_widths: tuple = DRAWN_WIDTHS

    def head(self, width, condition=Condition()):
        return head(width, condition)

    def body(self, width, length, condition=Condition()):
        return body(width, length, condition)

    def resistance(self, width, length, condition=Condition()):
        return device(width, length, condition)

    def length_for(self, width, resistance, condition=Condition()):
        return length_for(width, resistance, condition)

    def device_sigma(self, width, length, condition=Condition()):
        return device_sigma(width, length, condition)

    def unit(self, width, length, parallel, condition=Condition()):
        return unit(width, length, parallel, condition)

    def unit_sigma(self, width, length, parallel, condition=Condition()):
        return unit_sigma(width, length, parallel, condition)


MODELS = {"sky130_fd_pr__res_high_po": Model()}


def model(name):
    if name not in MODELS:
        raise ValueError(f"no model of {name}")
    return MODELS[name]
