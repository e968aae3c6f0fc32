import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import bulk, cli, decoder as decoders, ngspice, size, spec as specification
from .cells import DECODER_CELL, SHUNT_CELL, SWITCH_CELL, UnitSize
from .characterise import ROOT, _base_corners, _limits, spec_conditions
from .netlist import render, render_decoder, render_string
from .units import eng

STATIC_BENCH = ROOT / "benches" / "decoder.sp"
STEP_BENCH = ROOT / "benches" / "decoder_tran.sp"
SWEEP_BENCH = ROOT / "benches" / "string_decoder.sp"
PAIRS = 4
# decoder share of I_Q
IQ_DECODER_SHARE = 1 - size.IQ_SWITCH_SHARE
# forward junction limit
FORWARD_V = 0.3
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}


class BenchError(RuntimeError):
    pass


@dataclass
class StaticResult:
    corner: ngspice.Corner
    wrong_outputs: float
    iq_a: float


@dataclass
class StepResult:
    corner: ngspice.Corner
    nonoverlap_s: list
    nonoverlap_min_s: float
    junction_v: float
    junctions: dict = field(default_factory=dict)
    seconds: float = 0.0


def label(corner):
    return f"{corner.name} {corner.temp:g} C {corner.vdd:g} V"


def static_conditions(spec):
    """Every locked corner at both supplies and at every temperature of the specification."""
    return spec_conditions(spec)


def step_conditions(spec):
    """Every locked process corner at both supply extremes and both temperature extremes."""
    return [base.at(vdd=vdd, temp=temp) for base in _base_corners(_limits(ROOT / "signoff" / "dpp.limits.toml"))
            for vdd in (spec.supply.vcc_min, spec.supply.vcc_max)
            for temp in (spec.temperature.min_c, spec.temperature.max_c)]


