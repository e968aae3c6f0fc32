"""Resistance from each source and drain terminal of a generator-drawn pass device to its contact, as Magic's
resistance extraction models it, with and without dummy fingers.

Run from the project root: .venv/bin/python doc/studies/outer_contact.py OUTDIR
Each case draws one nfet_g5v0d10v5 or pfet_g5v0d10v5 with the kit's generator (L 0.5 um, guard ring), labels
every diffusion contact as a port and extracts it with the commands and settings that signoff uses for a cell of
parasitics "rc" (extresist threshold 0, tolerance 1e-6, simplify off). The terminal resistance is the resistance
between a device's terminal node and the port of its contact, with every other port open.
"""
import sys
from pathlib import Path

import numpy as np

from luatap.layout import magic

# (generator, width in um, fingers)
CASES = [
    ("nfet_g5v0d10v5", 8.0, 2), ("nfet_g5v0d10v5", 16.0, 2), ("nfet_g5v0d10v5", 20.0, 2),
    ("nfet_g5v0d10v5", 32.0, 4), ("nfet_g5v0d10v5", 64.0, 2), ("nfet_g5v0d10v5", 100.0, 2),
    ("pfet_g5v0d10v5", 32.0, 4), ("pfet_g5v0d10v5", 96.0, 2),
]

DRAW = """
set params [dict merge [sky130::sky130_fd_pr__{device}_defaults] [dict create w {w} l 0.5 nf {nf} guard 1 topc 1 botc 0]]
load dev -silent
box 0 0 0 0
sky130::sky130_fd_pr__{device}_draw $params
"""

LABEL = """
load dev
select top cell
foreach {{x y}} {{{points}}} {{
    box ${{x}}i ${{y}}i ${{x}}i ${{y}}i
    label C$::k c locali
    port make
    incr ::k
}}
gds write dev.gds
"""

EXTRACT = """
crashbackups stop
drc off
gds read dev.gds
load dev
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o dev.spice
"""


def contact_points(mag, layer):
    """Centres of the tall contact tiles of a device, in Magic's internal units, from the left."""
    boxes, current = [], None
    for line in Path(mag).read_text().splitlines():
        words = line.split()
        if words[:1] == ["<<"]:
            current = words[1]
        elif words[:1] == ["rect"] and current == layer:
            x0, y0, x1, y1 = (int(v) for v in words[1:5])
            if y1 - y0 > x1 - x0:
                boxes.append((x0, y0, x1, y1))
    return [((x0 + x1) // 2, (y0 + y1) // 2) for x0, y0, x1, y1 in sorted(boxes)]


def terminal_resistances(spice):
    """(device, [(terminal, ohm) for drain and source]) of every device of an extracted netlist."""
    resistors, devices = [], []
    for line in Path(spice).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("R"):
            resistors.append((words[1], words[2], float(words[3])))
        elif words and words[0].startswith("X") and "fet" in line:
            devices.append(words)
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        i, j = index[a], index[b]
        conductance[[i, j], [i, j]] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm

    def between(port, node):
        # the port's own net, every other net being apart from it
        keep = [index[name] for name in nodes if name.startswith(port + ".")]
        current = np.zeros(len(keep))
        current[keep.index(index[node])] = 1.0
        solved = np.linalg.solve(conductance[np.ix_(keep, keep)], current)
        return solved[keep.index(index[node])]

    return [(words[0], [(node, between(node.split(".")[0], node)) for node in (words[1], words[3])])
            for words in devices]


def run_case(outdir, device, width, fingers):
    folder = Path(outdir) / f"{device}_w{width:g}_nf{fingers}"
    contact = "mvndiffc" if device.startswith("n") else "mvpdiffc"
    magic.run(DRAW.format(device=device, w=width, nf=fingers) + "save dev\n", folder, "draw",
              ["dev.mag"])
    points = " ".join(f"{x} {y}" for x, y in contact_points(folder / "dev.mag", contact))
    magic.run("set ::k 0\n" + LABEL.format(points=points), folder, "label", ["dev.gds"])
    magic.run(EXTRACT, folder, "extract", ["dev.spice"])
    return terminal_resistances(folder / "dev.spice")


def main(outdir):
    for device, width, fingers in CASES:
        found = run_case(outdir, device, width, fingers)
        outer = [ohm for _, terminals in found for node, ohm in terminals if node.split(".")[0] in
                 ("C0", f"C{fingers}")]
        inner = [ohm for _, terminals in found for node, ohm in terminals if node.split(".")[0] not in
                 ("C0", f"C{fingers}")]
        print(f"{device} {fingers} x {width:g} um: outermost contacts {max(outer):.2f} Ohm, "
              f"inner contacts {max(inner):.2f} Ohm")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/studies/outer_contact")
