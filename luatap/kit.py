# kit name and its variant directory under $PDK_ROOT
KITS = {"sky130": "sky130A"}

# resistors and their drawn widths in um
RESISTORS = {
    "sky130_fd_pr__res_high_po": (0.35, 0.69, 1.41, 2.85, 5.73),
    "sky130_fd_pr__res_xhigh_po": (0.35, 0.69, 1.41, 2.85, 5.73),
}

# switch devices and their shortest drawn length in um
NFETS = {"sky130_fd_pr__nfet_g5v0d10v5": 0.5}
PFETS = {"sky130_fd_pr__pfet_g5v0d10v5": 0.5}
