import sys
import time
from pathlib import Path

from . import bulk, cli, predict, stringbench
from .characterise import spec_conditions


def main(argv=None):
    return cli.run(cli.bench_parser("luatap.bench_model"), timing, argv)


def timing(args):
    spec, (switch, shunt, unit) = cli.sized(args.spec, args.build)
    curves = predict.switch_curves(spec, switch, Path(args.build) / "characterise" / "switch", args.jobs)

    # model timing
    start = time.perf_counter()
    predict.predict(spec, switch, shunt, unit, curves)
    model_seconds = time.perf_counter() - start
    per_condition = model_seconds / len(curves)

    # ngspice timing, first condition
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
