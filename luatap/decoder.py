"""Static decoder of the bulk string."""
import math
from dataclasses import dataclass

from . import kit
from .cells import DECODER_CELL, DecoderSize, SwitchSize, decoder_ports

# gate load per um of output stage width, opening edge (ON falling, ONB rising)
# The pull-up takes half as much, because the 5 V pfet carries about half the nfet's current.
PULL_DOWN_LOAD = 150.0
PULL_UP_LOAD = 75.0
MAX_WIDTH = 100.0
WIDTH_GRID = 0.01


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


@dataclass(frozen=True)
class Gate:
    """A static CMOS gate: inv, nand2, nor2 or nor3, with its n and p widths and lengths."""
    name: str
    kind: str
    inputs: tuple
    output: str
    wn: float
    wp: float
    ln: float
    lp: float

    def devices(self):
        return (_stack(self, "n", "GND", self.kind.startswith("nand"))
                + _stack(self, "p", "VCC", self.kind.startswith("nor")))

    def value(self, levels):
        bits = [levels[name] for name in self.inputs]
        if self.kind == "inv":
            return 1 - bits[0]
        if self.kind.startswith("nand"):
            return 1 - int(all(bits))
        return 1 - int(any(bits))


def _stack(gate, kind, rail, series):
    """The gate's n or p devices, in series from the output to the rail or each from the output to it."""
    width, length = (gate.wn, gate.ln) if kind == "n" else (gate.wp, gate.lp)
    tag = "N" if kind == "n" else "P"
    devices = []
    if not series:
        for i, net in enumerate(gate.inputs):
            devices.append(Device(f"{gate.name}_M{tag}{i}", kind, gate.output, net, rail, rail, width, length))
        return devices
    nodes = [gate.output] + [f"{gate.name}_{kind}{i}" for i in range(1, len(gate.inputs))] + [rail]
    for i, net in enumerate(gate.inputs):
        devices.append(Device(f"{gate.name}_M{tag}{i}", kind, nodes[i], net, nodes[i + 1], rail, width, length))
    return devices


@dataclass(frozen=True)
class Decoder:
    fine_bits: int
    coarse_bits: int
    size: DecoderSize
    gates: tuple
    name: str = DECODER_CELL

    @property
    def bits(self):
        return self.fine_bits + self.coarse_bits

    @property
    def ports(self):
        return decoder_ports(self.fine_bits, self.coarse_bits)

    @property
    def inputs(self):
        return tuple(f"D{i}" for i in range(self.bits))

    @property
    def outputs(self):
        return tuple(port for port in self.ports if port not in self.inputs + ("VCC", "GND"))

    def devices(self):
        return [device for gate in self.gates for device in gate.devices()]

    def evaluate(self, code):
        """Every net's logic level at a static code, the feedback loops settled."""
        levels = {name: (code >> i) & 1 for i, name in enumerate(self.inputs)}
        # every gate output starts low
        for gate in self.gates:
            levels.setdefault(gate.output, 0)
        for _ in range(4 * len(self.gates)):
            changed = False
            for gate in self.gates:
                value = gate.value(levels)
                if levels[gate.output] != value:
                    levels[gate.output] = value
                    changed = True
            if not changed:
                return levels
        raise RuntimeError(f"the decoder's logic does not settle at code {code}")

    def expected(self, code):
        return expected_outputs(self.fine_bits, self.coarse_bits, code)


def expected_outputs(fine_bits, coarse_bits, code):
    """The level of every output at a code: one wiper switch closed, lower shunt k open where bit k is set."""
    levels = {}
    fine = code % 2**fine_bits
    for j in range(2**fine_bits):
        levels[f"won{j}"] = int(j == fine)
        levels[f"wonb{j}"] = 1 - levels[f"won{j}"]
    for k in range(coarse_bits):
        bit = (code >> (fine_bits + k)) & 1
        levels[f"lon{k}"], levels[f"lonb{k}"] = 1 - bit, bit
        levels[f"uon{k}"], levels[f"uonb{k}"] = bit, 1 - bit
    return levels


def _groups(fine_bits):
    """The fine bits in predecoder groups of two, the last of one where the count is odd."""
    return [tuple(range(i, min(i + 2, fine_bits))) for i in range(0, fine_bits, 2)]


