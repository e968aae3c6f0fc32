from pathlib import Path

from .. import netlist
from ..cells import SwitchSize, UnitSize


def build_all(outdir="build", switch=None, shunt=None, unit=None):
    from . import switch as switch_layout
    from . import unit as unit_layout

    outdir = Path(outdir)
    switch = switch or SwitchSize()
    shunt = shunt or SwitchSize()
    unit = unit or UnitSize()
    return {
        "netlists": netlist.write_cells(outdir / "netlist", switch=switch, shunt=shunt, unit=unit),
        "dpp_unit": unit_layout.build(unit, outdir),
        "dpp_switch": switch_layout.build(switch, outdir),
        "dpp_shunt": switch_layout.build(shunt, outdir, "dpp_shunt"),
    }
