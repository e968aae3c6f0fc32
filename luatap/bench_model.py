import argparse
import sys
import time
from pathlib import Path

from . import bulk, predict, stringbench
from .cli import sized
from .characterise import spec_conditions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m luatap.bench_model")
    parser.add_argument("spec", nargs="?", default="specs/dpp_50k.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    spec, (switch, shunt, unit) = sized(args.spec, args.build)
    curves = predict.switch_curves(spec, switch, Path(args.build) / "characterise" / "switch", args.jobs)

    # the model, every code at every condition
    start = time.perf_counter()
    predict.predict(spec, switch, shunt, unit, curves)
    model_seconds = time.perf_counter() - start
    per_condition = model_seconds / len(curves)

    # one ngspice run of the string's schematic at the first condition
    corner = spec_conditions(spec)[0]
    start = time.perf_counter()
    folder = Path(args.build) / "bench_model" / corner.name
    run = stringbench.run(bulk.for_spec(spec), switch, shunt, unit, corner, folder)
    ngspice_seconds = time.perf_counter() - start

    print(f"model: {len(curves)} conditions x {2**spec.bits} codes in {model_seconds:.2f} s, "
          f"{per_condition * 1e3:.1f} ms a condition")
    print(f"ngspice: string schematic at {predict.condition_text(corner)} in {ngspice_seconds:.1f} s, of which "
          f"{run.times['run 1']:.1f} s for the normal and loaded sweeps and {run.times['run 2']:.1f} s for the "
          f"two part sweeps")
    print(f"ratio: {ngspice_seconds / per_condition:.0f} times faster per condition")
    return 0


if __name__ == "__main__":
    sys.exit(main())
