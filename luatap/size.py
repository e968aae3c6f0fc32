import hashlib
import json
import math
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass, asdict, field, fields
from pathlib import Path

from . import kit, resistor
from .cells import SHUNT_CELL, SWITCH_CELL, SwitchSize, UnitSize
from .characterise import ROOT, characterise_switch, spec_conditions, temperatures, worst
from .spec import FINE_BITS, SpecError, digest
from .units import eng

# Fingers widen to the kit's widest 5 V bin before more are added, because ngspice's expansion time grows with
# instances and not with their width.
MAX_FINGER_WIDTH = 100.0
REFERENCE_FINGERS = 2
REFERENCE_FINGER_WIDTH = 20.0
MAX_PASSES = 4
MAX_PARALLEL = 4
SIZE_GRID = 0.01
# R0 change that ends the centring loop
R0_SETTLED = 1e-3

# error budget shares
END_SHARE = 0.5
WIRE_SHARE = 0.1
DNL_SYSTEMATIC_SHARE = 0.3
INL_SHUNT_SHARE = 0.3
CARRY_SIGMAS = 3.5
IQ_SWITCH_SHARE = 0.5

# Instance budgets stay low because ngspice's expansion time grows faster than linearly with them.
BLOCK_INSTANCES = 800
DECODER_INSTANCES = 200
WIPER_STAGE_INSTANCES = BLOCK_INSTANCES // 2
STRING_SWITCH_INSTANCES = BLOCK_INSTANCES - DECODER_INSTANCES
# well ties of a switch
TIES_PER_SWITCH = 6
# dummy fingers of a switch
DUMMIES_PER_SWITCH = 4
# Growth adds a margin over the R_on excess so that a regrown switch does not land just short again.
GROWTH_MARGIN = 0.02

WIPER = SWITCH_CELL
SHUNT = SHUNT_CELL


@dataclass
class Budget:
    r0_ohm: float
    end_error_ohm: float
    wire_ohm: float
    shunt_ron_ohm: float
    shunt_field: str
    shunt_limits: dict
    sigma_limit: float
    sigma_field: str
    carry_units: int
    wiper_ron_ohm: float
    wiper_field: str


@dataclass
class SwitchSizing:
    size: SwitchSize
    target_ohm: float
    reference_worst_ohm: float
    predicted_worst_ohm: float
    measured_worst_ohm: float
    worst_corner: str
    worst_temp: float
    worst_vdd: float
    worst_va: float
    ioff_max_a: float
    ioff_corner: str
    ivcc_max_a: float
    ivcc_corner: str
    passes: int
    table: list
    extracted_worst_ohm: float = None
    extracted_corner: str = None
    extracted_passes: int = 0
    cell: str = WIPER


@dataclass
class UnitSizing:
    size: UnitSize
    unit_ohm: float
    sigma_u: float
    sigma_limit: float
    rhl_target_ohm: float
    rhl_nominal_ohm: float
    rhl_min_ohm: float
    rhl_max_ohm: float
    rhl_min_at: str
    rhl_max_at: str
    shunts_ohm: float
    temperatures: list = field(default_factory=list)


# coarse code arithmetic

def closed_lower(code, coarse_bits):
    """Closed lower shunts at a coarse code; bit k set opens the lower shunt of weight k."""
    return coarse_bits - bin(code).count("1")


def largest_carry_change(coarse_bits):
    """Largest change in closed lower shunts between neighbouring coarse codes."""
    return max((abs(closed_lower(k + 1, coarse_bits) - closed_lower(k, coarse_bits))
                for k in range(2**coarse_bits - 1)), default=0)


def largest_shunt_inl(bits, coarse_bits):
    """Largest distance, in shunt resistances, of the closed lower shunts from the endpoint line."""
    fine_bits = bits - coarse_bits
    last = 2**bits - 1
    return max(abs(closed_lower(code >> fine_bits, coarse_bits) - coarse_bits * (1 - code / last))
               for code in range(2**bits))


