import json
import math
import shutil
import subprocess
from dataclasses import dataclass, asdict
from pathlib import Path

from . import resistor
from .cells import SwitchSize, UnitSize
from .characterise import ROOT, characterise_switch, locked_corners, worst

# the switch is characterised at this width and scaled, R_on going as 1/W
REFERENCE_SWITCH = SwitchSize(n_width=20.0, n_fingers=2, p_width=20.0, p_fingers=6)
FINGER_WIDTH = 24.0
MAX_PASSES = 4
# shunt switch on-resistance from the b44 error budget, until the shunt switch is sized
SHUNT_ON_OHM = 11.0
RESISTOR_CORNERS = [resistor.Condition(res, process, temp)
                    for res, process in (("low", "ff"), ("nom", "tt"), ("high", "ss"))
                    for temp in (-40.0, 27.0, 85.0)]


@dataclass
class SwitchSizing:
    size: SwitchSize
    target_ohm: float
    reference_worst_ohm: float
    predicted_worst_ohm: float
    measured_worst_ohm: float
    worst_corner: str
    worst_temp: float
    worst_va: float
    ioff_max_a: float
    ioff_corner: str
    passes: int
    table: list
    extracted_worst_ohm: float = None
    extracted_corner: str = None
    extracted_passes: int = 0


@dataclass
class UnitSizing:
    size: UnitSize
    r0_ohm: float
    unit_ohm: float
    sigma_u: float
    sigma_limit: float
    rhl_nominal_ohm: float
    rhl_min_ohm: float
    rhl_max_ohm: float


def predict_ron(reference_point, reference, size, va):
    return reference_point.ron_at(va) * reference.wn / size.wn


def switch_for_width(wn):
    fingers = max(1, math.ceil(wn / FINGER_WIDTH - 1e-9))
    return SwitchSize(n_width=FINGER_WIDTH, n_fingers=fingers, p_width=FINGER_WIDTH, p_fingers=3 * fingers)


def conditions():
    """Every corner of the R_on row and of the leakage row, once each."""
    ron = locked_corners(row="switch_ron")
    leakage = [corner for corner in locked_corners(row="switch_ioff") if corner not in ron]
    return ron, ron + leakage


def measure_switch(size, target_ohm, reference_ohm, predicted_ohm, passes, workdir="build/characterise/switch",
                   jobs=4):
    """Schematic figures of one switch size over both switch rows."""
    ron_corners, all_corners = conditions()
    ron_keys = {corner.key() for corner in ron_corners}
    leakage_keys = {corner.key() for corner in locked_corners(row="switch_ioff")}
    points = characterise_switch(size, all_corners, workdir, jobs)
    measured = worst([point for point in points if point.corner_key() in ron_keys])
    leaky = worst([point for point in points if point.corner_key() in leakage_keys], "ioff_max")
    table = [[point.corner, point.temp, point.vdd, point.ron_max, point.v_at_max, point.ioff_max]
             for point in points]
    return SwitchSizing(size, target_ohm, reference_ohm, predicted_ohm, measured.ron_max, measured.corner,
                        measured.temp, measured.v_at_max, leaky.ioff_max,
                        f"{leaky.corner} {leaky.temp:g} C {leaky.vdd:g} V", passes, table)


def size_switch(target_ohm, workdir="build/characterise/switch", jobs=4):
    """Smallest finger count whose worst R_on over the locked corners meets the target."""
    ron_corners, _ = conditions()
    reference = worst(characterise_switch(REFERENCE_SWITCH, ron_corners, workdir, jobs))
    size = switch_for_width(REFERENCE_SWITCH.wn * reference.ron_max / target_ohm)
    predicted = reference.ron_max * REFERENCE_SWITCH.wn / size.wn
    for passes in range(1, MAX_PASSES + 1):
        sizing = measure_switch(size, target_ohm, reference.ron_max, predicted, passes, workdir, jobs)
        if sizing.measured_worst_ohm <= target_ohm:
            return sizing
        size = switch_for_width(size.wn + FINGER_WIDTH)
    raise RuntimeError(f"no switch within {MAX_PASSES} passes meets {target_ohm} Ohm")


