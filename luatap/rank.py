"""The ranking of every architecture and split by the wiper-voltage model, a report that gates nothing."""
import math
import shlex
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arch, bulk, characterise, linearity, model, predict, size
from .cells import LONG_CELL, SHUNT_CELL, SWITCH_CELL, UNIT_CELL
from .spec import digest
from .units import eng


# carry step Monte Carlo
MC_SAMPLES = 1000
MC_FIRST_SEED = 1

# decoder estimate (the drawn b44 decoder has 208 instances)
ADDRESS_DEVICES = 4
DIRECT_ONE_HOT_BITS = 3
PREDECODED_OUTPUT_DEVICES = 6
SHUNT_PAIR_DEVICES = 12
# area allowances, not drawn figures
DECODER_UM2_PER_DEVICE = 20.0
SPACING_ALLOWANCE = 0.25

# judged rows
ROWS = ("inl", "dnl", "zse", "fse", "rw", "rhl", "dnl_mc")


class RankError(ValueError):
    pass


@dataclass(frozen=True)
class Areas:
    """Drawn areas of the sized cells, from BUILD/layout/areas.json."""
    switches: tuple  # ((total pass width um, area um2), ...) of the two drawn switch cells
    unit_um2: float
    unit: object
    drawn: object = None

    def switch(self, switch_size):
        """A switch cell's area, linear in its total pass width (n and p) through the two drawn switch cells."""
        if _shape(switch_size) != _shape(self.drawn):
            raise RankError(f"no drawn switch cell of gate length {switch_size.length:g} um and these devices and ties "
                            f"to scale from")
        (w1, a1), (w2, a2) = self.switches
        area = a1 + (switch_size.wn + switch_size.wp - w1) * (a2 - a1) / (w2 - w1)
        if area <= 0:
            raise RankError(f"the drawn switch cells give a switch of {switch_size.wn + switch_size.wp:g} um no area")
        return area

    def resistor(self, unit_size):
        """A resistor cell's area, the drawn unit's scaled by the devices' footprint."""
        if (unit_size.device, unit_size.width, unit_size.parallel) != (self.unit.device, self.unit.width,
                                                                        self.unit.parallel):
            raise RankError(f"no drawn unit of {unit_size.parallel} x {unit_size.device} {unit_size.width:g} um "
                            f"to scale from")
        return self.unit_um2 * (size.unit_footprint(unit_size.width, unit_size.length, unit_size.parallel)
                                / size.unit_footprint(self.unit.width, self.unit.length, self.unit.parallel))


def _shape(switch_size):
    """Everything of a switch size but its fingers."""
    return (switch_size.length, switch_size.tie_width, switch_size.tie_length, switch_size.nfet, switch_size.pfet)


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RankError(f"{what} is {value!r}, not a positive number")
    return float(value)


def layout_command(path, spec):
    """The command that writes the areas file at path."""
    return f"luatap --build {shlex.quote(str(Path(path).parent.parent))} layout {shlex.quote(spec.source)}"


def read_areas(path, spec, switch, shunt, unit):
    """The drawn areas, checked against the specification and the sizes of the size report."""
    path = Path(path)
    try:
        data = size.read_named(path, spec, layout_command(path, spec), "areas file")
    except size.ReportError as error:
        raise RankError(str(error)) from None
    entries = {}
    for cell, expected in ((SWITCH_CELL, switch), (SHUNT_CELL, shunt), (UNIT_CELL, unit)):
        entry = data.get(cell) if isinstance(data, dict) else None
        if not isinstance(entry, dict) or "area_um2" not in entry or not isinstance(entry.get("drawn"), dict):
            raise RankError(f"{path} has no area of {cell}")
        if entry["drawn"] != expected.as_dict():
            raise RankError(f"{path} holds {cell} drawn at another size than the size report, run "
                            f"'{layout_command(path, spec)}' again")
        entries[cell] = _positive(entry["area_um2"], f"the area of {cell} in {path}")
    widths = (switch.wn + switch.wp, shunt.wn + shunt.wp)
    if widths[0] == widths[1]:
        raise RankError(f"both drawn switch cells pass {widths[0]:g} um, so no area per width follows")
    if _shape(switch) != _shape(shunt):
        raise RankError("the drawn switch and shunt differ in more than their fingers")
    wider, narrower = (SHUNT_CELL, SWITCH_CELL) if widths[1] > widths[0] else (SWITCH_CELL, SHUNT_CELL)
    if entries[wider] <= entries[narrower]:
        raise RankError(f"{path} gives the wider switch cell {wider} no more area than {narrower}")
    return Areas(((widths[0], entries[SWITCH_CELL]), (widths[1], entries[SHUNT_CELL])), entries[UNIT_CELL], unit,
                 switch)


