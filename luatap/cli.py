import argparse
import json
import os
import sys
from pathlib import Path

from . import netlist, size, spec as specification

DEFAULT_SPEC = "specs/dpp_50k.toml"


def report_path(build, spec):
    return Path(build) / "size" / f"{spec.block.name}.json"


def print_sizing(allowance, switch, unit, current):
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
    u = unit.size
    print(f"unit: {u.parallel} x {u.device} w {u.width:g} l {u.length:g}, R0 {unit.unit_ohm:.2f} Ohm, "
          f"sigma_u {unit.sigma_u:.3%}")
    print(f"R_HL: {unit.rhl_nominal_ohm:.0f} Ohm typical ({unit.shunts_ohm:.1f} Ohm of closed shunts), "
          f"{unit.rhl_min_ohm:.0f} Ohm at {unit.rhl_min_at} to {unit.rhl_max_ohm:.0f} Ohm at {unit.rhl_max_at}")


def command_size(args):
    spec = specification.load(args.spec)
    allowance, unit = size.size_unit(spec)
    switch = size.size_switch(spec, allowance, workdir=Path(args.build) / "characterise" / "switch", jobs=args.jobs)
    if not args.schematic_only:
        switch = size.close_on_layout(spec, allowance, switch, args.build, args.jobs)
    current = size.check_supply_current(spec, allowance, switch)
    path = report_path(args.build, spec)
    size.write_report(path, allowance, switch, unit, current)
    print_sizing(allowance, switch, unit, current)
    print(f"wrote {path}")
    return 0


def sizes(args):
    spec = specification.load(args.spec)
    path = report_path(args.build, spec)
    if not path.exists():
        raise SystemExit(f"{path} is missing, run 'luatap size {args.spec}' first")
    return size.read_report(path)


def command_netlist(args):
    switch, unit = sizes(args)
    for path in netlist.write_cells(Path(args.build) / "netlist", switch=switch, unit=unit):
        print(f"wrote {path}")
    return 0


def command_layout(args):
    from . import layout

    switch, unit = sizes(args)
    layout.build_all(args.build, switch=switch, unit=unit)
    return 0


def command_predict(args):
    from . import predict

    spec = specification.load(args.spec)
    path = report_path(args.build, spec)
    if not path.exists():
        raise SystemExit(f"{path} is missing, run 'luatap size {args.spec}' first")
    try:
        switch, shunt, unit = predict.sizes(json.loads(path.read_text()))
    except ValueError as error:
        raise SystemExit(f"{path}: {error}, run 'luatap size {args.spec}' again")
    curves = predict.switch_curves(spec, switch, Path(args.build) / "characterise" / "switch", args.jobs)
    results = predict.predict(spec, switch, shunt, unit, curves)
    print(predict.table(results))
    for name, entry in predict.worst(spec, results).items():
        code = "" if entry["code"] is None else f", code {entry['code']}"
        print(f"worst {name}: {entry['value']:.4g} at {entry['at']}{code}")
    written = predict.write_csv(Path(args.build) / "predict" / f"{spec.block.name}.csv", results)
    print(f"wrote {written}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="luatap")
    parser.add_argument("--build", default="build", help="output folder")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, function in (("size", command_size), ("netlist", command_netlist), ("layout", command_layout),
                           ("predict", command_predict)):
        command = sub.add_parser(name)
        command.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
        command.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
        if name == "size":
            command.add_argument("--schematic-only", action="store_true",
                                 help="size on the schematic alone, without the layout and extraction passes")
        command.set_defaults(function=function)
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except specification.SpecError as error:
        print(f"luatap: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
