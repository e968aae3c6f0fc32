import argparse
import os
import sys
from dataclasses import asdict
from pathlib import Path

from . import netlist, size, spec as specification

DEFAULT_SPEC = "specs/dpp_50k.toml"


def report_path(build, spec):
    return Path(build) / "size" / f"{spec.block.name}.json"


def command_size(args):
    spec = specification.load(args.spec)
    switch = size.size_switch(spec.targets.wiper_ron_ohm, workdir=Path(args.build) / "characterise" / "switch",
                              jobs=args.jobs)
    if not args.schematic_only:
        switch = size.close_on_layout(switch, args.build, args.jobs)
    if switch.measured_worst_ohm > spec.targets.switch_ron_ohm:
        raise SystemExit(f"switch R_on {switch.measured_worst_ohm:.1f} Ohm is over {spec.targets.switch_ron_ohm} Ohm")
    block = spec.block
    unit = size.size_unit(block.rhl_nominal_ohm, spec.targets.rhl_ohm.min, spec.targets.rhl_ohm.max,
                          block.bits, block.bits - block.fine_bits, spec.targets.sigma_u)
    path = report_path(args.build, spec)
    size.write_report(path, switch, unit)
    print(f"switch: {switch.size.n_fingers} x {switch.size.n_width} um n, {switch.size.p_fingers} x "
          f"{switch.size.p_width} um p, worst R_on {switch.measured_worst_ohm:.1f} Ohm at {switch.worst_corner} "
          f"{switch.worst_temp:g} C, V_A {switch.worst_va:.2f} V (predicted {switch.predicted_worst_ohm:.1f})")
    if switch.extracted_worst_ohm is not None:
        print(f"switch, extracted: worst R_on {switch.extracted_worst_ohm:.1f} Ohm at {switch.extracted_corner}, "
              f"{switch.extracted_passes} layout passes")
    print(f"unit: {unit.size.parallel} x res_high_po w {unit.size.width} l {unit.size.length}, "
          f"R0 {unit.unit_ohm:.2f} Ohm, sigma_u {unit.sigma_u:.3%}, R_HL {unit.rhl_min_ohm:.0f} to "
          f"{unit.rhl_max_ohm:.0f} Ohm")
    print(f"wrote {path}")
    return 0


def sizes(args):
    spec = specification.load(args.spec)
    path = report_path(args.build, spec)
    if not path.exists():
        raise SystemExit(f"{path} is missing; run 'luatap size {args.spec}' first")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="luatap")
    parser.add_argument("--build", default="build", help="output folder")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, function in (("size", command_size), ("netlist", command_netlist), ("layout", command_layout)):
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
