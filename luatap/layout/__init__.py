import importlib
import importlib.util
from pathlib import Path

from .. import netlist
from ..cells import SwitchSize, UnitSize


def switch_builder():
    if importlib.util.find_spec(__name__ + ".switch") is None:
        return None
    module = importlib.import_module(__name__ + ".switch")
    return getattr(module, "build", None)


def build_all(outdir="build", switch=None, unit=None):
    outdir = Path(outdir)
    switch = switch or SwitchSize()
    unit = unit or UnitSize()
    built = {"netlists": netlist.write_cells(outdir / "netlist", switch=switch, unit=unit)}
    from . import unit as unit_layout

    built["dpp_unit"] = unit_layout.build(unit, outdir)
    build_switch = switch_builder()
    if build_switch is not None:
        built["dpp_switch"] = build_switch(switch, outdir)
    return built
