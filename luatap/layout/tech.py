from dataclasses import dataclass

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import NativeInstanceTemplate, UserDefinedTemplate

# nm units on a 5 nm grid
UM = 1000
SCALE = 1.0 / UM
MFG_GRID = 5
TECH_NAME = "sky130A"

# laygo2 layer to Magic layer, which laygo2's Magic export paints as named
LAYERS = {
    "dnwell": "dnwell",
    "nwell": "nwell",
    "pwell": "pwell",
    "poly": "poly",
    "li": "locali",
    "metal1": "metal1",
    "metal2": "metal2",
    "metal3": "metal3",
    "metal4": "metal4",
    "mcon": "viali",
    "via1": "via1",
    "via2": "via2",
    "via3": "via3",
    # taps, 1.8 V and 5 V
    "ptap": "psd",
    "ptapc": "psc",
    "ntap": "nsd",
    "ntapc": "nsc",
    "mvptap": "mvpsd",
    "mvptapc": "mvpsc",
    "mvntap": "mvnsd",
    "mvntapc": "mvnsc",
    "comment": "comment",
}


def layer(name, purpose="drawing"):
    return [LAYERS[name], purpose]


@dataclass(frozen=True)
class Metal:
    name: str
    width: int  # nm, minimum
    space: int  # nm, minimum
    area: int  # nm^2, minimum


@dataclass(frozen=True)
class Via:
    name: str  # laygo2 layer of the cut, drawn as Magic's contact type
    bottom: str
    top: str
    size: int  # nm, Magic's drawn contact (cut plus its all-round enclosure)
    bottom_pad: tuple  # (w, h) nm of bottom metal around it, long along that metal's track
    top_pad: tuple


# SKY130 minimum rules (li.1/3/6, m1.1/2/6, m2.1/2/6, m3.1/2/6, m4.1/2/4a)
METALS = {
    "li": Metal("li", 170, 170, 56100),
    "metal1": Metal("metal1", 140, 140, 83000),
    "metal2": Metal("metal2", 140, 140, 67600),
    "metal3": Metal("metal3", 300, 300, 240000),
    "metal4": Metal("metal4", 300, 300, 240000),
}

# cut plus enclosure: mcon 0.17 (m1 0.03/0.06), via1 0.15 (0.055/0.085 on both metals),
# via2 0.20 (m2 0.04/0.085, m3 0.065), via3 0.20 (m3 0.06/0.09, m4 0.065)
VIAS = {
    "mcon": Via("mcon", "li", "metal1", 170, (170, 170), (230, 290)),
    "via1": Via("via1", "metal1", "metal2", 260, (260, 320), (320, 260)),
    "via2": Via("via2", "metal2", "metal3", 280, (370, 280), (330, 330)),
    "via3": Via("via3", "metal3", "metal4", 320, (320, 380), (330, 330)),
}

# routing tracks
DIRECTION = {"metal1": "vertical", "metal2": "horizontal", "metal3": "vertical"}
PITCH = {"metal1": 400, "metal2": 460, "metal3": 680}
WIDTH = {"metal1": 200, "metal2": 200, "metal3": 300}
EXTENSION = {"metal1": 160, "metal2": 185, "metal3": 190}
PLACEMENT_PITCH = MFG_GRID

# tap strip, 0.12 um licon enclosure each side (licon.5/7, difftap.1)
TAP_WIDTH = 410


def snap(value, grid=MFG_GRID):
    return int(grid * round(value / grid))


def pads_for(metal):
    """(via, pad) pairs of every via that lands on metal, with the pad of that metal."""
    found = []
    for via in VIAS.values():
        if via.bottom == metal:
            found.append((via, via.bottom_pad))
        if via.top == metal:
            found.append((via, via.top_pad))
    return found


def across(metal, pad):
    """Pad size across the tracks of metal."""
    return pad[0] if DIRECTION[metal] == "vertical" else pad[1]


