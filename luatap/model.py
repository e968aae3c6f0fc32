from collections.abc import Mapping
from dataclasses import dataclass, field

import numpy as np

from . import resistor
from .cells import UNIT_CELL
from .linearity import WIPER_CURRENT, StringResult, part_resistance

# settle to 1 nV, because at 1 uV a steep R_on(V) can leave the two string parts 1e-8 of R_HL apart in R_on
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
        # np.interp holds its end values, so the sweep must span the supply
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
    # origin of the switch curves
    source: str = None


class Network:
    """The string's resistor network, folded for each code onto the nodes that matter at that code.

    A code keeps the terminals, the selected tap and the ends of each closed switch, and every series
    chain between them becomes one exact branch. units maps each resistor cell to its size, or is the
    unit cell's size, switches maps each switch cell to its size, and codes limits the network to some
    codes, for mismatch samples.
    """

    def __init__(self, string, units, switches, codes=None):
        self.string = string
        self.sizes = dict(units) if isinstance(units, dict) else {UNIT_CELL: units}
        for unit in string.units:
            if unit.cell not in self.sizes:
                raise ModelError(f"no size for {unit.cell}, which {unit.name} instantiates")
        self.widths = {}
        for switch in string.switches:
            if switch.cell not in switches:
                raise ModelError(f"no size for {switch.cell}, which {switch.name} instantiates")
            self.widths[switch.name] = switches[switch.cell].wn
        if codes is None:
            self.codes = np.arange(string.codes)
        else:
            given = np.asarray(codes)
            if given.ndim != 1 or given.size == 0 or given.dtype == bool or not np.all(np.mod(given, 1) == 0):
                raise ModelError(f"codes must be whole codes from 0 to {string.codes - 1}")
            self.codes = given.astype(int)
        if np.any(self.codes < 0) or np.any(self.codes >= string.codes):
            raise ModelError(f"codes must be whole codes from 0 to {string.codes - 1}")

        # chains common to every code
        fixed_nets = list(dict.fromkeys(list(string.terminals) + list(string.taps)
                                        + [net for switch in string.switches for net in (switch.a, switch.b)]))
        elements = [(unit.low, unit.high) for unit in string.units] + [(wire.low, wire.high) for wire in string.wires]
        base, self.base_incidence = _fold(elements, fixed_nets)
        self.wire_ohm = np.array([wire.ohm for wire in string.wires], float)
        self.stage_of = [unit.stage for unit in string.units]
        self.cell_of = [unit.cell for unit in string.units]

        # each code's folding
        links = [(low, high) for low, high, _ in base]
        folded = []
        for code in self.codes:
            closed = [switch for switch in string.switches if switch.closed(int(code), string.fine_bits)]
            keep = list(dict.fromkeys(list(string.terminals) + [string.tap(int(code))]
                                      + [net for switch in closed for net in (switch.a, switch.b)]))
            chains, incidence = _fold(links, keep)
            folded.append((keep, closed, chains, incidence))
        self.size = max(len(keep) for keep, _, _, _ in folded)
        width = max(len(chains) for _, _, chains, _ in folded)
        count = len(self.codes)
        self.padding = np.ones((count, self.size), bool)
        self.chain_incidence = np.zeros((count, width, len(base)))
        self.chain_ends = np.zeros((count, width, 2), int)
        self.chain_used = np.zeros((count, width), bool)
        self.closed = np.zeros((count, len(string.switches)), bool)
        self.switch_a = np.zeros((count, len(string.switches)), int)
        self.switch_b = np.zeros((count, len(string.switches)), int)
        self.switch_width = np.array([self.widths[switch.name] for switch in string.switches], float)
        self.switch_cells = tuple(switch.cell for switch in string.switches)
        self.switch_columns = {cell: np.array([s for s, name in enumerate(self.switch_cells) if name == cell], int)
                               for cell in dict.fromkeys(self.switch_cells)}
        self.node = {name: np.zeros(count, int) for name in string.terminals}
        self.tap_index = np.zeros(count, int)
        number = {switch.name: s for s, switch in enumerate(string.switches)}
        for row, (keep, closed, chains, incidence) in enumerate(folded):
            index = {net: i for i, net in enumerate(keep)}
            self.padding[row, :len(keep)] = False
            self.chain_incidence[row, :len(chains)] = incidence
            self.chain_used[row, :len(chains)] = True
            for c, (low, high, _) in enumerate(chains):
                self.chain_ends[row, c] = (index[low], index[high])
            for switch in closed:
                s = number[switch.name]
                self.closed[row, s] = True
                self.switch_a[row, s], self.switch_b[row, s] = index[switch.a], index[switch.b]
            for name in string.terminals:
                self.node[name][row] = index[name]
            self.tap_index[row] = index[string.tap(int(self.codes[row]))]
        # taps at L or H
        self.tap_is_l = np.array([string.tap(int(code)) == string.terminals[1] for code in self.codes])
        self.tap_is_h = np.array([string.tap(int(code)) == string.terminals[0] for code in self.codes])

    def unit_values(self, condition, variation=Variation()):
        """Each resistor's value at a resistor condition, with stage deviation and device mismatch."""
        unknown = set(variation.stages) - set(self.string.stages)
        if unknown:
            raise ModelError(f"no stage {', '.join(sorted(unknown))} in the string "
                             f"(stages {', '.join(self.string.stages)})")
        count = len(self.string.units)
        used = set(self.cell_of)
        deepest = max(size.parallel for cell, size in self.sizes.items() if cell in used)
        draws = None
        if variation.seed is not None:
            draws = np.random.default_rng(variation.seed).standard_normal((count, deepest))
        values = np.zeros(count)
        for cell, size in self.sizes.items():
            if cell not in used:
                continue
            rows = np.array([i for i, name in enumerate(self.cell_of) if name == cell], int)
            device = resistor.model(size.device)
            devices = np.full((rows.size, size.parallel), device.resistance(size.width, size.length, condition))
            if draws is not None:
                devices = devices * (1 + device.device_sigma(size.width, size.length) * draws[rows, :size.parallel])
            values[rows] = 1.0 / np.sum(1.0 / devices, axis=1)
        deviation = np.array([1.0 + variation.stages.get(stage, 0.0) for stage in self.stage_of])
        return values * deviation

    def conductance(self, values):
        """The fixed part of every code's nodal matrix; padding nodes stand alone with a unit diagonal."""
        base = self.base_incidence @ np.concatenate([values, self.wire_ohm])
        if np.any(base <= 0):
            raise ModelError("a chain of the string has no resistance")
        resistance = np.einsum("rcb,b->rc", self.chain_incidence, base)
        g = np.divide(1.0, resistance, out=np.zeros_like(resistance), where=self.chain_used)
        count = len(self.codes)
        matrix = np.zeros((count, self.size, self.size))
        rows = np.repeat(np.arange(count)[:, None], g.shape[1], axis=1)
        low, high = self.chain_ends[..., 0], self.chain_ends[..., 1]
        np.add.at(matrix, (rows, low, low), g)
        np.add.at(matrix, (rows, high, high), g)
        np.add.at(matrix, (rows, low, high), -g)
        np.add.at(matrix, (rows, high, low), -g)
        pad = np.nonzero(self.padding)
        matrix[pad[0], pad[1], pad[1]] = 1.0
        return matrix


