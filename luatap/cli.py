import argparse
import os
import sys
from pathlib import Path

from . import decoder, netlist, predict, size, spec as specification
from .cells import SHUNT_CELL, SWITCH_CELL, UNIT_CELL
from .characterise import spec_conditions
from .units import eng, figure

DEFAULT_SPEC = "specs/dpp_50k.toml"
# Layout passes are drawn apart so that a refused run keeps the build's cells.
PASSES = Path("size") / "passes"


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def job_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is less than one ngspice run at a time")
    return value


def check_folder(folder, option="--build"):
    """Refuse an output folder that is empty, a file, a dangling link or in no writable place."""
    if str(folder) == "":
        raise UsageError(f"argument {option}: the path is empty")
    path = Path(folder)
    if path.is_symlink() and not path.exists():
        raise UsageError(f"argument {option}: {folder} is a link to nothing")
    if path.exists() and not path.is_dir():
        raise UsageError(f"argument {option}: {folder} is a file, not a folder")
    existing = next(parent for parent in [path, *path.absolute().parents] if parent.exists())
    if not existing.is_dir() or not os.access(existing, os.W_OK | os.X_OK):
        raise UsageError(f"argument {option}: {folder} cannot be written, {existing} is not a writable folder")


def check_file(file, option):
    """Refuse an output file that is empty, a folder or in no writable place."""
    if str(file) == "":
        raise UsageError(f"argument {option}: the path is empty")
    if Path(file).is_dir():
        raise UsageError(f"argument {option}: {file} is a folder, not a file")
    check_folder(Path(file).absolute().parent, option)


def print_sizing(allowance, switch, shunt, unit, current, count):
    s = switch.size
    print(f"budget: shunt R_on {eng(allowance.shunt_ron_ohm, 'Ohm', 4)} ({allowance.shunt_field}), wiper R_on "
          f"{eng(allowance.wiper_ron_ohm, 'Ohm', 4)} ({allowance.wiper_field}), sigma_u {allowance.sigma_limit:.3%} "
          f"({allowance.sigma_field})")
    print(f"devices: {s.nfet} (n), {s.pfet} (p), {unit.size.device} (unit)")
    print(f"switch: {s.n_fingers} x {s.n_width:g} um n, {s.p_fingers} x {s.p_width:g} um p, L {s.length:g} um, "
          f"worst R_on {eng(switch.measured_worst_ohm, 'Ohm', 4)} at {switch.worst_corner} {switch.worst_temp:g} C "
          f"{switch.worst_vdd:g} V, V_A {eng(switch.worst_va, 'V')} (predicted {eng(switch.predicted_worst_ohm, 'Ohm', 4)})")
    print(f"switch, off: leakage {eng(switch.ioff_max_a, 'A')} at {switch.ioff_corner}, VCC current "
          f"{eng(switch.ivcc_max_a, 'A')} at {switch.ivcc_corner}, string switches {eng(current, 'A')}")
    if switch.extracted_worst_ohm is not None:
        print(f"switch, extracted: worst R_on {eng(switch.extracted_worst_ohm, 'Ohm', 4)} at {switch.extracted_corner}, "
              f"{switch.extracted_passes} layout passes")
    h = shunt.size
    print(f"shunt: {h.n_fingers} x {h.n_width:g} um n, {h.p_fingers} x {h.p_width:g} um p, L {h.length:g} um, "
          f"worst R_on {eng(shunt.measured_worst_ohm, 'Ohm', 4)} at {shunt.worst_corner} {shunt.worst_temp:g} C "
          f"{shunt.worst_vdd:g} V against {eng(shunt.target_ohm, 'Ohm', 4)} "
          f"(predicted {eng(shunt.predicted_worst_ohm, 'Ohm', 4)})")
    if shunt.extracted_worst_ohm is not None:
        print(f"shunt, extracted: worst R_on {eng(shunt.extracted_worst_ohm, 'Ohm', 4)} at {shunt.extracted_corner} "
              f"against {eng(shunt.target_ohm, 'Ohm', 4)}, {shunt.extracted_passes} layout passes")
    print(f"instances: {count} kit MOSFET instances in the string's switches, at most {size.STRING_SWITCH_INSTANCES}")
    u = unit.size
    print(f"unit: {u.parallel} x {u.device} w {u.width:g} um l {u.length:g} um, R0 {eng(unit.unit_ohm, 'Ohm', 4)}, "
          f"sigma_u {unit.sigma_u:.3%}")
    print(f"R_HL: {eng(unit.rhl_nominal_ohm, 'Ohm')} typical ({eng(unit.shunts_ohm, 'Ohm')} of closed shunts), "
          f"{eng(unit.rhl_min_ohm, 'Ohm')} at {unit.rhl_min_at} to {eng(unit.rhl_max_ohm, 'Ohm')} at {unit.rhl_max_at}")


