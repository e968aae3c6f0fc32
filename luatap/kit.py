import os
from pathlib import Path

# kit variants under $PDK_ROOT
KITS = {"sky130": "sky130A"}

# resistors and drawn widths (um)
RESISTORS = {
    "sky130_fd_pr__res_high_po": (0.35, 0.69, 1.41, 2.85, 5.73),
    "sky130_fd_pr__res_xhigh_po": (0.35, 0.69, 1.41, 2.85, 5.73),
}

# switch devices and shortest length (um)
NFETS = {"sky130_fd_pr__nfet_g5v0d10v5": 0.5}
PFETS = {"sky130_fd_pr__pfet_g5v0d10v5": 0.5}

# narrowest finger (um) of Magic's generators
MIN_WIDTH = {"sky130_fd_pr__nfet_g5v0d10v5": 0.42, "sky130_fd_pr__pfet_g5v0d10v5": 0.42}


# device name prefix
PREFIX = "sky130_fd_pr__"


class KitError(ValueError):
    pass


def full_name(device):
    return device if device.startswith(PREFIX) else PREFIX + device


def short_name(device):
    return device.removeprefix(PREFIX)


def path(name="sky130"):
    """The installed kit, from PDK_ROOT, with PDK naming its variant where set."""
    if name not in KITS:
        raise KitError(f"kit {name!r} is not supported, expected one of {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so kit {name!r} cannot be found")
    variant = os.environ.get("PDK") or KITS[name]
    if variant != KITS[name]:
        raise KitError(f"PDK is {variant!r}, but kit {name!r} is the variant {KITS[name]!r}")
    found = Path(root) / variant
    if not found.is_dir():
        raise KitError(f"kit {name!r} is not installed, {found} does not exist")
    return found
