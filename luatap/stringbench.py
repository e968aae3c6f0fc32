import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import ngspice
from .cells import LONG_CELL, SHUNT_CELL, SWITCH_CELL, UNIT_CELL
from .linearity import WIPER_CURRENT, StringResult, part_resistance
from .netlist import check_extracted, render, render_string

CAPACITOR = re.compile(r"^C\S*\s", re.IGNORECASE)
RUN1 = "run1.txt"
RUN2 = "run2.txt"
# normal, loaded and part sweeps
SWEEPS = 4
RUN1_COLUMNS = ("code", "vh", "vl", "vw", "vtap", "ih", "vw_load", "vtap_load")
RUN2_COLUMNS = ("code", "vdrive_wl", "vl_wl", "i_wl", "vh_hw", "vdrive_hw", "i_hw")

CLOSED_OHM = 1e-3
OPEN_OHM = 1e15
HOLD_SIEMENS = 1e3

# Each code's V(W) depends on the code solved before it by up to half the Newton tolerance, so these
# keep up and down sweeps within 1e-5 LSB for about 4 % more iterations than reltol 1e-5.
OPTIONS = {"reltol": 1e-7, "vntol": 1e-9, "itl1": 1000, "itl2": 1000}
UP = "up.txt"
DOWN = "down.txt"

