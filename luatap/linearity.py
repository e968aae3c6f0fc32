from dataclasses import dataclass

import numpy as np

FIELDS = ("vh", "vl", "vw", "vtap", "rhl", "rw")
# R_W test current
WIPER_CURRENT = 10e-6


@dataclass
class StringResult:
    """Per-code arrays of a string, under the same names from the model and from ngspice."""
    vh: np.ndarray
    vl: np.ndarray
    vw: np.ndarray
    vtap: np.ndarray
    ih: np.ndarray
    rhl: np.ndarray
    rw: np.ndarray
    rwl: np.ndarray
    rhw: np.ndarray

    @property
    def codes(self):
        return np.arange(len(self.vw))


def row(values, name, count=None):
    """A finite row of numbers, of count codes where count is given."""
    array = np.asarray(values, float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is not a finite row of numbers")
    if count is not None and array.size != count:
        raise ValueError(f"{name} has {array.size} codes, expected {count}")
    return array


def part_resistance(voltage, current, at_terminal=None):
    """voltage / current of one part of the string, zero where the selected tap is that part's own
    terminal (code 0 of a single stage)."""
    voltage = np.asarray(voltage, float)
    if at_terminal is None:
        return voltage / current
    return np.divide(voltage, current, out=np.zeros_like(voltage), where=~np.asarray(at_terminal, bool))


def _arrays(result):
    arrays = {}
    lengths = set()
    for name in FIELDS:
        value = getattr(result, name, None)
        if value is None:
            raise ValueError(f"no {name} in the result")
        arrays[name] = row(value, name)
        lengths.add(arrays[name].size)
    if len(lengths) != 1:
        raise ValueError(f"the result's rows differ in length ({sorted(lengths)})")
    count = lengths.pop()
    if count < 2 or count & (count - 1):
        raise ValueError(f"{count} codes is not a power of two")
    return arrays


def worst_magnitude(values, first=0):
    """Largest magnitude and its code; ties keep the lower code."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick a worst from")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index + first


@dataclass
class Curves:
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray
    zse: float
    fse: float


def curves(result):
    """INL and DNL of every code, ZSE and FSE, in LSB of (V(H) - V(L))/2^bits."""
    a = _arrays(result)
    count = a["vw"].size
    vh, vl, vw = a["vh"][0], a["vl"][0], a["vw"]
    lsb = (vh - vl) / count
    if lsb <= 0:
        raise ValueError("V(H) is not above V(L)")
    lsbe = (vw[-1] - vw[0]) / (count - 1)
    if lsbe <= 0:
        raise ValueError("V(W) at the last code is not above the first")
    inl = (vw - vw[0]) / lsbe - np.arange(count)
    dnl = np.diff(vw) / lsbe - 1
    return Curves(lsb, inl, dnl, (vw[0] - vl) / lsb, (vw[-1] - (vh - lsb)) / lsb)


@dataclass
class Figures:
    inl_lsb: float
    inl_code: int
    dnl_lsb: float
    dnl_code: int
    zse_lsb: float
    fse_lsb: float
    rw_ohm: float
    rw_code: int
    rhl_min_ohm: float
    rhl_min_code: int
    rhl_max_ohm: float
    rhl_max_code: int


def figures(result):
    """Worst magnitudes of the linearity figures, with the code of each."""
    shape = curves(result)
    a = _arrays(result)
    inl, inl_code = worst_magnitude(shape.inl)
    dnl, dnl_code = worst_magnitude(shape.dnl, first=1)
    if np.any(a["rw"] <= 0):
        raise ValueError("R_W is not positive at every code")
    rw, rw_code = worst_magnitude(a["rw"])
    rhl = a["rhl"]
    low, high = int(np.argmin(rhl)), int(np.argmax(rhl))
    return Figures(inl, inl_code, dnl, dnl_code, abs(shape.zse), abs(shape.fse), rw, rw_code,
                   float(rhl[low]), low, float(rhl[high]), high)
