import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from luatap import bulk, ngspice, stringbench
from luatap.cells import SwitchSize, UnitSize

WIPER = SwitchSize(n_width=32.0, n_fingers=3, p_width=96.0, p_fingers=3)
SHUNT = SwitchSize(n_width=32.0, n_fingers=16, p_width=96.0, p_fingers=16)
UNIT = UnitSize(width=5.73, length=5.59, parallel=2)
HIGH = ngspice.Corner("tt", "tt", 5.5, 27.0)
LOW = ngspice.Corner("tt", "tt", 2.7, 27.0)
CODES = 256
WORKERS = 2

# The first point of every .dc sweep is a full operating point, so the held point costs the second
# sweep less the first: (second - 2 first)/10. The code sweep follows in the same process.
CONTROL = """.control
set numdgt=12
set wr_singlescale
dc vcode 0 0 1
rusage totiter
dc vcode 0 0.001 0.0001
rusage totiter
{sweep}
.endc
.end
"""
SWEEP = """dc vcode 0 {stop} {step}
rusage totiter
wrdata up.txt v(W)"""


def with_control(deck, sweep=True, step=1):
    body = deck[:deck.index(".control")]
    return body + CONTROL.format(sweep=SWEEP.format(stop=CODES - 1, step=step) if sweep else "")


def string_deck(corner):
    return stringbench.deck(bulk.b_string(4, 4), WIPER, SHUNT, UNIT, corner,
                            template="stringbench_updown.sp.j2", outputs=("up.txt", "down.txt"))


def options(deck, extra):
    return deck.replace(".options reltol=1e-07 vntol=1e-09", f".options reltol=1e-07 vntol=1e-09 {extra}")


def ideal(deck, cell, ohm):
    # a voltage-controlled switch on the ON phase in place of the kit devices
    start = deck.index(f".subckt {cell} ")
    end = deck.index(f".ends {cell}") + len(f".ends {cell}")
    body = (f".subckt {cell} A B ON ONB OFF OFFB VCC GND\nS1 A B ON 0 ideal_{cell}\n"
            f".model ideal_{cell} sw vt=1 vh=0 ron={ohm} roff=1e12\n.ends {cell}")
    return deck[:start] + body + deck[end:]


def plain(deck, vdd):
    """Code 0 with every behavioural source replaced by a plain source and the probes removed."""
    head, rest = deck.split("* selected tap", 1)
    lines = []
    for line in head.splitlines():
        match = re.match(r"^b(\w+) (\w+) 0 v = \{vdd\} \* (.*)$", line)
        if match:
            level = re.sub(r"v\((fine|bit\d)\)", "0", match.group(3))
            lines.append(f"v{match.group(1)} {match.group(2)} 0 dc {vdd * float(eval(level)):g}")
        elif not re.match(r"^b(fine|bit\d) ", line):
            lines.append(line)
    return "\n".join(lines) + "\n" + rest[rest.index(".control"):]


def no_probes(deck):
    head, rest = deck.split("* selected tap", 1)
    return head + rest[rest.index(".control"):]


def rounded(deck):
    # two sweep points per code: the code source is rounded down, and the sweep steps by half a code
    return deck.replace("vcode code 0 dc 0", "vcode code0 0 dc 0\nbround code 0 v = floor(v(code0) + 0.1)")


def single_deck(corner, body):
    header = f"single device\n.param vdd={corner.vdd}\n" + ngspice.header(corner)
    return (header + ".options reltol=1e-07 vntol=1e-09 itl1=1000 itl2=1000\n" + body
            + "vcode code 0 dc 0\nrcode code 0 1\n" + with_control(".control", sweep=False))


def switch_deck(corner, closed, va):
    cell = string_deck(corner)
    start = cell.index(".subckt dpp_switch ")
    end = cell.index(".ends dpp_switch") + len(".ends dpp_switch")
    on, off = (corner.vdd, 0) if closed else (0, corner.vdd)
    body = (cell[start:end] + f"\nvcc VCC 0 dc {corner.vdd}\nva as 0 dc {va}\nra as A 1000\nrb B 0 1e9\n"
            f"von ON 0 dc {on}\nvonb ONB 0 dc {off}\nvoff OFF 0 dc {off}\nvoffb OFFB 0 dc {on}\n"
            "X1 A B ON ONB OFF OFFB VCC 0 dpp_switch\n")
    return single_deck(corner, body)