def budget(spec, r0=None, coarse_bits=None):
    """Shunt and wiper on-resistance and unit sigma that the specification's limits leave at R0.

    coarse_bits is the number of shunts in each chain, the specification's coarse bits unless given
    (the ranking gives the binary-weighted string all its bits, and the single stage none).
    """
    targets = spec.targets
    c = spec.coarse_bits if coarse_bits is None else coarse_bits
    r0 = spec.r0_ohm if r0 is None else r0
    end = END_SHARE * min(targets.zse_lsb, targets.fse_lsb) * r0
    wire = WIRE_SHARE * end
    carry_change = largest_carry_change(c)
    shunt_inl = largest_shunt_inl(spec.bits, c)
    limits = {
        "targets.zse_lsb" if targets.zse_lsb <= targets.fse_lsb else "targets.fse_lsb": (end - wire) / c if c else math.inf,
        "targets.dnl_lsb": DNL_SYSTEMATIC_SHARE * targets.dnl_lsb * r0 / carry_change if carry_change else math.inf,
        "targets.inl_lsb": INL_SHUNT_SHARE * targets.inl_lsb * r0 / shunt_inl if shunt_inl else math.inf,
    }
    shunt_field = min(limits, key=lambda key: (limits[key], key))

    carry = 2**spec.bits - 1
    sigma_dnl = (1 - DNL_SYSTEMATIC_SHARE) * targets.dnl_lsb / CARRY_SIGMAS / math.sqrt(carry)
    if targets.sigma_u <= sigma_dnl:
        sigma, sigma_field = targets.sigma_u, "targets.sigma_u"
    else:
        sigma, sigma_field = sigma_dnl, "targets.dnl_lsb"

    if targets.wiper_ron_ohm <= targets.switch_ron_ohm:
        wiper, wiper_field = targets.wiper_ron_ohm, "targets.wiper_ron_ohm"
    else:
        wiper, wiper_field = targets.switch_ron_ohm, "targets.switch_ron_ohm"
    return Budget(r0, end, wire, limits[shunt_field], shunt_field, limits, sigma, sigma_field, carry, wiper,
                  wiper_field)


# unit resistor

# drawn extent beyond the body, and device pitch
HEAD_EXTENT_UM = 4.2
DEVICE_SPACING_UM = 1.3


def unit_footprint(width, length, parallel):
    return parallel * (width + DEVICE_SPACING_UM) * (length + HEAD_EXTENT_UM)


def choose_unit(model, r0_ohm, sigma_limit, widths, max_parallel=MAX_PARALLEL):
    """Fewest devices, then smallest footprint, whose sigma meets the limit; None if none does.

    Device count comes first because every resistor is its own kit subcircuit in the
    extracted block, and ngspice spends most of a run parsing those.
    """
    best = None
    for width in widths:
        for parallel in range(1, max_parallel + 1):
            length = _length_or_none(model, width, parallel * r0_ohm)
            if length is None:
                continue
            if model.unit_sigma(width, length, parallel) > sigma_limit:
                continue
            cost = (parallel, unit_footprint(width, length, parallel))
            if best is None or cost < best[0]:
                best = (cost, width, parallel)
    return None if best is None else best[1:]


def resistor_conditions(spec):
    """Every locked process and resistor pairing at every temperature of the specification."""
    pairs = []
    for corner in spec_conditions(spec):
        if (corner.res, corner.process) not in pairs:
            pairs.append((corner.res, corner.process))
    return [resistor.Condition(res, process, temp) for res, process in pairs for temp in temperatures(spec)]


def _condition_text(condition):
    return f"{condition.process}, res {condition.res}, {condition.temp:g} C"


def _refuse_unit(spec, model, r0, allowance):
    widths = spec.resistor.widths_um
    if not any(_length_or_none(model, width, parallel * r0) is not None
               for width in model.drawn_widths for parallel in range(1, MAX_PARALLEL + 1)):
        raise SpecError("block.rhl_nominal_ohm", f"R0 of {r0:.2f} Ohm is below what up to {MAX_PARALLEL} "
                        f"{spec.resistor.device} devices in parallel can draw", spec.source)
    shown = ", ".join(f"{width:g}" for width in widths)
    wider = choose_unit(model, r0, allowance.sigma_limit, model.drawn_widths)
    field_name = "resistor.widths_um" if wider else allowance.sigma_field
    hint = f", a {wider[0]:g} um unit would" if wider else ""
    raise SpecError(field_name, f"no {spec.resistor.device} unit of up to {MAX_PARALLEL} devices of {shown} um "
                    f"meets sigma_u {allowance.sigma_limit:.3%} (set by {allowance.sigma_field}){hint}", spec.source)


def _length_or_none(model, width, resistance):
    try:
        return model.length_for(width, resistance)
    except ValueError:
        return None


