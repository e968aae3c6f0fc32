from pathlib import Path

import numpy as np
import pytest

from luatap import bulk, netlist, ngspice, stringbench
from luatap.cells import SwitchSize, UnitSize

CASES = Path(__file__).parent / "cases" / "stringbench"

WIPER = SwitchSize(n_width=24, n_fingers=4, p_width=72, p_fingers=4)
SHUNT = SwitchSize(n_width=24, n_fingers=21, p_width=72, p_fingers=21)
UNIT = UnitSize(width=5.73, length=5.59, parallel=2)
TT = ngspice.Corner("tt", "tt", 2.7, 27.0)

READERS = {"run1": stringbench.read_run1, "run2": stringbench.read_run2}


# output files

@pytest.mark.parametrize("run", READERS)
def test_reader_takes_one_row_per_code(run):
    columns = READERS[run](CASES / f"{run}_good.txt", 4)
    assert list(columns["code"]) == [0, 1, 2, 3]
    assert len(columns) == {"run1": 8, "run2": 7}[run]


@pytest.mark.parametrize("case", ["columns", "wide", "short", "long", "garbled", "nan", "order", "offset"])
@pytest.mark.parametrize("run", READERS)
def test_reader_refuses_a_bad_file(run, case):
    with pytest.raises(ngspice.SimulationError):
        READERS[run](CASES / f"{run}_{case}.txt", 4)


@pytest.mark.parametrize("run", READERS)
def test_reader_refuses_a_missing_file(run):
    with pytest.raises(ngspice.SimulationError, match="not written"):
        READERS[run](CASES / f"{run}_absent.txt", 4)


def test_reader_refuses_another_code_count():
    with pytest.raises(ngspice.SimulationError, match="rows"):
        stringbench.read_run1(CASES / "run1_good.txt", 5)


def test_figures_from_the_columns():
    figures = stringbench.figures(stringbench.read_run1(CASES / "run1_good.txt", 4),
                                  stringbench.read_run2(CASES / "run2_good.txt", 4))
    assert figures.rhl[0] == pytest.approx((2.699999945849 - 5.415077141254e-08) / 5.415061741587e-05)
    assert figures.rw[1] == pytest.approx((1.399967562804e-02 - 1.374062759023e-02) / 10e-6)
    assert figures.rwl[2] == pytest.approx((2.214929389291e-02 - 5.415076540784e-08) / 5.415062991156e-05)
    assert figures.rhw[3] == pytest.approx((2.699999945849 - 3.269207552004e-02) / 5.415059399950e-05)
    assert np.all(figures.rw > 0) and np.all(figures.rhw > 0)


def test_times_need_every_figure():
    text = ("Netlist loading time = 0.5\nSubckt and Param expansion time = 2.1\nNetlist parsing time = 0.8\n"
            "Total elapsed time (seconds) = 3.000 \nTotal elapsed time (seconds) = 40.000 \n"
            "Total iterations = 10612\n")
    with pytest.raises(ngspice.SimulationError, match="elapsed"):
        stringbench.read_times(text)
    times = stringbench.read_times(text + "Total elapsed time (seconds) = 70.500 \n")
    assert times["expansion"] == 2.1
    assert times["run 1"] == pytest.approx(37.0)
    assert times["run 2"] == pytest.approx(30.5)
    assert times["iterations"] == 10612
    with pytest.raises(ngspice.SimulationError, match="expansion"):
        stringbench.read_times(text.replace("Subckt and Param", "Param"))
    with pytest.raises(ngspice.SimulationError, match="iteration"):
        stringbench.read_times(text.replace("Total iterations", "iterations") + "Total elapsed time (seconds) = 7 \n")


# deck

def test_shunt_is_the_switch_at_the_shunt_size():
    text = netlist.render("dpp_shunt", size=SHUNT)
    assert ".subckt dpp_shunt A B ON ONB OFF OFFB VCC GND" in text
    assert ".ends dpp_shunt" in text
    assert "dpp_switch" not in "\n".join(line for line in text.splitlines() if line.startswith("."))
    assert sum(1 for line in text.splitlines() if line.startswith("XMN")) == SHUNT.n_fingers
    assert sum(1 for line in text.splitlines() if line.startswith("XMP")) == SHUNT.p_fingers


def test_deck_keeps_to_one_solver_and_tight_tolerances():
    text = stringbench.deck(bulk.b_string(2, 2), WIPER, SHUNT, UNIT, TT)
    options = next(line for line in text.splitlines() if line.startswith(".options"))
    assert "klu" not in text.lower()
    assert "reltol=1e-07" in options and "vntol=1e-09" in options


def test_up_and_down_sweeps_are_read_in_code_order(tmp_path):
    (tmp_path / "up.txt").write_text("0 0.1\n1 0.2\n2 0.3\n")
    (tmp_path / "down.txt").write_text("2 0.31\n1 0.2\n0 0.1\n")
    up = stringbench.read_vw(tmp_path / "up.txt", 3)
    down = stringbench.read_vw(tmp_path / "down.txt", 3, descending=True)
    found = stringbench.Directions(up, down, 0.01, 30, 20, 1.0)
    assert found.apart_lsb.tolist() == pytest.approx([0, 0, 1.0])
    assert found.worst_code == 2
    # the larger difference found in either order of the two sweeps
    assert stringbench.Directions(down, up, 0.01, 30, 20, 1.0).worst_code == 2


@pytest.mark.parametrize("text, descending", [("0 0.1\n1 0.2\n2 0.3\n", True), ("2 0.3\n1 0.2\n0 0.1\n", False),
                                              ("0 0.1\n1 0.2\n", False), ("0 0.1\n1 nan\n2 0.3\n", False),
                                              ("0 0.1\n1 0.2 7\n2 0.3\n", False), ("", False)])
