import re
from pathlib import Path

import jinja2

from .cells import CELL_PORTS, SwitchSize, UnitSize

_env = jinja2.Environment(
    loader=jinja2.PackageLoader("luatap", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


# cells sharing another's template
TEMPLATES = {"dpp_shunt": "dpp_switch", "dpp_long": "dpp_unit"}


def render(cell, **context):
    template = TEMPLATES.get(cell, cell)
    return _env.get_template(f"{template}.spice.j2").render(cell=cell, ports=" ".join(CELL_PORTS[cell]), **context)


def check_extracted(text, cell):
    """Ports of an extracted netlist of cell; it must hold exactly that subcircuit, with the schematic's
    ports, and read no file."""
    lines = text.splitlines()
    # refuse includes, which would reload the kit at its default corner
    for line in lines:
        if re.match(r"\s*\.(include|inc|lib)\b", line, re.IGNORECASE):
            raise ValueError(f"the netlist of {cell} reads a file of its own ('{line.strip()}')")
    starts = [number for number, line in enumerate(lines) if re.match(r"\s*\.subckt\b", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ValueError(f"the netlist of {cell} holds {len(starts)} subcircuits, expected 1")
    words = lines[starts[0]].split()
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    name = words[1] if len(words) > 1 else ""
    if name != cell:
        raise ValueError(f"the netlist of {cell} holds the subcircuit '{name}'")
    ports = tuple(words[2:])
    if ports != CELL_PORTS[cell]:
        raise ValueError(f"the netlist of {cell} has the ports {' '.join(ports)}, "
                         f"expected {' '.join(CELL_PORTS[cell])}")
    if not any(re.match(r"\s*\.ends\b", line, re.IGNORECASE) for line in lines[starts[0] + 1:]):
        raise ValueError(f"the netlist of {cell} does not end its subcircuit")
    return ports


def render_string(string):
    return _env.get_template("dpp_string.spice.j2").render(string=string)


def render_decoder(decoder):
    return _env.get_template("dpp_decoder.spice.j2").render(decoder=decoder)


def write_cells(outdir, switch=None, shunt=None, unit=None, decoder=None):
    """The netlists of the block's cells; the decoder is the b44 decoder at the switch sizes unless given."""
    from . import decoder as decoders

    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    switch, shunt = switch or SwitchSize(), shunt or SwitchSize()
    sizes = {"dpp_switch": switch, "dpp_shunt": shunt, "dpp_unit": unit or UnitSize()}
    for cell, size in sizes.items():
        path = outdir / f"{cell}.spice"
        path.write_text(render(cell, size=size))
        written.append(path)
    path = outdir / "dpp_decoder.spice"
    path.write_text(render_decoder(decoder or decoders.default(switch, shunt)))
    written.append(path)
    return written