def centre_unit(spec, allowance):
    """Unit resistor centred for equal R_HL margins, inside the nominal's band, at the budget's R0."""
    model = resistor.model(spec.resistor.device)
    units = spec.steps
    chosen = choose_unit(model, allowance.r0_ohm, allowance.sigma_limit, spec.resistor.widths_um)
    if chosen is None:
        _refuse_unit(spec, model, allowance.r0_ohm, allowance)
    width, parallel = chosen

    shunts = spec.coarse_bits * allowance.shunt_ron_ohm
    conditions = resistor_conditions(spec)
    low_row, high_row = spec.targets.rhl_ohm.min, spec.targets.rhl_ohm.max
    nominal = spec.block.rhl_nominal_ohm
    tolerance = spec.block.rhl_tolerance
    band = (nominal * (1 - tolerance), nominal * (1 + tolerance))

    def spread(length):
        values = [units * model.unit(width, length, parallel, condition) + shunts for condition in conditions]
        return values, units * model.unit(width, length, parallel) + shunts

    length = model.length_for(width, parallel * allowance.r0_ohm)
    for _ in range(MAX_PASSES):
        values, typical = spread(length)
        low, high = min(values) / typical, max(values) / typical
        target = min(max((low_row + high_row) / (low + high), band[0]), band[1])
        new_length = _length_or_none(model, width, parallel * (target - shunts) / units)
        if new_length is None:
            raise SpecError("block.rhl_nominal_ohm", f"a {width:g} um unit cannot reach {eng(target, 'Ohm')} of R_HL",
                            spec.source)
        if new_length == length:
            break
        length = new_length

    # nudge a centre that the length grid put outside the band
    values, typical = spread(length)
    step = resistor.LENGTH_GRID if typical < band[0] else -resistor.LENGTH_GRID
    if not band[0] <= typical <= band[1] and round(length + step, 4) >= model.min_length:
        nudged = spread(round(length + step, 4))[1]
        if band[0] <= nudged <= band[1]:
            length = round(length + step, 4)
            values, typical = spread(length)

    lowest, highest = values.index(min(values)), values.index(max(values))
    span = f"{conditions[0].temp:g} to {conditions[-1].temp:g} C"
    if max(values) / min(values) > high_row / low_row:
        raise SpecError("resistor.device", f"{spec.resistor.device} moves R_HL from {eng(min(values), 'Ohm')} to "
                        f"{eng(max(values), 'Ohm')} over the resistor corners and {span}, wider than targets.rhl_ohm "
                        f"({eng(low_row, 'Ohm')} to {eng(high_row, 'Ohm')}) allows", spec.source)
    if min(values) < low_row or max(values) > high_row:
        raise SpecError("block.rhl_nominal_ohm", f"centred within +-{tolerance:g}, R_HL spans "
                        f"{eng(min(values), 'Ohm')} to {eng(max(values), 'Ohm')} over the resistor corners and {span}, "
                        f"outside targets.rhl_ohm ({eng(low_row, 'Ohm')} to {eng(high_row, 'Ohm')})", spec.source)
    if abs(typical - nominal) > tolerance * nominal * (1 + 1e-9):
        raise SpecError("block.rhl_tolerance", f"the {resistor.LENGTH_GRID:g} um length grid puts R_HL at "
                        f"{eng(typical, 'Ohm')}, outside {eng(nominal, 'Ohm')} +-{tolerance:g}", spec.source)
    size = UnitSize(width=width, length=length, parallel=parallel, device=spec.resistor.device)
    return UnitSizing(size, model.unit(width, length, parallel), model.unit_sigma(width, length, parallel),
                      allowance.sigma_limit, target, typical, min(values), max(values),
                      _condition_text(conditions[lowest]), _condition_text(conditions[highest]), shunts,
                      temperatures(spec))


def size_unit(spec):
    """Budgets and unit together, the budgets taken again at the centred R0 until it settles."""
    r0 = spec.r0_ohm
    passes = []
    for _ in range(MAX_PASSES):
        allowance = budget(spec, r0)
        unit = centre_unit(spec, allowance)
        if unit.sigma_u <= allowance.sigma_limit and abs(unit.unit_ohm - r0) <= R0_SETTLED * r0:
            return allowance, unit
        if len(passes) >= 2 and passes[-2][1].size == unit.size:
            # The length grid flips the unit between two sizes, each centred for the other's budget. The pass
            # whose budget was taken at no more than its unit's R0 is kept, because its shunt budget is tighter.
            for kept_allowance, kept_unit in (passes[-1], (allowance, unit)):
                if kept_allowance.r0_ohm <= kept_unit.unit_ohm and kept_unit.sigma_u <= kept_allowance.sigma_limit:
                    return kept_allowance, kept_unit
        passes.append((allowance, unit))
        r0 = unit.unit_ohm
    raise SpecError("block.rhl_nominal_ohm", f"R0 does not settle within {MAX_PASSES} passes "
                    f"({r0:.3f} Ohm last)", spec.source)


