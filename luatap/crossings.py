import argparse
import sys
from pathlib import Path

from . import ngspice, size
from .characterise import characterise_switch

# conditions that the locked corners do not combine: slow and cold, fast and hot at low
# supply, and the extremes at the other supply
SWITCH_CROSSINGS = [
    ngspice.Corner("ss_cold_high_vcc", "ss", 5.5, -40.0, "high", "high"),
    ngspice.Corner("ss_hot_high_vcc", "ss", 5.5, 85.0, "high", "high"),
    ngspice.Corner("ff_hot_low_vcc", "ff", 2.7, 85.0, "low", "low"),
    ngspice.Corner("ff_cold_high_vcc", "ff", 5.5, -40.0, "low", "low"),
    ngspice.Corner("sf_cold_low_vcc", "sf", 2.7, -40.0),
    ngspice.Corner("fs_hot_high_vcc", "fs", 5.5, 85.0),
    ngspice.Corner("ss_res_low", "ss", 2.7, 85.0, "low", "low"),
    ngspice.Corner("ff_res_high", "ff", 2.7, -40.0, "high", "high"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="luatap.crossings")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    switch, _ = size.read_report(Path(args.build) / "size" / "dpp_b44.json")
    points = characterise_switch(switch, SWITCH_CROSSINGS, Path(args.build) / "crossings" / "switch", args.jobs)
    lines = ["| Condition | Process | VCC (V) | T (C) | Worst R_on (Ohm) | at V_A (V) | Off-leakage (A) |",
             "|---|---|---|---|---|---|---|"]
    for corner, point in zip(SWITCH_CROSSINGS, points):
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | "
                     f"{point.ron_max:.1f} | {point.v_at_max:.2f} | {point.ioff_max:.3g} |")
    text = "\n".join(lines) + "\n"
    out = Path(args.build) / "crossings" / "switch.md"
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
