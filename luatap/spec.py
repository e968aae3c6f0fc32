import hashlib
import json
import math
import re
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from . import kit

# supported ranges
BITS = (6, 10)
FINE_BITS = (2, 6)
VCC_V = (1.6, 5.5)
TEMPERATURE_C = (-40.0, 125.0)
RHL_OHM = (1e3, 1e6)

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class SpecError(ValueError):
    def __init__(self, field, problem, source="<dict>"):
        self.field = field
        self.problem = problem
        self.source = source
        where = f"{field}: " if field else ""
        super().__init__(f"{source}: {where}{problem}")


@dataclass(frozen=True)
class Block:
    name: str
    bits: int
    fine_bits: int
    rhl_nominal_ohm: float
    rhl_tolerance: float


@dataclass(frozen=True)
class Supply:
    vcc_min: float
    vcc_max: float


@dataclass(frozen=True)
class Temperature:
    min_c: float
    max_c: float


@dataclass(frozen=True)
class Kit:
    name: str
    path: Path


@dataclass(frozen=True)
class Resistor:
    device: str
    widths_um: tuple


@dataclass(frozen=True)
class Switch:
    nfet: str
    pfet: str
    length_um: float
    wp_wn_ratio: float


@dataclass(frozen=True)
class Range:
    min: float
    max: float


@dataclass(frozen=True)
class Targets:
    inl_lsb: float
    dnl_lsb: float
    zse_lsb: float
    fse_lsb: float
    rw_ohm: float
    rhl_ohm: Range
    iq_a: float
    switch_ron_ohm: float
    sigma_u: float
    wiper_ron_ohm: float


@dataclass(frozen=True)
class Spec:
    block: Block
    supply: Supply
    temperature: Temperature
    kit: Kit
    resistor: Resistor
    switch: Switch
    targets: Targets
    source: str = "<dict>"

    @property
    def bits(self):
        return self.block.bits

    @property
    def fine_bits(self):
        return self.block.fine_bits

    @property
    def coarse_bits(self):
        return self.block.bits - self.block.fine_bits

    @property
    def steps(self):
        return 2**self.block.bits

    @property
    def lsb(self):
        return 1.0 / self.steps

    @property
    def r0_ohm(self):
        return self.block.rhl_nominal_ohm / self.steps


def _kind(value):
    if isinstance(value, bool):
        return "a boolean"
    if isinstance(value, int):
        return "an integer"
    if isinstance(value, float):
        return "a float"
    if isinstance(value, str):
        return f"the string {value!r}"
    if isinstance(value, list):
        return "an array"
    if isinstance(value, dict):
        return "a table"
    return f"a {type(value).__name__}"


def _span(low, high, unit):
    unit = f" {unit}" if unit else ""
    return f"from {low:g} to {high:g}{unit}"


class _Table:
    def __init__(self, data, path, keys, source):
        self.data = data
        self.path = path
        self.source = source
        for key in data:
            if key not in keys:
                allowed = ", ".join(keys)
                raise self.error(key, f"unknown key, allowed keys are {allowed}")

    def field(self, key):
        return f"{self.path}.{key}" if self.path else key

    def error(self, key, problem):
        return SpecError(self.field(key), problem, self.source)

    def get(self, key, expected):
        if key not in self.data:
            raise self.error(key, f"missing field, expected {expected}")
        return self.data[key]

    def table(self, key, keys):
        value = self.get(key, "a table")
        if not isinstance(value, dict):
            raise self.error(key, f"expected a table, got {_kind(value)}")
        return _Table(value, self.field(key), keys, self.source)

    def text(self, key, choices=None):
        expected = f"one of {', '.join(choices)}" if choices else "a string"
        value = self.get(key, expected)
        if not isinstance(value, str):
            raise self.error(key, f"expected {expected}, got {_kind(value)}")
        if choices and value not in choices:
            raise self.error(key, f"unknown value {value!r}, expected {expected}")
        return value

    def device(self, key, devices):
        """A kit device by its short name or the kit's full name, returned as the full name."""
        expected = f"one of {', '.join(kit.short_name(name) for name in devices)}"
        value = self.get(key, expected)
        if not isinstance(value, str):
            raise self.error(key, f"expected {expected}, got {_kind(value)}")
        if kit.full_name(value) not in devices:
            raise self.error(key, f"unknown value {value!r}, expected {expected} (or the kit's full name)")
        return kit.full_name(value)

    def number(self, key, low=None, high=None, unit=""):
        unit_text = f" {unit}" if unit else ""
        if low is None:
            expected = "a number greater than 0"
        elif high is None:
            expected = f"a number of at least {low:g}{unit_text}"
        else:
            expected = f"a number {_span(low, high, unit)}"
        value = self.get(key, expected)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise self.error(key, f"expected {expected}, got {_kind(value)}")
        if not math.isfinite(value):
            raise self.error(key, f"expected {expected}, got {value}")
        if low is None:
            inside = value > 0
        else:
            inside = value >= low and (high is None or value <= high)
        if not inside:
            raise self.error(key, f"{value:g} is out of range, expected {expected}")
        return float(value)

    def integer(self, key, low, high):
        expected = f"an integer {_span(low, high, '')}"
        value = self.get(key, expected)
        if isinstance(value, bool) or not isinstance(value, int):
            raise self.error(key, f"expected {expected}, got {_kind(value)}")
        if not low <= value <= high:
            raise self.error(key, f"{value} is out of range, expected {expected}")
        return value