# switch

def snap(value):
    return round(round(value / SIZE_GRID) * SIZE_GRID, 4)


def snap_up(value):
    """Up to the grid, a value within 1e-6 um over a grid line staying on it."""
    return round(math.ceil(value / SIZE_GRID - 1e-4) * SIZE_GRID, 4)


def switch_for_width(wn, switch_spec, source="<dict>"):
    """Fewest n fingers of at most MAX_FINGER_WIDTH for at least wn, of equal width, and the fewest p fingers
    for wp_wn_ratio times that, of equal width."""
    # Snap first so that count and finger width agree on a width a hair over whole fingers.
    wn = snap_up(wn)
    fingers = max(1, math.ceil(wn / MAX_FINGER_WIDTH - 1e-9))
    n_width = max(snap_up(wn / fingers), kit.MIN_WIDTH[switch_spec.nfet])
    if n_width > MAX_FINGER_WIDTH:
        fingers += 1
        n_width = snap_up(wn / fingers)
    wp = switch_spec.wp_wn_ratio * fingers * n_width
    p_fingers = max(1, math.ceil(wp / MAX_FINGER_WIDTH - 1e-9))
    shortest = max(kit.NFETS[switch_spec.nfet], kit.PFETS[switch_spec.pfet])
    p_width = snap(wp / p_fingers)
    if p_width > MAX_FINGER_WIDTH:
        p_fingers += 1
        p_width = snap(wp / p_fingers)
    if p_width < kit.MIN_WIDTH[switch_spec.pfet]:
        raise SpecError("switch.wp_wn_ratio", f"{switch_spec.wp_wn_ratio:g} gives a {p_width:g} um p finger, "
                        f"under the {kit.MIN_WIDTH[switch_spec.pfet]:g} um that {switch_spec.pfet} takes", source)
    return SwitchSize(n_width=n_width, n_fingers=fingers, p_width=p_width, p_fingers=p_fingers,
                      length=switch_spec.length_um, tie_length=shortest, nfet=switch_spec.nfet,
                      pfet=switch_spec.pfet)


def reference_switch(switch_spec, source="<dict>"):
    """Two n fingers of REFERENCE_FINGER_WIDTH, whatever the widest finger."""
    one = switch_for_width(REFERENCE_FINGER_WIDTH, switch_spec, source)
    wp = switch_spec.wp_wn_ratio * REFERENCE_FINGERS * REFERENCE_FINGER_WIDTH
    p_fingers = max(REFERENCE_FINGERS, math.ceil(wp / MAX_FINGER_WIDTH - 1e-9))
    return SwitchSize(n_width=REFERENCE_FINGER_WIDTH, n_fingers=REFERENCE_FINGERS, p_width=snap(wp / p_fingers),
                      p_fingers=p_fingers, length=one.length, tie_length=one.tie_length, nfet=one.nfet, pfet=one.pfet)


def predict_ron(reference_point, reference, size, va):
    return reference_point.ron_at(va) * reference.wn / size.wn


def instances(size):
    return size.n_fingers + size.p_fingers + TIES_PER_SWITCH + DUMMIES_PER_SWITCH


def _at(point):
    return f"{point.corner} {point.temp:g} C {point.vdd:g} V"


def ron_conditions(spec, cell=WIPER):
    """The switch and R_W rows hold at the lowest supply, the shunts' ZSE and FSE rows at both."""
    if cell == SHUNT:
        return spec_conditions(spec)
    return [corner for corner in spec_conditions(spec) if corner.vdd == spec.supply.vcc_min]


def grown(size, measured_ohm, target_ohm, spec):
    """More n width in proportion to the excess and a margin, the fingers chosen again."""
    wn = size.wn * max(measured_ohm / target_ohm, 1.0) * (1 + GROWTH_MARGIN)
    return switch_for_width(wn, spec.switch, source=spec.source)


