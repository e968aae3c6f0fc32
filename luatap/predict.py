import csv
import math
from dataclasses import asdict
from pathlib import Path

from . import bulk, linearity, model
from .cells import SHUNT_CELL, SWITCH_CELL
from .characterise import characterise_switch, spec_conditions
from .spec import SpecError

# (figure, its code, specification field, at the lowest supply only)
LIMITED = (
    ("inl_lsb", "inl_code", "targets.inl_lsb", False),
    ("dnl_lsb", "dnl_code", "targets.dnl_lsb", False),
    ("zse_lsb", None, "targets.zse_lsb", False),
    ("fse_lsb", None, "targets.fse_lsb", False),
    ("rw_ohm", "rw_code", "targets.rw_ohm", True),
)


def switch_curves(spec, switch, workdir, jobs=4):
    """R_on(V_A) of the schematic wiper switch at every condition of the specification."""
    corners = spec_conditions(spec)
    points = characterise_switch(switch, corners, workdir, jobs)
    return [(corner, model.Curve.from_point(point, switch)) for corner, point in zip(corners, points)]


def predict(spec, switch, shunt, unit, curves, variation=model.Variation()):
    """The model's prediction and figures at every condition of the specification."""
    network = model.Network(bulk.for_spec(spec), unit, {SWITCH_CELL: switch, SHUNT_CELL: shunt})
    results = []
    for corner, curve in curves:
        prediction = model.solve(network, corner, curve, variation)
        results.append((corner, prediction, linearity.figures(prediction)))
    return results


def condition_text(corner):
    return f"{corner.name} {corner.temp:g} C {corner.vdd:g} V"


def worst(spec, results):
    """Worst of each figure over the conditions, with the condition and code; ties keep the first."""
    summary = {}
    for name, code_name, _, lowest in LIMITED:
        best = None
        for corner, _, figures in results:
            if lowest and corner.vdd != spec.supply.vcc_min:
                continue
            value = getattr(figures, name)
            if not math.isfinite(value):
                raise ValueError(f"{name} is not a number at {condition_text(corner)}")
            if best is None or value > best[0]:
                best = (value, condition_text(corner), None if code_name is None else getattr(figures, code_name))
        if best is None:
            raise ValueError(f"no condition to judge {name} at")
        summary[name] = {"value": best[0], "at": best[1], "code": best[2]}
    for corner, _, figures in results:
        if not (math.isfinite(figures.rhl_min_ohm) and math.isfinite(figures.rhl_max_ohm)):
            raise ValueError(f"R_HL is not a number at {condition_text(corner)}")
    low = min(results, key=lambda item: item[2].rhl_min_ohm)
    high = max(results, key=lambda item: item[2].rhl_max_ohm)
    summary["rhl_min_ohm"] = {"value": low[2].rhl_min_ohm, "at": condition_text(low[0]),
                              "code": low[2].rhl_min_code}
    summary["rhl_max_ohm"] = {"value": high[2].rhl_max_ohm, "at": condition_text(high[0]),
                              "code": high[2].rhl_max_code}
    return summary


def check(spec, summary):
    """Refuse a block whose predicted figures miss the specification."""
    targets = spec.targets
    for name, entry in summary.items():
        if not math.isfinite(entry["value"]):
            raise ValueError(f"the predicted {name} is not a number")
    for name, _, field_name, _ in LIMITED:
        limit = getattr(targets, field_name.split(".")[1])
        entry = summary[name]
        if entry["value"] > limit:
            raise SpecError(field_name, f"the model predicts {entry['value']:.3g} at {entry['at']}, code "
                            f"{entry['code']}, over the {limit:g} limit", spec.source)
    low, high = summary["rhl_min_ohm"], summary["rhl_max_ohm"]
    if low["value"] < targets.rhl_ohm.min or high["value"] > targets.rhl_ohm.max:
        raise SpecError("targets.rhl_ohm", f"the model predicts R_HL from {low['value']:.0f} Ohm at {low['at']} "
                        f"to {high['value']:.0f} Ohm at {high['at']}, outside {targets.rhl_ohm.min:g} to "
                        f"{targets.rhl_ohm.max:g} Ohm", spec.source)


CSV_COLUMNS = ("condition", "process", "res", "temp_c", "vcc_v", "code", "vw_v", "vtap_v", "rwl_ohm", "rhw_ohm",
               "rhl_ohm", "rw_ohm")


def write_csv(path, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for corner, p, _ in results:
            for code in p.codes:
                writer.writerow([corner.name, corner.process, corner.res, corner.temp, corner.vdd, int(code),
                                 f"{p.vw[code]:.9g}", f"{p.vtap[code]:.9g}", f"{p.rwl[code]:.9g}",
                                 f"{p.rhw[code]:.9g}", f"{p.rhl[code]:.9g}", f"{p.rw[code]:.9g}"])
    return path


def table(results):
    lines = [f"{'condition':<26} {'INL':>6} {'DNL':>6} {'ZSE':>6} {'FSE':>6} {'R_W max':>8} {'R_HL min':>9} "
             f"{'R_HL max':>9}"]
    for corner, _, f in results:
        lines.append(f"{condition_text(corner):<26} {f.inl_lsb:6.3f} {f.dnl_lsb:6.3f} {f.zse_lsb:6.3f} "
                     f"{f.fse_lsb:6.3f} {f.rw_ohm:8.1f} {f.rhl_min_ohm:9.0f} {f.rhl_max_ohm:9.0f}")
    return "\n".join(lines)


def figures_dict(results):
    return [{"condition": condition_text(corner), **asdict(f)} for corner, _, f in results]
