import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit

# fixed seed for repeatable output
SEED = 20251
# Magic's internal unit with the kit's "scalegrid 1 2", in nm
INTERNAL_NM = 5
ERROR_MARK = "LUATAP_MAGIC_ERROR"
DUMP_MARK = "LUATAP_DUMP"


class MagicError(RuntimeError):
    pass


def kit_path():
    try:
        return kit.path()
    except kit.KitError as error:
        raise MagicError(str(error)) from None


def rcfile():
    base = kit_path()
    path = base / "libs.tech" / "magic" / f"{base.name}.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic startup file at {path}")
    return path


def binary():
    name = os.environ.get("MAGIC", "magic")
    path = shutil.which(name)
    if path is None:
        raise MagicError(f"Magic ({name}) is not on PATH")
    return path


def tcl_string(text):
    return "{" + str(text) + "}"


def run(body, workdir, name="run", outputs=()):
    """Run Tcl body in batch Magic inside workdir; raise MagicError on any failure.

    outputs are files (relative to workdir or absolute) that the run must leave behind, not empty.
    Returns the captured log text.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    magic = binary()
    rc = rcfile()
    outputs = [workdir / out for out in outputs]
    for out in outputs:
        if out.exists():
            out.unlink()
    (workdir / f"{name}_body.tcl").write_text(body)
    script = workdir / f"{name}.tcl"
    script.write_text(
        f"random seed {SEED}\n"
        f"if {{[catch {{source {tcl_string(workdir / (name + '_body.tcl'))}}} err]}} {{\n"
        f"    puts stderr \"{ERROR_MARK}: $err\"\n"
        f"    puts stderr $::errorInfo\n"
        f"    exit 2\n"
        f"}}\n"
        f"exit 0\n"
    )
    env = dict(os.environ, PDK_ROOT=str(kit_path().parent))
    done = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
        cwd=workdir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR_MARK in log:
        tail = "\n".join(log.splitlines()[-25:])
        raise MagicError(f"Magic failed (exit {done.returncode}) on {script}:\n{tail}")
    missing = [str(out) for out in outputs if not out.is_file() or out.stat().st_size == 0]
    if missing:
        raise MagicError(f"Magic wrote no {', '.join(missing)} (log {workdir / (name + '.log')})")
    return log


def dumps(log):
    """Lines that a script printed with the dump mark, split into words."""
    return [line.split()[1:] for line in log.splitlines() if line.startswith(DUMP_MARK + " ")]


def read_mag(path):
    """Paint of a .mag file: {layer: [(x0, y0, x1, y1) in nm]}, and its labels."""
    rects, labels = {}, []
    layer = None
    # a file without a magscale line is in lambda (10 nm)
    scale = 2 * INTERNAL_NM
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            scale = INTERNAL_NM * 2 * int(words[1]) // int(words[2])
        elif words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer not in (None, "checkpaint") and not layer.startswith("error"):
            rects.setdefault(layer, []).append(tuple(int(v) * scale for v in words[1:5]))
        elif words[0] in ("rlabel", "flabel"):
            labels.append(line)
    return rects, labels


@dataclass
class Terminal:
    name: str
    layer: str
    box: tuple  # nm, device coordinates


@dataclass
class DeviceCell:
    """A device drawn by the kit's Magic generator, saved as its own subcell with its bbox at (0, 0)."""
    name: str
    mag: Path
    bbox: tuple  # nm
    terminals: dict = field(default_factory=dict)
    rects: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]


def tcl_dict(params):
    return " ".join(f"{key} {tcl_string(value)}" for key, value in params.items())


def draw_device(name, device, params, libdir, terminals, workdir=None):
    """Draw sky130::{device}_draw with params into a subcell named name, saved as libdir/name.mag.

    terminals: (name, layer, probe) where probe is a box in fractions of the device bbox
    (x0, y0, x1, y1); the terminal is the bbox of that layer under the probe.
    """
    libdir = Path(libdir).resolve()
    libdir.mkdir(parents=True, exist_ok=True)
    workdir = Path(workdir or libdir.parent / "magic" / name).resolve()
    lines = [
        f"cellname create {name}",
        f"load {name}",
        "select top cell",
        "edit",
        "box values 0 0 0 0",
        f"set params [dict merge [sky130::{device}_defaults] [dict create {tcl_dict(params)}]]",
        f"sky130::{device}_draw $params",
        "units internal",
        "select top cell",
        "select area",
        "move to 0 0",
        "select clear",
        "select top cell",
        "set bb [box values]",
        f"puts \"{DUMP_MARK} bbox $bb\"",
        "lassign $bb bx0 by0 bx1 by1",
        "set bw [expr {$bx1 - $bx0}]",
        "set bh [expr {$by1 - $by0}]",
    ]
    for term, layer, (fx0, fy0, fx1, fy1) in terminals:
        lines += [
            "select clear",
            f"box values [expr {{round($bx0 + {fx0} * $bw)}}] [expr {{round($by0 + {fy0} * $bh)}}] "
            f"[expr {{round($bx0 + {fx1} * $bw)}}] [expr {{round($by0 + {fy1} * $bh)}}]",
            f"select area {layer}",
            f"puts \"{DUMP_MARK} terminal {term} {layer} [select bbox]\"",
        ]
    lines += [
        "select clear",
        f"cd {tcl_string(libdir)}",
        f"save {name}",
        f"cd {tcl_string(workdir)}",
    ]
    log = run("\n".join(lines) + "\n", workdir, name=name, outputs=[libdir / f"{name}.mag"])
    bbox, found = None, {}
    for words in dumps(log):
        if words[0] == "bbox":
            bbox = tuple(int(v) * INTERNAL_NM for v in words[1:5])
        elif words[0] == "terminal":
            if len(words) != 7:
                raise MagicError(f"{name}: no {words[2]} under the probe of terminal {words[1]}")
            box = tuple(int(v) * INTERNAL_NM for v in words[3:7])
            if box[2] <= box[0] or box[3] <= box[1]:
                raise MagicError(f"{name}: no {words[2]} under the probe of terminal {words[1]}")
            found[words[1]] = Terminal(words[1], words[2], box)
    if bbox is None or bbox[:2] != (0, 0):
        raise MagicError(f"{name}: Magic reported no usable bbox ({bbox})")
    missing = [term for term, _, _ in terminals if term not in found]
    if missing:
        raise MagicError(f"{name}: terminals {missing} not found")
    rects, _ = read_mag(libdir / f"{name}.mag")
    return DeviceCell(name, libdir / f"{name}.mag", bbox, found, rects)