def check_wiper_stage(spec, size, reference):
    """Refuse a wiper stage over its instance share, naming the field that a change could mend."""
    count = 2**spec.fine_bits * instances(size)
    if count <= WIPER_STAGE_INSTANCES:
        return
    found = (f"the wiper switch needs {size.n_fingers} n fingers of {size.n_width:g} um (worst R_on of the "
             f"{REFERENCE_FINGERS * REFERENCE_FINGER_WIDTH:g} um reference {eng(reference.ron_max, 'Ohm')} at "
             f"{_at(reference)}), so the wiper stage holds {count} kit MOSFET instances, over the "
             f"{WIPER_STAGE_INSTANCES} that the block's budget leaves it")
    shortest = max(kit.NFETS[spec.switch.nfet], kit.PFETS[spec.switch.pfet])
    if 2**FINE_BITS[0] * instances(size) <= WIPER_STAGE_INSTANCES:
        raise SpecError("block.fine_bits", f"with {spec.fine_bits} fine bits {found}", spec.source)
    if spec.switch.length_um > shortest:
        raise SpecError("switch.length_um", f"at {spec.switch.length_um:g} um {found}", spec.source)
    raise SpecError("supply.vcc_min", f"at {spec.supply.vcc_min:g} V {found}", spec.source)


def measure_switch(spec, size, target_ohm, reference_ohm, predicted_ohm, passes, workdir, jobs=4, cell=WIPER):
    """Schematic figures of one switch size over every condition of the specification."""
    conditions = spec_conditions(spec)
    points = characterise_switch(size, conditions, workdir, jobs, cell=cell)
    judged = {corner.key() for corner in ron_conditions(spec, cell)}
    ron = worst([p for p in points if p.corner_key() in judged])
    hot = [p for p in points if p.temp == spec.temperature.max_c]
    leaky = worst(hot, "ioff_max")
    supply = worst(hot, "ivcc_max")
    table = [[p.corner, p.temp, p.vdd, p.ron_max, p.v_at_max, p.ioff_max, p.ivcc_max] for p in points]
    return SwitchSizing(size, target_ohm, reference_ohm, predicted_ohm, ron.ron_max, ron.corner, ron.temp, ron.vdd,
                        ron.v_at_max, leaky.ioff_max, _at(leaky), supply.ivcc_max, _at(supply), passes, table,
                        cell=cell)


def size_switch(spec, allowance, workdir="build/characterise/switch", jobs=4):
    """Fewest n fingers whose worst R_on at the lowest supply meets the wiper budget."""
    target = allowance.wiper_ron_ohm
    reference_size = reference_switch(spec.switch, spec.source)
    progress(f"size: reference switch {fingers_text(reference_size)}, {len(ron_conditions(spec))} ngspice runs")
    reference = worst(characterise_switch(reference_size, ron_conditions(spec), workdir, jobs))
    size = switch_for_width(reference_size.wn * reference.ron_max / target, spec.switch, source=spec.source)
    check_wiper_stage(spec, size, reference)
    predicted = reference.ron_max * reference_size.wn / size.wn
    for passes in range(1, MAX_PASSES + 1):
        progress(f"size: switch pass {passes}, {fingers_text(size)}, {len(spec_conditions(spec))} ngspice runs")
        sizing = measure_switch(spec, size, target, reference.ron_max, predicted, passes, workdir, jobs)
        progress(f"size: switch pass {passes}, worst R_on {eng(sizing.measured_worst_ohm, 'Ohm', 4)} against "
                 f"{eng(target, 'Ohm', 4)}")
        if sizing.measured_worst_ohm <= target:
            return sizing
        size = grown(size, sizing.measured_worst_ohm, target, spec)
        check_wiper_stage(spec, size, reference)
    raise SpecError(allowance.wiper_field, f"no switch within {MAX_PASSES} passes meets {eng(target, 'Ohm')} at "
                    f"{spec.supply.vcc_min:g} V", spec.source)


def end_fields(spec):
    """The ZSE and FSE fields that set the end error budget, both where they are equal."""
    targets = spec.targets
    if targets.zse_lsb == targets.fse_lsb:
        return ["targets.zse_lsb", "targets.fse_lsb"]
    return ["targets.zse_lsb" if targets.zse_lsb < targets.fse_lsb else "targets.fse_lsb"]


def wiper_fields(spec, allowance):
    """The wiper R_on fields that set the wiper budget, both where they are equal."""
    targets = spec.targets
    if targets.wiper_ron_ohm == targets.switch_ron_ohm:
        return ["targets.wiper_ron_ohm", "targets.switch_ron_ohm"]
    return [allowance.wiper_field]


