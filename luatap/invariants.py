from dataclasses import dataclass

import numpy as np

from .linearity import curves, row as _row

# model and ngspice tolerances
SUM_MODEL = 1e-9
SUM_NGSPICE = 1e-4
VW_LSB = 0.05
RW_RELATIVE = 0.05
# R_HL too, since the ratio V(W) hides a wrong resistor corner
RHL_RELATIVE = 0.01
TERMINAL_V = 1e-6


@dataclass
class Outcome:
    name: str
    worst: float
    code: int
    limit: float
    passed: bool
    judged: bool = True

    def __str__(self):
        verdict = "holds" if self.passed else "fails"
        return f"{self.name} {verdict}: worst {self.worst:.4g} at code {self.code} (limit {self.limit:g})"


def monotonic(vw, lsb):
    """V(W) rises with every code; worst is the smallest step in LSB."""
    if not np.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"an LSB of {lsb} V is not a positive step")
    vw = _row(vw, "V(W)")
    if vw.size < 2:
        raise ValueError("V(W) needs two codes or more")
    steps = np.diff(vw) / lsb
    code = int(np.argmin(steps)) + 1
    return Outcome("V(W) rises with the code", float(steps[code - 1]), code, 0.0, bool(steps[code - 1] > 0))


def resistance_sum(rwl, rhw, rhl, limit):
    """R_WL + R_HW against R_HL at every code, relative to R_HL."""
    rhl = _row(rhl, "R_HL")
    rwl, rhw = _row(rwl, "R_WL", rhl.size), _row(rhw, "R_HW", rhl.size)
    if np.any(rhl <= 0):
        raise ValueError("R_HL is not positive")
    residue = np.abs(rwl + rhw - rhl) / rhl
    code = int(np.argmax(residue))
    return Outcome("R_WL + R_HW = R_HL", float(residue[code]), code, limit, bool(residue[code] <= limit))


def agreement(prediction, simulation, vw_limit=VW_LSB, rw_limit=RW_RELATIVE, rhl_limit=RHL_RELATIVE):
    """The prediction against a simulation: V(W) in LSB of the simulation, R_W and R_HL relative to it."""
    lsb = curves(simulation).lsb
    simulated = _row(simulation.vw, "simulated V(W)")
    predicted = _row(prediction.vw, "predicted V(W)", simulated.size)
    for name in ("vh", "vl"):
        moved = np.abs(_row(getattr(prediction, name), f"predicted {name}", simulated.size)
                       - _row(getattr(simulation, name), f"simulated {name}", simulated.size))
        if np.max(moved) > TERMINAL_V:
            raise ValueError(f"the prediction's {name} differs from the simulation's by {np.max(moved):.3g} V")
    vw = np.abs(predicted - simulated) / lsb
    vw_code = int(np.argmax(vw))
    outcomes = [Outcome("V(W) agrees", float(vw[vw_code]), vw_code, vw_limit, bool(vw[vw_code] <= vw_limit))]
    for name, label, limit in (("rw", "R_W", rw_limit), ("rhl", "R_HL", rhl_limit)):
        simulated_value = _row(getattr(simulation, name), f"simulated {label}", simulated.size)
        predicted_value = _row(getattr(prediction, name), f"predicted {label}", simulated.size)
        if np.any(simulated_value <= 0):
            raise ValueError(f"simulated {label} is not positive")
        relative = np.abs(predicted_value - simulated_value) / simulated_value
        code = int(np.argmax(relative))
        outcomes.append(Outcome(f"{label} agrees", float(relative[code]), code, limit, bool(relative[code] <= limit)))
    return outcomes