def test_garbled_sweeps_fail(tmp_path, text, descending):
    (tmp_path / "up.txt").write_text(text)
    with pytest.raises(ngspice.SimulationError):
        stringbench.read_vw(tmp_path / "up.txt", 3, descending)
    with pytest.raises(ngspice.SimulationError, match="not written"):
        stringbench.read_vw(tmp_path / "missing.txt", 3)


def ideal_run(monkeypatch, tmp_path, string):
    # ideal cells in place of the kit, so that every figure has an exact value
    ideal = (CASES / "ideal_cells.sp").read_text()
    monkeypatch.setattr(stringbench, "cells", lambda string, *sizes: ideal + netlist.render_string(string))
    monkeypatch.setattr(ngspice, "header", lambda corner: f".temp {corner.temp}\n")
    return stringbench.run(string, WIPER, SHUNT, UNIT, TT, tmp_path)


def ideal_parts(string, code):
    """R_WL, R_HW and R_W of the ideal cells at one code, the first two with the tap hold in series."""
    unit, wiper, shunt, hold = 195.0, 40.0, 11.0, 1 / stringbench.HOLD_SIEMENS
    lower = upper = 0.0
    for k in range(string.coarse_bits):
        block = 2**string.fine_bits * 2**k * unit
        bypassed = block * shunt / (block + shunt)
        closed_low = (code >> (string.fine_bits + k)) & 1 == 0
        lower += bypassed if closed_low else block
        upper += block if closed_low else bypassed
    fine = code % 2**string.fine_bits
    return lower + fine * unit + hold, upper + (2**string.fine_bits - fine) * unit + hold, wiper


def test_ideal_string_gives_exact_figures(monkeypatch, tmp_path):
    string = bulk.b_string(2, 3)
    figures = ideal_run(monkeypatch, tmp_path, string)
    expected = np.array([ideal_parts(string, code) for code in range(string.codes)])
    assert figures.rwl == pytest.approx(expected[:, 0], rel=1e-7)
    assert figures.rhw == pytest.approx(expected[:, 1], rel=1e-7)
    string_ohm = expected[:, 0] + expected[:, 1] - 2 / stringbench.HOLD_SIEMENS
    assert figures.rhl == pytest.approx(string_ohm, rel=1e-7)
    assert figures.rw == pytest.approx(expected[:, 2], rel=1e-6)
    ratio = (expected[:, 0] - 1 / stringbench.HOLD_SIEMENS) / string_ohm
    assert figures.vw == pytest.approx(figures.vl + (figures.vh - figures.vl) * ratio, abs=1e-9)
    assert figures.vtap == pytest.approx(figures.vw, abs=1e-9)


def test_phases_close_what_the_string_says(tmp_path):
    string = bulk.b_string(2, 3)
    probes = " ".join(f"v({switch.phases[0]}) v({switch.phases[1]})" for switch in string.switches)
    text = "\n".join([
        "phase check",
        ".param vdd=2.7",
        "vcode code 0 dc 0",
        stringbench._env.get_template("stringbench_code.sp.j2").render(string=string),
        ".control",
        "set wr_singlescale",
        f"dc vcode 0 {string.codes - 1} 1",
        f"wrdata phases.txt {probes}",
        ".endc",
        ".end",
    ]) + "\n"
    ngspice.run(text, tmp_path)
    data = np.loadtxt(tmp_path / "phases.txt")
    for index, switch in enumerate(string.switches):
        closed = np.array([switch.closed(code, string.fine_bits) for code in range(string.codes)])
        assert np.array_equal(data[:, 1 + 2 * index], np.where(closed, 2.7, 0.0)), switch.name
        assert np.array_equal(data[:, 2 + 2 * index], np.where(closed, 0.0, 2.7)), switch.name


def test_missing_kit_corner_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        stringbench.run(bulk.b_string(2, 2), WIPER, SHUNT, UNIT, ngspice.Corner("nokit", "nokit"), tmp_path)


# the b44 string on the kit at tt, once as it is and once with run 2 holding W (tests/conftest.py)

def test_wiper_rises_with_the_code(string_runs):
    figures = string_runs["tt"]
    assert np.all(np.diff(figures.vw) > 0)


def test_wiper_ends_within_half_an_lsb(string_runs):
    figures = string_runs["tt"]
    lsb = (figures.vh - figures.vl) / 256
    assert abs(figures.vw[0] - figures.vl[0]) < 0.5 * lsb[0]
    assert abs(figures.vw[255] - (figures.vh[255] - lsb[255])) < 0.5 * lsb[255]


def test_string_and_wiper_resistance_in_range(string_runs):
    figures = string_runs["tt"]
    assert np.all((figures.rhl > 40e3) & (figures.rhl < 60e3))
    # the 4 x 32 um switch of an earlier release spanned 19 Ohm to 33 Ohm at tt, 2.7 V, so the 74.92 um one
    # spans about 33 Ohm to 56 Ohm
    assert np.all((figures.rw > 25.0) & (figures.rw < 70.0))


def test_parts_add_up_to_the_string(string_runs):
    figures = string_runs["tt"]
    assert np.all(np.abs(figures.rwl + figures.rhw - figures.rhl) / figures.rhl < 1e-4)
    assert figures.times["expansion"] > 0 and figures.times["run 2"] > 0


def test_holding_w_adds_two_wiper_resistances(string_runs):
    probe_w = string_runs["tt_probe_w"]
    miss = (probe_w["rwl"] + probe_w["rhw"] - probe_w["rhl"]) / probe_w["rhl"]
    assert np.all(miss > 5e-4)
    assert miss == pytest.approx(2 * probe_w["rw"] / probe_w["rhl"], rel=0.2)
