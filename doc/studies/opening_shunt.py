"""The well and string nodes of upper shunt 2 on the decoder's code steps, and the same steps with narrower shunt
output stages.

Run from the project root after `make decoder`: .venv/bin/python doc/studies/opening_shunt.py OUTDIR
It reads the sizes of build/size/dpp_b44.json and the extracted decoder of build/extracted.
"""
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from luatap import decoder, decoderbench, netlist, ngspice, size, spec as specification

SPEC = specification.load("specs/dpp_50k.toml")
COLD_HIGH = ngspice.Corner("tt", "tt", 5.5, -40.0)
NO_WIRING = {"c_wiper_on": 0.0, "c_wiper_onb": 0.0, "c_shunt_on": 0.0, "c_shunt_onb": 0.0}
# upper shunt 2 lies between string nodes h3 (terminal A) and h2 (terminal B)
TRACE = ("v(xstring.xsu2.bp) v(xstring.h3) v(xstring.h2) v(vcc) v(uon2) v(uonb2) v(xstring.xsu1.bp)")


def trace(outdir, switch, shunt, unit):
    """The step bench on the extracted decoder with its wiring loads, and the nodes of upper shunt 2."""
    build = Path("build")
    extracted = {cell: (build / "extracted" / f"{cell}.spice").read_text()
                 for cell in ("dpp_decoder", "dpp_switch", "dpp_shunt")}
    loads = decoderbench.wiring_loads(extracted["dpp_switch"], extracted["dpp_shunt"])
    bench = Path(outdir) / "decoder_tran.sp"
    bench.write_text(decoderbench.STEP_BENCH.read_text().replace(".endc", f"wrdata su2.txt {TRACE}\n.endc"))
    cells = [extracted["dpp_decoder"]] + decoderbench.string_cells(SPEC, switch, shunt, unit)
    folder = Path(outdir) / "trace"
    ngspice.run(decoderbench.deck(bench, COLD_HIGH, cells, loads), folder)
    data = np.loadtxt(folder / "su2.txt")
    time, bp, a, b, vcc = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    i = int(np.argmax(bp - vcc))
    j = int(np.argmax(np.maximum(a, b)))
    return (f"upper shunt 2 at {COLD_HIGH.name} {COLD_HIGH.temp:g} C {COLD_HIGH.vdd:g} V: BP {bp[i] - vcc[i]:.3f} V "
            f"over VCC at {time[i] * 1e9:.1f} ns, string node {max(a[j], b[j]):.3f} V at {time[j] * 1e9:.1f} ns")


def narrower(outdir, switch, shunt, unit, scale):
    """The step bench on the schematic decoder without wiring, its shunt stages scale times narrower."""
    sized = decoder.for_spec(SPEC, switch, shunt).size
    fields = dataclasses.replace(sized, shunt_onb_wp=max(1.0, round(sized.shunt_onb_wp / scale, 2)),
                                 shunt_on_wn=max(1.0, round(sized.shunt_on_wn / scale, 2)))
    cells = [netlist.render_decoder(decoder.build(4, 4, fields))] + decoderbench.string_cells(SPEC, switch, shunt,
                                                                                               unit)
    text = ngspice.run(decoderbench.deck(decoderbench.STEP_BENCH, COLD_HIGH, cells, NO_WIRING),
                       Path(outdir) / f"narrower_{scale}")
    result = decoderbench.parse_step(text, COLD_HIGH)
    return (f"shunt stages {scale} times narrower (ONB pull-up {fields.shunt_onb_wp:g} um): least gap "
            f"{result.nonoverlap_min_s * 1e9:.2f} ns, junction {result.junction_v:.3f} V "
            f"({max(result.junctions, key=result.junctions.get)})")


def wider_ties(outdir, switch, shunt, unit, width):
    """The step bench on the schematic decoder without wiring, every tie of the shunt width um wide."""
    wide = dataclasses.replace(shunt, tie_width=width)
    cells = [netlist.render_decoder(decoder.for_spec(SPEC, switch, wide))] + decoderbench.string_cells(
        SPEC, switch, wide, unit)
    text = ngspice.run(decoderbench.deck(decoderbench.STEP_BENCH, COLD_HIGH, cells, NO_WIRING),
                       Path(outdir) / f"ties_{width:g}")
    result = decoderbench.parse_step(text, COLD_HIGH)
    return (f"shunt ties {width:g} um wide: least gap {result.nonoverlap_min_s * 1e9:.2f} ns, junction "
            f"{result.junction_v:.3f} V ({max(result.junctions, key=result.junctions.get)})")


def main(outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    switch, shunt, unit = size.read_report("build/size/dpp_b44.json")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(trace, outdir, switch, shunt, unit)]
        jobs += [pool.submit(narrower, outdir, switch, shunt, unit, scale) for scale in (1, 4, 16, 64)]
        jobs += [pool.submit(wider_ties, outdir, switch, shunt, unit, width) for width in (4.0, 16.0, 64.0)]
        lines = [job.result() for job in jobs]
    (outdir / "opening_shunt.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/studies/opening_shunt")
