from pathlib import Path

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .. import resistor
from ..cells import UNIT_PORTS, UnitSize
from . import magic, tech

CELL = "dpp_unit"
LIBNAME = "luatap"
# poly to poly, 0.84 um between rpm or urpm (rpm.2, urpm.2)
RES_GAP = 1240
# poly to tap ring, poly.9's 0.48 um plus psdm and npc clearance
TAP_GAP = 700


def fmt(value):
    return f"{value:.2f}".replace(".", "p")


def device_name(size):
    """The kit's sized subcircuit of the unit's device, which also names its generator."""
    model = resistor.model(size.device)
    if size.width not in model.drawn_widths:
        raise ValueError(f"width {size.width} um is not a drawn width of {size.device} ({model.drawn_widths})")
    if size.length < model.min_length:
        raise ValueError(f"l = {size.length} um of {size.device} is under the {model.min_length} um minimum")
    return f"{size.device}_{fmt(size.width)}"


def draw_resistor(size, libdir, workdir):
    """The kit's generator draws one resistor; its heads' metal1 are the terminals (P at the top)."""
    device = device_name(size)
    name = f"{LIBNAME}_{size.device.removeprefix('sky130_fd_pr__')}_{fmt(size.width)}_l{fmt(size.length)}"
    params = {"w": size.width, "l": size.length, "m": 1, "nx": 1, "guard": 0}
    terminals = [("P", "metal1", (0, 0.5, 1, 1)), ("N", "metal1", (0, 0, 1, 0.5))]
    return magic.draw_device(name, device, params, libdir, terminals, workdir=workdir)


def via_points(grid, area):
    """Grid crossings whose via1 pads fit inside area ((x0, y0), (x1, y1))."""
    via = tech.VIAS["via1"]
    hw = max(via.bottom_pad[0], via.top_pad[0]) // 2
    hh = max(via.bottom_pad[1], via.top_pad[1]) // 2
    (x0, y0), (x1, y1) = area
    ms = range(grid.x >= x0 + hw, (grid.x <= x1 - hw) + 1)
    ns = range(grid.y >= y0 + hh, (grid.y <= y1 - hh) + 1)
    points = [[m, n] for m in ms for n in ns]
    if not points:
        raise ValueError(f"no via fits in {area}")
    return points


def design(size, device):
    """laygo2 design of the cell, from the resistor's template."""
    grids = tech.grids()
    pg, r12 = grids["placement"], grids["routing_12"]
    template = tech.native_template(device, LIBNAME)
    w, h = device.width, device.height
    ring = tech.TAP_WIDTH
    edge = ring + TAP_GAP
    width = 2 * edge + size.parallel * w + (size.parallel - 1) * RES_GAP
    height = 2 * edge + h

    dsn = Design(name=CELL, libname=LIBNAME)
    insts = []
    for i in range(size.parallel):
        inst = template.generate(name=f"R{i}")
        x, y = edge + i * (w + RES_GAP), edge
        dsn.place(inst=inst, grid=pg, mn=[x // tech.PLACEMENT_PITCH, y // tech.PLACEMENT_PITCH])
        insts.append(inst)

    for shape in tech.tap_ring(0, 0, width, height, "ptap", "GND"):
        dsn.append(shape)

    for port in ("P", "N"):
        heads = [inst.pins[port].bbox for inst in insts]
        x0 = min(b[0][0] for b in heads)
        x1 = max(b[1][0] for b in heads)
        y0 = max(b[0][1] for b in heads)
        y1 = min(b[1][1] for b in heads)
        # terminal straps over the heads
        dsn.append(tech.rect("metal1", x0, y0, x1, y1, port))
        dsn.append(tech.rect("metal2", x0, y0, x1, y1, port))
        for head in heads:
            dsn.via(grid=r12, mn=via_points(r12, ((head[0][0], y0), (head[1][0], y1))))
        dsn.append(Pin(xy=tech.box(x0, y0, x1, y1), layer=tech.layer("metal2", "pin"), netname=port, name=port))

    # GND label beside the ring's mcon, on metal1 alone
    inset = (tech.TAP_WIDTH - tech.VIAS["mcon"].size) // 2
    dsn.append(Pin(xy=tech.box(0, 0, width, inset), layer=tech.layer("metal1", "pin"), netname="GND", name="GND"))
    return dsn, (0, 0, width, height)


def emit_tcl(dsn, workdir):
    return magic.laygo2_tcl(dsn, LIBNAME, UNIT_PORTS, workdir, scale=tech.SCALE, techname=tech.TECH_NAME)


def build(size=None, outdir="build"):
    size = size or UnitSize()
    outdir = Path(outdir)
    libdir = outdir / "mag"
    workdir = (outdir / "magic" / CELL).resolve()
    device = draw_resistor(size, libdir, workdir)
    dsn, bbox = design(size, device)
    tcl = emit_tcl(dsn, workdir)
    (workdir / f"{CELL}_laygo2.tcl").write_text(tcl)
    mag, gds = magic.write_cell(CELL, tcl, outdir, libpaths=[libdir], workdir=workdir)
    return {"mag": mag, "gds": gds, "bbox_um": tuple(v / tech.UM for v in bbox)}
