import json
from dataclasses import asdict
from pathlib import Path

from .. import netlist
from ..size import specification_entry
from ..cells import SwitchSize, UnitSize


def build_all(outdir="build", switch=None, shunt=None, unit=None, decoder=None):
    from .. import decoder as decoders
    from . import decoder as decoder_layout
    from . import switch as switch_layout
    from . import unit as unit_layout

    outdir = Path(outdir)
    switch = switch or SwitchSize()
    shunt = shunt or SwitchSize()
    unit = unit or UnitSize()
    decoder = decoder or decoders.default(switch, shunt)
    return {
        "netlists": netlist.write_cells(outdir / "netlist", switch=switch, shunt=shunt, unit=unit, decoder=decoder),
        "dpp_unit": unit_layout.build(unit, outdir),
        "dpp_switch": switch_layout.build(switch, outdir),
        "dpp_shunt": switch_layout.build(shunt, outdir, "dpp_shunt"),
        "dpp_decoder": decoder_layout.build(decoder, outdir),
    }


def write_areas(path, spec, built, sizes, workdir):
    """The size and area of each written cell's GDS bbox, with the size it was drawn at, for the ranking."""
    from . import magic

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"specification": specification_entry(spec)}
    for cell, size in sizes.items():
        x0, y0, x1, y1 = magic.gds_bbox(cell, built[cell]["gds"], Path(workdir) / cell)
        data[cell] = {"size_um": [round(x1 - x0, 4), round(y1 - y0, 4)], "area_um2": round((x1 - x0) * (y1 - y0), 4),
                      "drawn": asdict(size)}
    path.write_text(json.dumps(data, indent=2) + "\n")
    return path
