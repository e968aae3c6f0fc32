import math

PREFIXES = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}


def eng(value, unit, digits=3):
    """value in engineering notation with its unit and `digits` significant digits (41.7 kOhm, 23.5 nA)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number to print in {unit}")
    if value == 0:
        return f"0 {unit}"
    rounded = float(f"{value:.{digits - 1}e}")
    exponent = 3 * math.floor(math.log10(abs(rounded)) / 3)
    if exponent not in PREFIXES:
        return f"{rounded:.{digits}g} {unit}"
    return f"{rounded / 10**exponent:.{digits}g} {PREFIXES[exponent]}{unit}"


def figure(name, value):
    """A figure named by its unit suffix (inl_lsb, rw_ohm, iq_a), in LSB or in engineering notation."""
    if name.endswith("_lsb"):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number to print in LSB")
        return f"{value:.3g} LSB"
    for suffix, unit in (("_ohm", "Ohm"), ("_a", "A"), ("_v", "V"), ("_s", "s")):
        if name.endswith(suffix):
            return eng(value, unit)
    raise ValueError(f"{name} has no unit suffix")
