import csv
import math
from collections.abc import Mapping
from dataclasses import asdict, replace
from pathlib import Path

from . import bulk, linearity, model
from .cells import SHUNT_CELL, SWITCH_CELL, UNIT_CELL
from .characterise import characterise_switch, spec_conditions
from .netlist import check_extracted
from .spec import SpecError, digest
from .units import eng, figure

# switch curve sources
SOURCES = ("schematic", "extracted")
# extracted netlists of 'make extract'
EXTRACTED = "extracted"
SWITCH_CELLS = (SWITCH_CELL, SHUNT_CELL)

# figure, code, field, lowest supply only
LIMITED = (
    ("inl_lsb", "inl_code", "targets.inl_lsb", False),
    ("dnl_lsb", "dnl_code", "targets.dnl_lsb", False),
    ("zse_lsb", None, "targets.zse_lsb", False),
    ("fse_lsb", None, "targets.fse_lsb", False),
    ("rw_ohm", "rw_code", "targets.rw_ohm", True),
)


def check_source(source):
    if source not in SOURCES:
        raise ValueError(f"unknown switch curve source '{source}', expected one of {', '.join(SOURCES)}")
    return source


def extracted_path(build, cell):
    return Path(build) / EXTRACTED / f"{cell}.spice"


def extracted_netlists(build, cells=SWITCH_CELLS + (UNIT_CELL,)):
    """The text of each cell's extracted netlist in the build folder, by cell, which its users check."""
    texts = {}
    for cell in cells:
        path = extracted_path(build, cell)
        if not path.is_file():
            raise ValueError(f"{path} is missing, run 'make extract' first")
        texts[cell] = path.read_text()
    return texts


def check_extracted_size(text, cell, size):
    """Refuse an extracted switch cell whose pass fingers and dummies are not those of size, such as one left
    from an earlier size.

    A pass finger has its gate on ON or ONB and lies between A and B, and a dummy has its gate on its well and
    its source and drain on one terminal. The net names of the extraction start with the port or well name.
    """
    found = {"n": [0, 0], "p": [0, 0]}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        kind = "n" if words[5] == size.nfet else "p" if words[5] == size.pfet else None
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if kind is None or "w" not in values or "l" not in values:
            continue
        width, length = float(values["w"]), float(values["l"])
        if abs(width - (size.n_width if kind == "n" else size.p_width)) > 1e-3 or abs(length - size.length) > 1e-3:
            continue
        drain, gate, source = (words[k].split("__")[0].lower() for k in (1, 2, 3))
        if gate in ("on", "onb") and {drain, source} == {"a", "b"}:
            found[kind][0] += 1
        elif gate in ("bn", "bp") and drain == source and drain in ("a", "b"):
            found[kind][1] += 1
    expected = {"n": [size.n_fingers, 2], "p": [size.p_fingers, 2]}
    if found != expected:
        raise ValueError(f"the extracted {cell} holds {found['n'][0]} n and {found['p'][0]} p pass fingers and "
                         f"{found['n'][1]} and {found['p'][1]} dummies of its size ({size.n_width:g} um n and "
                         f"{size.p_width:g} um p, L {size.length:g} um), where its size asks for {size.n_fingers} and "
                         f"{size.p_fingers} with 2 dummies each; run 'make extract' again")


def curve_source_text(source, build):
    """One line that names the origin of the model's switch curves."""
    if check_source(source) == "schematic":
        return f"switch curves: schematic ({SWITCH_CELL} at its size, scaled to the n width of every switch)"
    paths = ", ".join(str(extracted_path(build, cell)) for cell in SWITCH_CELLS)
    return f"switch curves: extracted ({paths})"


