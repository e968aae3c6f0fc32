"""V(W) of an upward against a downward code sweep of the sized b44 string at the three compared conditions, at
the bench's tolerances and at reltol 1e-5.

Run from the project root after `make size`: .venv/bin/python doc/studies/sweep_directions.py OUTDIR
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from luatap import bulk, compare, size, spec as specification, stringbench

LOOSER = {"reltol": 1e-5, "vntol": 1e-6}


def main(outdir):
    spec = specification.load("specs/dpp_50k.toml")
    switch, shunt, unit = size.read_report("build/size/dpp_b44.json")
    jobs = [(corner, options) for corner in compare.conditions(spec) for options in (None, LOOSER)]

    def one(job):
        corner, options = job
        tag = "reltol 1e-5" if options else "bench"
        found = stringbench.directions(bulk.for_spec(spec), switch, shunt, unit, corner,
                                       Path(outdir) / f"{corner.name}_{tag.replace(' ', '_')}", options)
        return (f"{corner.name} {corner.temp:g} C {corner.vdd:g} V, {tag}: {found.apart_lsb.max():.3g} LSB at code "
                f"{found.worst_code}, {found.iterations_up / 256:.2f} and {found.iterations_down / 256:.2f} "
                f"iterations a code up and down, {found.seconds:.1f} s")

    with ThreadPoolExecutor(max_workers=2) as pool:
        lines = list(pool.map(one, jobs))
    Path(outdir).mkdir(parents=True, exist_ok=True)
    (Path(outdir) / "directions.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/studies/sweep_directions")