def _ordered(table, low_key, high_key, low=None, high=None, unit=""):
    first = table.number(low_key, low, high, unit)
    second = table.number(high_key, low, high, unit)
    if first >= second:
        unit_text = f" {unit}" if unit else ""
        raise table.error(
            high_key,
            f"{second:g} must be greater than {table.field(low_key)} ({first:g}{unit_text})",
        )
    return first, second


def _block(top):
    table = top.table(
        "block", ("name", "bits", "fine_bits", "rhl_nominal_ohm", "rhl_tolerance")
    )
    name = table.text("name")
    if not NAME_PATTERN.fullmatch(name):
        raise table.error(
            "name", f"{name!r} is not a cell name, expected letters, digits and _"
        )
    bits = table.integer("bits", *BITS)
    fine_bits = table.integer("fine_bits", *FINE_BITS)
    if fine_bits >= bits:
        raise table.error(
            "fine_bits",
            f"{fine_bits} must be less than {table.field('bits')} ({bits})",
        )
    rhl = table.number("rhl_nominal_ohm", *RHL_OHM, "Ohm")
    tolerance = table.number("rhl_tolerance", 0.0, 0.5)
    return Block(name, bits, fine_bits, rhl, tolerance)


def _kit(top):
    table = top.table("kit", ("name",))
    name = table.text("name", tuple(kit.KITS))

    try:
        path = kit.path(name)
    except kit.KitError as error:
        raise table.error("name", str(error)) from None
    return Kit(name, path)


def _resistor(top):
    table = top.table("resistor", ("device", "widths_um"))
    device = table.device("device", kit.RESISTORS)
    drawn = kit.RESISTORS[device]
    allowed = ", ".join(f"{width:g}" for width in drawn)

    field = table.field("widths_um")
    values = table.get("widths_um", f"an array of drawn widths from {allowed} um")
    if not isinstance(values, list) or not values:
        raise table.error(
            "widths_um", f"expected a non-empty array of drawn widths from {allowed} um"
        )
    widths = []
    for i, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(
                f"{field}[{i}]", f"expected a number, got {_kind(value)}", top.source
            )
        if not any(math.isclose(value, width, abs_tol=1e-9) for width in drawn):
            raise SpecError(
                f"{field}[{i}]",
                f"{value:g} um is not a drawn width of {device}, expected one of {allowed}",
                top.source,
            )
        widths.append(float(value))
    return Resistor(device, tuple(widths))


def _switch(top):
    table = top.table("switch", ("nfet", "pfet", "length_um", "wp_wn_ratio"))
    nfet = table.device("nfet", kit.NFETS)
    pfet = table.device("pfet", kit.PFETS)
    shortest = max(kit.NFETS[nfet], kit.PFETS[pfet])
    length = table.number("length_um", shortest, unit="um")
    ratio = table.number("wp_wn_ratio")
    return Switch(nfet, pfet, length, ratio)


def _targets(top, block):
    keys = (
        "inl_lsb", "dnl_lsb", "zse_lsb", "fse_lsb", "rw_ohm", "rhl_ohm",
        "iq_a", "switch_ron_ohm", "sigma_u", "wiper_ron_ohm",
    )
    table = top.table("targets", keys)
    values = {key: table.number(key) for key in keys if key != "rhl_ohm"}

    rhl = table.table("rhl_ohm", ("min", "max"))
    low, high = _ordered(rhl, "min", "max", unit="Ohm")

    nominal = block.rhl_nominal_ohm
    if not low <= nominal <= high:
        raise SpecError("block.rhl_nominal_ohm", f"{nominal:g} Ohm lies outside targets.rhl_ohm "
                        f"({low:g} to {high:g} Ohm)", top.source)

    if values["wiper_ron_ohm"] > values["rw_ohm"]:
        raise table.error(
            "wiper_ron_ohm",
            f"{values['wiper_ron_ohm']:g} Ohm must not exceed "
            f"{table.field('rw_ohm')} ({values['rw_ohm']:g} Ohm)",
        )
    if values["sigma_u"] >= 1:
        raise table.error(
            "sigma_u", f"{values['sigma_u']:g} is out of range, expected a fraction below 1"
        )
    return Targets(rhl_ohm=Range(low, high), **values)


def from_dict(data, source="<dict>"):
    if not isinstance(data, dict):
        raise SpecError(None, f"expected a table at the top level, got {_kind(data)}", source)
    sections = ("block", "supply", "temperature", "kit", "resistor", "switch", "targets")
    top = _Table(data, "", sections, source)

    block = _block(top)

    supply = top.table("supply", ("vcc_min", "vcc_max"))
    vcc = _ordered(supply, "vcc_min", "vcc_max", *VCC_V, "V")

    temperature = top.table("temperature", ("min_c", "max_c"))
    temp = _ordered(temperature, "min_c", "max_c", *TEMPERATURE_C, "C")

    return Spec(
        block=block,
        supply=Supply(*vcc),
        temperature=Temperature(*temp),
        kit=_kit(top),
        resistor=_resistor(top),
        switch=_switch(top),
        targets=_targets(top, block),
        source=source,
    )


def load(path):
    path = Path(path)
    source = str(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(None, "file not found", source) from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(None, f"malformed TOML, {error}", source) from None
    except UnicodeDecodeError:
        raise SpecError(None, "malformed TOML, the file is not UTF-8", source) from None
    except OSError as error:
        raise SpecError(None, f"cannot read the file, {error.strerror}", source) from None
    return from_dict(data, source)


def digest(spec):
    """The digest of every field read, which each report keeps to name the specification that it was made from."""
    fields = asdict(spec)
    del fields["source"], fields["kit"]["path"]
    return hashlib.sha256(json.dumps(fields, sort_keys=True).encode()).hexdigest()[:16]
