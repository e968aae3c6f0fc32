import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

from luatap import ngspice, netlist, resistor, size
from luatap.cells import UnitSize
from luatap.ngspice import Corner

SAMPLES = 30
JOBS = 3
HIGH_PO = "sky130_fd_pr__res_high_po"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
# R0 near 500 kOhm / 256
XHIGH_UNIT = UnitSize(width=5.73, length=11.04, parallel=2, device=XHIGH_PO)
UNITS = {HIGH_PO: UnitSize(), XHIGH_PO: XHIGH_UNIT}

# 0.1 V keeps the voltage coefficient of the xhigh_po body under 0.01 %
PROBE = """
xu p 0 0 dpp_unit
vp p 0 dc 0.1
.control
op
let r = 0.1 / abs(i(vp))
echo "r_ohm = $&r"
.endc
.end
"""

BODY_PROBE = """
xr p 0 0 sky130_fd_pr__res_xhigh_po_5p73 l={length}
vp p 0 dc 0.1
.control
op
let rb = (v(xr.x0.t1) - v(xr.x0.t2)) / abs(i(vp))
echo "rb_ohm = $&rb"
.endc
.end
"""


def unit_resistance(unit, corner, workdir, mismatch=False, seed=None):
    deck = ("dpp_unit resistance\n" + ngspice.header(corner, mismatch=mismatch, seed=seed)
            + netlist.render("dpp_unit", size=unit) + PROBE)
    return ngspice.figures(ngspice.run(deck, workdir), ["r_ohm"])["r_ohm"][0]


def as_ngspice_runs(model, unit, condition):
    """The unit as ngspice simulates it.

    The xhigh_po body carries its tempco on the model of a resistor whose r= depends on voltages, and ngspice
    drops that tempco, so the body stays at its value at the model's tnom.
    """
    body_condition = replace(condition, temp=model.body_tempco.tnom) if model.device == XHIGH_PO else condition
    device = model.head(unit.width, condition) + model.body(unit.width, unit.length, body_condition)
    return device / unit.parallel


# hand figures of the kit model

def test_single_195_ohm_device_of_5p73_um_has_0p9_percent_sigma():
    model = resistor.model(HIGH_PO)
    length = model.length_for(5.73, 195.3)
    assert model.device_sigma(5.73, length) == pytest.approx(0.009, rel=0.05)


def test_xhigh_unit_from_the_kit_numbers():
    # 2 x w 5.73 um, l 11.04 um of xhigh_po at tt, res nom, 27 C
    w, l = 5.73, 11.04
    weff = w - 0.056
    # two heads of 188.2 / (weff + 1.41) Ohm, with the head tempco from 25 C
    head = 2 * 188.2 / (weff + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 2 ** 2)
    # 2000 Ohm/sq, tc1 = -1.47e-3 - 5e-7 * 2000 from 25 C
    body = 2000.0 * (l - 0.0592) / weff * (1 + (-1.47e-3 - 5e-7 * 2000.0) * 2 + 2.7e-6 * 2 ** 2)
    device = head + body
    assert head == pytest.approx(53.09, abs=0.01)
    assert body == pytest.approx(3851.49, abs=0.01)

    # 6.3 % / sqrt(w) on each head, drawn apart, and 4.64 % / sqrt(w l) on the body
    head_sigma = math.sqrt(2) * (head / 2) * 0.063 / math.sqrt(w)
    body_sigma = body * 0.0464 / math.sqrt(w * l)
    sigma_u = math.hypot(head_sigma, body_sigma) / device / math.sqrt(2)
    assert device / 2 == pytest.approx(1952.29, abs=0.01)
    assert sigma_u == pytest.approx(0.004073, abs=1e-6)

    model = resistor.model(XHIGH_PO)
    assert model.unit(w, l, 2) == pytest.approx(device / 2, rel=0.005)
    assert model.unit_sigma(w, l, 2) == pytest.approx(sigma_u, rel=0.005)


def test_xhigh_body_tempco_at_27_c():
    model = resistor.model(XHIGH_PO)
    tc1, tc2 = -1.47e-3 - 5e-7 * 2000.0, 2.7e-6
    # d ln R / dT two degrees above tnom
    expected = (tc1 + 2 * tc2 * 2) / (1 + tc1 * 2 + tc2 * 2 ** 2)
    body = [model.body(5.73, 11.04, resistor.Condition(temp=temp)) for temp in (26.5, 27.0, 27.5)]
    assert (body[2] - body[0]) / body[1] == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(-2.471e-3, abs=1e-6)


@pytest.mark.parametrize("device, coefficients", [
    (HIGH_PO, ("sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head")),
    (XHIGH_PO, ("sw_mm_sky130_fd_pr__res_xhigh_po", "sw_mm_sky130_fd_pr__res_generic_po_head")),
])
def test_mismatch_coefficients_are_the_kits(device, coefficients):
    text = (ngspice.kit_root() / ngspice.COMBINED / "continuous" / "models_global.spice").read_text()
    kit = [float(re.search(rf"\+\s*{name}\s*=\s*(\S+)", text).group(1)) for name in coefficients]
    model = resistor.model(device)
    assert (model.body_mismatch, model.head_mismatch) == pytest.approx(kit)


