from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import pytest

from luatap import arch, bulk, compare, rank, size, spec as specification, stringbench
from luatap.cells import SwitchSize, UnitSize

# the b44 string at the default sizes, with p fingers three times as wide as the n fingers
WIPER = SwitchSize(n_width=74.92, n_fingers=1, p_width=74.92, p_fingers=3)
SHUNT = SwitchSize(n_width=97.88, n_fingers=5, p_width=97.88, p_fingers=15)
UNIT = UnitSize(width=5.73, length=5.59, parallel=2)
WIRE_OHM = 3.4
WIRE_SEGMENT = 5
# the other generators' ngspice runs: a 6-bit single stage (an 8-bit one holds 3072 kit MOSFET instances),
# a binary-weighted string of 4-finger shunts with 5 Ohm from the junction to W, and b44 of long bulk blocks
SS_BITS = 6
BW_SHUNT = SwitchSize(n_width=24.0, n_fingers=4, p_width=72.0, p_fingers=4)
BW_WIRE_OHM = 5.0
LONG = bulk.long_size(UNIT, 4)
GENERATORS = {
    "ss6": (arch.ss_string(SS_BITS), BW_SHUNT, None),
    "bw8": (arch.bw_string(8, BW_WIRE_OHM), BW_SHUNT, None),
    "b44_long": (bulk.b_string(4, 4, long=True), SHUNT, LONG),
}


# tt at 2.7 V and 27 C, ss_res_high at 2.7 V and 85 C, ff_res_low at 5.5 V and -40 C
# the tolerances that the review asked the upward and downward sweeps to agree at
LOOSER = {"reltol": 1e-5, "vntol": 1e-6}
COMPARED = {corner.name: corner for corner in compare.conditions(specification.load("specs/dpp_50k.toml"))}


@pytest.fixture(scope="session")
def string_runs(tmp_path_factory):
    """Every kit run of a string schematic that the tests use, two at a time.

    Each run takes about a minute, mostly Newton iterations of the 560 kit MOSFETs over 256 codes,
    so the runs are made once for the whole session.
    """
    from planted import bench_with

    folder = tmp_path_factory.mktemp("string")
    wires = [0.0] * 16
    wires[WIRE_SEGMENT] = WIRE_OHM
    jobs = {name: (stringbench.run, bulk.b_string(4, 4), WIPER, SHUNT, UNIT, corner, folder / name)
            for name, corner in COMPARED.items()}
    jobs["tt_wire"] = (stringbench.run, bulk.b_string(4, 4, wires), WIPER, SHUNT, UNIT, COMPARED["tt"],
                       folder / "tt_wire")
    jobs["tt_probe_w"] = (bench_with, "stringbench_probe_w.patch", folder / "probe_w", WIPER, SHUNT, UNIT,
                          COMPARED["tt"])
    for name, corner in COMPARED.items():
        jobs[f"{name}_directions"] = (stringbench.directions, bulk.b_string(4, 4), WIPER, SHUNT, UNIT, corner,
                                      folder / f"{name}_directions")
    jobs["tt_directions_reltol_1e-5"] = (partial(stringbench.directions, options=LOOSER), bulk.b_string(4, 4), WIPER,
                                         SHUNT, UNIT, COMPARED["tt"], folder / "tt_directions_reltol_1e-5")
    for name, (string, shunt, long) in GENERATORS.items():
        jobs[name] = (partial(stringbench.run, long=long), string, WIPER, shunt, UNIT, COMPARED["tt"], folder / name)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# the drawn cell areas and the size budget of the default block, for the ranking
RANK_CASES = Path(__file__).parent / "cases" / "rank"
DEFAULT_SPEC = specification.load("specs/dpp_50k.toml")


@pytest.fixture(scope="session")
def areas():
    return rank.read_areas(RANK_CASES / "areas_good.json", DEFAULT_SPEC, WIPER, SHUNT, UNIT)


@pytest.fixture(scope="session")
def budget():
    return size.read_budget(RANK_CASES / "report_good.json", DEFAULT_SPEC)