_env = jinja2.Environment(
    loader=jinja2.PackageLoader("luatap", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


@dataclass
class StringFigures(StringResult):
    seconds: float = 0.0
    times: dict = field(default_factory=dict)


def without_capacitors(text):
    """A cell's netlist without capacitors. They carry no current in the DC sweeps, and the extracted
    cells' parasitic capacitors made the string's run about 60 % longer."""
    return "\n".join(line for line in text.splitlines() if not CAPACITOR.match(line)) + "\n"


def cells(string, switch, shunt, unit, long=None, extracted=None):
    """Subcircuits of every cell of the string, then the string; extracted maps a cell to the text of
    its extracted netlist, used in place of the schematic."""
    sizes = {UNIT_CELL: unit, LONG_CELL: long, SWITCH_CELL: switch, SHUNT_CELL: shunt}
    extracted = extracted or {}
    parts = []
    for cell in string.cells:
        if cell in extracted:
            check_extracted(extracted[cell], cell)
            parts.append(without_capacitors(extracted[cell]))
            continue
        if sizes.get(cell) is None:
            raise ValueError(f"no size for {cell}, which the string instantiates")
        parts.append(render(cell, size=sizes[cell]))
    return "".join(parts + [render_string(string)])


def cells_kind(string, extracted=None):
    """The cells of the bench for its title line."""
    replaced = [cell for cell in string.cells if cell in (extracted or {})]
    return f"extracted {' '.join(replaced)}" if replaced else "schematic"


def deck(string, switch, shunt, unit, corner, options=None, long=None, template="stringbench.sp.j2", outputs=None,
         extracted=None):
    options = {**OPTIONS, **(options or {})}
    run1, run2 = outputs or (RUN1, RUN2)
    return _env.get_template(template).render(
        string=string, corner=corner, header=ngspice.header(corner),
        options=" ".join(f"{key}={value:g}" for key, value in options.items()),
        cells_kind=cells_kind(string, extracted), cells=cells(string, switch, shunt, unit, long, extracted),
        closed_ohm=f"{CLOSED_OHM:g}", open_ohm=f"{OPEN_OHM:g}", hold_siemens=f"{HOLD_SIEMENS:g}",
        wiper_amp=f"{WIPER_CURRENT:g}", run1=run1, run2=run2)


def read_table(path, columns, codes, descending=False):
    """Named columns of one output file, one row per code, in rising code order; descending reads a
    file that runs from the last code down."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != len(columns):
            raise ngspice.SimulationError(f"{path}:{number} has {len(parts)} columns, expected {len(columns)}")
        try:
            values = [float(part) for part in parts]
        except ValueError:
            raise ngspice.SimulationError(f"{path}:{number} holds a value that is not a number") from None
        if not np.all(np.isfinite(values)):
            raise ngspice.SimulationError(f"{path}:{number} holds a value that is not a number")
        rows.append(values)
    if len(rows) != codes:
        raise ngspice.SimulationError(f"{path} has {len(rows)} rows for {codes} codes")
    data = np.array(rows)
    if descending:
        if not np.array_equal(data[:, 0], np.arange(codes)[::-1]):
            raise ngspice.SimulationError(f"{path} does not list the codes {codes - 1} down to 0 in order")
        data = data[::-1]
    elif not np.array_equal(data[:, 0], np.arange(codes)):
        raise ngspice.SimulationError(f"{path} does not list the codes 0 to {codes - 1} in order")
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_run1(path, codes):
    return read_table(path, RUN1_COLUMNS, codes)


def read_run2(path, codes):
    return read_table(path, RUN2_COLUMNS, codes)


_TIMES = {
    "loading": r"Netlist loading time = (\S+)",
    "expansion": r"Subckt and Param expansion time = (\S+)",
    "parsing": r"Netlist parsing time = (\S+)",
}


def read_times(text):
    """ngspice's own times of loading, expansion and parsing, and the elapsed time of each run."""
    times = {}
    for name, pattern in _TIMES.items():
        match = re.search(pattern, text)
        if match is None:
            raise ngspice.SimulationError(f"ngspice printed no {name} time")
        times[name] = float(match.group(1))
    iterations = re.findall(r"Total iterations = (\d+)", text)
    if not iterations:
        raise ngspice.SimulationError("ngspice printed no iteration count")
    times["iterations"] = int(iterations[-1])
    marks = [float(value) for value in re.findall(r"Total elapsed time \(seconds\) = (\S+)", text)]
    if len(marks) < 3:
        raise ngspice.SimulationError(f"ngspice printed {len(marks)} elapsed times, expected 3")
    times["start"], times["run 1"], times["run 2"] = marks[0], marks[1] - marks[0], marks[2] - marks[1]
    return times


def figures(run1, run2, seconds=0.0, times=None, string=None):
    """The string's figures from both runs; R_WL (or R_HW) is zero where the selected tap is L (or H)
    itself, as at code 0 of a single stage."""
    at_l = at_h = None
    if string is not None:
        h, l, _ = string.terminals
        taps = [string.tap(code) for code in range(string.codes)]
        at_l, at_h = [tap == l for tap in taps], [tap == h for tap in taps]
    return StringFigures(
        vh=run1["vh"], vl=run1["vl"], vw=run1["vw"], vtap=run1["vtap"], ih=run1["ih"],
        rhl=(run1["vh"] - run1["vl"]) / run1["ih"],
        rw=(run1["vw_load"] - run1["vtap_load"]) / WIPER_CURRENT,
        rwl=part_resistance(run2["vdrive_wl"] - run2["vl_wl"], run2["i_wl"], at_l),
        rhw=part_resistance(run2["vh_hw"] - run2["vdrive_hw"], run2["i_hw"], at_h),
        seconds=seconds, times=times or {})


def run(string, switch, shunt, unit, corner, workdir, options=None, long=None, extracted=None):
    """Both runs of the string at one condition in one ngspice process, extracted as in cells."""
    workdir = Path(workdir)
    for name in (RUN1, RUN2):
        (workdir / name).unlink(missing_ok=True)
    start = time.monotonic()
    text = ngspice.run(deck(string, switch, shunt, unit, corner, options, long, extracted=extracted), workdir)
    seconds = time.monotonic() - start
    return figures(read_run1(workdir / RUN1, string.codes), read_run2(workdir / RUN2, string.codes),
                   seconds, read_times(text), string)


@dataclass
class Directions:
    """V(W) of an upward and a downward sweep of every code in normal operation."""
    up: np.ndarray
    down: np.ndarray
    lsb: float
    iterations_up: int
    iterations_down: int
    seconds: float

    @property
    def apart_lsb(self):
        return np.abs(self.up - self.down) / self.lsb

    @property
    def worst_code(self):
        return int(np.argmax(self.apart_lsb))


def read_vw(path, codes, descending=False):
    """V(W) by code from the file of one sweep, in rising code order."""
    return read_table(path, ("code", "vw"), codes, descending)["vw"]


def directions(string, switch, shunt, unit, corner, workdir, options=None, long=None, extracted=None):
    """The string's normal operation swept up and down through every code, in one ngspice process."""
    workdir = Path(workdir)
    for name in (UP, DOWN):
        (workdir / name).unlink(missing_ok=True)
    start = time.monotonic()
    text = ngspice.run(deck(string, switch, shunt, unit, corner, options, long, "stringbench_updown.sp.j2",
                            (UP, DOWN), extracted), workdir)
    seconds = time.monotonic() - start
    counts = [int(value) for value in re.findall(r"Total iterations = (\d+)", text)]
    if len(counts) != 2:
        raise ngspice.SimulationError(f"ngspice printed {len(counts)} iteration counts, expected 2")
    return Directions(read_vw(workdir / UP, string.codes), read_vw(workdir / DOWN, string.codes, descending=True),
                      corner.vdd / string.codes, counts[0], counts[1] - counts[0], seconds)
