import argparse
import copy
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from luatap import decoder, kit, size, spec as specification
from luatap.cli import DEFAULT_SPEC
from luatap.spec import RHL_OHM, SpecError

DEFAULT = tomllib.loads(Path(DEFAULT_SPEC).read_text())
# half the R_HL window of the reach, wide enough that only the unit itself refuses
REACH_WINDOW = 0.5
DEFAULT_WINDOW = DEFAULT["targets"]["rhl_ohm"]["max"] / DEFAULT["block"]["rhl_nominal_ohm"] - 1
SAMPLES_OHM = (50e3, 200e3, 1e6)
NOMINAL_STEP_OHM = 10.0
WINDOW_STEP = 1e-3
BUDGET_STEP_OHM = 1e3
BUDGET_BRACKET_OHM = (10e3, 30e3)
FINE_BITS = (4, 3, 5)


@dataclass
class Outcome:
    string: int = None
    block: int = None
    refused: SpecError = None


def short(device):
    return device.split("__")[-1]


def ohms(value):
    if value >= 1e6:
        return f"{value / 1e6:g} MOhm"
    return f"{value / 1e3:g} kOhm"


def variant(nominal, device=None, window=None, fine_bits=None):
    """The default specification at another R_HL, its window scaled with it unless a relative half width is given."""
    data = copy.deepcopy(DEFAULT)
    block, rows = data["block"], data["targets"]["rhl_ohm"]
    scale = nominal / block["rhl_nominal_ohm"]
    if window is None:
        rows.update(min=rows["min"] * scale, max=rows["max"] * scale)
    else:
        rows.update(min=nominal * (1 - window), max=nominal * (1 + window))
    block["rhl_nominal_ohm"] = nominal
    if device is not None:
        data["resistor"]["device"] = device
    if fine_bits is not None:
        block["fine_bits"] = fine_bits
    return specification.from_dict(data, f"{DEFAULT_SPEC} at {nominal:g} Ohm")


def unit(spec):
    try:
        return size.size_unit(spec)[1]
    except SpecError as error:
        return error


def least(accepts, low, high):
    """Least whole number in (low, high] that accepts, low refused and high accepted."""
    while high - low > 1:
        middle = (low + high) // 2
        if accepts(middle):
            high = middle
        else:
            low = middle
    return high


def fields(error):
    """The field that a refusal names first, then every other field that its text names."""
    found = [error.field] + re.findall(r"\b((?:targets|block|switch|supply)\.\w+) \(", error.problem)
    return ", ".join(dict.fromkeys(found))


# resistor reach

def reach(device):
    def result(steps, window=REACH_WINDOW):
        return unit(variant(steps * NOMINAL_STEP_OHM, device, window))

    def drawn(steps):
        found = result(steps)
        return not isinstance(found, SpecError) or found.field != "block.rhl_nominal_ohm"

    low, high = round(RHL_OHM[0] / NOMINAL_STEP_OHM), round(RHL_OHM[1] / NOMINAL_STEP_OHM)
    drawn_from = least(drawn, low, high)
    sized_from = least(lambda steps: not isinstance(result(steps), SpecError), drawn_from, high)
    return [drawn_from * NOMINAL_STEP_OHM, sized_from * NOMINAL_STEP_OHM, result(sized_from - 1).field,
            result(sized_from), result(high), result(high, DEFAULT_WINDOW)]


def narrowest_window(device, nominal):
    """Least relative half width of a targets.rhl_ohm window about the nominal that the unit meets."""
    def meets(steps):
        return not isinstance(unit(variant(nominal, device, steps * WINDOW_STEP)), SpecError)

    return least(meets, 0, round(REACH_WINDOW / WINDOW_STEP)) * WINDOW_STEP


def unit_text(found):
    s = found.size
    return f"{s.parallel} x {s.width:g} x {s.length:g} um, sigma_u {found.sigma_u:.2%}"


def outcome_text(found):
    return f"refused on {found.field}" if isinstance(found, SpecError) else "sized"


