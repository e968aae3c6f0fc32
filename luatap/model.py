from dataclasses import dataclass, field

import numpy as np

from . import resistor
from .linearity import WIPER_CURRENT, StringResult

# Fixed-point passes on R_on(V) end when no node moves by more than this. 1 uV would leave the two
# parts of the string up to slope x 1 uV apart in R_on, which a steep R_on(V) turns into 1e-8 of R_HL.
SETTLED_V = 1e-9
MAX_PASSES = 30


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Curve:
    """R_on against the voltage of terminal A of a characterised switch of n width `width`."""
    va: tuple
    ron: tuple
    width: float

    @classmethod
    def from_point(cls, point, size):
        va, ron = np.asarray(point.va, float), np.asarray(point.ron, float)
        where = f"{point.corner} {point.temp:g} C {point.vdd:g} V"
        if va.size < 2 or va.shape != ron.shape or not np.all(np.isfinite(ron)) or np.any(np.diff(va) <= 0):
            raise ModelError(f"unusable R_on curve at {where}")
        # the sweep must reach both rails, because np.interp holds the end values beyond it
        step = np.max(np.diff(va))
        if va[0] > step or va[-1] < point.vdd - step:
            raise ModelError(f"unusable R_on curve at {where}: V_A spans {va[0]:g} to {va[-1]:g} V, not the supply")
        if np.any(ron <= 0):
            raise ModelError(f"unusable R_on curve at {where}: R_on is not positive")
        return cls(tuple(va), tuple(ron), size.wn)

    def at(self, va, width):
        return np.interp(va, self.va, self.ron) * self.width / width


@dataclass(frozen=True)
class Variation:
    """Per-stage deviation of the unit, as a fraction, and per-device mismatch drawn from seed."""
    stages: dict = field(default_factory=dict, hash=False)
    seed: int = None


@dataclass
class Prediction(StringResult):
    passes: int = 0


class Network:
    """The string's resistor network, its series chains folded into one branch each.

    Every unit keeps its own value; a chain's resistance is the sum of its units and wires,
    which is exact because the inner nets of a chain connect to nothing else.
    """

    def __init__(self, string, unit, switches):
        self.string = string
        self.unit = unit
        self.model = resistor.model(unit.device)
        self.widths = {}
        for switch in string.switches:
            if switch.cell not in switches:
                raise ModelError(f"no size for {switch.cell}, which {switch.name} instantiates")
            self.widths[switch.name] = switches[switch.cell].wn

        keep = list(dict.fromkeys(list(string.terminals) + list(string.taps)
                                  + [net for switch in string.switches for net in (switch.a, switch.b)]))
        self.nodes = keep
        self.index = {net: i for i, net in enumerate(keep)}
        elements = [(unit.low, unit.high) for unit in string.units] + [(wire.low, wire.high) for wire in string.wires]
        self.chains, self.incidence = self._chains(elements, set(keep))
        self.wire_ohm = np.array([wire.ohm for wire in string.wires], float)
        self.stage_of = [unit.stage for unit in string.units]

        self.switch_a = np.array([self.index[switch.a] for switch in string.switches])
        self.switch_b = np.array([self.index[switch.b] for switch in string.switches])
        self.switch_width = np.array([self.widths[switch.name] for switch in string.switches], float)
        codes = np.arange(string.codes)
        self.closed = np.array([[switch.closed(int(code), string.fine_bits) for switch in string.switches]
                                for code in codes])
        self.tap_index = np.array([self.index[string.tap(int(code))] for code in codes])

    @staticmethod
    def _chains(elements, keep):
        touching = {}
        for number, (low, high) in enumerate(elements):
            touching.setdefault(low, []).append(number)
            touching.setdefault(high, []).append(number)
        for net, numbers in touching.items():
            if net not in keep and len(numbers) != 2:
                raise ModelError(f"inner net {net} joins {len(numbers)} resistors, not 2")
        seen, chains = set(), []
        for start in sorted(keep & set(touching)):
            for first in touching[start]:
                if first in seen:
                    continue
                members, net, number = [], start, first
                while True:
                    seen.add(number)
                    members.append(number)
                    low, high = elements[number]
                    net = high if net == low else low
                    if net in keep:
                        break
                    number = next(other for other in touching[net] if other != number)
                chains.append((start, net, members))
        if len(seen) != len(elements):
            raise ModelError("part of the string is not connected to a terminal, tap or switch")
        incidence = np.zeros((len(chains), len(elements)))
        for row, (_, _, members) in enumerate(chains):
            incidence[row, members] = 1.0
        return chains, incidence

    def unit_values(self, condition, variation=Variation()):
        """Each unit's resistance at a resistor condition, with stage deviation and device mismatch."""
        size = self.unit
        unknown = set(variation.stages) - set(self.string.stages)
        if unknown:
            raise ModelError(f"no stage {', '.join(sorted(unknown))} in the string "
                             f"(stages {', '.join(self.string.stages)})")
        device = self.model.resistance(size.width, size.length, condition)
        count = len(self.string.units)
        devices = np.full((count, size.parallel), device)
        if variation.seed is not None:
            sigma = self.model.device_sigma(size.width, size.length)
            draws = np.random.default_rng(variation.seed).standard_normal((count, size.parallel))
            devices = devices * (1 + sigma * draws)
        values = 1.0 / np.sum(1.0 / devices, axis=1)
        deviation = np.array([1.0 + variation.stages.get(stage, 0.0) for stage in self.stage_of])
        return values * deviation

    def conductance(self, values):
        resistance = self.incidence @ np.concatenate([values, self.wire_ohm])
        if np.any(resistance <= 0):
            raise ModelError("a chain of the string has no resistance")
        size = len(self.nodes)
        matrix = np.zeros((size, size))
        for (low, high, _), ohm in zip(self.chains, resistance):
            i, j = self.index[low], self.index[high]
            g = 1.0 / ohm
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g
        return matrix