def extract_switch(size, build):
    """Lay out the switch, extract it with signoff and return the extracted netlist's text."""
    from . import netlist
    from .layout import switch as switch_layout

    build = Path(build)
    if build.resolve() != (ROOT / "build").resolve():
        raise RuntimeError(f"signoff/dpp.toml reads build/, so the extracted sizing cannot run in {build}")
    binary = shutil.which("signoff")
    if binary is None:
        raise RuntimeError("signoff is not on PATH")
    (build / "netlist").mkdir(parents=True, exist_ok=True)
    (build / "netlist" / "dpp_switch.spice").write_text(netlist.render("dpp_switch", size=size))
    switch_layout.build(size, build)

    # a netlist left by an earlier pass must never stand in for this one
    extracted = ROOT / "build" / "extracted" / "dpp_switch.spice"
    extracted.unlink(missing_ok=True)
    done = subprocess.run([binary, "extract", "signoff/dpp.toml", "dpp_switch"], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0 or not extracted.is_file():
        raise RuntimeError(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    return extracted.read_text()


def close_on_layout(sizing, build="build", jobs=4):
    """Add fingers until the extracted switch meets the target, with its wiring and contacts."""
    ron_corners, _ = conditions()
    size = sizing.size
    for passes in range(1, MAX_PASSES + 1):
        text = extract_switch(size, build)
        points = characterise_switch(size, ron_corners, Path(build) / "characterise" / "extracted", jobs, text)
        measured = worst(points)
        if measured.ron_max <= sizing.target_ohm:
            break
        size = switch_for_width(max(size.wn + FINGER_WIDTH, size.wn * measured.ron_max / sizing.target_ohm))
    else:
        raise RuntimeError(f"no extracted switch within {MAX_PASSES} passes meets {sizing.target_ohm} Ohm")
    if size != sizing.size:
        predicted = sizing.reference_worst_ohm * REFERENCE_SWITCH.wn / size.wn
        sizing = measure_switch(size, sizing.target_ohm, sizing.reference_worst_ohm, predicted, sizing.passes,
                                Path(build) / "characterise" / "switch", jobs)
    sizing.extracted_worst_ohm = measured.ron_max
    sizing.extracted_corner = f"{measured.corner} {measured.temp:g} C {measured.vdd:g} V"
    sizing.extracted_passes = passes
    return sizing


# drawn extent of one res_high_po beyond its body length, heads and contacts, and the device pitch
HEAD_EXTENT_UM = 4.2
DEVICE_SPACING_UM = 1.3


def unit_footprint(width, length, parallel):
    return parallel * (width + DEVICE_SPACING_UM) * (length + HEAD_EXTENT_UM)


def choose_unit(r0_ohm, sigma_limit, max_parallel=4):
    """Fewest devices, then smallest footprint, whose sigma meets the limit.

    Device count comes first because every resistor is its own kit subcircuit in the
    extracted block, and ngspice spends most of a run parsing those.
    """
    best = None
    for width in resistor.DRAWN_WIDTHS:
        for parallel in range(1, max_parallel + 1):
            try:
                length = resistor.length_for(width, parallel * r0_ohm)
            except ValueError:
                continue
            if resistor.unit_sigma(width, length, parallel) > sigma_limit:
                continue
            cost = (parallel, unit_footprint(width, length, parallel))
            if best is None or cost < best[0]:
                best = (cost, width, parallel)
    if best is None:
        raise RuntimeError(f"no res_high_po unit of up to {max_parallel} devices meets sigma {sigma_limit:.3%}")
    return best[1], best[2]


def size_unit(rhl_ohm, rhl_min, rhl_max, bits, coarse_bits, sigma_limit):
    """Unit resistor centred so that R_HL has equal margins to both row limits."""
    units = 2 ** bits
    width, parallel = choose_unit(rhl_ohm / units, sigma_limit)
    shunts = coarse_bits * SHUNT_ON_OHM
    length = resistor.length_for(width, parallel * rhl_ohm / units)
    for _ in range(MAX_PASSES):
        spread = [units * resistor.unit(width, length, parallel, condition) + shunts
                  for condition in RESISTOR_CORNERS]
        nominal = units * resistor.unit(width, length, parallel) + shunts
        low, high = min(spread) / nominal, max(spread) / nominal
        centre = (rhl_min + rhl_max) / (low + high)
        r0 = (centre - shunts) / units
        new_length = resistor.length_for(width, parallel * r0)
        if new_length == length:
            break
        length = new_length
    size = UnitSize(width=width, length=length, parallel=parallel)
    sigma = resistor.unit_sigma(width, length, parallel)
    if sigma > sigma_limit:
        raise RuntimeError(f"unit sigma {sigma:.4%} is over the limit {sigma_limit:.4%}")
    spread = [units * resistor.unit(width, length, parallel, condition) + shunts for condition in RESISTOR_CORNERS]
    unit_ohm = resistor.unit(width, length, parallel)
    return UnitSizing(size, r0, unit_ohm, sigma, sigma_limit, units * unit_ohm + shunts, min(spread), max(spread))


def write_report(path, switch, unit):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"switch": asdict(switch), "unit": asdict(unit)}
    path.write_text(json.dumps(data, indent=2) + "\n")
    return data


def read_report(path):
    data = json.loads(Path(path).read_text())
    return SwitchSize(**data["switch"]["size"]), UnitSize(**data["unit"]["size"])
