import math
import sys
from dataclasses import replace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import arch, bulk, cli, invariants, linearity, model, ngspice, predict, size, stringbench
from .cells import LONG_CELL, SHUNT_CELL, SWITCH_CELL, UNIT_CELL
from .characterise import locked_corners

# nominal, slow and hot, fast and cold
CONDITIONS = (("tt", "min", 27.0), ("ss_res_high", "min", "max"), ("ff_res_low", "max", "min"))
# extracted cells at the lowest supply
EXTRACTED_CONDITIONS = (("tt", "min", 27.0), ("ss_res_high", "min", "max"))
# judged figures
EXTRACTED_JUDGED = ("V(W) agrees", "R_W agrees")


class CompareError(RuntimeError):
    pass


def conditions(spec, kinds=CONDITIONS):
    """The compared conditions at the specification's supply and temperature extremes."""
    supply = {"min": spec.supply.vcc_min, "max": spec.supply.vcc_max}
    temperature = {"min": spec.temperature.min_c, "max": spec.temperature.max_c}
    bases = {corner.name: corner for corner in locked_corners(row="inl")}
    chosen = []
    for name, vdd, temp in kinds:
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
        # Hold the sum at the first condition only, because at 5.5 V the switches' VCC leakage leaves through
        # the tap while L is open.
        residue.judged = number == 0
        outcomes = [invariants.monotonic(run.vw, lsb), residue] + invariants.agreement(prediction, run)
        rows.append((corner, run, outcomes))
    return rows


def extracted_outcomes(prediction, run):
    """The model on extracted curves against the string of extracted cells. V(W) and R_W are judged.
    R_HL is reported only, because the model leaves out the contacts and wiring of the extracted unit."""
    outcomes = invariants.agreement(prediction, run)
    for outcome in outcomes:
        outcome.judged = outcome.name in EXTRACTED_JUDGED
    return outcomes


def compare_extracted(spec, switch, shunt, unit, build, jobs=2):
    """Model on the extracted switch curves against the string of extracted switch, shunt and unit cells in
    ngspice; a row of (condition, prediction, run, outcomes) for each condition."""
    texts = predict.extracted_netlists(build)
    corners = conditions(spec, EXTRACTED_CONDITIONS)
    workdir = Path(build) / "characterise" / "extracted"
    curves = predict.curves_at(corners, switch, workdir, jobs, "extracted", shunt, texts)
    predictions = predict.predict(spec, switch, shunt, unit, curves, source="extracted")
    string = bulk.for_spec(spec)
    folder = Path(build) / "compare" / "extracted"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda corner: stringbench.run(
            string, switch, shunt, unit, corner, folder / f"{corner.name}_t{corner.temp:g}_v{corner.vdd:g}",
            extracted=texts), corners))
    return [(corner, prediction, run, extracted_outcomes(prediction, run))
            for (corner, prediction, _), run in zip(predictions, runs)]


def worst_outcomes(rows, judged=EXTRACTED_JUDGED):
    """The worst of each outcome over the conditions, by name, with its condition; ties keep the first."""
    if not rows:
        raise CompareError("no compared conditions to judge")
    worst = {}
    for corner, _, _, outcomes in rows:
        for outcome in outcomes:
            if not math.isfinite(outcome.worst):
                raise CompareError(f"{outcome.name} is not a number at {predict.condition_text(corner)}")
            if outcome.name not in worst or outcome.worst > worst[outcome.name][1].worst:
                worst[outcome.name] = (corner, outcome)
    missing = [name for name in judged if name not in worst]
    if missing:
        raise CompareError(f"no outcome {', '.join(missing)} to judge")
    return worst


def check_extracted(rows):
    """Refuse a model on extracted curves that misses the string of extracted cells at any condition;
    returns the worst of each outcome."""
    worst = worst_outcomes(rows)
    for corner, outcome in worst.values():
        if outcome.judged and not outcome.passed:
            raise CompareError(f"{outcome} at {predict.condition_text(corner)}")
    return worst


def iterations_a_code(run, codes):
    """Newton iterations a code and sweep over the four sweeps of one string run."""
    if "iterations" not in run.times:
        raise CompareError("the string run has no iteration count")
    return run.times["iterations"] / (stringbench.SWEEPS * codes)


# single stage at 6 bits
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
    r0, _ = size.read_budget(size.report_path(build, spec), spec)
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


def schematic_main(spec, switch, shunt, unit, args):
    print(f"model against the string's schematic, {predict.curve_source_text('schematic', args.build)}")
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
    return failed


def extracted_main(spec, switch, shunt, unit, args):
    print(f"model against the string of extracted cells, {predict.curve_source_text('extracted', args.build)}")
    rows = compare_extracted(spec, switch, shunt, unit, args.build, args.jobs)
    for corner, _, run, outcomes in rows:
        print(f"{predict.condition_text(corner)}: ngspice {run.seconds:.0f} s, "
              f"{iterations_a_code(run, len(run.vw)):.1f} Newton iterations a code")
        for outcome in outcomes:
            print(f"  {outcome}" + ("" if outcome.judged else ", reported only"))
    for corner, outcome in worst_outcomes(rows).values():
        if outcome.judged:
            print(f"worst {outcome.name}: {outcome.worst:.4g} at {predict.condition_text(corner)}, code "
                  f"{outcome.code} (limit {outcome.limit:g})")
    try:
        check_extracted(rows)
    except CompareError as error:
        print(f"the extracted comparison fails: {error}")
        return True
    return False


def main(argv=None):
    parser = cli.bench_parser("luatap.compare", jobs=2)
    parser.add_argument("--source", nargs="+", choices=predict.SOURCES, default=["schematic"],
                        help="the switch curves of the model and the cells of the string, schematic unless given")
    return cli.run(parser, comparisons, argv,
                   (CompareError, ValueError, model.ModelError, ngspice.SimulationError, OSError))


def comparisons(args):
    spec, (switch, shunt, unit) = cli.sized(args.spec, args.build)
    failed = False
    for source in dict.fromkeys(args.source):
        comparison = schematic_main if source == "schematic" else extracted_main
        failed |= comparison(spec, switch, shunt, unit, args)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