def print_reach():
    top = ohms(RHL_OHM[1])
    print(f"unit reach, targets.rhl_ohm at nominal +-{REACH_WINDOW:.0%}, up to the specification's ceiling of {top}")
    print(f"{'device':14}{'drawn from':12}{'sized from':12}{'refused just below':20}{'unit at sized from':36}"
          f"{'unit at ' + top:36}at {top}, +-{DEFAULT_WINDOW:.0%}")
    for device in kit.RESISTORS:
        drawn_from, sized_from, below, first, ceiling, ceiling_default = reach(device)
        ceiling_text = unit_text(ceiling) if not isinstance(ceiling, SpecError) else outcome_text(ceiling)
        print(f"{short(device):14}{ohms(drawn_from):12}{ohms(sized_from):12}{below:20}{unit_text(first):36}"
              f"{ceiling_text:36}{outcome_text(ceiling_default)}")
    print()

    print(f"R_HL over the locked corners at {DEFAULT['temperature']['min_c']} C, 27 C and "
          f"{DEFAULT['temperature']['max_c']} C, against the typical R_HL")
    print(f"{'device':14}{'nominal':12}{'lowest':32}{'highest':32}{'least window':14}at +-{DEFAULT_WINDOW:.0%}")
    for device in kit.RESISTORS:
        for nominal in SAMPLES_OHM:
            found = unit(variant(nominal, device, REACH_WINDOW))
            if isinstance(found, SpecError):
                print(f"{short(device):14}{ohms(nominal):12}{outcome_text(found)}")
                continue
            lowest = f"{found.rhl_min_ohm / found.rhl_nominal_ohm - 1:+.1%} at {found.rhl_min_at}"
            highest = f"{found.rhl_max_ohm / found.rhl_nominal_ohm - 1:+.1%} at {found.rhl_max_at}"
            window = f"+-{narrowest_window(device, nominal):.1%}"
            default = outcome_text(unit(variant(nominal, device, DEFAULT_WINDOW)))
            print(f"{short(device):14}{ohms(nominal):12}{lowest:32}{highest:32}{window:14}{default}")
    print()


# instance budget

def sized_switches(nominal, fine_bits, build, jobs):
    """The string's and the block's kit MOSFET instances on the schematic sizes, or the refusal."""
    spec = variant(nominal, fine_bits=fine_bits)
    characterised = Path(build) / "characterise"
    try:
        allowance, _ = size.size_unit(spec)
        wiper = size.size_switch(spec, allowance, workdir=characterised / "switch", jobs=jobs)
        shunt = size.size_shunt(spec, allowance, wiper, workdir=characterised / "shunt", jobs=jobs)
        string = size.check_string_instances(spec, allowance, wiper.size, shunt.size)
    except SpecError as error:
        return Outcome(refused=error)
    try:
        block = size.check_block_instances(spec, wiper.size, shunt.size, decoder.for_spec(spec, wiper.size, shunt.size))
    except SpecError as error:
        return Outcome(string, refused=error)
    return Outcome(string, block)


def budget_row(fine_bits, nominal, outcome, up_to=False):
    string = "-" if outcome.string is None else f"{outcome.string} of {size.STRING_SWITCH_INSTANCES}"
    block = "-" if outcome.block is None else f"{outcome.block} of {size.BLOCK_INSTANCES}"
    refusal = ""
    if outcome.refused is not None:
        count = re.search(r"(\d+) kit MOSFET instances", outcome.refused.problem).group(1)
        if "wiper stage" in outcome.refused.problem:
            where = f"wiper stage, {count} of {size.WIPER_STAGE_INSTANCES}"
        elif outcome.string is None:
            string = f"at least {count} of {size.STRING_SWITCH_INSTANCES}"
            where = "string budget"
        else:
            block = f"{count} of {size.BLOCK_INSTANCES}"
            where = "block budget"
        refusal = f"{where} ({fields(outcome.refused)})"
    where = f"up to {ohms(nominal)}" if up_to else ohms(nominal)
    print(f"{fine_bits:<11}{where:14}{string:22}{block:13}{refusal}".rstrip())


def print_budget(build, jobs):
    print(f"instance budget, schematic sizes, targets.rhl_ohm at nominal +-{DEFAULT_WINDOW:.0%}")
    print(f"{'fine bits':11}{'R_HL':14}{'string switches':22}{'block':13}refused by")
    for fine_bits in FINE_BITS:
        outcomes = {}

        def outcome(steps):
            if steps not in outcomes:
                outcomes[steps] = sized_switches(steps * BUDGET_STEP_OHM, fine_bits, build, jobs)
            return outcomes[steps]

        low, high = (round(value / BUDGET_STEP_OHM) for value in BUDGET_BRACKET_OHM)
        top = round(RHL_OHM[1] / BUDGET_STEP_OHM)
        while outcome(high).string is None and high < top:
            low, high = high, min(2 * high, top)
        if outcome(high).string is None:
            budget_row(fine_bits, high * BUDGET_STEP_OHM, outcome(high), up_to=True)
            continue
        if outcome(low).string is not None:
            budget_row(fine_bits, low * BUDGET_STEP_OHM, outcome(low))
            continue

        # the string's share first, then the block with the decoder
        string_from = least(lambda steps: outcome(steps).string is not None, low, high)
        block_high = high if outcome(high).block is not None else top
        block_from = least(lambda steps: outcome(steps).block is not None, string_from - 1, block_high)
        for steps in sorted({string_from - 1, string_from, block_from - 1, block_from}):
            budget_row(fine_bits, steps * BUDGET_STEP_OHM, outcome(steps))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build", help="folder of the switch characterisation cache")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    print(f"doc/studies/reach.py generated this file from {DEFAULT_SPEC}, 8 bits and its limits unless "
          f"a table says otherwise.")
    print()
    print_reach()
    print_budget(args.build, args.jobs)


if __name__ == "__main__":
    main()
