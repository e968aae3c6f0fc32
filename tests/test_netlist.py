import re
import tomllib
from pathlib import Path

import pytest

from luatap import cli, netlist
from luatap.cells import PORTS, SWITCH_PORTS, UNIT_PORTS, SwitchSize, UnitSize

ROOT = Path(__file__).resolve().parents[1]


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_switch_netlist_follows_size():
    size = SwitchSize(n_width=20.0, n_fingers=2, p_width=20.0, p_fingers=6)
    text = netlist.render("dpp_switch", size=size)
    assert re.search(r"^\.subckt dpp_switch " + " ".join(SWITCH_PORTS) + "$", text, re.MULTILINE)
    parts = devices(text)
    assert sum(1 for part in parts if part[0].startswith("XMN")) == 2
    assert sum(1 for part in parts if part[0].startswith("XMP")) == 6
    assert all("m=" not in " ".join(part) for part in parts)


def test_switch_devices_follow_the_size():
    text = netlist.render("dpp_switch", size=SwitchSize(nfet="nokit_nfet", pfet="nokit_pfet"))
    models = {part[0]: part[5] for part in devices(text)}
    # three n and three p fingers, a dummy at each end of both, two on-state ties for each well and one
    # off-state tie for each
    assert len(models) == 3 + 3 + 4 + 6
    for name, model in models.items():
        # the second device of each on-state tie is of the other type (XTNP a p device, XTPN an n device)
        kind = name[3] if name in ("XTNP", "XTPN") else name[2]
        assert model == {"N": "nokit_nfet", "P": "nokit_pfet"}[kind], name


def test_shunt_is_the_switch_under_its_own_name():
    size = SwitchSize(n_fingers=21, p_fingers=21)
    text = netlist.render("dpp_shunt", size=size)
    assert PORTS["dpp_shunt"] == SWITCH_PORTS
    assert re.search(r"^\.subckt dpp_shunt " + " ".join(SWITCH_PORTS) + "$", text, re.MULTILINE)
    assert re.search(r"^\.ends dpp_shunt$", text, re.MULTILINE)
    assert "dpp_switch" not in text.replace("templates/dpp_switch.spice.j2", "")
    assert devices(text) == devices(netlist.render("dpp_switch", size=size))


def test_netlists_of_every_cell_are_written(tmp_path):
    written = netlist.write_cells(tmp_path, shunt=SwitchSize(n_fingers=21, p_fingers=21))
    assert [path.name for path in written] == [f"{cell}.spice" for cell in PORTS]
    assert (tmp_path / "dpp_shunt.spice").read_text().count("XMN") == 21


def test_switch_ties_sit_on_their_own_wells():
    terminals = {part[0]: part[1:5] for part in devices(netlist.render("dpp_switch", size=SwitchSize()))}
    assert terminals["XTN"] == ["BN", "ON", "A", "BN"]
    assert terminals["XTP"] == ["BP", "ONB", "A", "BP"]
    assert terminals["XGN"] == ["BN", "OFF", "GND", "GND"]
    assert terminals["XGP"] == ["BP", "OFFB", "VCC", "VCC"]


def test_unit_netlist_follows_size():
    text = netlist.render("dpp_unit", size=UnitSize(width=5.73, length=5.57, parallel=2))
    assert re.search(r"^\.subckt dpp_unit " + " ".join(UNIT_PORTS) + "$", text, re.MULTILINE)
    parts = devices(text)
    assert len(parts) == 2
    assert {part[4] for part in parts} == {"sky130_fd_pr__res_high_po_5p73"}
    assert {part[5] for part in parts} == {"l=5.57"}


def test_cli_stops_on_bad_kit(capsys):
    assert cli.main(["size", "tests/cases/spec/nokit.toml"]) == 2
    assert "kit.name" in capsys.readouterr().err


def test_cli_needs_sizes_before_netlists(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "netlist"]) == 2
    assert "size specs/dpp_50k.toml' first" in capsys.readouterr().err


def test_signoff_configuration_keeps_the_port_order():
    config = tomllib.loads((ROOT / "signoff" / "dpp.toml").read_text())
    cells = {cell["name"]: tuple(cell["ports"].split()) for cell in config["cell"]}
    assert cells == PORTS


def port_column(section):
    """First-column entries of the port table that follows a heading of the cell reference, in order."""
    text = (ROOT / "doc" / "cells.rst").read_text()
    lines = text[text.index(section):].splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".. list-table::"))
    ports = []
    for line in lines[start + 1:]:
        if line and not line.startswith(" "):
            break
        if line.startswith("   * - "):
            ports += [name.strip() for name in line[len("   * - "):].split(",")]
    if ports[:1] != ["Port"]:
        raise AssertionError(f"no port table after {section}")
    return ports[1:]


SWITCHES = "Switch (dpp_switch) and shunt switch (dpp_shunt)"


@pytest.mark.parametrize("cell, section", [("dpp_switch", SWITCHES), ("dpp_shunt", SWITCHES),
                                           ("dpp_unit", "Unit resistor (dpp_unit)")])
def test_cell_reference_keeps_the_port_order(cell, section):
    assert tuple(port_column(section)[:len(PORTS[cell])]) == PORTS[cell]