def area_goal_um2(path=characterise.LIMITS):
    """The block-area stretch row of the locked limits."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "area"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise RankError(f"{path} holds no single area row with a max")
    return _positive(rows[0]["max"], f"the area row's max in {path}")


def one_hot_devices(bits):
    """Devices of a one-hot decoder of 2^bits outputs from true and complement address lines."""
    if bits <= 0:
        return 0
    if bits <= DIRECT_ONE_HOT_BITS:
        return 2**bits * (2 * bits + 2)
    return one_hot_devices((bits + 1) // 2) + one_hot_devices(bits // 2) + 2**bits * PREDECODED_OUTPUT_DEVICES


def decoder_devices(string):
    """The decoder estimate of a string: address buffers, the wiper one-hot and a phase pair a shunt bit."""
    wiper_bits = string.fine_bits if any(switch.fine is not None for switch in string.switches) else 0
    shunt_bits = {switch.bit for switch in string.switches if switch.fine is None}
    return ADDRESS_DEVICES * string.bits + one_hot_devices(wiper_bits) + SHUNT_PAIR_DEVICES * len(shunt_bits)


@dataclass
class Row:
    name: str
    architecture: str
    fine_bits: int
    long: bool
    string: object = field(repr=False)
    wiper: object
    shunt: object
    long_size: object
    shunt_target_ohm: float
    shunt_field: str
    summary: dict = field(default_factory=dict)
    carry_code: int = 0
    carry_dnl_lsb: float = 0.0
    carry_at: str = ""
    mismatch_dnl_lsb: float = 0.0
    samples: int = 0
    dnl_sigma_lsb: float = 0.0
    tcr_ppm: float = 0.0
    switch_count: int = 0
    n_width_um: float = 0.0
    string_instances: int = 0
    decoder_instances: int = 0
    switch_um2: float = 0.0
    resistor_um2: float = 0.0
    decoder_um2: float = 0.0
    area_mm2: float = 0.0
    meets: dict = field(default_factory=dict)
    conditions: int = 0

    @property
    def instances(self):
        return self.string_instances + self.decoder_instances


def candidate(spec, name, architecture, fine_bits, long, wiper, shunt, unit, r0_ohm, shunt_budget_ohm):
    """One candidate's string and switch sizes. Its shunt is the sized shunt scaled as 1/R_on from the size
    report's budget to the budget of the candidate's own chains, its fingers chosen again."""
    chains = {"SS": 0, "BW": spec.bits, "B": spec.bits - fine_bits}.get(architecture)
    if chains is None:
        raise RankError(f"unknown architecture {architecture!r}")
    allowance = size.budget(spec, r0_ohm, chains)
    sized_shunt = None
    if chains:
        wn = shunt.wn * shunt_budget_ohm / allowance.shunt_ron_ohm
        sized_shunt = size.switch_for_width(wn, spec.switch, source=spec.source)
    string = arch.generate(architecture, spec.bits, fine_bits, long, wiper_ohm=allowance.wire_ohm)
    long_device = bulk.long_size(unit, fine_bits, reference_temperature(spec)) if long else None
    cells = set(string.cells)
    return Row(name, architecture, fine_bits, long, string, wiper if SWITCH_CELL in cells else None, sized_shunt,
               long_device, allowance.shunt_ron_ohm, allowance.shunt_field if chains else "")


def _sizes(row, unit):
    resistors = {UNIT_CELL: unit}
    if row.long_size is not None:
        resistors[LONG_CELL] = row.long_size
    switches = {cell: switch for cell, switch in ((SWITCH_CELL, row.wiper), (SHUNT_CELL, row.shunt))
                if switch is not None}
    return resistors, switches


def reference_temperature(spec):
    """27 C, or the lowest temperature where the range leaves out 27 C."""
    return 27.0 if spec.temperature.min_c <= 27.0 <= spec.temperature.max_c else spec.temperature.min_c


def reference_condition(spec, curves):
    """tt at the lowest supply and the reference temperature."""
    temperature = reference_temperature(spec)
    for corner, curve in curves:
        if corner.name == "tt" and corner.vdd == spec.supply.vcc_min and corner.temp == temperature:
            return corner, curve
    raise RankError(f"no tt condition at {spec.supply.vcc_min:g} V and {temperature:g} C among the curves")


def carry_sigma(row, unit, corner, curve, samples=MC_SAMPLES, first_seed=MC_FIRST_SEED):
    """DNL sigma at the carry step from seeded samples of the model with per-device mismatch."""
    if samples < 2:
        raise RankError(f"{samples} samples give no sigma")
    resistors, switches = _sizes(row, unit)
    last = row.string.codes - 1
    codes = (0, row.carry_code - 1, row.carry_code, last)
    network = model.Network(row.string, resistors, switches, codes=codes)
    steps = []
    for seed in range(first_seed, first_seed + samples):
        vw = model.wiper_voltage(network, corner, curve, model.Variation(seed=seed))
        lsbe = (vw[3] - vw[0]) / last
        steps.append((vw[2] - vw[1]) / lsbe - 1)
    return float(np.std(steps, ddof=1))


def tcr_ppm(spec, results, code):
    """TCR of R_HL at one code at tt and the lowest supply, from the lowest to the highest temperature,
    relative to R_HL at the reference temperature."""
    at = {corner.temp: prediction.rhl[code] for corner, prediction, _ in results
          if corner.name == "tt" and corner.vdd == spec.supply.vcc_min}
    low, high = spec.temperature.min_c, spec.temperature.max_c
    reference = reference_temperature(spec)
    for temp in (low, high, reference):
        if temp not in at:
            raise RankError(f"no tt result at {temp:g} C and {spec.supply.vcc_min:g} V for the TCR")
    return float((at[high] - at[low]) / (at[reference] * (high - low)) * 1e6)


def judge(spec, summary, mismatch_dnl, sigma):
    """Which rows the prediction meets, each True or False; a figure that is not a number fails.

    mismatch_dnl is the worst systematic DNL at the conditions of the mismatch row, to which 3.5 sigma
    of the carry step is added."""
    targets = spec.targets
    values = {name: summary[f"{name}_lsb" if name != "rw" else "rw_ohm"]["value"] for name in ("inl", "dnl", "zse", "fse", "rw")}
    values["rhl_min"], values["rhl_max"] = summary["rhl_min_ohm"]["value"], summary["rhl_max_ohm"]["value"]
    values["dnl_mc"] = abs(mismatch_dnl) + size.CARRY_SIGMAS * sigma
    for name, value in values.items():
        if not math.isfinite(value):
            raise RankError(f"the predicted {name} is not a number")
    return {
        "inl": values["inl"] <= targets.inl_lsb,
        "dnl": values["dnl"] <= targets.dnl_lsb,
        "zse": values["zse"] <= targets.zse_lsb,
        "fse": values["fse"] <= targets.fse_lsb,
        "rw": values["rw"] <= targets.rw_ohm,
        "rhl": targets.rhl_ohm.min <= values["rhl_min"] and values["rhl_max"] <= targets.rhl_ohm.max,
        "dnl_mc": values["dnl_mc"] <= targets.dnl_lsb,
    }


def evaluate(spec, row, unit, curves, areas, samples=MC_SAMPLES):
    """The row's predicted figures, carry sigma, TCR, counts and area."""
    resistors, switches = _sizes(row, unit)
    network = model.Network(row.string, resistors, switches)
    results = []
    for corner, curve in curves:
        prediction = model.solve(network, corner, curve)
        results.append((corner, prediction, linearity.figures(prediction)))
    row.summary = predict.worst(spec, results)
    row.conditions = len(results)
    row.carry_code = row.string.codes // 2
    carry = [(abs(linearity.curves(prediction).dnl[row.carry_code - 1]), corner) for corner, prediction, _ in results]
    value, corner = max(carry, key=lambda item: item[0])
    row.carry_dnl_lsb, row.carry_at = float(value), predict.condition_text(corner)
    # mismatch row at the lowest supply and reference temperature
    mismatch = [figures.dnl_lsb for corner, _, figures in results
                if corner.vdd == spec.supply.vcc_min and corner.temp == reference_temperature(spec)]
    if not mismatch:
        raise RankError("no condition of the mismatch row among the results")
    row.mismatch_dnl_lsb = float(max(mismatch))
    row.dnl_sigma_lsb = carry_sigma(row, unit, *reference_condition(spec, curves), samples=samples)
    row.samples = samples
    row.tcr_ppm = tcr_ppm(spec, results, row.carry_code)

    sized = [switches[switch.cell] for switch in row.string.switches]
    row.switch_count = len(sized)
    row.n_width_um = sum(switch.wn for switch in sized)
    row.string_instances = sum(size.instances(switch) for switch in sized)
    row.decoder_instances = decoder_devices(row.string)
    row.switch_um2 = sum(areas.switch(switch) for switch in sized)
    row.resistor_um2 = sum(areas.resistor(resistors[element.cell]) for element in row.string.units)
    row.decoder_um2 = row.decoder_instances * DECODER_UM2_PER_DEVICE
    row.area_mm2 = (1 + SPACING_ALLOWANCE) * (row.switch_um2 + row.resistor_um2 + row.decoder_um2) * 1e-6
    row.meets = judge(spec, row.summary, row.mismatch_dnl_lsb, row.dnl_sigma_lsb)
    return row