def _fold(elements, keep):
    """Series chains of two-terminal elements between the kept nets, and their incidence on the elements.

    A net outside keep must join exactly two elements.
    """
    keep = set(keep)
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


def _curves(network, curve):
    """One curve for every switch, or the curve of each switch cell of the network from a mapping by cell."""
    if isinstance(curve, Curve):
        return curve
    if not isinstance(curve, Mapping):
        raise ModelError(f"switch curves must be a Curve or a mapping of cells to curves, not {type(curve).__name__}")
    curves = {}
    for cell in network.switch_columns:
        if cell not in curve:
            raise ModelError(f"no switch curve for {cell}, which the string instantiates")
        if not isinstance(curve[cell], Curve):
            raise ModelError(f"the switch curve for {cell} is a {type(curve[cell]).__name__}, not a Curve")
        curves[cell] = curve[cell]
    return curves


def _ron(network, curves, va):
    """R_on of every switch at the voltages va of its terminal A, from one curve or from its own cell's."""
    if isinstance(curves, Curve):
        return curves.at(va, network.switch_width)
    ron = np.empty_like(va)
    for cell, columns in network.switch_columns.items():
        ron[:, columns] = curves[cell].at(va[:, columns], network.switch_width[columns])
    return ron


def _solve(network, fixed, curve, driven, values, injected, start=None):
    """Node voltages of every code, R_on of each closed switch taken at its own terminal A.

    driven and values (codes x nodes) hold the nodes forced to a voltage, injected the currents
    forced into the others. The passes start from start, or from mid-supply. Returns voltages,
    the currents that the forcing sources deliver, and the pass count.
    """
    codes, size = driven.shape
    rows = np.repeat(np.arange(codes)[:, None], network.closed.shape[1], axis=1)
    a, b = network.switch_a, network.switch_b
    guess = 0.5 * (values.max() + values.min()) if start is None else start
    voltages = np.where(driven, values, guess)
    forced = np.nonzero(driven)
    rhs = np.where(driven, values, injected)
    curves = _curves(network, curve)
    for passes in range(1, MAX_PASSES + 1):
        ron = _ron(network, curves, np.take_along_axis(voltages, a, axis=1))
        g = np.where(network.closed, 1.0 / ron, 0.0)
        matrix = fixed.copy()
        np.add.at(matrix, (rows, a, a), g)
        np.add.at(matrix, (rows, b, b), g)
        np.add.at(matrix, (rows, a, b), -g)
        np.add.at(matrix, (rows, b, a), -g)
        system = matrix.copy()
        system[forced[0], forced[1], :] = 0.0
        system[forced[0], forced[1], forced[1]] = 1.0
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
    """Nodes held at a voltage for every code, the selected tap at its own voltage of each code,
    and the padding nodes at zero. pairs name terminals."""
    codes = len(network.codes)
    rows = np.arange(codes)
    driven = network.padding.copy()
    values = np.zeros(driven.shape)
    for name, value in pairs:
        driven[rows, network.node[name]] = True
        values[rows, network.node[name]] = value
    if tap is not None:
        driven[rows, network.tap_index] = True
        values[rows, network.tap_index] = tap
    return driven, values


