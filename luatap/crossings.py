import sys
from pathlib import Path

from . import cli, ngspice, size, spec as specification
from .characterise import characterise_switch
from .units import eng


def switch_crossings(spec):
    """Conditions that the characterisation set does not combine: transistors and resistors at opposite corners."""
    low, high = spec.supply.vcc_min, spec.supply.vcc_max
    cold, hot = spec.temperature.min_c, spec.temperature.max_c
    return [
        ngspice.Corner("ss_res_low_hot_low_vcc", "ss", low, hot, "low", "low"),
        ngspice.Corner("ss_res_low_cold_low_vcc", "ss", low, cold, "low", "low"),
        ngspice.Corner("ff_res_high_cold_low_vcc", "ff", low, cold, "high", "high"),
        ngspice.Corner("ff_res_high_hot_high_vcc", "ff", high, hot, "high", "high"),
        ngspice.Corner("sf_res_high_cold_low_vcc", "sf", low, cold, "high", "high"),
        ngspice.Corner("fs_res_low_hot_high_vcc", "fs", high, hot, "low", "low"),
    ]


def main(argv=None):
    return cli.run(cli.bench_parser("luatap.crossings"), crossing_runs, argv)


def crossing_runs(args):
    spec = specification.load(args.spec)
    switch, _, _ = size.read_report(size.report_path(args.build, spec), spec)
    crossings = switch_crossings(spec)
    points = characterise_switch(switch, crossings, Path(args.build) / "crossings" / "switch", args.jobs)
    lines = ["| Condition | Process | Resistors | VCC (V) | T (C) | Worst R_on | at V_A | Off-leakage |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, point in zip(crossings, points):
        lines.append(f"| {corner.name} | {corner.process} | {corner.res} | {corner.vdd:g} | {corner.temp:g} | "
                     f"{eng(point.ron_max, 'Ohm')} | {eng(point.v_at_max, 'V')} | {eng(point.ioff_max, 'A')} |")
    text = "\n".join(lines) + "\n"
    out = Path(args.build) / "crossings" / "switch.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