# bad inputs

def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="sky130_fd_pr__res_generic_po"):
        resistor.model("sky130_fd_pr__res_generic_po")


@pytest.mark.parametrize("device", [HIGH_PO, XHIGH_PO])
def test_width_that_is_not_drawn_is_refused(device):
    model = resistor.model(device)
    with pytest.raises(ValueError, match="not a drawn width"):
        model.length_for(5.0, 4000.0)
    with pytest.raises(ValueError, match="not a drawn width"):
        model.resistance(5.0, 10.0)


@pytest.mark.parametrize("device", [HIGH_PO, XHIGH_PO])
def test_length_just_under_the_minimum_is_refused(device):
    model = resistor.model(device)
    assert model.length_for(5.73, model.resistance(5.73, 0.5)) == 0.5
    with pytest.raises(ValueError, match="minimum"):
        model.length_for(5.73, model.resistance(5.73, 0.49))
    with pytest.raises(ValueError, match="head resistance"):
        model.length_for(5.73, 0.99 * model.head(5.73))


def test_unknown_corner_is_refused():
    model = resistor.model(XHIGH_PO)
    with pytest.raises(ValueError, match="res corner"):
        model.resistance(5.73, 10.0, resistor.Condition(res="typical"))
    with pytest.raises(ValueError, match="process corner"):
        model.resistance(5.73, 10.0, resistor.Condition(process="nokit"))


def test_xhigh_netlist_names_its_device():
    text = netlist.render("dpp_unit", size=XHIGH_UNIT)
    assert re.findall(r"^XR\d (.*)$", text, re.MULTILINE) == ["P N GND sky130_fd_pr__res_xhigh_po_5p73 l=11.04"] * 2


# unit choice

def test_unit_choice_just_inside_and_past_the_limit():
    model = resistor.model(HIGH_PO)
    two = model.unit_sigma(5.73, model.length_for(5.73, 2 * 195.3125), 2)
    assert size.choose_unit(model, 195.3125, two * 1.001, model.drawn_widths) == (5.73, 2)
    assert size.choose_unit(model, 195.3125, two * 0.999, model.drawn_widths)[1] > 2


def test_unit_choice_gives_none_when_nothing_meets():
    model = resistor.model(HIGH_PO)
    assert size.choose_unit(model, 195.3125, 0.0005, model.drawn_widths) is None


# model against ngspice

CORNERS = [
    Corner("tt"),
    Corner("ss_res_high", "ss", 2.7, 85.0, "high", "high"),
    Corner("ff_res_low", "ff", 2.7, -40.0, "low", "low"),
    Corner("tt", temp=125.0),
]


@pytest.mark.parametrize("device", [HIGH_PO, XHIGH_PO])
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: f"{corner.name}_{corner.temp:g}c")
def test_unit_resistance_matches_ngspice(tmp_path, device, corner):
    unit = UNITS[device]
    condition = resistor.Condition(corner.res, corner.process, corner.temp)
    predicted = as_ngspice_runs(resistor.model(device), unit, condition)
    assert unit_resistance(unit, corner, tmp_path) == pytest.approx(predicted, rel=0.005)


def test_ngspice_holds_the_xhigh_body_at_its_25_c_value(tmp_path):
    model = resistor.model(XHIGH_PO)
    measured = {}
    for temp in (27.0, 125.0):
        deck = ("xhigh_po body\n" + ngspice.header(Corner("tt", temp=temp))
                + BODY_PROBE.format(length=XHIGH_UNIT.length))
        text = ngspice.run(deck, tmp_path / f"t{temp:g}")
        measured[temp] = ngspice.figures(text, ["rb_ohm"])["rb_ohm"][0]
    tnom = resistor.Condition(temp=model.body_tempco.tnom)
    assert measured[125.0] == pytest.approx(measured[27.0], rel=1e-4), "ngspice now applies the body tempco"
    assert measured[27.0] == pytest.approx(model.body(5.73, XHIGH_UNIT.length, tnom), rel=0.001)
    hot = model.body(5.73, XHIGH_UNIT.length, resistor.Condition(temp=125.0))
    assert hot < 0.8 * measured[125.0]


@pytest.mark.parametrize("device", [HIGH_PO, XHIGH_PO])
def test_sigma_u_matches_mismatch_run(tmp_path, device):
    unit = UNITS[device]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        values = list(pool.map(
            lambda seed: unit_resistance(unit, Corner("tt"), tmp_path / f"s{seed}", mismatch=True, seed=seed),
            range(1, SAMPLES + 1)))
    measured = statistics.stdev(values) / statistics.mean(values)
    predicted = resistor.model(device).unit_sigma(unit.width, unit.length, unit.parallel)
    assert 0.6 < measured / predicted < 1.6