def choose(rows, budget=size.BLOCK_INSTANCES):
    """The smallest row that meets every judged row within the instance budget; ties keep the first.
    None where no row does."""
    eligible = [row for row in rows if all(row.meets[name] for name in ROWS) and row.instances <= budget]
    if not eligible:
        return None
    return min(eligible, key=lambda row: row.area_mm2)


def rank(spec, wiper, shunt, unit, r0_ohm, shunt_budget_ohm, curves, areas, samples=MC_SAMPLES, fine_bits=None):
    splits = range(2, 7) if fine_bits is None else fine_bits
    rows = []
    for name, architecture, fine, long in arch.candidates(spec.bits, splits):
        row = candidate(spec, name, architecture, fine, long, wiper, shunt, unit, r0_ohm, shunt_budget_ohm)
        rows.append(evaluate(spec, row, unit, curves, areas, samples))
    return rows


def own_split(spec):
    return f"b{spec.fine_bits}{spec.coarse_bits}"


def meets_text(row):
    missed = [name for name in ROWS if not row.meets[name]]
    return "all" if not missed else "misses " + ", ".join(missed)


def columns(row):
    s = row.summary
    return [
        row.name,
        f"{s['inl_lsb']['value']:.3f}", f"{s['dnl_lsb']['value']:.3f}", f"{s['zse_lsb']['value']:.3f}",
        f"{s['fse_lsb']['value']:.3f}", f"{row.dnl_sigma_lsb:.4f}", eng(s['rw_ohm']['value'], "Ohm"),
        f"{eng(s['rhl_min_ohm']['value'], 'Ohm')} to {eng(s['rhl_max_ohm']['value'], 'Ohm')}", f"{row.tcr_ppm:.0f}",
        f"{row.switch_count} / {row.n_width_um:.0f}", f"{row.string_instances} + {row.decoder_instances}",
        f"{row.area_mm2:.4f}", meets_text(row),
    ]