def fet_deck(corner, d, g, s, b):
    body = (f"vd d 0 dc {d}\nvg g 0 dc {g}\nvs s 0 dc {s}\nvb b 0 dc {b}\n"
            "X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5\n")
    return single_deck(corner, body)


def jobs():
    high, low = string_deck(HIGH), string_deck(LOW)
    sweep = [
        ("bench, 2.7 V", "bench", with_control(low), 1, LOW),
        ("bench, 5.5 V", "bench", with_control(high), 1, HIGH),
        ("reltol 1e-4", "tolerance", with_control(high.replace("reltol=1e-07", "reltol=0.0001")), 1, HIGH),
        ("reltol 1e-3, vntol 1e-3, abstol 1e-6", "tolerance",
         with_control(high.replace("reltol=1e-07 vntol=1e-09", "reltol=0.001 vntol=0.001 abstol=1e-06")), 1, HIGH),
        ("bypass 0", "tolerance", with_control(options(high, "bypass=0")), 1, HIGH),
        ("pivrel 1e-2", "solver", with_control(options(high, "pivrel=0.01")), 1, HIGH),
        ("pivrel 0.5", "solver", with_control(options(high, "pivrel=0.5")), 1, HIGH),
        ("gmin 1e-10", "diagnostic", with_control(options(high, "gmin=1e-10")), 1, HIGH),
        ("no probes", "bisection", with_control(no_probes(high)), 1, HIGH),
        ("ideal shunts", "bisection", with_control(ideal(high, "dpp_shunt", 8)), 1, HIGH),
        ("ideal wiper switches", "bisection", with_control(ideal(high, "dpp_switch", 40)), 1, HIGH),
        ("ideal switches", "bisection",
         with_control(ideal(ideal(high, "dpp_shunt", 8), "dpp_switch", 40)), 1, HIGH),
        ("two points a code", "sweep", with_control(rounded(high), step=0.5), 2, HIGH),
    ]
    held = [("plain sources, no probes", "bisection", with_control(plain(high, HIGH.vdd), sweep=False), 0, HIGH),
            ("KLU", "solver", with_control(options(high, "klu"), sweep=False), 0, HIGH)]
    for closed in (True, False):
        for va in (0.0015, 2.75, 5.4):
            state = "closed" if closed else "open"
            held.append((f"one switch, {state}, A at {va:g} V", "single", switch_deck(HIGH, closed, va), 0, HIGH))
    for bias in ((5.5, 0, 0, 0), (5.5, 5.5, 0, 0), (0, 0, 0, 0)):
        label = "/".join(f"{v:g}" for v in bias)
        held.append((f"one nfet, d/g/s/b {label} V", "single", fet_deck(HIGH, *bias), 0, HIGH))
    return sweep + held


def simulate(job, outdir):
    name, group, deck, points, corner = job
    folder = outdir / re.sub(r"[^\w]+", "_", name).strip("_")
    text = ngspice.run(deck, folder)
    totals = [int(value) for value in re.findall(r"Total iterations = (\d+)", text)]
    row = {"variant": name, "group": group, "vdd": corner.vdd,
           "held_point": (totals[1] - 2 * totals[0]) / 10, "per_code": None, "vw_lsb": None}
    if points:
        row["per_code"] = (totals[2] - totals[1]) / CODES
        data = np.loadtxt(folder / "up.txt")
        codes = np.isclose(data[:, 0], np.round(data[:, 0]))
        row["vw"] = data[codes, 1]
    return row


def main(outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda job: simulate(job, outdir), jobs()))

    # V(W) against the bench at its own supply, in LSB
    reference = {row["vdd"]: row["vw"] for row in rows if row["variant"].startswith("bench")}
    for row in rows:
        if "vw" in row and len(row["vw"]) == CODES:
            row["vw_lsb"] = float(np.max(np.abs(row["vw"] - reference[row["vdd"]])) / (row["vdd"] / CODES))

    fields = ("variant", "group", "vdd", "held_point", "per_code", "vw_lsb")
    with open(outdir / "iterations.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)

    print(f"{'variant':44} {'group':11} {'vdd':>4} {'held':>6} {'code':>6} {'V(W) LSB':>9}")
    for row in rows:
        code = "" if row["per_code"] is None else f"{row['per_code']:.1f}"
        vw = "" if row["vw_lsb"] is None else f"{row['vw_lsb']:.1e}"
        print(f"{row['variant']:44} {row['group']:11} {row['vdd']:4.1f} {row['held_point']:6.1f} {code:>6} {vw:>9}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: newton.py OUTDIR")
    main(sys.argv[1])
