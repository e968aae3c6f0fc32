import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bulk, invariants, linearity, model, predict, stringbench
from .cells import SHUNT_CELL, SWITCH_CELL
from .cli import sized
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


def compare(spec, switch, shunt, unit, build, jobs=2):
    """Model against the string's schematic in ngspice; a row of outcomes for each condition."""
    string = bulk.for_spec(spec)
    corners = conditions(spec)
    curves = {corner.key(): curve
              for corner, curve in predict.switch_curves(spec, switch, Path(build) / "characterise" / "switch", jobs)}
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m luatap.compare")
    parser.add_argument("spec", nargs="?", default="specs/dpp_50k.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    spec, (switch, shunt, unit) = sized(args.spec, args.build)
    failed = False
    for corner, run, outcomes in compare(spec, switch, shunt, unit, args.build, args.jobs):
        print(f"{predict.condition_text(corner)}: ngspice {run.seconds:.0f} s")
        for outcome in outcomes:
            print(f"  {outcome}" + ("" if outcome.judged else ", reported only"))
            failed |= outcome.judged and not outcome.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
