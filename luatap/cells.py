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
# a long resistor of a bulk block, the unit's circuit at another length
LONG_CELL = "dpp_long"

SWITCH_PORTS = ("A", "B", "ON", "ONB", "OFF", "OFFB", "VCC", "GND")
UNIT_PORTS = ("P", "N", "GND")
# the cells of the signed-off block, and every cell that a string may instantiate
PORTS = {SWITCH_CELL: SWITCH_PORTS, SHUNT_CELL: SWITCH_PORTS, UNIT_CELL: UNIT_PORTS}
CELL_PORTS = {**PORTS, LONG_CELL: UNIT_PORTS}