def write_cell(cell, body, outdir, libpaths=(), flatten=False, workdir=None):
    """Run body (Tcl that draws cell in the edit cell) and write outdir/mag/cell.mag and outdir/gds/cell.gds."""
    outdir = Path(outdir).resolve()
    mag = outdir / "mag" / f"{cell}.mag"
    gds = outdir / "gds" / f"{cell}.gds"
    mag.parent.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    workdir = Path(workdir or outdir / "magic" / cell).resolve()
    head = "".join(f"addpath {tcl_string(Path(p).resolve())}\n" for p in libpaths)
    tail = [
        "select top cell",
        "units internal",
        f"cd {tcl_string(mag.parent)}",
        f"save {cell}",
        f"cd {tcl_string(workdir)}",
    ]
    if flatten:
        tail += [
            f"cellname rename {cell} {cell}_hier",
            f"flatten {cell}",
            f"load {cell}",
            "select top cell",
        ]
    tail += [f"gds write {tcl_string(gds)}"]
    run(head + body + "\n" + "\n".join(tail) + "\n", workdir, name=cell, outputs=[mag, gds])
    return mag, gds


def port_order_tcl(ports):
    """laygo2's export numbers ports alphabetically; renumber them in the schematic's order."""
    return "".join(f"port {port} index {index}\n" for index, port in enumerate(ports, start=1))


def laygo2_tcl(dsn, libname, ports, workdir, scale=0.001, techname="sky130A"):
    """Tcl that draws a laygo2 Design in Magic, with laygo2.interface.magic.export.

    The cell is renamed from laygo2's '{libname}_{cell}' to the design's own name and its ports are
    numbered in the order of ports. Instances load '{libname}_{cellname}.mag' from Magic's search path.
    """
    import laygo2.interface.magic
    from laygo2.object.database import Library

    workdir = Path(workdir).resolve()
    (workdir / libname).mkdir(parents=True, exist_ok=True)
    lib = Library(name=libname)
    lib.append(dsn)
    body = laygo2.interface.magic.export(lib, cellname=dsn.cellname, libpath=str(workdir), scale=scale,
                                         tech_library=techname)
    check_tcl_numbers(body)
    names = {pin.netname for pin in dsn.pins.values()}
    missing = [port for port in ports if port not in names]
    if missing:
        raise MagicError(f"{dsn.cellname}: no pin for ports {missing}")
    return ("units microns\n" + body + "units internal\n"
            + f"cellname rename {libname}_{dsn.cellname} {dsn.cellname}\n" + port_order_tcl(ports))


def check_tcl_numbers(tcl):
    """laygo2's Tcl emitter silently drops coordinates that are not integers; refuse such a script."""
    bad = [line for line in tcl.splitlines()
           if line.startswith(("_laygo2_generate_rect", "_laygo2_generate_pin"))
           and not re.search(r"\{ \{ \S+ +\S+ +\} \{ \S+ +\S+ +\} \}", line)]
    if bad:
        raise MagicError("emitted Tcl has shapes without coordinates:\n" + "\n".join(bad[:5]))
    return tcl


def gds_bbox(cell, gds, workdir):
    """The bbox of a cell's written GDS in um, every layer included, read back by Magic."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise MagicError(f"{gds} is missing")
    body = "\n".join([
        "gds readonly true",
        f"gds read {tcl_string(gds)}",
        f"load {cell}",
        "select top cell",
        "units microns",
        f"puts \"{DUMP_MARK} bbox [box values]\"",
    ]) + "\n"
    log = run(body, workdir, name=f"{cell}_bbox")
    for line in log.splitlines():
        words = line.split()
        if words[:2] == [DUMP_MARK, "bbox"] and len(words) == 6:
            try:
                x0, y0, x1, y1 = (float(word.rstrip("um")) for word in words[2:])
            except ValueError:
                break
            if x1 > x0 and y1 > y0:
                return x0, y0, x1, y1
    raise MagicError(f"Magic printed no bbox of {cell} from {gds}")