def build(fine_bits, coarse_bits, size=None):
    size = size or DecoderSize()
    if not 1 <= fine_bits <= 6 or coarse_bits < 1:
        raise ValueError(f"no decoder for {fine_bits} fine and {coarse_bits} coarse bits")
    length = size.length
    gates = []

    def gate(name, kind, inputs, output, wn=None, wp=None, ln=None, lp=None):
        gates.append(Gate(name, kind, tuple(inputs), output, wn or size.logic_wn, wp or size.logic_wp,
                          ln or length, lp or length))

    # input inverters
    for i in range(fine_bits + coarse_bits):
        gate(f"IN{i}", "inv", [f"D{i}"], f"dn{i}")

    # fine predecoders, active low
    lines = []
    for g, group in enumerate(_groups(fine_bits)):
        if len(group) == 1:
            i = group[0]
            lines.append({0: f"D{i}", 1: f"dn{i}"})
            continue
        found = {}
        for value in range(4):
            literals = [f"D{i}" if (value >> b) & 1 else f"dn{i}" for b, i in enumerate(group)]
            found[value] = f"pre{g}_{value}"
            gate(f"PRE{g}_{value}", "nand2", literals, found[value])
        lines.append(found)

    # wiper phases
    for j in range(2**fine_bits):
        selected = []
        for g, group in enumerate(_groups(fine_bits)):
            value = sum(((j >> i) & 1) << b for b, i in enumerate(group))
            selected.append(lines[g][value])
        kind = "inv" if len(selected) == 1 else f"nor{len(selected)}"
        gate(f"WON{j}", kind, selected, f"won{j}", size.wiper_on_wn, size.wiper_on_wp)
        gate(f"WONB{j}", "inv", [f"won{j}"], f"wonb{j}", size.wiper_onb_wn, size.wiper_onb_wp)

    # shunt phases, break before make
    for k in range(coarse_bits):
        i = fine_bits + k
        for side, other, literal in (("l", "u", f"D{i}"), ("u", "l", f"dn{i}")):
            gate(f"{side.upper()}ON{k}", "nor2", [literal, f"{other}fb{k}"], f"{side}on{k}",
                 size.shunt_on_wn, size.shunt_on_wp)
            gate(f"{side.upper()}ONB{k}", "inv", [f"{side}on{k}"], f"{side}onb{k}",
                 size.shunt_onb_wn, size.shunt_onb_wp)
            gate(f"{side.upper()}FB{k}", "inv", [f"{side}onb{k}"], f"{side}fb{k}",
                 size.delay_wn, size.delay_wp, size.delay_ln, size.delay_lp)
    return Decoder(fine_bits, coarse_bits, size, tuple(gates))


def _width(value):
    return min(MAX_WIDTH, round(math.ceil(value / WIDTH_GRID - 1e-9) * WIDTH_GRID, 4))


def gate_loads(switch):
    """Gate width on ON and on ONB of one switch, ties included (OFF = ONB, OFFB = ON)."""
    # plus two on-state ties and one off-state tie
    on = switch.wn + 3 * switch.tie_width
    onb = switch.wp + 3 * switch.tie_width
    return on, onb


def size_for(wiper, shunt, base=None):
    """The decoder's output stages sized to the gates of the wiper switch and the shunt switch."""
    base = base or DecoderSize(nfet=wiper.nfet, pfet=wiper.pfet)
    least = kit.MIN_WIDTH[base.nfet]

    def stage(load, series_up):
        wn = max(base.logic_wn, _width(load / PULL_DOWN_LOAD))
        wp = max(base.logic_wp, _width(load / PULL_UP_LOAD * (2 if series_up else 1)))
        return max(wn, least), max(wp, least)

    wiper_on, wiper_onb = gate_loads(wiper)
    shunt_on, shunt_onb = gate_loads(shunt)
    fields = base.as_dict()
    fields["wiper_on_wn"], fields["wiper_on_wp"] = stage(wiper_on, True)
    fields["wiper_onb_wn"], fields["wiper_onb_wp"] = stage(wiper_onb, False)
    fields["shunt_on_wn"], fields["shunt_on_wp"] = stage(shunt_on, True)
    fields["shunt_onb_wn"], fields["shunt_onb_wp"] = stage(shunt_onb, False)
    return DecoderSize(**fields)


def for_spec(spec, wiper, shunt):
    base = DecoderSize(nfet=spec.switch.nfet, pfet=spec.switch.pfet,
                       length=max(kit.NFETS[spec.switch.nfet], kit.PFETS[spec.switch.pfet]))
    return build(spec.fine_bits, spec.coarse_bits, size_for(wiper, shunt, base))


def default(wiper=None, shunt=None):
    """The b44 decoder at the given switch sizes, the default sizes where none are given."""
    return build(4, 4, size_for(wiper or SwitchSize(), shunt or SwitchSize()))