HEADERS = ("candidate", "INL", "DNL", "ZSE", "FSE", "DNL sigma", "R_W", "R_HL", "TCR", "switches / n um",
           "instances", "area mm2", "meets")


def table(rows):
    cells = [HEADERS] + [columns(row) for row in rows]
    widths = [max(len(line[i]) for line in cells) for i in range(len(HEADERS))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in cells)


def reason(spec, rows, chosen, budget=size.BLOCK_INSTANCES):
    own = own_split(spec)
    if chosen is None:
        return (f"No candidate meets every row that the ranking judges within the block's budget of {budget} kit MOSFET instances, "
                f"so the ranking makes no choice and the specification's split, {own}, stays as it is.")
    others = sorted((row for row in rows if row is not chosen and all(row.meets[name] for name in ROWS)
                     and row.instances <= budget), key=lambda row: row.area_mm2)
    text = (f"{chosen.name} meets every row that the ranking judges within the block's budget of {budget} kit MOSFET instances "
            f"({chosen.instances}) with the smallest estimated area, {chosen.area_mm2:.4f} mm2.")
    if others:
        text += f" The next is {others[0].name} at {others[0].area_mm2:.4f} mm2."
    over = [row.name for row in rows if all(row.meets[name] for name in ROWS) and row.instances > budget]
    if over:
        text += f" {', '.join(over)} meet every judged row but exceed the instance budget."
    goal = area_goal_um2()
    within = [row.name for row in rows if row.area_mm2 * 1e6 <= goal]
    text += (f" The estimates of {', '.join(within)} meet the area stretch row ({goal:g} um2)." if within else
             f" No estimate meets the area stretch row ({goal:g} um2).")
    if chosen.name == own:
        text += f" The specification's split, {own}, remains the choice."
    else:
        text += f" It is not {own}, the specification's split (block.fine_bits), which this ranking does not change."
        specified = next((row for row in rows if row.name == own), None)
        if specified is not None:
            parts = [(chosen.switch_um2 - specified.switch_um2, "switches",
                      "switch cells scaled in pass width through the two drawn ones"),
                     (chosen.resistor_um2 - specified.resistor_um2, "resistors",
                      "the drawn unit scaled by device footprint"),
                     (chosen.decoder_um2 - specified.decoder_um2, "the decoder estimate",
                      "a decoder allowance that no drawn cell confirms yet")]
            differ = [part for part in parts if abs(part[0]) >= 0.5]
            said = ", ".join(f"{abs(delta):.0f} um2 {'less' if delta < 0 else 'more'} in {what}"
                             for delta, what, _ in differ)
            text += f" Against {own} ({specified.area_mm2:.4f} mm2) it takes {said or 'the same area'} before the allowance."
            if differ:
                text += " The difference rests on " + "; ".join(basis for _, _, basis in differ) + "."
        units = next((row for row in rows if chosen.long and row.name == chosen.name.removesuffix(" long")), None)
        if units is not None:
            text += (f" Its long bulk blocks move the worst carry step of {units.name} from {units.carry_dnl_lsb:.3f} "
                     f"LSB ({units.carry_at}) with units to {chosen.carry_dnl_lsb:.3f} LSB ({chosen.carry_at}).")
    return text


