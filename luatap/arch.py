"""Single-stage (SS) and binary-weighted (BW) strings."""
import math

from .bulk import String, Switch, Unit, Wire, _block, _phases, b_string
from .cells import SHUNT_CELL, SWITCH_CELL


def _lead(ohm, what):
    if ohm is None or isinstance(ohm, bool):
        raise ValueError(f"{what} is not given")
    value = float(ohm)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{what} of {ohm} Ohm is negative or not a finite number")
    return value


def ss_string(bits, lead_ohm=0.0):
    """2^bits units from L to H, and a wiper switch from every tap to W.

    Tap j is the net below unit j. lead_ohm is wiring from L to the bottom tap, which is L itself
    without it.
    """
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"a single stage of {bits} bits is not a string")
    lead = _lead(lead_ohm, "the lead from L")
    steps = 2**bits
    bottom = "tap0" if lead > 0 else "L"
    taps = (bottom,) + tuple(f"tap{j}" for j in range(1, steps))
    tops = taps[1:] + ("H",)
    units = tuple(Unit(f"R_{j}", taps[j], tops[j], "string") for j in range(steps))
    wires = (Wire("RLEAD", "L", "tap0", lead),) if lead > 0 else ()
    switches = tuple(Switch(f"SW{j}", SWITCH_CELL, taps[j], "W", _phases("w", j), fine=j) for j in range(steps))
    return String(bits, 0, units, wires, switches, taps, stages=("string",))


def bw_string(bits, wiper_ohm):
    """Two chains of blocks R0 x {1, 2, ..., 2^(bits-1)}, each block with a shunt switch.

    The lower chain runs from L to the junction, smallest block first, and shunt k opens when bit k
    is set. The upper chain runs up from the junction, largest block first, and shunt k closes when
    bit k is set. A fixed unit below H keeps 2^bits active units, so the last code is one LSB below H.
    wiper_ohm joins the junction (the tap) to W and must be positive.
    """
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"a binary-weighted string of {bits} bits is not a string")
    wire = _lead(wiper_ohm, "the wiring from the junction to W")
    if wire <= 0:
        raise ValueError("the wiring from the junction to W must be above 0 Ohm, the junction is the tap")
    units, switches = [], []
    junction = "tap0"
    lower = ["L"] + [f"l{k}" for k in range(1, bits)] + [junction]
    for k in range(bits):
        _block(units, f"lower{k}", 2**k, lower[k], lower[k + 1], f"l{k}")
        switches.append(Switch(f"SL{k}", SHUNT_CELL, lower[k], lower[k + 1], _phases("l", k), bit=k, level=0))
    upper = ["hfix"] + [f"h{k}" for k in range(1, bits)] + [junction]
    for k in reversed(range(bits)):
        _block(units, f"upper{k}", 2**k, upper[k + 1], upper[k], f"h{k}")
        switches.append(Switch(f"SU{k}", SHUNT_CELL, upper[k + 1], upper[k], _phases("u", k), bit=k, level=1))
    units.append(Unit("RFIX", "hfix", "H", "fixed"))
    stages = tuple(dict.fromkeys(unit.stage for unit in units))
    return String(0, bits, tuple(units), (Wire("RWIRE_W", junction, "W", wire),), tuple(switches), (junction,),
                  stages=stages)


def candidates(bits, fine_bits=range(2, 7)):
    """Ranking candidates as (name, architecture, fine bits, long bulk blocks)."""
    rows = [("SS", "SS", bits, False), ("BW", "BW", 0, False)]
    for fine in fine_bits:
        if 0 < fine < bits:
            rows.append((f"b{fine}{bits - fine}", "B", fine, False))
            rows.append((f"b{fine}{bits - fine} long", "B", fine, True))
    return rows


def generate(architecture, bits, fine_bits, long=False, wiper_ohm=None):
    """The string of one candidate."""
    if architecture not in ("SS", "BW", "B"):
        raise ValueError(f"unknown architecture {architecture!r}, expected SS, BW or B")
    if long and architecture != "B":
        raise ValueError(f"{architecture} has no bulk blocks to build from long devices")
    if architecture == "SS":
        return ss_string(bits)
    if architecture == "BW":
        return bw_string(bits, wiper_ohm)
    return b_string(fine_bits, bits - fine_bits, long=long)