def box(x0, y0, x1, y1):
    return np.array([[x0, y0], [x1, y1]], dtype=int)


def rect(name, x0, y0, x1, y1, netname=None):
    for value in (x0, y0, x1, y1):
        if int(value) != value or int(value) % MFG_GRID:
            raise ValueError(f"{name} rect edge {value} nm is off the {MFG_GRID} nm grid")
    return Rect(xy=box(x0, y0, x1, y1), layer=layer(name), netname=netname)


def _via_elements(via):
    elements = {}
    for key, metal, (w, h) in (("bottom", via.bottom, via.bottom_pad), ("top", via.top, via.top_pad)):
        elements[key] = rect(metal, -w // 2, -h // 2, w // 2, h // 2)
    s = via.size // 2
    elements["cut"] = rect(via.name, -s, -s, s, s)
    return elements


def via_template(name):
    via = VIAS[name]

    def bbox(params=None):
        w = max(via.bottom_pad[0], via.top_pad[0]) // 2
        h = max(via.bottom_pad[1], via.top_pad[1]) // 2
        return box(-w, -h, w, h)

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return VirtualInstance(xy=np.array([0, 0]), libname="luatap_via", cellname=via.name,
                               native_elements=_via_elements(via), shape=shape, pitch=pitch,
                               transform=transform, unit_size=bbox()[1] - bbox()[0], pins={}, name=name,
                               params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


def one_dim(name, pitch, tracks=None):
    """A 1-D grid of period pitch; tracks are the offsets inside one period (default: one at 0)."""
    return OneDimGrid(name=name, scope=[0, pitch], elements=list(tracks or [0]))


def routing_grid(name, vmetal, hmetal, vpitch=None, hpitch=None, vwidth=None, hwidth=None, vtracks=None,
                 htracks=None, via=None):
    """A laygo2 RoutingGrid with vmetal on vertical tracks and hmetal on horizontal ones.

    Widths may be one number or one per track; vtracks/htracks are offsets within one pitch.
    The via between the two metals is placed at every crossing.
    """
    vpitch = vpitch or PITCH[vmetal]
    hpitch = hpitch or PITCH[hmetal]
    vtracks = list(vtracks or [0])
    htracks = list(htracks or [0])

    def per_track(value, default, count):
        value = default if value is None else value
        values = list(value) if isinstance(value, (list, tuple)) else [value] * count
        if len(values) != count:
            raise ValueError(f"{name}: {len(values)} widths for {count} tracks")
        for width in values:
            if width % (2 * MFG_GRID):
                raise ValueError(f"{name}: width {width} nm is no multiple of {2 * MFG_GRID} nm")
        return values

    vw = per_track(vwidth, WIDTH.get(vmetal, METALS[vmetal].width), len(vtracks))
    hw = per_track(hwidth, WIDTH.get(hmetal, METALS[hmetal].width), len(htracks))
    if via is None:
        found = [v for v in VIAS.values() if {v.bottom, v.top} == {vmetal, hmetal}]
        if not found:
            raise ValueError(f"{name}: no via joins {vmetal} and {hmetal}")
        via = found[0]
    tvia = via_template(via.name if isinstance(via, Via) else via)
    vext = [max(EXTENSION.get(vmetal, 0), w // 2) for w in vw]
    hext = [max(EXTENSION.get(hmetal, 0), w // 2) for w in hw]
    return RoutingGrid(
        name=name,
        vgrid=one_dim(name + "_v", vpitch, vtracks),
        hgrid=one_dim(name + "_h", hpitch, htracks),
        vwidth=CM(vw),
        hwidth=CM(hw),
        vextension=CM(vext),
        hextension=CM(hext),
        vlayer=CM([layer(vmetal)] * len(vtracks), dtype=object),
        hlayer=CM([layer(hmetal)] * len(htracks), dtype=object),
        pin_vlayer=CM([layer(vmetal, "pin")] * len(vtracks), dtype=object),
        pin_hlayer=CM([layer(hmetal, "pin")] * len(htracks), dtype=object),
        viamap=CMA(elements=np.array([[tvia] * len(htracks)] * len(vtracks), dtype=object), dtype=object),
        primary_grid="horizontal",
        xcolor=CM([None] * len(vtracks), dtype=object),
        ycolor=CM([None] * len(htracks), dtype=object),
        vextension0=CM(vext),
        hextension0=CM(hext),
    )


def placement_grid(name="placement", pitch=PLACEMENT_PITCH):
    return PlacementGrid(name=name, vgrid=one_dim(name + "_x", pitch), hgrid=one_dim(name + "_y", pitch))


def grids():
    return {
        "placement": placement_grid(),
        "routing_12": routing_grid("routing_12", "metal1", "metal2"),
        "routing_23": routing_grid("routing_23", "metal3", "metal2"),
    }


def native_template(device, libname="luatap"):
    """NativeInstanceTemplate of a magic.DeviceCell.

    laygo2's Magic export loads an instance as '{libname}_{cellname}.mag', so the device's Magic cell
    name must start with libname + '_'.
    """
    prefix = libname + "_"
    if not device.name.startswith(prefix):
        raise ValueError(f"device cell {device.name} must be named {prefix}...")
    pins = {
        name: Pin(xy=box(*term.box[:2], *term.box[2:]), layer=layer_of(term.layer), netname=name)
        for name, term in device.terminals.items()
    }
    return NativeInstanceTemplate(libname=libname, cellname=device.name[len(prefix):],
                                  bbox=box(*device.bbox), pins=pins)


def layer_of(magic_layer, purpose="drawing"):
    for name, value in LAYERS.items():
        if value == magic_layer or name == magic_layer:
            return [value, purpose]
    return [magic_layer, purpose]


def tap_strip(x0, y0, x1, y1, kind="ptap", netname=None):
    """Rects of a substrate or well tap strip filling the box, with licon and mcon along its length.

    The box is the diffusion and must be TAP_WIDTH across. The metal1 strip covers it.
    """
    w, h = x1 - x0, y1 - y0
    if min(w, h) != TAP_WIDTH:
        raise ValueError(f"tap strip {w} x {h} nm must be {TAP_WIDTH} nm across")
    horizontal = w > h
    cut = VIAS["mcon"].size
    inset = (TAP_WIDTH - cut) // 2  # 0.12 um of diffusion around the contact strip
    if horizontal:
        core = (x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        metal = (x0 + inset, y0, x1 - inset, y1)
        li = (x0 + inset - 80, y0 + inset, x1 - inset + 80, y1 - inset)
        mcon = (x0 + inset + 60, y0 + inset, x1 - inset - 60, y1 - inset)
    else:
        core = (x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        metal = (x0, y0 + inset, x1, y1 - inset)
        li = (x0 + inset, y0 + inset - 80, x1 - inset, y1 - inset + 80)
        mcon = (x0 + inset, y0 + inset + 60, x1 - inset, y1 - inset - 60)
    return [
        rect(kind, x0, y0, x1, y1, netname),
        rect("li", *li, netname),
        rect(kind + "c", *core, netname),
        rect("metal1", *metal, netname),
        rect("mcon", *mcon, netname),
    ]


def tap_ring(x0, y0, x1, y1, kind="ptap", netname=None):
    """Four tap strips whose diffusion's outer edge is the box."""
    t = TAP_WIDTH
    shapes = []
    shapes += tap_strip(x0, y0, x1, y0 + t, kind, netname)
    shapes += tap_strip(x0, y1 - t, x1, y1, kind, netname)
    shapes += tap_strip(x0, y0, x0 + t, y1, kind, netname)
    shapes += tap_strip(x1 - t, y0, x1, y1, kind, netname)
    return shapes