def long_costs(rows):
    """For each split, the DNL at the carry with long bulk blocks against units, worst over the conditions."""
    by_name = {row.name: row for row in rows}
    costs = []
    for row in rows:
        if row.architecture == "B" and row.long and row.name.removesuffix(" long") in by_name:
            units = by_name[row.name.removesuffix(" long")]
            costs.append((units, row))
    return costs


def rst(spec, spec_path, rows, chosen):
    """doc/ranking.rst, a generated file."""
    t = spec.targets
    reference = f"{reference_temperature(spec):g} C"
    temperatures = ", ".join(f"{temp:g} C" for temp in characterise.temperatures(spec))
    samples = rows[0].samples
    lines = [
        f".. Generated by luatap/rank.py (`luatap rank {spec_path}`, or `make ranking-doc` for doc/ranking.rst) from "
        f"the specification of digest {digest(spec)}; do not edit, run it again.",
        "",
        "Architecture ranking",
        "====================",
        "",
        f"This file is written by ``luatap rank {spec_path}`` (luatap/rank.py) from the size report, the switch "
        f"curves and the drawn cell areas of the build. It ranks every architecture and split of the "
        f"{spec.bits}-bit block ``{spec.block.name}`` on SKY130 with the wiper-voltage model, the sized wiper "
        f"switch and unit of the size report, and a shunt sized for each split. The ranking is a report and gates nothing.",
        "",
        "How each row is made",
        "--------------------",
        "",
        "* SS is the single stage, BW the binary-weighted string and bFC the bulk string of F fine and C coarse "
        "bits. ``long`` builds the bulk blocks from long devices of 2^F R0 (as many devices of the unit's width "
        f"as the unit has, each as long as makes 2^F R0 at res nom, tt and {reference}) in place of units.",
        "* Every candidate uses the sized wiper switch. Its shunt is the sized shunt scaled as 1/R_on "
        "from the size report's budget to the budget of its own chains (the sizing rules of ZSE, DNL and INL), in "
        "whole fingers. BW's W leaves the junction through the budget's wiring allowance, its only R_W; no "
        "other candidate carries wiring.",
        f"* INL, DNL, ZSE, FSE (LSB), R_W (Ohm, at {spec.supply.vcc_min:g} V) and R_HL are the model's worst "
        f"over the {rows[0].conditions} conditions of the specification (every locked corner at both supplies "
        f"and at {temperatures}), on the schematic curves of the sized wiper switch.",
        f"* DNL sigma is the standard deviation of the DNL at the carry step (code {rows[0].carry_code - 1} to "
        f"{rows[0].carry_code}) over {samples} seeded samples of the model (seeds {MC_FIRST_SEED} to "
        f"{MC_FIRST_SEED + samples - 1}) with per-device mismatch from the kit's coefficients, at tt, "
        f"{spec.supply.vcc_min:g} V and {reference}.",
        "* TCR is that of R_HL at the carry code at tt and the lowest supply, from the lowest to the highest "
        f"temperature, relative to {reference}.",
        "* switches gives the count and their total n width in um; instances are the kit MOSFET instances of "
        "the string's switches and of the decoder estimate, which one ngspice run of the block must expand.",
        f"* area is an estimate: switch cells linear in their total pass width through the two drawn switch cells, "
        f"resistors the drawn unit scaled by device footprint, the decoder at {DECODER_UM2_PER_DEVICE:g} um2 a "
        f"device, and {SPACING_ALLOWANCE:.0%} over the sum for wells, the guard ring, dummies and spacing. The "
        f"decoder count is an estimate too: {ADDRESS_DEVICES} devices an address bit, one-hot outputs of 2k + 2 "
        f"devices (predecoded in two halves above {DIRECT_ONE_HOT_BITS} lines, then {PREDECODED_OUTPUT_DEVICES} "
        f"an output) and {SHUNT_PAIR_DEVICES} a shunt bit. Neither allowance comes from a drawn decoder.",
        f"* meets lists the rows that the prediction misses: inl ({t.inl_lsb:g} LSB), dnl "
        f"({t.dnl_lsb:g} LSB), zse ({t.zse_lsb:g} LSB), fse ({t.fse_lsb:g} LSB), rw ({t.rw_ohm:g} Ohm), rhl "
        f"({t.rhl_ohm.min:g} to {t.rhl_ohm.max:g} Ohm) and dnl_mc (the worst DNL at {spec.supply.vcc_min:g} V and "
        f"{reference}, where the mismatch row holds, plus {size.CARRY_SIGMAS:g} sigma of the carry step, within "
        f"{t.dnl_lsb:g} LSB). The rows of the quiescent current, the switch R_on and INL with mismatch are not "
        "judged here.",
        "",
        "Ranking",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for line in [HEADERS] + [columns(row) for row in rows]:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {text}" for text in line[1:]]
    lines += ["", "Long bulk blocks", "----------------", "",
              "The kit gives the heads no temperature coefficient and their own corner, so a long device's ratio "
              "to the units moves with temperature and corner. The table gives the largest magnitude of the DNL at "
              "the carry step over the conditions, with units and with long devices, each at its own condition, "
              "and the difference of the two magnitudes as the cost:", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - split", "     - DNL at the carry, units", "     - long devices", "     - cost (LSB)",
              "     - long devices at"]
    for units, long in long_costs(rows):
        lines += [f"   * - {units.name}", f"     - {units.carry_dnl_lsb:.3f}", f"     - {long.carry_dnl_lsb:.3f}",
                  f"     - {long.carry_dnl_lsb - units.carry_dnl_lsb:+.3f}", f"     - {long.carry_at}"]
    lines += ["", "Choice", "------", "", reason(spec, rows, chosen), ""]
    return "\n".join(lines)


def run(spec, spec_path, wiper, shunt, unit, report, build, jobs, out, samples=MC_SAMPLES):
    """Everything of `luatap rank` after the size report is read: the rows, the table, the choice and the file."""
    start = time.monotonic()
    r0, budget = size.read_budget(report, spec)
    areas = read_areas(Path(build) / "layout" / "areas.json", spec, wiper, shunt, unit)
    curves = predict.switch_curves(spec, wiper, Path(build) / "characterise" / "switch", jobs)
    rows = rank(spec, wiper, shunt, unit, r0, budget, curves, areas, samples)
    chosen = choose(rows)
    print(table(rows))
    print(reason(spec, rows, chosen))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(rst(spec, spec_path, rows, chosen))
    print(f"wrote {out}")
    print(f"ranking took {time.monotonic() - start:.1f} s")
    return rows, chosen