def check_string_instances(spec, allowance, wiper, shunt):
    """Refuse string switches over their share of the block's instances.

    The message gives the instances that the sizes need and every limit that alone asks for more than the
    share, so that one refusal names all the fields to change.
    """
    wipers, shunts = 2**spec.fine_bits, 2 * spec.coarse_bits
    count = wipers * instances(wiper) + shunts * instances(shunt)
    if count <= STRING_SWITCH_INSTANCES:
        return count
    found = (f"the string's switches need at least {count} kit MOSFET instances ({wipers} wiper switches of "
             f"{instances(wiper)} and {shunts} shunt switches of {instances(shunt)}, the shunt {shunt.n_fingers} x "
             f"{shunt.n_width:g} um n and {shunt.p_fingers} x {shunt.p_width:g} um p), over the "
             f"{STRING_SWITCH_INSTANCES} that the block's budget leaves them")
    smallest = 2 + TIES_PER_SWITCH + DUMMIES_PER_SWITCH
    least = (wipers + shunts) * smallest
    if least > STRING_SWITCH_INSTANCES:
        shortest = max(kit.NFETS[spec.switch.nfet], kit.PFETS[spec.switch.pfet])
        if spec.switch.length_um > shortest:
            raise SpecError("switch.length_um", f"at {spec.switch.length_um:g} um {found}", spec.source)
        raise SpecError("supply.vcc_min", f"at {spec.supply.vcc_min:g} V {found}", spec.source)

    # each field's demand alone
    demands = []
    for field_name, limit in allowance.shunt_limits.items():
        if not math.isfinite(limit):
            continue
        needed = switch_for_width(shunt.wn * allowance.shunt_ron_ohm / limit, spec.switch, spec.source)
        alone = wipers * smallest + shunts * instances(needed)
        names = end_fields(spec) if field_name in ("targets.zse_lsb", "targets.fse_lsb") else [field_name]
        demands += [(alone, name, f"{name} (shunt R_on {eng(limit, 'Ohm')}, {alone} instances)") for name in names]
    alone = wipers * instances(wiper) + shunts * smallest
    demands += [(alone, name, f"{name} (wiper R_on {eng(allowance.wiper_ron_ohm, 'Ohm')}, {alone} instances)")
                for name in wiper_fields(spec, allowance)]
    demands.sort(key=lambda item: -item[0])
    binding = [item for item in demands if item[0] > STRING_SWITCH_INSTANCES]
    if binding:
        told = "Each of these limits alone, with the other switches at one finger, asks for more"
    else:
        # width-setting limits only
        setting = set(wiper_fields(spec, allowance))
        setting |= set(end_fields(spec)) if allowance.shunt_field in end_fields(spec) else {allowance.shunt_field}
        binding = [item for item in demands if item[0] > least and item[1] in setting]
        told = "None of these limits alone asks for more, but together they do"
    raise SpecError(binding[0][1], f"{found}. {told}: {', '.join(text for _, _, text in binding)}", spec.source)


def check_block_instances(spec, wiper, shunt, decoder):
    """The string's switches and the decoder together within the block's kit MOSFET instances."""
    switches = 2**spec.fine_bits * instances(wiper) + 2 * spec.coarse_bits * instances(shunt)
    count = switches + len(decoder.devices())
    if count > BLOCK_INSTANCES:
        raise SpecError("block.fine_bits", f"the string's switches ({switches}) and the decoder of "
                        f"{spec.fine_bits} fine and {spec.coarse_bits} coarse bits ({len(decoder.devices())}) make "
                        f"{count} kit MOSFET instances, over the block's {BLOCK_INSTANCES}", spec.source)
    return count


def size_shunt(spec, allowance, wiper, workdir="build/characterise/shunt", jobs=4):
    """Fewest n fingers whose worst R_on over every condition meets the shunt budget.

    The first size scales the measured wiper switch as 1/W.
    """
    target = allowance.shunt_ron_ohm
    size = switch_for_width(wiper.size.wn * wiper.measured_worst_ohm / target, spec.switch, source=spec.source)
    check_string_instances(spec, allowance, wiper.size, size)
    predicted = wiper.measured_worst_ohm * wiper.size.wn / size.wn
    for passes in range(1, MAX_PASSES + 1):
        progress(f"size: shunt pass {passes}, {fingers_text(size)}, {len(spec_conditions(spec))} ngspice runs")
        sizing = measure_switch(spec, size, target, wiper.measured_worst_ohm, predicted, passes, workdir, jobs, SHUNT)
        progress(f"size: shunt pass {passes}, worst R_on {eng(sizing.measured_worst_ohm, 'Ohm', 4)} against "
                 f"{eng(target, 'Ohm', 4)}")
        if sizing.measured_worst_ohm <= target:
            return sizing
        size = grown(size, sizing.measured_worst_ohm, target, spec)
        check_string_instances(spec, allowance, wiper.size, size)
    raise SpecError(allowance.shunt_field, f"no shunt switch within {MAX_PASSES} passes meets {eng(target, 'Ohm')}",
                    spec.source)


