from dataclasses import dataclass, asdict


@dataclass(frozen=True)
class SwitchSize:
    n_width: float = 24.0
    n_fingers: int = 3
    p_width: float = 72.0
    p_fingers: int = 3
    length: float = 0.5
    tie_width: float = 1.0
    tie_length: float = 0.5
    nfet: str = "sky130_fd_pr__nfet_g5v0d10v5"
    pfet: str = "sky130_fd_pr__pfet_g5v0d10v5"

    @property
    def wn(self):
        return self.n_width * self.n_fingers

    @property
    def wp(self):
        return self.p_width * self.p_fingers

    def as_dict(self):
        return asdict(self)


@dataclass(frozen=True)
class UnitSize:
    width: float = 5.73
    length: float = 5.57
    parallel: int = 2
    device: str = "sky130_fd_pr__res_high_po"

    def as_dict(self):
        return asdict(self)


SWITCH_CELL = "dpp_switch"
SHUNT_CELL = "dpp_shunt"
UNIT_CELL = "dpp_unit"
# bulk block resistor
LONG_CELL = "dpp_long"

SWITCH_PORTS = ("A", "B", "ON", "ONB", "OFF", "OFFB", "VCC", "GND")
UNIT_PORTS = ("P", "N", "GND")


@dataclass(frozen=True)
class DecoderSize:
    """Device widths and lengths of the decoder's gates in um."""
    logic_wn: float = 1.0
    logic_wp: float = 2.0
    length: float = 0.5
    wiper_on_wn: float = 1.0
    wiper_on_wp: float = 2.6
    wiper_onb_wn: float = 1.94
    wiper_onb_wp: float = 3.88
    shunt_on_wn: float = 3.38
    shunt_on_wp: float = 13.5
    shunt_onb_wn: float = 10.1
    shunt_onb_wp: float = 20.19
    # a long, narrow feedback nfet delays the other shunt's closing
    delay_wn: float = 0.42
    delay_ln: float = 16.0
    delay_wp: float = 1.0
    delay_lp: float = 0.5
    nfet: str = "sky130_fd_pr__nfet_g5v0d10v5"
    pfet: str = "sky130_fd_pr__pfet_g5v0d10v5"

    def as_dict(self):
        return asdict(self)


DECODER_CELL = "dpp_decoder"


def decoder_ports(fine_bits, coarse_bits):
    """Code inputs, the gate phases of every wiper switch and of every lower and upper shunt, and the supplies."""
    ports = [f"D{i}" for i in range(fine_bits + coarse_bits)]
    ports += [f"won{j}" for j in range(2**fine_bits)] + [f"wonb{j}" for j in range(2**fine_bits)]
    for side in ("l", "u"):
        ports += [f"{side}on{k}" for k in range(coarse_bits)] + [f"{side}onb{k}" for k in range(coarse_bits)]
    return tuple(ports + ["VCC", "GND"])


DECODER_PORTS = decoder_ports(4, 4)

# cells of the block
PORTS = {SWITCH_CELL: SWITCH_PORTS, SHUNT_CELL: SWITCH_PORTS, UNIT_CELL: UNIT_PORTS, DECODER_CELL: DECODER_PORTS}
CELL_PORTS = {**PORTS, LONG_CELL: UNIT_PORTS}
