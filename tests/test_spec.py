import copy
import dataclasses
import tomllib
from pathlib import Path

import pytest

from luatap import kit, spec

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs" / "dpp_50k.toml"
CASES = Path(__file__).resolve().parent / "cases" / "spec"


def default_data():
    with DEFAULT.open("rb") as stream:
        return tomllib.load(stream)


def edited(edits):
    data = copy.deepcopy(default_data())
    for dotted, value in edits.items():
        *parents, key = dotted.split(".")
        table = data
        for name in parents:
            table = table[name]
        if value is None:
            del table[key]
        else:
            table[key] = value
    return data


def fails(data, field, *fragments):
    with pytest.raises(spec.SpecError) as caught:
        spec.from_dict(data)
    error = caught.value
    assert error.field == field, str(error)
    assert f"{field}:" in str(error)
    for fragment in fragments:
        assert fragment in str(error)
    return error


# default specification

def test_default_loads():
    loaded = spec.load(DEFAULT)
    assert loaded.block.name == "dpp_b44"
    assert loaded.block.bits == 8
    assert loaded.block.fine_bits == 4
    assert loaded.block.rhl_nominal_ohm == 50e3
    assert (loaded.supply.vcc_min, loaded.supply.vcc_max) == (2.7, 5.5)
    assert (loaded.temperature.min_c, loaded.temperature.max_c) == (-40, 85)
    assert loaded.kit.name == "sky130"
    assert loaded.kit.path.is_dir()
    assert loaded.resistor.device == "sky130_fd_pr__res_high_po"
    assert loaded.resistor.widths_um == (0.35, 0.69, 1.41, 2.85, 5.73)
    assert loaded.switch.nfet == "sky130_fd_pr__nfet_g5v0d10v5"
    assert loaded.switch.pfet == "sky130_fd_pr__pfet_g5v0d10v5"
    assert loaded.switch.length_um == 0.5
    assert loaded.switch.wp_wn_ratio == 3


def test_default_targets():
    targets = spec.load(DEFAULT).targets
    assert targets.inl_lsb == 1.0
    assert targets.dnl_lsb == 0.5
    assert targets.zse_lsb == 0.5
    assert targets.fse_lsb == 0.5
    assert targets.rw_ohm == 100
    assert targets.rhl_ohm == spec.Range(40e3, 60e3)
    assert targets.iq_a == 1e-6
    assert targets.switch_ron_ohm == 100
    assert targets.sigma_u == 0.006
    assert targets.wiper_ron_ohm == 70


def test_derived_values():
    loaded = spec.load(DEFAULT)
    assert loaded.steps == 256
    assert loaded.lsb == 1 / 256
    assert loaded.r0_ohm == 195.3125
    assert loaded.coarse_bits == 4


def test_spec_is_frozen():
    loaded = spec.load(DEFAULT)
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.block.bits = 9
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.targets = None


def test_dict_and_file_agree():
    from_file = spec.load(DEFAULT)
    from_data = spec.from_dict(default_data(), source=str(DEFAULT))
    assert from_file == from_data


def test_spec_error_is_value_error():
    assert issubclass(spec.SpecError, ValueError)


# whole-file cases

@pytest.mark.parametrize(
    "name, field, fragment",
    [
        ("missing_vcc_max.toml", "supply.vcc_max", "missing field, expected a number from 1.6"),
        ("missing_switch.toml", "switch", "missing field, expected a table"),
        ("unknown_key.toml", "supply.vcc_mx", "allowed keys are vcc_min, vcc_max"),
        ("unknown_section.toml", "temprature", "allowed keys are block, supply, temperature"),
        ("nokit.toml", "kit.name", "'nokit', expected one of sky130"),
        ("unknown_nfet.toml", "switch.nfet", "expected one of nfet_g5v0d10v5"),
        ("unknown_resistor.toml", "resistor.device", "expected one of res_high_po, res_xhigh_po"),
        ("string_vcc.toml", "supply.vcc_max", "got the string '5.5'"),
        ("negative_rhl.toml", "block.rhl_nominal_ohm", "-50000 is out of range"),
        ("zero_bits.toml", "block.bits", "0 is out of range"),
        ("cold_above_hot.toml", "temperature.max_c", "must be greater than temperature.min_c (90 C)"),
    ],
)
def test_bad_file(name, field, fragment):
    path = CASES / name
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    message = str(caught.value)
    assert caught.value.field == field
    assert message.startswith(f"{path}: {field}: ")
    assert fragment in message