def value(text):
    """A SPICE number with an optional scale and unit (1.5f, 1.5fF, 2e-15)."""
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
    match = re.fullmatch(number + r"(meg|mil|[afpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"unparsed value '{text}'")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def net_capacitance(extracted, *ports):
    """Every extracted capacitance that touches the net that the ports make together, each of their pieces
    (PORT__...) included. A capacitor with both ends on that net carries no charge and is left out."""

    def on_net(name):
        return any(name == port or name.startswith(port + "__") for port in ports)

    total, found = 0.0, False
    for line in extracted.splitlines():
        match = CAPACITOR.match(line)
        if not match:
            continue
        ends = on_net(match.group(1)), on_net(match.group(2))
        if any(ends):
            found = True
            if not all(ends):
                total += value(match.group(3))
    if not found:
        raise BenchError(f"no capacitance on net {' '.join(ports)} in the extracted netlist")
    return total


def wiring_loads(switch_extracted, shunt_extracted):
    """The .params of the gate-net wiring capacitance of each switch cell's ON and ONB phase, the ties sharing
    them (OFF on ONB, OFFB on ON)."""
    loads = {}
    for name, text in (("wiper", switch_extracted), ("shunt", shunt_extracted)):
        loads[f"c_{name}_on"] = net_capacitance(text, "ON", "OFFB")
        loads[f"c_{name}_onb"] = net_capacitance(text, "ONB", "OFF")
    return loads


def deck(bench, corner, netlists, params=None):
    lines = Path(bench).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    values = {"vdd": corner.vdd, **(params or {})}
    parts = [title] + [f".param {name}={number:.6g}" for name, number in values.items()]
    parts += [ngspice.header(corner)] + list(netlists) + [body]
    return "\n".join(parts) + "\n"


def folder_of(workdir, corner):
    return Path(workdir) / f"{corner.name}_t{corner.temp:g}_v{corner.vdd:g}"


def parse_static(text, corner):
    found = ngspice.figures(text, ["wrong_outputs", "iq_a"])
    return StaticResult(corner, found["wrong_outputs"][-1], found["iq_a"][-1])


def parse_step(text, corner, seconds=0.0):
    names = [f"nonoverlap_s_{k}" for k in range(PAIRS)] + ["nonoverlap_min_s", "junction_forward_max_v"]
    found = ngspice.figures(text, names)
    junctions = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "junction":
            try:
                junctions[words[1]] = float(words[2])
            except ValueError:
                raise BenchError(f"unparsed junction row '{line.strip()}'") from None
    if not junctions:
        raise BenchError("no junction rows in the output")
    pairs = [found[f"nonoverlap_s_{k}"][-1] for k in range(PAIRS)]
    least = found["nonoverlap_min_s"][-1]
    if not math.isclose(least, min(pairs), rel_tol=1e-6, abs_tol=1e-15):
        raise BenchError(f"nonoverlap_min_s {least:g} is not the least of the pairs {pairs}")
    return StepResult(corner, pairs, least, found["junction_forward_max_v"][-1], junctions, seconds)


def without_capacitors(netlist):
    """The netlist for a DC bench. Capacitors change no DC solution, and the 3248 of the extracted decoder made
    each Newton iteration about ten times slower."""
    return "\n".join(line for line in netlist.splitlines() if not CAPACITOR.match(line)) + "\n"


def run_static(decoder_netlist, corner, workdir):
    text = ngspice.run(deck(STATIC_BENCH, corner, [without_capacitors(decoder_netlist)]), folder_of(workdir, corner))
    return parse_static(text, corner)


def run_step(netlists, loads, corner, workdir):
    start = time.monotonic()
    text = ngspice.run(deck(STEP_BENCH, corner, netlists, loads), folder_of(workdir, corner))
    return parse_step(text, corner, time.monotonic() - start)


def string_cells(spec, switch, shunt, unit):
    string = bulk.for_spec(spec)
    return [render(SWITCH_CELL, size=switch), render(SHUNT_CELL, size=shunt), render("dpp_unit", size=unit),
            render_string(string)]


def check_static(results, iq_limit, vcc_max, temp_max):
    """Refuse a wrong output anywhere and a quiescent current over the decoder's share at the highest temperature,
    at any supply; returns the run of the largest current there."""
    if not results:
        raise BenchError("no static decoder runs to judge")
    worst, highest = None, False
    for result in results:
        if not math.isfinite(result.wrong_outputs) or not math.isfinite(result.iq_a):
            raise BenchError(f"the static bench printed no number at {label(result.corner)}")
        if result.wrong_outputs != 0:
            raise BenchError(f"{result.wrong_outputs:g} wrong outputs at {label(result.corner)}")
        if result.corner.temp == temp_max:
            highest = highest or result.corner.vdd == vcc_max
            if worst is None or result.iq_a > worst.iq_a:
                worst = result
    if not highest:
        raise BenchError(f"no static run at {vcc_max:g} V and {temp_max:g} C")
    if worst.iq_a > iq_limit:
        raise BenchError(f"the decoder draws {eng(worst.iq_a, 'A')} at {label(worst.corner)}, over its share "
                         f"{eng(iq_limit, 'A')}")
    return worst


def check_steps(results):
    """Refuse any shunt pair that does not open before its partner closes; returns the run of the least gap."""
    if not results:
        raise BenchError("no decoder step runs to judge")
    least = None
    for result in results:
        if not math.isfinite(result.nonoverlap_min_s):
            raise BenchError(f"no non-overlap figure at {label(result.corner)}")
        if least is None or result.nonoverlap_min_s < least.nonoverlap_min_s:
            least = result
    if least.nonoverlap_min_s <= 0:
        raise BenchError(f"shunt phases overlap by {eng(-least.nonoverlap_min_s, 's')} at {label(least.corner)}")
    return least


def most_forward(results):
    """The run whose well junction goes furthest forward."""
    if not results:
        raise BenchError("no decoder step runs to read")
    return max(results, key=lambda result: result.junction_v)


def report(static, steps, iq_worst, least, forward, iq_limit):
    lines = ["# Decoder benches", "", "Static bench (benches/decoder.sp), all 256 codes, extracted decoder.", "",
             "| Condition | Wrong outputs | Largest VCC current |", "|---|---|---|"]
    lines += [f"| {label(r.corner)} | {r.wrong_outputs:g} | {eng(r.iq_a, 'A')} |" for r in static]
    lines += ["", f"Largest quiescent current at the highest temperature, {label(iq_worst.corner)}: "
                  f"{eng(iq_worst.iq_a, 'A')}, share {eng(iq_limit, 'A')}.",
              "", "Step bench (benches/decoder_tran.sp), extracted decoder driving the b44 string.", "",
              "| Condition | Least non-overlap of pairs 0 to 3 (ns) | Largest junction forward voltage (V) | Run (s) |",
              "|---|---|---|---|"]
    for r in steps:
        gaps = ", ".join(f"{gap * 1e9:.2f}" for gap in r.nonoverlap_s)
        lines.append(f"| {label(r.corner)} | {gaps} | {r.junction_v:.3f} | {r.seconds:.1f} |")
    over = sum(1 for r in steps if r.junction_v > FORWARD_V)
    lines += ["", f"Least non-overlap {least.nonoverlap_min_s * 1e9:.2f} ns at {label(least.corner)}.",
              f"Largest junction forward voltage {forward.junction_v:.3f} V at {label(forward.corner)} "
              f"({max(forward.junctions, key=forward.junctions.get)}), over {FORWARD_V:g} V at {over} of "
              f"{len(steps)} conditions (not judged here).", ""]
    return "\n".join(lines)


def run(spec, build, jobs, crossings=False):
    """Both benches at their locked conditions, or with crossings at the crossing conditions of the switch."""
    build = Path(build)
    workdir, name = build / "decoder", "report.md"
    if crossings:
        workdir, name = workdir / "crossings", "crossings.md"
    switch, shunt, unit = size.read_report(size.report_path(build, spec), spec)
    block_decoder = decoders.for_spec(spec, switch, shunt)
    if block_decoder.ports != decoders.build(4, 4).ports:
        raise specification.SpecError("block.fine_bits", "the decoder benches are written for the b44 block "
                                      f"(4 fine and 4 coarse bits), not {spec.fine_bits} and {spec.coarse_bits}",
                                      spec.source)
    # no stale report once the run starts
    (workdir / name).unlink(missing_ok=True)
    extracted = {}
    for cell in (DECODER_CELL, SWITCH_CELL, SHUNT_CELL):
        path = build / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing, run 'make extract' first")
        extracted[cell] = path.read_text()
    loads = wiring_loads(extracted[SWITCH_CELL], extracted[SHUNT_CELL])
    netlists = [extracted[DECODER_CELL]] + string_cells(spec, switch, shunt, unit)
    static_set, step_set = static_conditions(spec), step_conditions(spec)
    if crossings:
        from .crossings import switch_crossings

        static_set = step_set = switch_crossings(spec)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        static = list(pool.map(lambda corner: run_static(extracted[DECODER_CELL], corner, workdir / "static"),
                               static_set))
        steps = list(pool.map(lambda corner: run_step(netlists, loads, corner, workdir / "steps"), step_set))
    iq_limit = IQ_DECODER_SHARE * spec.targets.iq_a
    iq_worst = check_static(static, iq_limit, spec.supply.vcc_max, spec.temperature.max_c)
    least = check_steps(steps)
    forward = most_forward(steps)
    text = report(static, steps, iq_worst, least, forward, iq_limit)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / name).write_text(text)
    return text