def _solve(network, fixed, curve, driven, values, injected, start=None):
    """Node voltages of every code, R_on of each closed switch taken at its own terminal A.

    driven and values (codes x nodes) hold the nodes forced to a voltage, injected the currents
    forced into the others. The passes start from start, or from mid-supply. Returns voltages,
    the currents that the forcing sources deliver, and the pass count.
    """
    codes, size = driven.shape
    guess = 0.5 * (values.max() + values.min()) if start is None else start
    voltages = np.where(driven, values, guess)
    for passes in range(1, MAX_PASSES + 1):
        ron = curve.at(voltages[:, network.switch_a], network.switch_width)
        g = np.where(network.closed, 1.0 / ron, 0.0)
        matrix = np.repeat(fixed[None], codes, axis=0)
        for s, (a, b) in enumerate(zip(network.switch_a, network.switch_b)):
            matrix[:, a, a] += g[:, s]
            matrix[:, b, b] += g[:, s]
            matrix[:, a, b] -= g[:, s]
            matrix[:, b, a] -= g[:, s]
        system = matrix.copy()
        forced = np.nonzero(driven)
        system[forced[0], forced[1], :] = 0.0
        system[forced[0], forced[1], forced[1]] = 1.0
        rhs = np.where(driven, values, injected)
        try:
            solved = np.linalg.solve(system, rhs[..., None])[..., 0]
        except np.linalg.LinAlgError as error:
            raise ModelError(f"the string's network is singular: {error}") from None
        moved = np.max(np.abs(solved - voltages))
        voltages = solved
        if passes > 1 and moved <= SETTLED_V:
            currents = np.einsum("cij,cj->ci", matrix, voltages) - injected
            return voltages, currents, passes
    raise ModelError(f"R_on(V) passes do not settle within {MAX_PASSES} passes ({moved:.3g} V last move)")


def _fixed(network, corner, variation):
    condition = resistor.Condition(corner.res, corner.process, corner.temp)
    return network.conductance(network.unit_values(condition, variation))


def _forcing(network, pairs, tap=None):
    """Nodes held at a voltage for every code, and the selected tap at its own voltage of each code."""
    codes, size = network.string.codes, len(network.nodes)
    rows = np.arange(codes)
    driven = np.zeros((codes, size), bool)
    values = np.zeros((codes, size))
    for node, value in pairs:
        driven[:, node] = True
        values[:, node] = value
    if tap is not None:
        driven[rows, network.tap_index] = True
        values[rows, network.tap_index] = tap
    return driven, values


def _terminals(network):
    return (network.index[name] for name in network.string.terminals)


def wiper_voltage(network, corner, curve, variation=Variation(), vh=None, vl=0.0):
    """V(W) of every code in normal operation alone, for mismatch samples."""
    h, l, w = _terminals(network)
    vh = corner.vdd if vh is None else vh
    driven, values = _forcing(network, [(h, vh), (l, vl)])
    voltages, _, _ = _solve(network, _fixed(network, corner, variation), curve, driven, values, np.zeros_like(values))
    return voltages[:, w]


def solve(network, corner, curve, variation=Variation(), vh=None, vl=0.0):
    """V(W), the selected tap, R_HL, R_W, R_WL and R_HW of every code at one condition."""
    h, l, w = _terminals(network)
    vh = corner.vdd if vh is None else vh
    fixed = _fixed(network, corner, variation)
    codes = network.string.codes
    rows = np.arange(codes)

    # normal operation, wiper unloaded
    driven, values = _forcing(network, [(h, vh), (l, vl)])
    nothing = np.zeros(driven.shape)
    normal, current, passes = _solve(network, fixed, curve, driven, values, nothing)
    vtap = normal[rows, network.tap_index]
    ih = current[:, h]

    # 10 uA into W
    into_w = nothing.copy()
    into_w[:, w] = WIPER_CURRENT
    loaded, _, more = _solve(network, fixed, curve, driven, values, into_w, normal)
    passes = max(passes, more)
    rw = (loaded[:, w] - loaded[rows, network.tap_index]) / WIPER_CURRENT

    # The string on either side of the selected tap, held at its normal voltages. These passes start
    # from normal operation, so that each part settles on the same R_on as the whole string.
    driven, values = _forcing(network, [(l, vl)], vtap)
    _, current, more = _solve(network, fixed, curve, driven, values, nothing, normal)
    passes = max(passes, more)
    rwl = (vtap - vl) / current[rows, network.tap_index]

    driven, values = _forcing(network, [(h, vh)], vtap)
    _, current, more = _solve(network, fixed, curve, driven, values, nothing, normal)
    passes = max(passes, more)
    rhw = (vh - vtap) / current[:, h]

    return Prediction(np.full(codes, vh), np.full(codes, vl), normal[:, w], vtap, ih, (vh - vl) / ih, rw, rwl, rhw,
                      passes)
