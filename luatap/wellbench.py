import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cli, ngspice, size, spec as specification
from .cells import SHUNT_CELL, SWITCH_CELL
from .characterise import BENCH_CELL, ROOT, bench_deck, spec_conditions
from .netlist import render
from .units import eng

BENCH = ROOT / "benches" / "switch_wells.sp"
# well distance limit
WELL_LIMIT_V = 0.01
# wells row: V(A), R_on, closed copies, open copies (B at GND, at VCC), BN then BP
COLUMNS = 14
POINTS = 26
VA_TOLERANCE = 1e-3
# released start conductance
RELEASED = 1e-3


class BenchError(RuntimeError):
    pass


@dataclass
class WellResult:
    cell: str
    corner: ngspice.Corner
    ron_max_ohm: float
    on_bn_v: float
    on_bp_v: float
    off_bn_v: float
    off_bp_v: float
    start_bn_v: float
    start_bp_v: float

    # judged distances
    DISTANCES = ("on_bn_v", "on_bp_v", "off_bn_v", "off_bp_v", "start_bn_v", "start_bp_v")


def label(result):
    corner = result.corner
    return f"{result.cell} at {corner.name} {corner.temp:g} C {corner.vdd:g} V"


def parse(text, cell, corner):
    """The largest well distances of one run from its 'wells' rows."""
    try:
        rows = ngspice.table(text, "wells")
    except ngspice.SimulationError as error:
        raise BenchError(f"{cell} at {corner.name}: {error}") from None
    if len(rows) != POINTS:
        raise BenchError(f"{cell} at {corner.name}: {len(rows)} terminal voltages, expected {POINTS}")
    for k, row in enumerate(rows):
        if len(row) != COLUMNS or not all(math.isfinite(number) for number in row):
            raise BenchError(f"{cell} at {corner.name}: garbled row {row}")
        expected = k / (POINTS - 1) * corner.vdd
        if abs(row[0] - expected) > VA_TOLERANCE:
            raise BenchError(f"{cell} at {corner.name}: V(A) of step {k} is {row[0]:g} V, not {expected:g} V")
        if row[1] <= 0:
            raise BenchError(f"{cell} at {corner.name}: R_on {row[1]:g} Ohm at V(A) {row[0]:g} V is not positive")
    try:
        released = ngspice.table(text, "released")
    except ngspice.SimulationError as error:
        raise BenchError(f"{cell} at {corner.name}: {error}") from None
    if len(released) != POINTS or any(len(row) != 1 or not abs(row[0]) <= RELEASED for row in released):
        raise BenchError(f"{cell} at {corner.name}: the start conductances were not released at every step")
    on = [row[2:6] for row in rows]
    off = [row[6:14] for row in rows]
    # copy pairs, start low then high
    bn_pairs = [(r[0], r[2]) for r in on] + [(r[i], r[i + 2]) for r in off for i in (0, 4)]
    bp_pairs = [(r[1], r[3]) for r in on] + [(r[i], r[i + 2]) for r in off for i in (1, 5)]
    return WellResult(
        cell, corner,
        ron_max_ohm=max(abs(row[1]) for row in rows),
        on_bn_v=max(abs(v) for r in on for v in (r[0], r[2])),
        on_bp_v=max(abs(v) for r in on for v in (r[1], r[3])),
        off_bn_v=max(abs(v) for r in off for v in (r[0], r[2], r[4], r[6])),
        off_bp_v=max(abs(v) for r in off for v in (r[1], r[3], r[5], r[7])),
        start_bn_v=max(abs(low - high) for low, high in bn_pairs),
        start_bp_v=max(abs(low - high) for low, high in bp_pairs))


def run_one(netlist, cell, corner, workdir):
    folder = Path(workdir) / cell / f"{corner.name}_t{corner.temp:g}_v{corner.vdd:g}"
    text = ngspice.run(bench_deck(netlist, corner, bench=BENCH), folder)
    return parse(text, cell, corner)


def check(results, limit=WELL_LIMIT_V):
    """Refuse any well further than the limit from its holding potential, or apart by more between the two
    starts; returns the run of the largest figure of each kind."""
    if not results:
        raise BenchError("no well bench runs to judge")
    worst = {}
    for result in results:
        for name in WellResult.DISTANCES:
            figure = getattr(result, name)
            if not math.isfinite(figure):
                raise BenchError(f"{name} is not a number for {label(result)}")
            if name not in worst or figure > getattr(worst[name], name):
                worst[name] = result
    over = [f"{name} {eng(getattr(result, name), 'V')} for {label(result)}" for name, result in worst.items()
            if getattr(result, name) > limit]
    if over:
        raise BenchError(f"wells further than {eng(limit, 'V')}: " + "; ".join(over))
    return worst


def report(results, worst, limit=WELL_LIMIT_V):
    lines = ["# Switch wells", "", "benches/switch_wells.sp on the schematic cells, V_A from GND to VCC in 25 steps, "
             "each well started at GND and at VCC through a conductance released in a sweep.", "",
             "| Cell and condition | R_on max | closed BN-A | closed BP-A | open BN-GND | open BP-VCC | two starts BN | "
             "two starts BP |", "|---|---|---|---|---|---|---|---|"]
    for r in results:
        figures = " | ".join(eng(getattr(r, name), "V") for name in WellResult.DISTANCES)
        lines.append(f"| {label(r)} | {eng(r.ron_max_ohm, 'Ohm')} | {figures} |")
    lines += ["", f"Limit {eng(limit, 'V')} on every figure. Largest:", ""]
    lines += [f"- {name}: {eng(getattr(result, name), 'V')}, {label(result)}" for name, result in worst.items()]
    return "\n".join(lines) + "\n"


def run(spec, build, jobs, crossings=False):
    """Both cells at every condition of the specification, or with crossings at the crossing conditions of the
    switch."""
    build = Path(build)
    workdir, name = build / "wells", "report.md"
    conditions = spec_conditions(spec)
    if crossings:
        from .crossings import switch_crossings

        workdir, name, conditions = workdir / "crossings", "crossings.md", switch_crossings(spec)
    switch, shunt, _ = size.read_report(size.report_path(build, spec), spec)
    # no stale report once the run starts
    (workdir / name).unlink(missing_ok=True)
    # Render under the bench's cell name, which the bench uses to reach the wells.
    netlists = {SWITCH_CELL: render(BENCH_CELL, size=switch), SHUNT_CELL: render(BENCH_CELL, size=shunt)}
    jobs_list = [(cell, corner) for cell in netlists for corner in conditions]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: run_one(netlists[job[0]], job[0], job[1], workdir), jobs_list))
    worst = check(results)
    text = report(results, worst)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / name).write_text(text)
    return text


def main(argv=None):
    parser = cli.bench_parser("luatap.wellbench")
    parser.add_argument("--crossings", action="store_true",
                        help="run the bench at the crossing conditions of the switch, outside CI")
    return cli.run(parser, bench, argv, (BenchError, ngspice.SimulationError, ValueError, OSError))


def bench(args):
    print(run(specification.load(args.spec), args.build, args.jobs, args.crossings))
    return 0


if __name__ == "__main__":
    sys.exit(main())
