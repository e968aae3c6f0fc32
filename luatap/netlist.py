from pathlib import Path

import jinja2

from .cells import PORTS, SwitchSize, UnitSize

_env = jinja2.Environment(
    loader=jinja2.PackageLoader("luatap", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(cell, **context):
    return _env.get_template(f"{cell}.spice.j2").render(ports=" ".join(PORTS[cell]), **context)


def render_string(string):
    from .bulk import UNIT_CELL

    return _env.get_template("dpp_string.spice.j2").render(string=string, unit_cell=UNIT_CELL)


def write_cells(outdir, switch=None, unit=None):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, size in (("dpp_switch", switch or SwitchSize()), ("dpp_unit", unit or UnitSize())):
        path = outdir / f"{cell}.spice"
        path.write_text(render(cell, size=size))
        written.append(path)
    return written
