import argparse
import os
import sys
from pathlib import Path

from . import decoder, netlist, predict, size, spec as specification
from .cells import SHUNT_CELL, SWITCH_CELL, UNIT_CELL

DEFAULT_SPEC = "specs/dpp_50k.toml"


def report_path(build, spec):
    return Path(build) / "size" / f"{spec.block.name}.json"


def print_sizing(allowance, switch, shunt, unit, current, count):
    s = switch.size
    print(f"budget: shunt R_on {allowance.shunt_ron_ohm:.2f} Ohm ({allowance.shunt_field}), wiper R_on "
          f"{allowance.wiper_ron_ohm:g} Ohm ({allowance.wiper_field}), sigma_u {allowance.sigma_limit:.3%} ({allowance.sigma_field})")
    print(f"switch: {s.n_fingers} x {s.n_width:g} um n, {s.p_fingers} x {s.p_width:g} um p, L {s.length:g} um, "
          f"worst R_on {switch.measured_worst_ohm:.1f} Ohm at {switch.worst_corner} {switch.worst_temp:g} C "
          f"{switch.worst_vdd:g} V, V_A {switch.worst_va:.2f} V (predicted {switch.predicted_worst_ohm:.1f})")
    print(f"switch, off: leakage {switch.ioff_max_a:.3g} A at {switch.ioff_corner}, VCC current "
          f"{switch.ivcc_max_a:.3g} A at {switch.ivcc_corner}, string switches {current:.3g} A")
    if switch.extracted_worst_ohm is not None:
        print(f"switch, extracted: worst R_on {switch.extracted_worst_ohm:.1f} Ohm at {switch.extracted_corner}, "
              f"{switch.extracted_passes} layout passes")
    h = shunt.size
    print(f"shunt: {h.n_fingers} x {h.n_width:g} um n, {h.p_fingers} x {h.p_width:g} um p, L {h.length:g} um, "
          f"worst R_on {shunt.measured_worst_ohm:.2f} Ohm at {shunt.worst_corner} {shunt.worst_temp:g} C "
          f"{shunt.worst_vdd:g} V against {shunt.target_ohm:.2f} Ohm (predicted {shunt.predicted_worst_ohm:.2f})")
    if shunt.extracted_worst_ohm is not None:
        print(f"shunt, extracted: worst R_on {shunt.extracted_worst_ohm:.2f} Ohm at {shunt.extracted_corner} "
              f"against {shunt.target_ohm:.2f} Ohm, {shunt.extracted_passes} layout passes")
    print(f"instances: {count} kit MOSFET instances in the string's switches, at most {size.STRING_SWITCH_INSTANCES}")
    u = unit.size
    print(f"unit: {u.parallel} x {u.device} w {u.width:g} l {u.length:g}, R0 {unit.unit_ohm:.2f} Ohm, "
          f"sigma_u {unit.sigma_u:.3%}")
    print(f"R_HL: {unit.rhl_nominal_ohm:.0f} Ohm typical ({unit.shunts_ohm:.1f} Ohm of closed shunts), "
          f"{unit.rhl_min_ohm:.0f} Ohm at {unit.rhl_min_at} to {unit.rhl_max_ohm:.0f} Ohm at {unit.rhl_max_at}")


def print_prediction(summary):
    for name, entry in summary.items():
        code = "" if entry["code"] is None else f", code {entry['code']}"
        print(f"predicted {name}: {entry['value']:.4g} at {entry['at']}{code}")