def print_prediction(summary):
    for name, entry in summary.items():
        code = "" if entry["code"] is None else f", code {entry['code']}"
        print(f"predicted {name}: {figure(name, entry['value'])} at {entry['at']}{code}")


def command_size(args):
    spec = specification.load(args.spec)
    build = Path(args.build)
    passes = build / PASSES
    allowance, unit = size.size_unit(spec)
    size.progress(f"size: unit {unit.size.parallel} x {unit.size.width:g} x {unit.size.length:g} um, "
                  f"R0 {eng(unit.unit_ohm, 'Ohm', 4)}")
    characterised = build / "characterise"
    switch = size.size_switch(spec, allowance, workdir=characterised / "switch", jobs=args.jobs)
    if not args.schematic_only:
        switch = size.close_on_layout(spec, allowance, switch, passes, args.jobs)
    shunt = size.size_shunt(spec, allowance, switch, workdir=characterised / "shunt", jobs=args.jobs)
    if not args.schematic_only:
        shunt = size.close_on_layout(spec, allowance, shunt, passes, args.jobs)
    count = size.check_string_instances(spec, allowance, switch.size, shunt.size)
    block_decoder = decoder.for_spec(spec, switch.size, shunt.size)
    block_count = size.check_block_instances(spec, switch.size, shunt.size, block_decoder)
    current = size.check_supply_current(spec, switch, shunt)

    # model prediction
    source = "schematic" if args.schematic_only else "extracted"
    cells = 1 if args.schematic_only else 2
    size.progress(f"size: the model on {source} curves, {cells * len(spec_conditions(spec))} ngspice runs")
    results = model_results(spec, switch.size, shunt.size, unit.size, source, build, args.jobs, passes)
    summary = predict.worst(spec, results)
    prediction = {"source": source, "worst": summary, "conditions": predict.figures_dict(results)}
    print_sizing(allowance, switch, shunt, unit, current, count)
    print(f"decoder: {len(block_decoder.devices())} kit MOSFET instances, the block {block_count} of "
          f"{size.BLOCK_INSTANCES}")
    print(predict.curve_source_text(source, passes))
    print_prediction(summary)
    predict.check(spec, summary)
    path = size.report_path(build, spec)
    size.write_report(path, spec, allowance, switch, shunt, unit, current, count, prediction)
    print(f"wrote {path}")
    return 0


def model_results(spec, switch, shunt, unit, source, build, jobs, cells=None):
    """The model at every condition on the schematic wiper switch's curves, or on the extracted switch cells of the
    folder cells (the build unless given)."""
    characterised = Path(build) / "characterise"
    if source == "schematic":
        curves = predict.switch_curves(spec, switch, characterised / "switch", jobs)
    else:
        extracted = predict.extracted_netlists(cells or build, predict.SWITCH_CELLS)
        curves = predict.switch_curves(spec, switch, characterised / "extracted", jobs, source, shunt, extracted)
    return predict.predict(spec, switch, shunt, unit, curves, source=source)


def sized(spec_path, build):
    """The specification and the wiper switch, shunt and unit sizes of its own size report."""
    spec = specification.load(spec_path)
    return spec, size.read_report(size.report_path(build, spec), spec)


def command_digest(args):
    spec = specification.load(args.spec)
    print(f"specification {specification.digest(spec)}")
    print(f"report {size.report_digest(size.report_path(args.build, spec)) or 'none'}")
    return 0


def command_netlist(args):
    spec, (switch, shunt, unit) = sized(args.spec, args.build)
    block_decoder = decoder.for_spec(spec, switch, shunt)
    size.check_block_instances(spec, switch, shunt, block_decoder)
    for path in netlist.write_cells(Path(args.build) / "netlist", switch=switch, shunt=shunt, unit=unit,
                                    decoder=block_decoder):
        print(f"wrote {path}")
    return 0


