import hashlib
import json
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice
from .cells import PORTS, SwitchSize
from .netlist import render

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "switch.sp"
# bench subcircuit
BENCH_CELL = "dpp_switch"
LIMITS = ROOT / "signoff" / "dpp.limits.toml"
CURVE = "switch_curve.txt"


@dataclass
class SwitchPoint:
    corner: str
    temp: float
    vdd: float
    ron_max: float
    v_at_max: float
    ioff_max: float
    ivcc_max: float
    va: list = field(default_factory=list)
    ron: list = field(default_factory=list)

    def corner_key(self):
        return (self.corner, float(self.temp), float(self.vdd))

    def ron_at(self, va):
        return float(np.interp(va, self.va, self.ron))


def _limits(path):
    return tomllib.loads(Path(path).read_text())


def _base_corners(data):
    return [ngspice.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                           entry.get("res", "nom"), entry.get("cap", "nom"))
            for entry in data["corner"]]


def temperatures(spec):
    """The minimum, 27 C where the range holds it, and the maximum."""
    low, high = spec.temperature.min_c, spec.temperature.max_c
    return sorted({low, high} | ({27.0} if low <= 27.0 <= high else set()))


def spec_conditions(spec, path=LIMITS):
    """Every locked process and resistor corner at both supply extremes and at each temperature."""
    supplies = (spec.supply.vcc_min, spec.supply.vcc_max)
    return [base.at(vdd=vdd, temp=temp) for base in _base_corners(_limits(path))
            for vdd in supplies for temp in temperatures(spec)]


def locked_corners(path=LIMITS, row="switch_ron"):
    """Corners of the locked limits, each at every temperature and supply of one row."""
    data = _limits(path)
    specs = {spec["name"]: spec for spec in data.get("spec", [])}
    if row not in specs:
        raise KeyError(f"row {row} is not in {path}")
    at = specs[row].get("at", {})

    def values(key):
        value = at.get(key)
        if value is None:
            return [None]
        return value if isinstance(value, list) else [value]

    return [base.at(vdd=vdd, temp=temp) for base in _base_corners(data)
            for vdd in values("vdd") for temp in values("temp")]


def bench_alias(cell):
    """A subcircuit under the bench's name that holds one instance of another switch cell."""
    if PORTS.get(cell) != PORTS[BENCH_CELL]:
        raise ValueError(f"{cell} does not have the ports of {BENCH_CELL}")
    ports = " ".join(PORTS[cell])
    return f".subckt {BENCH_CELL} {ports}\nxcell {ports} {cell}\n.ends {BENCH_CELL}\n"


def bench_deck(netlist, corner, bench=BENCH, cell=BENCH_CELL):
    lines = Path(bench).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    parts = [title, f".param vdd={corner.vdd}", ngspice.header(corner), netlist]
    if cell != BENCH_CELL:
        parts.append(bench_alias(cell))
    return "\n".join(parts + [body]) + "\n"


def read_curve(path):
    path = Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ngspice.SimulationError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 16:
        raise ngspice.SimulationError(f"{path} has shape {data.shape}, expected 16 columns")
    return data[:, 1], data[:, 3]


def parse_run(text, curve_path, corner):
    found = ngspice.figures(text, ["ron_max_ohm", "ioff_max_a", "ivcc_max_a"])
    va, ron = read_curve(curve_path)
    ron = np.abs(ron)
    index = int(np.argmax(ron))
    return SwitchPoint(corner.name, corner.temp, corner.vdd, found["ron_max_ohm"][-1], float(va[index]),
                       found["ioff_max_a"][-1], found["ivcc_max_a"][-1], va.tolist(), ron.tolist())


def run_point(netlist, corner, workdir, cell=BENCH_CELL):
    deck = bench_deck(netlist, corner, cell=cell)
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    folder = Path(workdir) / f"{corner.name}_t{corner.temp:g}_v{corner.vdd:g}_{key}"
    cached = folder / "point.json"
    if cached.exists():
        return SwitchPoint(**json.loads(cached.read_text()))
    text = ngspice.run(deck, folder)
    point = parse_run(text, folder / CURVE, corner)
    cached.write_text(json.dumps(point.__dict__))
    return point


def characterise_switch(size=SwitchSize(), corners=None, workdir="build/characterise/switch", jobs=4, netlist=None,
                        cell=BENCH_CELL):
    """The switch bench on one switch cell, its schematic at size unless an extracted netlist is given."""
    corners = corners if corners is not None else locked_corners()
    netlist = netlist if netlist is not None else render(cell, size=size)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda corner: run_point(netlist, corner, workdir, cell), corners))


def worst(points, key="ron_max"):
    """The point with the largest value of key; ties keep the first."""
    if not points:
        raise ValueError("no characterisation points to pick from")
    best = None
    for point in points:
        value = getattr(point, key)
        if value != value:
            raise ValueError(f"{key} is not a number at {point.corner} {point.temp:g} C")
        if best is None or value > getattr(best, key):
            best = point
    return best