def _at(array, index):
    return array[np.arange(len(index)), index]


def wiper_voltage(network, corner, curve, variation=Variation(), vh=None, vl=0.0):
    """V(W) of every code in normal operation alone, for mismatch samples; curve as in solve."""
    h, l, w = network.string.terminals
    vh = corner.vdd if vh is None else vh
    driven, values = _forcing(network, [(h, vh), (l, vl)])
    voltages, _, _ = _solve(network, _fixed(network, corner, variation), curve, driven, values, np.zeros_like(values))
    return _at(voltages, network.node[w])


def solve(network, corner, curve, variation=Variation(), vh=None, vl=0.0):
    """V(W), the selected tap, R_HL, R_W, R_WL and R_HW of every code at one condition.

    curve is one Curve, which every switch takes scaled to its own n width, or a mapping of each switch
    cell to its own Curve, which each switch of that cell takes at its own n width.
    """
    h, l, w = network.string.terminals
    vh = corner.vdd if vh is None else vh
    fixed = _fixed(network, corner, variation)
    codes = len(network.codes)

    # normal operation, wiper unloaded
    driven, values = _forcing(network, [(h, vh), (l, vl)])
    nothing = np.zeros(driven.shape)
    normal, current, passes = _solve(network, fixed, curve, driven, values, nothing)
    vtap = _at(normal, network.tap_index)
    ih = _at(current, network.node[h])

    # 10 uA into W
    into_w = nothing.copy()
    into_w[np.arange(codes), network.node[w]] = WIPER_CURRENT
    loaded, _, more = _solve(network, fixed, curve, driven, values, into_w, normal)
    passes = max(passes, more)
    rw = (_at(loaded, network.node[w]) - _at(loaded, network.tap_index)) / WIPER_CURRENT

    # The string on either side of the selected tap, held at its normal voltages. These passes start
    # from normal operation, so that each part settles on the same R_on as the whole string. Where the
    # selected tap is L or H itself, that side has no resistance.
    driven, values = _forcing(network, [(l, vl)], vtap)
    _, current, more = _solve(network, fixed, curve, driven, values, nothing, normal)
    passes = max(passes, more)
    rwl = part_resistance(vtap - vl, _at(current, network.tap_index), network.tap_is_l)

    driven, values = _forcing(network, [(h, vh)], vtap)
    _, current, more = _solve(network, fixed, curve, driven, values, nothing, normal)
    passes = max(passes, more)
    rhw = part_resistance(vh - vtap, _at(current, network.node[h]), network.tap_is_h)

    return Prediction(np.full(codes, vh), np.full(codes, vl), _at(normal, network.node[w]), vtap, ih,
                      (vh - vl) / ih, rw, rwl, rhw, passes)