def curves_at(corners, switch, workdir, jobs=4, source="schematic", shunt=None, extracted=None):
    """R_on(V_A) at each condition, one Curve of the schematic wiper switch or, from the extracted netlists
    (extracted maps each switch cell to its text), a mapping of each switch cell to its own Curve at its
    own n width."""
    if check_source(source) == "schematic":
        points = characterise_switch(switch, corners, workdir, jobs)
        return [(corner, model.Curve.from_point(point, switch)) for corner, point in zip(corners, points)]
    if shunt is None:
        raise ValueError("the extracted switch curves need the shunt's size")
    sizes = {SWITCH_CELL: switch, SHUNT_CELL: shunt}
    texts = {}
    for cell in sizes:
        text = (extracted or {}).get(cell)
        if text is None:
            raise ValueError(f"no extracted netlist of {cell}, run 'make extract' to write "
                             f"{Path(EXTRACTED) / cell}.spice in the build folder")
        check_extracted(text, cell)
        check_extracted_size(text, cell, sizes[cell])
        texts[cell] = text
    points = {cell: characterise_switch(sizes[cell], corners, workdir, jobs, texts[cell], cell) for cell in sizes}
    return [(corner, {cell: model.Curve.from_point(points[cell][k], sizes[cell]) for cell in sizes})
            for k, corner in enumerate(corners)]


def switch_curves(spec, switch, workdir, jobs=4, source="schematic", shunt=None, extracted=None):
    """R_on(V_A) at every condition of the specification, from the schematic wiper switch or from the
    extracted netlists of both switch cells (see curves_at)."""
    return curves_at(spec_conditions(spec), switch, workdir, jobs, source, shunt, extracted)


def predict(spec, switch, shunt, unit, curves, variation=model.Variation(), source="schematic"):
    """The model's prediction and figures at every condition of the specification, each prediction naming
    the source of its curves."""
    check_source(source)
    network = model.Network(bulk.for_spec(spec), unit, {SWITCH_CELL: switch, SHUNT_CELL: shunt})
    results = []
    for corner, curve in curves:
        if (source == "extracted") != isinstance(curve, Mapping):
            raise ValueError(f"the curves at {condition_text(corner)} are not {source} curves")
        prediction = replace(model.solve(network, corner, curve, variation), source=source)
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
            raise SpecError(field_name, f"the model predicts {figure(name, entry['value'])} at {entry['at']}, code "
                            f"{entry['code']}, over the {figure(name, limit)} limit", spec.source)
    low, high = summary["rhl_min_ohm"], summary["rhl_max_ohm"]
    if low["value"] < targets.rhl_ohm.min or high["value"] > targets.rhl_ohm.max:
        raise SpecError("targets.rhl_ohm", f"the model predicts R_HL from {eng(low['value'], 'Ohm')} at {low['at']} "
                        f"to {eng(high['value'], 'Ohm')} at {high['at']}, outside {eng(targets.rhl_ohm.min, 'Ohm')} "
                        f"to {eng(targets.rhl_ohm.max, 'Ohm')}", spec.source)


CSV_COLUMNS = ("condition", "process", "res", "temp_c", "vcc_v", "code", "vw_v", "vtap_v", "rwl_ohm", "rhw_ohm",
               "rhl_ohm", "rw_ohm")


def write_csv(path, spec, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# specification {spec.source}, digest {digest(spec)}\n")
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for corner, p, _ in results:
            for code in p.codes:
                writer.writerow([corner.name, corner.process, corner.res, corner.temp, corner.vdd, int(code),
                                 f"{p.vw[code]:.9g}", f"{p.vtap[code]:.9g}", f"{p.rwl[code]:.9g}",
                                 f"{p.rhw[code]:.9g}", f"{p.rhl[code]:.9g}", f"{p.rw[code]:.9g}"])
    return path


def table(results):
    lines = [f"{'condition':<26} {'INL (LSB)':>9} {'DNL (LSB)':>9} {'ZSE (LSB)':>9} {'FSE (LSB)':>9} {'R_W max':>9} "
             f"{'R_HL min':>10} {'R_HL max':>10}"]
    for corner, _, f in results:
        lines.append(f"{condition_text(corner):<26} {f.inl_lsb:9.3f} {f.dnl_lsb:9.3f} {f.zse_lsb:9.3f} "
                     f"{f.fse_lsb:9.3f} {eng(f.rw_ohm, 'Ohm'):>9} {eng(f.rhl_min_ohm, 'Ohm'):>10} "
                     f"{eng(f.rhl_max_ohm, 'Ohm'):>10}")
    return "\n".join(lines)


def figures_dict(results):
    return [{"condition": condition_text(corner), "source": p.source, **asdict(f)} for corner, p, f in results]
