"""String descriptions and the bulk string (B)."""
import math
from dataclasses import dataclass, field

from . import resistor
from .cells import LONG_CELL, SHUNT_CELL, SWITCH_CELL, UNIT_CELL, UnitSize

STRING_CELL = "dpp_string"


@dataclass(frozen=True)
class Unit:
    """One resistor cell of the string: the unit R0, or a long device of a bulk block."""
    name: str
    low: str
    high: str
    stage: str
    cell: str = UNIT_CELL


@dataclass(frozen=True)
class Wire:
    name: str
    low: str
    high: str
    ohm: float


@dataclass(frozen=True)
class Switch:
    """A transmission gate of the string and the code that closes it.

    A shunt closes when code bit `bit` equals `level`, a wiper switch when the fine part
    of the code equals `fine`. Terminal A is the side nearer L, or the tap for a wiper switch.
    """
    name: str
    cell: str
    a: str
    b: str
    phases: tuple
    bit: int = None
    level: int = None
    fine: int = None

    def closed(self, code, fine_bits):
        if self.fine is not None:
            return code % 2**fine_bits == self.fine
        return (code >> self.bit) & 1 == self.level


@dataclass(frozen=True)
class String:
    fine_bits: int
    coarse_bits: int
    units: tuple
    wires: tuple
    switches: tuple
    taps: tuple
    name: str = STRING_CELL
    terminals: tuple = ("H", "L", "W")
    supplies: tuple = ("VCC", "GND")
    stages: tuple = field(default=())

    @property
    def bits(self):
        return self.fine_bits + self.coarse_bits

    @property
    def codes(self):
        return 2**self.bits

    @property
    def phases(self):
        return tuple(name for switch in self.switches for name in switch.phases)

    @property
    def ports(self):
        """Terminals, taps, phases and supplies, each net once (a tap may be a terminal)."""
        return tuple(dict.fromkeys(self.terminals + self.taps + self.phases + self.supplies))

    @property
    def cells(self):
        """The cells that the string instantiates, resistors first."""
        return tuple(dict.fromkeys([unit.cell for unit in self.units] + [switch.cell for switch in self.switches]))

    def tap(self, code):
        return self.taps[code % 2**self.fine_bits]

    def closed(self, code):
        return [switch.name for switch in self.switches if switch.closed(code, self.fine_bits)]


def _phases(prefix, index):
    return tuple(f"{prefix}{kind}{index}" for kind in ("on", "onb", "off", "offb"))


def _block(units, stage, count, low, high, tag, cell=UNIT_CELL):
    """count resistor cells in series from low to high, each on its own inner nets."""
    nets = [low] + [f"{tag}_{i}" for i in range(1, count)] + [high]
    for i in range(count):
        units.append(Unit(f"R{tag}_{i}", nets[i], nets[i + 1], stage, cell))


def b_string(fine_bits, coarse_bits, wires=None, long=False):
    """The bulk string: lower shunt zone, wiper stage and upper shunt zone from L to H.

    Block k holds 2^fine_bits * 2^k units, or with long set 2^k LONG_CELL devices of 2^fine_bits R0.
    The smallest blocks sit next to L and H, so the shunts that stay closed at most codes sit near the
    rails, where the gate drive is strongest. wires gives one resistance per wiper-stage segment,
    between a unit and the tap above it.
    """
    for name, value in (("fine", fine_bits), ("coarse", coarse_bits)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"a bulk string needs at least one {name} bit, not {value}")
    steps = 2**fine_bits
    wires = [0.0] * steps if wires is None else [float(value) for value in wires]
    if len(wires) != steps:
        raise ValueError(f"{len(wires)} wire resistances for {steps} wiper-stage segments")
    if not all(math.isfinite(value) and value >= 0 for value in wires):
        raise ValueError("a wire resistance is negative or not a finite number")
    units, wire_elements, switches = [], [], []
    taps = tuple(f"tap{j}" for j in range(steps))

    # lower shunt zone
    lower = ["L"] + [f"l{k}" for k in range(1, coarse_bits)] + [taps[0]]
    count, cell = (1, LONG_CELL) if long else (steps, UNIT_CELL)
    for k in range(coarse_bits):
        _block(units, f"lower{k}", count * 2**k, lower[k], lower[k + 1], f"l{k}", cell)
        switches.append(Switch(f"SL{k}", SHUNT_CELL, lower[k], lower[k + 1], _phases("l", k),
                               bit=fine_bits + k, level=0))

    # wiper stage
    ends = list(taps[1:]) + ["wtop"]
    for j in range(steps):
        if wires[j] > 0:
            units.append(Unit(f"RW_{j}", taps[j], f"wire{j}", "wiper"))
            wire_elements.append(Wire(f"RWIRE{j}", f"wire{j}", ends[j], wires[j]))
        else:
            units.append(Unit(f"RW_{j}", taps[j], ends[j], "wiper"))
        switches.append(Switch(f"SW{j}", SWITCH_CELL, taps[j], "W", _phases("w", j), fine=j))

    # upper shunt zone
    upper = ["H"] + [f"h{k}" for k in range(1, coarse_bits)] + ["wtop"]
    for k in reversed(range(coarse_bits)):
        _block(units, f"upper{k}", count * 2**k, upper[k + 1], upper[k], f"h{k}", cell)
        switches.append(Switch(f"SU{k}", SHUNT_CELL, upper[k + 1], upper[k], _phases("u", k),
                               bit=fine_bits + k, level=1))

    stages = tuple(dict.fromkeys(unit.stage for unit in units))
    return String(fine_bits, coarse_bits, tuple(units), tuple(wire_elements), tuple(switches), taps,
                  stages=stages)


def long_size(unit, fine_bits, temp=27.0):
    """Long device of a bulk block: the unit's width and parallel count, long enough for 2^fine_bits R0
    at res nom, tt and temp."""
    model = resistor.model(unit.device)
    condition = resistor.Condition(temp=temp)
    target = 2**fine_bits * model.resistance(unit.width, unit.length, condition)
    return UnitSize(width=unit.width, length=model.length_for(unit.width, target, condition), parallel=unit.parallel,
                    device=unit.device)


def for_spec(spec, wires=None):
    return b_string(spec.fine_bits, spec.coarse_bits, wires)