def sweep(spec, build):
    """The schematic b44 string driven by the schematic decoder over every code at tt, timed."""
    build = Path(build)
    switch, shunt, unit = size.read_report(size.report_path(build, spec), spec)
    block_decoder = decoders.for_spec(spec, switch, shunt)
    corner = ngspice.Corner("tt", "tt", spec.supply.vcc_min, 27.0)
    netlists = [render_decoder(block_decoder)] + string_cells(spec, switch, shunt, unit)
    start = time.monotonic()
    text = ngspice.run(deck(SWEEP_BENCH, corner, netlists), build / "decoder" / "sweep")
    seconds = time.monotonic() - start
    found = ngspice.figures(text, ["vw_least_step_v", "vw_span_v"])
    iterations = re.search(r"iterations\D*=\s*(\d+)", text, re.IGNORECASE)
    if iterations is None:
        raise BenchError("the sweep printed no iteration count")
    least, span = found["vw_least_step_v"][-1], found["vw_span_v"][-1]
    if least <= 0:
        raise BenchError(f"V(W) does not rise at every code (least step {eng(least, 'V')})")
    return (f"string with decoder, {label(corner)}: {seconds:.1f} s, {int(iterations.group(1))} Newton iterations "
            f"over 256 codes, V(W) span {eng(span, 'V', 4)}, least step {eng(least, 'V')}")


def main(argv=None):
    parser = cli.bench_parser("luatap.decoderbench")
    parser.add_argument("--crossings", action="store_true",
                        help="run both benches at the crossing conditions of the switch, outside CI")
    parser.add_argument("--sweep", action="store_true",
                        help="time the string with the decoder over every code at tt instead of the decoder benches")
    return cli.run(parser, benches, argv, (BenchError, ngspice.SimulationError, ValueError, OSError))


def benches(args):
    spec = specification.load(args.spec)
    print(sweep(spec, args.build) if args.sweep else run(spec, args.build, args.jobs, args.crossings))
    return 0


if __name__ == "__main__":
    sys.exit(main())
