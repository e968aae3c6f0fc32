import argparse
import sys
from dataclasses import replace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import arch, bulk, invariants, linearity, model, predict, size, stringbench
from .cells import LONG_CELL, SHUNT_CELL, SWITCH_CELL, UNIT_CELL
from .cli import report_path, sized
from .characterise import locked_corners

# one condition of each kind: nominal, slow and hot with high resistors, fast and cold at the high supply
CONDITIONS = (("tt", "min", 27.0), ("ss_res_high", "min", "max"), ("ff_res_low", "max", "min"))


def conditions(spec):
    """The compared conditions at the specification's supply and temperature extremes."""
    supply = {"min": spec.supply.vcc_min, "max": spec.supply.vcc_max}
    temperature = {"min": spec.temperature.min_c, "max": spec.temperature.max_c}
    bases = {corner.name: corner for corner in locked_corners(row="inl")}
    chosen = []
    for name, vdd, temp in CONDITIONS:
        temp = temperature.get(temp, temp)
        if not spec.temperature.min_c <= temp <= spec.temperature.max_c:
            temp = temperature["min"]
        chosen.append(bases[name].at(vdd=supply[vdd], temp=temp))
    return chosen


def switch_curves(spec, switch, build, jobs=2):
    """The schematic switch curves of every condition, by condition."""
    return {corner.key(): curve
            for corner, curve in predict.switch_curves(spec, switch, Path(build) / "characterise" / "switch", jobs)}


def compare(spec, switch, shunt, unit, curves, build, jobs=2):
    """Model against the string's schematic in ngspice; a row of outcomes for each condition."""
    string = bulk.for_spec(spec)
    corners = conditions(spec)
    network = model.Network(string, unit, {SWITCH_CELL: switch, SHUNT_CELL: shunt})
    folder = Path(build) / "compare"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda corner: stringbench.run(
            string, switch, shunt, unit, corner, folder / f"{corner.name}_t{corner.temp:g}_v{corner.vdd:g}"), corners))
    rows = []
    for number, (corner, run) in enumerate(zip(corners, runs)):
        prediction = model.solve(network, corner, curves[corner.key()])
        lsb = linearity.curves(run).lsb
        residue = invariants.resistance_sum(run.rwl, run.rhw, run.rhl, invariants.SUM_NGSPICE)
        # The sum is held at the first condition only. At 5.5 V about 1 nA a switch flows from VCC
        # into the string, and with L open it leaves through the tap, which moves R_HW.
        residue.judged = number == 0
        outcomes = [invariants.monotonic(run.vw, lsb), residue] + invariants.agreement(prediction, run)
        rows.append((corner, run, outcomes))
    return rows


# the single stage at 6 bits, because 256 switches are 3072 kit MOSFET instances
SINGLE_STAGE_BITS = 6


def generators(spec, unit, wire_ohm):
    """The other generators at the specification's sizes: (name, string, long device size)."""
    return [
        (f"ss{SINGLE_STAGE_BITS}", arch.ss_string(SINGLE_STAGE_BITS), None),
        (f"bw{spec.bits}", arch.bw_string(spec.bits, wire_ohm), None),
        (f"b{spec.fine_bits}{spec.coarse_bits} long", bulk.b_string(spec.fine_bits, spec.coarse_bits, long=True),
         bulk.long_size(unit, spec.fine_bits)),
    ]


def compare_generators(spec, switch, shunt, unit, curves, build, jobs=2):
    """Every other generator against its schematic in ngspice at the first compared condition, with the
    budget's wiring from the binary-weighted junction to W."""
    r0, _ = size.read_budget(report_path(build, spec))
    wire_ohm = size.budget(spec, r0).wire_ohm
    corner = conditions(spec)[0]
    curve = curves[corner.key()]
    entries = generators(spec, unit, wire_ohm)
    folder = Path(build) / "compare"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda entry: stringbench.run(
            entry[1], switch, shunt, unit, corner, folder / entry[0].replace(" ", "_"), long=entry[2]), entries))
    rows = []
    for (name, string, long), run in zip(entries, runs):
        resistors = {UNIT_CELL: unit} if long is None else {UNIT_CELL: unit, LONG_CELL: long}
        network = model.Network(string, resistors, {SWITCH_CELL: switch, SHUNT_CELL: shunt})
        prediction = model.solve(network, corner, curve)
        lsb = linearity.curves(run).lsb
        in_model = invariants.resistance_sum(prediction.rwl, prediction.rhw, prediction.rhl, invariants.SUM_MODEL)
        outcomes = [invariants.monotonic(run.vw, lsb),
                    invariants.resistance_sum(run.rwl, run.rhw, run.rhl, invariants.SUM_NGSPICE),
                    replace(in_model, name=f"model {in_model.name}")]
        rows.append((name, corner, run, outcomes + invariants.agreement(prediction, run)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m luatap.compare")
    parser.add_argument("spec", nargs="?", default="specs/dpp_50k.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    spec, (switch, shunt, unit) = sized(args.spec, args.build)
    curves = switch_curves(spec, switch, args.build, args.jobs)
    failed = False
    for corner, run, outcomes in compare(spec, switch, shunt, unit, curves, args.build, args.jobs):
        print(f"{predict.condition_text(corner)}: ngspice {run.seconds:.0f} s")
        for outcome in outcomes:
            print(f"  {outcome}" + ("" if outcome.judged else ", reported only"))
            failed |= outcome.judged and not outcome.passed
    for name, corner, run, outcomes in compare_generators(spec, switch, shunt, unit, curves, args.build, args.jobs):
        print(f"{name} at {predict.condition_text(corner)}: ngspice {run.seconds:.0f} s")
        for outcome in outcomes:
            print(f"  {outcome}")
            failed |= not outcome.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