def command_size(args):
    spec = specification.load(args.spec)
    # a refused block must leave no sizes behind for the later steps
    report_path(args.build, spec).unlink(missing_ok=True)
    allowance, unit = size.size_unit(spec)
    characterised = Path(args.build) / "characterise"
    switch = size.size_switch(spec, allowance, workdir=characterised / "switch", jobs=args.jobs)
    if not args.schematic_only:
        switch = size.close_on_layout(spec, allowance, switch, args.build, args.jobs)
    shunt = size.size_shunt(spec, allowance, switch, workdir=characterised / "shunt", jobs=args.jobs)
    if not args.schematic_only:
        shunt = size.close_on_layout(spec, allowance, shunt, args.build, args.jobs)
    count = size.check_string_instances(spec, allowance, switch.size, shunt.size)
    block_decoder = decoder.for_spec(spec, switch.size, shunt.size)
    block_count = size.check_block_instances(spec, switch.size, shunt.size, block_decoder)
    current = size.check_supply_current(spec, switch, shunt)

    # the string's figures from the wiper-voltage model, on the curves of the extracted cells where the layout
    # passes ran
    source = "schematic" if args.schematic_only else "extracted"
    results = model_results(spec, switch.size, shunt.size, unit.size, source, args.build, args.jobs)
    summary = predict.worst(spec, results)
    prediction = {"source": source, "worst": summary, "conditions": predict.figures_dict(results)}
    print_sizing(allowance, switch, shunt, unit, current, count)
    print(f"decoder: {len(block_decoder.devices())} kit MOSFET instances, the block {block_count} of "
          f"{size.BLOCK_INSTANCES}")
    print(predict.curve_source_text(source, args.build))
    print_prediction(summary)
    predict.check(spec, summary)
    path = report_path(args.build, spec)
    size.write_report(path, allowance, switch, shunt, unit, current, count, prediction)
    print(f"wrote {path}")
    return 0


def model_results(spec, switch, shunt, unit, source, build, jobs):
    """The model at every condition on the schematic wiper switch's curves or on both extracted switch cells."""
    characterised = Path(build) / "characterise"
    if source == "schematic":
        curves = predict.switch_curves(spec, switch, characterised / "switch", jobs)
    else:
        extracted = predict.extracted_netlists(build, predict.SWITCH_CELLS)
        curves = predict.switch_curves(spec, switch, characterised / "extracted", jobs, source, shunt, extracted)
    return predict.predict(spec, switch, shunt, unit, curves, source=source)


def sized(spec_path, build):
    """The specification and the wiper switch, shunt and unit sizes of its size report."""
    spec = specification.load(spec_path)
    path = report_path(build, spec)
    if not path.exists():
        raise SystemExit(f"{path} is missing, run 'luatap size {spec_path}' first")
    try:
        return spec, size.read_report(path)
    except ValueError as error:
        raise SystemExit(f"{error}, run 'luatap size {spec_path}' again") from None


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
    path = layout.write_areas(Path(args.build) / "layout" / "areas.json", built,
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
    except ValueError as error:
        print(f"luatap: predict: {error}", file=sys.stderr)
        return 2
    print(predict.curve_source_text(source, args.build))
    print(predict.table(results))
    print_prediction(predict.worst(spec, results))
    written = predict.write_csv(Path(args.build) / "predict" / f"{spec.block.name}.csv", results)
    print(f"wrote {written}")
    return 0


def command_rank(args):
    from . import rank

    spec, (switch, shunt, unit) = sized(args.spec, args.build)
    try:
        rank.run(spec, args.spec, switch, shunt, unit, report_path(args.build, spec), args.build, args.jobs,
                 args.out or rank.DOC)
    except specification.SpecError:
        raise
    except ValueError as error:
        print(f"luatap: rank: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="luatap")
    parser.add_argument("--build", default="build", help="output folder")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, function in (("size", command_size), ("netlist", command_netlist), ("layout", command_layout),
                           ("predict", command_predict), ("rank", command_rank)):
        command = sub.add_parser(name)
        command.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
        command.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
        if name == "size":
            command.add_argument("--schematic-only", action="store_true",
                                 help="size on the schematic alone, without the layout and extraction passes")
        if name == "rank":
            command.add_argument("--out", help="the ranking file to write, doc/ranking.rst unless given")
        if name == "predict":
            command.add_argument("--curves", choices=("auto",) + predict.SOURCES, default="auto",
                                 help="source of the switch curves: the schematic wiper switch, the extracted "
                                      "switch cells, or auto, the extracted cells where the build holds them")
        command.set_defaults(function=function)
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except specification.SpecError as error:
        print(f"luatap: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