def test_malformed_file():
    path = CASES / "malformed.toml"
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    message = str(caught.value)
    assert str(path) in message
    assert "malformed TOML" in message
    assert "line 11" in message


def test_missing_file(tmp_path):
    path = tmp_path / "dpp_none.toml"
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    assert str(path) in str(caught.value)
    assert "file not found" in str(caught.value)


def test_dict_source_in_message():
    error = fails(edited({"block.bits": None}), "block.bits")
    assert str(error).startswith("<dict>: block.bits: ")


def test_top_level_not_a_table():
    with pytest.raises(spec.SpecError, match="expected a table at the top level"):
        spec.from_dict([1, 2])


# kit on this machine

def test_kit_not_installed(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails(default_data(), "kit.name", "'sky130' is not installed", str(tmp_path))


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails(default_data(), "kit.name", "PDK_ROOT is not set")


def test_kit_list():
    assert list(kit.KITS) == ["sky130"]


# supported ranges, just inside and just past each limit

@pytest.mark.parametrize("bits", [6, 7, 10])
def test_bits_inside(bits):
    assert spec.from_dict(edited({"block.bits": bits})).block.bits == bits


@pytest.mark.parametrize("bits", [5, 11])
def test_bits_outside(bits):
    fails(edited({"block.bits": bits}), "block.bits", "an integer from 6 to 10")


@pytest.mark.parametrize("fine_bits", [2, 6])
def test_fine_bits_inside(fine_bits):
    loaded = spec.from_dict(edited({"block.fine_bits": fine_bits}))
    assert loaded.coarse_bits == 8 - fine_bits


@pytest.mark.parametrize("fine_bits", [1, 7])
def test_fine_bits_outside(fine_bits):
    fails(edited({"block.fine_bits": fine_bits}), "block.fine_bits", "an integer from 2 to 6")


def test_fine_bits_below_resolution():
    loaded = spec.from_dict(edited({"block.bits": 7, "block.fine_bits": 6}))
    assert loaded.coarse_bits == 1
    data = edited({"block.bits": 6, "block.fine_bits": 6})
    fails(data, "block.fine_bits", "less than block.bits (6)")


@pytest.mark.parametrize(
    "edits",
    [
        {"supply.vcc_min": 1.6},
        {"supply.vcc_max": 5.5},
        {"supply.vcc_min": 1.6, "supply.vcc_max": 1.61},
        {"supply.vcc_min": 5.49},
    ],
)
def test_vcc_inside(edits):
    spec.from_dict(edited(edits))


@pytest.mark.parametrize(
    "edits, field, fragment",
    [
        ({"supply.vcc_min": 1.59}, "supply.vcc_min", "from 1.6 to 5.5 V"),
        ({"supply.vcc_max": 5.51}, "supply.vcc_max", "from 1.6 to 5.5 V"),
        ({"supply.vcc_min": 5.5}, "supply.vcc_max", "greater than supply.vcc_min"),
        ({"supply.vcc_min": 5.0, "supply.vcc_max": 3.0}, "supply.vcc_max", "greater than"),
    ],
)
def test_vcc_outside(edits, field, fragment):
    fails(edited(edits), field, fragment)


@pytest.mark.parametrize(
    "edits",
    [
        {"temperature.min_c": -40},
        {"temperature.max_c": 125},
        {"temperature.min_c": 124.9, "temperature.max_c": 125},
    ],
)
def test_temperature_inside(edits):
    spec.from_dict(edited(edits))


@pytest.mark.parametrize(
    "edits, field, fragment",
    [
        ({"temperature.min_c": -40.1}, "temperature.min_c", "from -40 to 125 C"),
        ({"temperature.max_c": 125.1}, "temperature.max_c", "from -40 to 125 C"),
        ({"temperature.min_c": 85}, "temperature.max_c", "greater than temperature.min_c"),
    ],
)
def test_temperature_outside(edits, field, fragment):
    fails(edited(edits), field, fragment)


def rhl_edits(nominal):
    return {
        "block.rhl_nominal_ohm": nominal,
        "targets.rhl_ohm": {"min": 0.8 * nominal, "max": 1.2 * nominal},
    }


@pytest.mark.parametrize("nominal", [1e3, 1e6])
def test_rhl_inside(nominal):
    loaded = spec.from_dict(edited(rhl_edits(nominal)))
    assert loaded.r0_ohm == nominal / 256


@pytest.mark.parametrize("nominal", [999.0, 1.001e6])
def test_rhl_outside(nominal):
    fails(edited(rhl_edits(nominal)), "block.rhl_nominal_ohm", "from 1000 to 1e+06 Ohm")


# other values

def test_rhl_nominal_inside_the_row():
    # a wide band is the sizer's to judge; only the nominal itself must lie in the row
    spec.from_dict(edited({"block.rhl_tolerance": 0.25}))
    spec.from_dict(edited({"block.rhl_nominal_ohm": 60e3}))
    fails(edited({"block.rhl_nominal_ohm": 60.001e3}), "block.rhl_nominal_ohm", "lies outside targets.rhl_ohm")
    fails(edited({"block.rhl_nominal_ohm": 39.999e3}), "block.rhl_nominal_ohm", "lies outside targets.rhl_ohm")


def test_rhl_target_order():
    data = edited({"targets.rhl_ohm": {"min": 60e3, "max": 40e3}})
    fails(data, "targets.rhl_ohm.max", "greater than targets.rhl_ohm.min")


def test_block_name():
    fails(edited({"block.name": "dpp b44"}), "block.name", "not a cell name")


def test_switch_device_swapped():
    data = edited({"switch.pfet": "sky130_fd_pr__nfet_g5v0d10v5"})
    fails(data, "switch.pfet", "expected one of pfet_g5v0d10v5")


def test_switch_length():
    spec.from_dict(edited({"switch.length_um": 0.5}))
    fails(edited({"switch.length_um": 0.49}), "switch.length_um", "at least 0.5 um")


@pytest.mark.parametrize("width", [0.35, 5.73])
def test_resistor_width_inside(width):
    assert spec.from_dict(edited({"resistor.widths_um": [width]})).resistor.widths_um == (width,)


def test_resistor_width_not_drawn():
    data = edited({"resistor.widths_um": [5.73, 6.0]})
    fails(data, "resistor.widths_um[1]", "not a drawn width", "0.35, 0.69, 1.41, 2.85, 5.73")


def test_resistor_widths_empty():
    fails(edited({"resistor.widths_um": []}), "resistor.widths_um", "non-empty array")


def test_resistor_widths_from_kit_data():
    device = spec.load(DEFAULT).resistor.device
    assert kit.RESISTORS[device] == (0.35, 0.69, 1.41, 2.85, 5.73)


def test_wiper_share_of_rw():
    spec.from_dict(edited({"targets.wiper_ron_ohm": 100}))
    data = edited({"targets.wiper_ron_ohm": 101})
    fails(data, "targets.wiper_ron_ohm", "must not exceed targets.rw_ohm")


@pytest.mark.parametrize("key", ["inl_lsb", "dnl_lsb", "rw_ohm", "iq_a", "sigma_u"])
def test_target_positive(key):
    fails(edited({f"targets.{key}": 0}), f"targets.{key}", "greater than 0")


def test_sigma_u_fraction():
    fails(edited({"targets.sigma_u": 1.5}), "targets.sigma_u", "fraction below 1")


# wrong types

@pytest.mark.parametrize(
    "edits, field, fragment",
    [
        ({"block.bits": "8"}, "block.bits", "got the string '8'"),
        ({"block.bits": 8.0}, "block.bits", "got a float"),
        ({"block.bits": True}, "block.bits", "got a boolean"),
        ({"block.name": 44}, "block.name", "expected a string"),
        ({"supply.vcc_min": "2.7"}, "supply.vcc_min", "expected a number"),
        ({"targets.rw_ohm": "100"}, "targets.rw_ohm", "expected a number"),
        ({"targets.rhl_ohm": 50e3}, "targets.rhl_ohm", "expected a table"),
        ({"resistor.widths_um": 5.73}, "resistor.widths_um", "array"),
        ({"resistor.widths_um": ["5.73"]}, "resistor.widths_um[0]", "expected a number"),
        ({"temperature.max_c": float("nan")}, "temperature.max_c", "expected a number"),
        ({"switch.nfet": 1}, "switch.nfet", "expected one of"),
    ],
)
def test_wrong_type(edits, field, fragment):
    fails(edited(edits), field, fragment)
