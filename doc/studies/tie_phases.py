import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from luatap import bulk, decoder, decoderbench, netlist, ngspice, spec as specification
from luatap.cells import SwitchSize, UnitSize

WIPER = SwitchSize(n_width=24.0, n_fingers=4, p_width=72.0, p_fingers=4)
SHUNT = SwitchSize(n_width=24.0, n_fingers=21, p_width=72.0, p_fingers=21)
UNIT = UnitSize(width=5.73, length=5.59, parallel=2)
WIRING = {"c_wiper_on": 0.0, "c_wiper_onb": 0.0, "c_shunt_on": 0.0, "c_shunt_onb": 0.0}
DELAY_S = 20e-9
CONDITIONS = [ngspice.Corner("tt", "tt", 5.5, -40.0), ngspice.Corner("sf", "sf", 5.5, 85.0)]


def separate(bench):
    """The step bench with each switch's bulk-tie phases on their own nets, each a copy of its gate phase
    20 ns late through an ideal RC and comparator."""
    string = bulk.b_string(4, 4)
    text = Path(bench).read_text()
    head, rest = text.split("\nxstring ", 1)
    instance, tail = rest.split("\n\n", 1)
    ports = [port if port != "GND" else "0" for port in string.ports]
    lines = ["xstring " + " ".join(ports) + " dpp_string"]
    for switch in string.switches:
        on, onb, off, offb = switch.phases
        for source, copy in ((on, offb), (onb, off)):
            lines += [f"rd_{copy} {source} d_{copy} 1meg", f"cd_{copy} d_{copy} 0 {DELAY_S / 1e6:g}",
                      f"bd_{copy} {copy} 0 v = {{vdd}} * (v(d_{copy}) > {{vdd}} / 2)"]
    return head + "\n" + "\n".join(lines) + "\n\n" + tail


def run(case, corner, folder):
    spec = specification.load("specs/dpp_50k.toml")
    cells = [netlist.render_decoder(decoder.default(WIPER, SHUNT))] + decoderbench.string_cells(spec, WIPER, SHUNT, UNIT)
    bench = folder / f"{case}_{corner.name}.sp"
    bench.write_text(Path(decoderbench.STEP_BENCH).read_text() if case == "shared" else separate(decoderbench.STEP_BENCH))
    text = ngspice.run(decoderbench.deck(bench, corner, cells, WIRING), folder / f"{case}_{corner.name}")
    result = decoderbench.parse_step(text, corner)
    worst = max(result.junctions, key=result.junctions.get)
    return case, corner, result.nonoverlap_min_s, result.junction_v, worst


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/studies/tie_phases").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(case, corner) for case in ("shared", "separate") for corner in CONDITIONS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        for case, corner, gap, forward, worst in pool.map(lambda job: run(*job, folder), jobs):
            print(f"{case:8s} {corner.name} {corner.temp:g} C {corner.vdd:g} V: least gap {gap * 1e9:.2f} ns, "
                  f"largest junction forward voltage {forward:.3f} V ({worst})")