def check_supply_current(spec, wiper, shunt):
    """The switches' share of I_Q, each switch at its own worst VCC current."""
    current = 2**spec.fine_bits * wiper.ivcc_max_a + 2 * spec.coarse_bits * shunt.ivcc_max_a
    if current > IQ_SWITCH_SHARE * spec.targets.iq_a:
        raise SpecError("targets.iq_a", f"the string's switches draw {eng(current, 'A')} from VCC (wiper switch at "
                        f"{wiper.ivcc_corner}, shunt at {shunt.ivcc_corner}), over {IQ_SWITCH_SHARE:g} of "
                        f"{eng(spec.targets.iq_a, 'A')}", spec.source)
    return current


def extract_switch(size, build, jobs=1, cell=WIPER):
    """Lay out a switch cell, extract it with signoff and return the extracted netlist's text."""
    from . import netlist
    from .layout import switch as switch_layout

    build = Path(build).resolve()
    binary = shutil.which("signoff")
    if binary is None:
        raise RuntimeError("signoff is not on PATH")
    (build / "netlist").mkdir(parents=True, exist_ok=True)
    (build / "netlist" / f"{cell}.spice").write_text(netlist.render(cell, size=size))
    switch_layout.build(size, build, cell)

    # no netlist of an earlier pass
    extracted = build / "extracted" / f"{cell}.spice"
    extracted.unlink(missing_ok=True)
    command = [binary, "extract", "signoff/dpp.toml", cell, "-D", f"build={build}", "-j", str(jobs),
               "--to", str(build / "extracted"), "--out", str(build / "signoff" / "extract")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not extracted.is_file():
        raise RuntimeError(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    return extracted.read_text()


def close_on_layout(spec, allowance, sizing, build="build", jobs=4):
    """Add fingers until the extracted switch cell meets its target, with its wiring and contacts."""
    cell = sizing.cell
    conditions = ron_conditions(spec, cell)
    if cell == SHUNT:
        # Passes run at the worst supply only, because the R_on at the other supply is about half.
        conditions = [corner for corner in conditions if corner.vdd == sizing.worst_vdd]
    size = sizing.size
    name = "shunt" if cell == SHUNT else "switch"
    for passes in range(1, MAX_PASSES + 1):
        progress(f"size: {name} layout pass {passes}, {fingers_text(size)}, layout, extraction and "
                 f"{len(conditions)} ngspice runs")
        text = extract_switch(size, build, jobs, cell)
        points = characterise_switch(size, conditions, Path(build) / "characterise" / "extracted", jobs, text, cell)
        measured = worst(points)
        progress(f"size: {name} layout pass {passes}, extracted R_on {eng(measured.ron_max, 'Ohm', 4)} against "
                 f"{eng(sizing.target_ohm, 'Ohm', 4)}")
        if measured.ron_max <= sizing.target_ohm:
            break
        size = grown(size, measured.ron_max, sizing.target_ohm, spec)
    else:
        field_name = allowance.shunt_field if cell == SHUNT else allowance.wiper_field
        raise SpecError(field_name, f"no extracted {name} within {MAX_PASSES} passes meets "
                        f"{eng(sizing.target_ohm, 'Ohm')}", spec.source)
    if size != sizing.size:
        predicted = sizing.predicted_worst_ohm * sizing.size.wn / size.wn
        folder = "shunt" if cell == SHUNT else "switch"
        progress(f"size: {name} at {fingers_text(size)}, {len(spec_conditions(spec))} ngspice runs")
        sizing = measure_switch(spec, size, sizing.target_ohm, sizing.reference_worst_ohm, predicted, sizing.passes,
                                Path(build) / "characterise" / folder, jobs, cell)
    sizing.extracted_worst_ohm = measured.ron_max
    sizing.extracted_corner = _at(measured)
    sizing.extracted_passes = passes
    return sizing


def progress(text):
    print(text, file=sys.stderr, flush=True)


def fingers_text(size):
    return f"{size.n_fingers} x {size.n_width:g} um n, {size.p_fingers} x {size.p_width:g} um p"


def report_path(build, spec):
    return Path(build) / "size" / f"{spec.block.name}.json"


class ReportError(ValueError):
    pass


def size_command(path, spec):
    """The command that writes the size report at path, named by every refusal of a report."""
    return f"luatap --build {shlex.quote(str(Path(path).parent.parent))} size {shlex.quote(spec.source)}"


def check_specification(data, path, spec, command=None):
    """Refuse the data of a report written from another specification than spec, naming the command that
    writes it again (the size step unless given)."""
    command = command or size_command(path, spec)
    made_from = data.get("specification") if isinstance(data, dict) else None
    if not isinstance(made_from, dict) or not isinstance(made_from.get("digest"), str):
        raise ReportError(f"{path} names no specification, run '{command}'")
    if made_from["digest"] != digest(spec):
        raise ReportError(f"{path} was made from {made_from.get('source')} (digest {made_from['digest']}), not from "
                          f"{spec.source} (digest {digest(spec)}), run '{command}'")


def specification_entry(spec):
    return {"source": spec.source, "digest": digest(spec)}


def write_report(path, spec, allowance, switch, shunt, unit, switch_current, switch_instances, prediction=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"specification": specification_entry(spec), "budget": asdict(allowance), "switch": asdict(switch),
            "shunt": asdict(shunt), "unit": asdict(unit), "switch_supply_current_a": switch_current,
            "string_switch_instances": switch_instances}
    if prediction is not None:
        data["prediction"] = prediction
    path.write_text(json.dumps(data, indent=2) + "\n")
    return data


def report_digest(path):
    """The digest of the specification that the report at path names and a hash of the report's text, None where
    the report is missing, unreadable or names no specification."""
    try:
        text = Path(path).read_text()
        made_from = json.loads(text).get("specification")
        if not isinstance(made_from["digest"], str):
            return None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, AttributeError, KeyError, TypeError):
        return None
    return f"{made_from['digest']} {hashlib.sha256(text.encode()).hexdigest()[:16]}"


def _sized(kind, data):
    """A size dataclass from report data, each field of its own type."""
    if not isinstance(data, dict):
        raise TypeError(f"{kind.__name__} is {type(data).__name__}, not a table")
    for item in fields(kind):
        if item.name not in data:
            raise TypeError(f"{kind.__name__}.{item.name} is missing")
        value = data[item.name]
        number = item.type in (int, float)
        if (isinstance(value, bool) or not isinstance(value, (int, float) if item.type is float else item.type)
                or number and not math.isfinite(value)):
            expected = f"a finite {item.type.__name__}" if number else f"a {item.type.__name__}"
            raise TypeError(f"{kind.__name__}.{item.name} is {value!r}, not {expected}")
    return kind(**data)


def read_named(path, spec, command, kind="size report"):
    """The data of a JSON report at path, refused unless it names spec, each refusal naming command."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing, run '{command}' first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path} is not a {kind} of this release ({type(error).__name__}: {error}), "
                          f"run '{command}'") from None
    check_specification(data, path, spec, command)
    return data


def _report(path, spec):
    return read_named(path, spec, size_command(path, spec))


def read_report(path, spec):
    """Sizes of the wiper switch, the shunt switch and the unit from the size report of spec."""
    data = _report(path, spec)
    try:
        return (_sized(SwitchSize, data["switch"]["size"]), _sized(SwitchSize, data["shunt"]["size"]),
                _sized(UnitSize, data["unit"]["size"]))
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path} is not a size report of this release ({type(error).__name__}: {error}), "
                          f"run '{size_command(path, spec)}'") from None


def read_budget(path, spec):
    """R0 and the shunt on-resistance budget that the size report of spec was sized to."""
    data = _report(path, spec)
    try:
        r0, shunt = float(data["budget"]["r0_ohm"]), float(data["budget"]["shunt_ron_ohm"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path} is not a size report of this release ({type(error).__name__}: {error}), "
                          f"run '{size_command(path, spec)}'") from None
    if not (math.isfinite(r0) and r0 > 0 and math.isfinite(shunt) and shunt > 0):
        raise ReportError(f"{path} holds an R0 of {r0} Ohm and a shunt budget of {shunt} Ohm, not positive numbers")
    return r0, shunt