def command_layout(args):
    from . import layout

    spec, (switch, shunt, unit) = sized(args.spec, args.build)
    built = layout.build_all(args.build, switch=switch, shunt=shunt, unit=unit,
                             decoder=decoder.for_spec(spec, switch, shunt))
    path = layout.write_areas(Path(args.build) / "layout" / "areas.json", spec, built,
                              {SWITCH_CELL: switch, SHUNT_CELL: shunt, UNIT_CELL: unit}, Path(args.build) / "magic")
    print(f"wrote {path}")
    return 0


def command_predict(args):
    spec, (switch, shunt, unit) = sized(args.spec, args.build)
    source = args.curves
    if source == "auto":
        found = all(predict.extracted_path(args.build, cell).is_file() for cell in predict.SWITCH_CELLS)
        source = "extracted" if found else "schematic"
    try:
        results = model_results(spec, switch, shunt, unit, source, args.build, args.jobs)
        summary = predict.worst(spec, results)
    except ValueError as error:
        print(f"luatap: predict: {error}", file=sys.stderr)
        return 2
    print(predict.curve_source_text(source, args.build))
    print(predict.table(results))
    print_prediction(summary)
    written = predict.write_csv(Path(args.build) / "predict" / f"{spec.block.name}.csv", spec, results)
    print(f"wrote {written}")
    return 0


def command_rank(args):
    from . import rank

    if args.out is not None:
        check_file(args.out, "--out")
    spec, (switch, shunt, unit) = sized(args.spec, args.build)
    out = args.out or Path(args.build) / "rank" / f"{spec.block.name}.rst"
    try:
        rank.run(spec, args.spec, switch, shunt, unit, size.report_path(args.build, spec), args.build, args.jobs,
                 out)
    except specification.SpecError:
        raise
    except ValueError as error:
        print(f"luatap: rank: {error}", file=sys.stderr)
        return 2
    return 0


def parser():
    top = Parser(prog="luatap")
    top.add_argument("--build", default="build", help="output folder")
    sub = top.add_subparsers(dest="command", required=True)
    for name, function in (("size", command_size), ("netlist", command_netlist), ("layout", command_layout),
                           ("predict", command_predict), ("rank", command_rank), ("digest", command_digest)):
        command = sub.add_parser(name)
        command.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
        if name in ("size", "predict", "rank"):
            command.add_argument("--jobs", type=job_count, default=min(4, os.cpu_count() or 1),
                                 help="parallel ngspice runs, at least 1")
        if name == "size":
            command.add_argument("--schematic-only", action="store_true",
                                 help="size on the schematic alone, without the layout and extraction passes")
        if name == "rank":
            command.add_argument("--out", help="the ranking file to write, BUILD/rank/NAME.rst unless given")
        if name == "predict":
            command.add_argument("--curves", choices=("auto",) + predict.SOURCES, default="auto",
                                 help="source of the switch curves: the schematic wiper switch, the extracted "
                                      "switch cells, or auto, the extracted cells where the build holds them")
        command.set_defaults(function=function)
    return top


def bench_parser(prog, jobs=4):
    """The arguments of every bench module: the specification, the build folder and the parallel runs."""
    bench = Parser(prog=prog)
    bench.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    bench.add_argument("--build", default="build")
    bench.add_argument("--jobs", type=job_count, default=jobs, help="parallel ngspice runs, at least 1")
    return bench


def run(command_parser, body, argv=None, failures=()):
    """body(args) after parsing. A bad value, specification or size report stops it with status 2 and one line,
    and an error of the kinds in failures with status 1 and one line."""
    try:
        args = command_parser.parse_args(argv)
        check_folder(args.build)
        return body(args)
    except (UsageError, specification.SpecError, size.ReportError) as error:
        print(f"{command_parser.prog}: {error}", file=sys.stderr)
        return 2
    except failures as error:
        print(f"{command_parser.prog}: {error}", file=sys.stderr)
        return 1


def main(argv=None):
    return run(parser(), lambda args: args.function(args), argv)


if __name__ == "__main__":
    sys.exit(main())
