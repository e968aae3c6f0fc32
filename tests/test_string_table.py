import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from luatap import decoder, decoderbench, spec as specification
from luatap.cells import SwitchSize, UnitSize
from planted import copy_with, run_copy

ROOT = Path(__file__).resolve().parents[1]
MODEL_DOC = ROOT / "doc" / "model.rst"
SPEC = ROOT / "specs" / "dpp_50k.toml"
TITLE = "The b44 string of the default specification from L to H"
COLUMNS = ("Position", "Part", "Units", "Unit instances", "Switch", "Phase ports", "Closed while")
TERMINALS = re.compile(r"Unit ``(\w+)`` and shunt ``(\w+)`` touch L, and unit ``(\w+)`` and shunt ``(\w+)`` touch H\.")

# pins of each cell, without the instance name and the cell
PINS = {"dpp_unit": 3, "dpp_switch": 8, "dpp_shunt": 8}

RENDER_SCRIPT = """
import json
from luatap import decoderbench, spec
from luatap.cells import SwitchSize, UnitSize
netlists = decoderbench.string_cells(spec.load({spec!r}), SwitchSize(), SwitchSize(), UnitSize())
print(json.dumps({{"module": decoderbench.__file__, "netlists": netlists}}))
"""


@dataclass(frozen=True)
class Row:
    position: int
    part: str
    units: int
    first: str
    last: str
    switches: tuple
    phases: tuple
    # closed where (code >> shift) & mask == value, one triple for each switch
    closed: tuple


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    unit: bool


@dataclass(frozen=True)
class Switch:
    name: str
    cell: str
    a: str
    b: str
    phases: tuple


@dataclass(frozen=True)
class Part:
    units: tuple
    lows: tuple
    switches: tuple
    bridged: bool


@dataclass(frozen=True)
class Rendered:
    chain: tuple
    nets: tuple
    switches: tuple
    parts: tuple

    def at(self, terminal):
        """The unit and the shunt that touch a terminal."""
        unit = self.chain[0] if terminal == self.nets[0] else self.chain[-1]
        shunts = [switch.name for switch in self.switches
                  if switch.cell == "dpp_shunt" and terminal in (switch.a, switch.b)]
        return unit.name, shunts


# the doc table

def table_cells(text, title=TITLE):
    """The rows of the titled list-table of an rst text, each a list of its raw cell texts."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip() == f".. list-table:: {title}"]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} tables titled '{title}', expected 1")
    rows = []
    for line in lines[starts[0] + 1:]:
        if not line.strip() or (not rows and re.match(r"   :[\w-]+:", line)):
            continue
        if not line.startswith("   "):
            break
        row, cell, more = (re.fullmatch(pattern, line)
                           for pattern in (r"   \* - (.*)", r"     - (.*)", r"       (\S.*)"))
        if row:
            rows.append([row.group(1)])
        elif cell and rows:
            rows[-1].append(cell.group(1))
        elif more and rows:
            rows[-1][-1] += " " + more.group(1)
        else:
            raise ValueError(f"cannot read the table line '{line}'")
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"the table's header is {rows[0] if rows else 'missing'}, expected {list(COLUMNS)}")
    for row in rows:
        if len(row) != len(COLUMNS):
            raise ValueError(f"the table row {row} has {len(row)} cells, expected {len(COLUMNS)}")
    return [[plain(cell) for cell in row] for row in rows[1:]]


def plain(cell):
    """Cell text without rst markup, the emphasised index j written as {j}."""
    cell = re.sub(r"``(.*?)``", r"\1", cell).replace("\\ ", "")
    return cell.replace("*j*", "{j}").strip()


def condition(text, index):
    bit = re.fullmatch(r"D(\d+) = ([01])", text)
    if bit:
        return int(bit.group(1)), 1, int(bit.group(2))
    field = re.fullmatch(r"D\[(\d+):(\d+)\] = (\{j\}|\d+)", text)
    if not field:
        raise ValueError(f"cannot read the condition '{text}'")
    high, low = int(field.group(1)), int(field.group(2))
    value = index if field.group(3) == "{j}" else int(field.group(3))
    if value is None:
        raise ValueError(f"the condition '{text}' names j for a single switch")
    return low, 2**(high - low + 1) - 1, value


def switch_names(text):
    """The switches of a cell and the index j of each (None for a single switch)."""
    span = re.fullmatch(r"([A-Za-z_]+)(\d+) to \1(\d+)", text)
    if span:
        indices = range(int(span.group(2)), int(span.group(3)) + 1)
        return [f"{span.group(1)}{j}" for j in indices], list(indices)
    if not re.fullmatch(r"\w+", text):
        raise ValueError(f"cannot read the switch '{text}'")
    return [text], [None]


def table_rows(text):
    rows = []
    for position, part, units, instances, switches, phases, closed in table_cells(text):
        ends = re.fullmatch(r"(\w+) to (\w+)", instances)
        if not ends:
            raise ValueError(f"cannot read the unit instances '{instances}'")
        names, indices = switch_names(switches)
        ports = [port.strip() for port in phases.split(",")]
        if len(ports) != 4:
            raise ValueError(f"'{phases}' does not name four phase ports")
        if any("{j}" in port for port in ports) and indices == [None]:
            raise ValueError(f"'{phases}' names j for a single switch")
        rows.append(Row(int(position), part, int(units), ends.group(1), ends.group(2), tuple(names),
                        tuple(tuple(port.replace("{j}", str(j)) for port in ports) for j in indices),
                        tuple(condition(closed, j) for j in indices)))
    return rows


# the rendered netlist

def rendered(spec_path):
    netlists = decoderbench.string_cells(specification.load(spec_path), SwitchSize(), SwitchSize(), UnitSize())
    return string_text(netlists)


def string_text(netlists):
    found = [text for text in netlists if re.search(r"^\.subckt dpp_string\b", text, re.MULTILINE)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} dpp_string subcircuits among the rendered netlists")
    return found[0]


def netlist_elements(text):
    """The resistors and switches of the dpp_string subcircuit, refused on any line that does not read."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if re.match(r"\.subckt dpp_string\b", line)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} dpp_string subcircuits in the netlist")
    resistors, switches, header = [], [], True
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if header and line.startswith("+"):
            continue
        header = False
        if not words or line.startswith("*"):
            continue
        if words == [".ends", "dpp_string"]:
            names = [element.name for element in resistors + switches]
            if len(set(names)) != len(names):
                raise ValueError("an instance name is used twice")
            return resistors, switches
        cell = words[-1]
        if words[0].startswith("X") and len(words) == PINS.get(cell, -1) + 2:
            if cell == "dpp_unit" and words[3] == "GND":
                resistors.append(Resistor(words[0], words[1], words[2], True))
                continue
            if cell != "dpp_unit" and words[7:9] == ["VCC", "GND"]:
                switches.append(Switch(words[0], cell, words[1], words[2], tuple(words[3:7])))
                continue
        if words[0].startswith("R") and len(words) == 4 and re.fullmatch(r"[0-9.eE+-]+", words[3]):
            resistors.append(Resistor(words[0], words[1], words[2], False))
            continue
        raise ValueError(f"cannot read the netlist line '{line}'")
    raise ValueError("the dpp_string subcircuit does not end")


def walk(resistors):
    """The resistors in order from L to H and the nets between them, refused unless they form one chain."""
    touching = {}
    for resistor in resistors:
        for net in (resistor.a, resistor.b):
            touching.setdefault(net, []).append(resistor)
    for net, found in touching.items():
        if len(found) != (1 if net in ("L", "H") else 2):
            raise ValueError(f"{len(found)} resistors touch {net}, the string is not one chain from L to H")
    chain, nets = [], ["L"]
    while nets[-1] != "H":
        onward = [resistor for resistor in touching.get(nets[-1], []) if not chain or resistor is not chain[-1]]
        if len(onward) != 1:
            raise ValueError(f"the chain from L stops at {nets[-1]}")
        chain.append(onward[0])
        nets.append(onward[0].b if onward[0].a == nets[-1] else onward[0].a)
    if len(chain) != len(resistors):
        raise ValueError(f"{len(resistors) - len(chain)} resistors lie off the chain from L to H")
    return chain, nets


def parse_netlist(text):
    resistors, switches = netlist_elements(text)
    chain, nets = walk(resistors)
    place = {net: n for n, net in enumerate(nets)}
    shunts = [switch for switch in switches if switch.cell == "dpp_shunt"]
    wipers = [switch for switch in switches if switch.cell == "dpp_switch"]
    for switch in shunts:
        if switch.a not in place or switch.b not in place:
            raise ValueError(f"{switch.name} does not bridge the chain")

    # parts between the nets that a terminal or a shunt touches
    ends = {place[switch.a] for switch in shunts} | {place[switch.b] for switch in shunts}
    bounds = sorted({0, len(nets) - 1} | ends)
    parts = []
    for low, high in zip(bounds, bounds[1:]):
        bridging = [switch for switch in shunts if {place[switch.a], place[switch.b]} == {low, high}]
        tapped = sorted((switch for switch in wipers if low <= place.get(switch.a, -1) < high),
                        key=lambda switch: place[switch.a])
        units = [(resistor.name, nets[low + n]) for n, resistor in enumerate(chain[low:high]) if resistor.unit]
        parts.append(Part(tuple(name for name, _ in units), tuple(net for _, net in units),
                          tuple(bridging + tapped), bool(bridging)))
    return Rendered(tuple(chain), tuple(nets), tuple(switches), tuple(parts))


# the check

def differences(rows, string):
    """Every way in which the rendered string departs from the table, as readable lines."""
    found = []
    if len(rows) != len(string.parts):
        found.append(f"the table lists {len(rows)} parts, the netlist holds {len(string.parts)}")
    placed = {switch.name for part in string.parts for switch in part.switches}
    found += [f"{switch.name} bridges no single part" for switch in string.switches if switch.name not in placed]
    stage = [n for n, part in enumerate(string.parts) if not part.bridged]
    for n, (row, part) in enumerate(zip(rows, string.parts)):
        where = f"position {n + 1}"
        kind = "wiper stage" if not part.bridged else "lower block" if stage and n < stage[0] else "upper block"
        if row.position != n + 1:
            found.append(f"{where}: the table numbers it {row.position}")
        if re.sub(r" \d+$", "", row.part) != kind:
            found.append(f"{where}: the table names a {row.part}, the netlist holds a {kind}")
        if row.units != len(part.units):
            found.append(f"{where}: {row.units} units in the table, {len(part.units)} in the netlist")
        if part.units and (row.first, row.last) != (part.units[0], part.units[-1]):
            found.append(f"{where}: units {row.first} to {row.last} in the table, "
                         f"{part.units[0]} to {part.units[-1]} in the netlist")
        if row.switches != tuple(switch.name for switch in part.switches):
            found.append(f"{where}: switches {', '.join(row.switches)} in the table, "
                         f"{', '.join(switch.name for switch in part.switches)} in the netlist")
        if row.phases != tuple(switch.phases for switch in part.switches):
            found.append(f"{where}: phases {row.phases} in the table, "
                         f"{tuple(switch.phases for switch in part.switches)} in the netlist")
        for j, switch in enumerate(part.switches):
            if part.bridged and string.nets.index(switch.a) > string.nets.index(switch.b):
                found.append(f"{where}: terminal A of {switch.name} is its side nearer H")
            if not part.bridged and (switch.b != "W" or switch.a != f"tap{j}" or part.lows[j:j + 1] != (switch.a,)):
                found.append(f"{where}: {switch.name} joins {switch.a} to {switch.b}, not tap{j} below unit {j} to W")
    if rows and string.parts:
        for terminal, (unit, shunts) in (("L", (rows[0].first, rows[0].switches)),
                                         ("H", (rows[-1].last, rows[-1].switches))):
            if string.at(terminal) != (unit, list(shunts)):
                found.append(f"{terminal} touches {string.at(terminal)} in the netlist, "
                             f"{(unit, list(shunts))} in the table")
    return found


def mirrored_lower_zone(text):
    """The netlist with its lower zone turned end for end between L and tap0, each block keeping its shunt."""
    lines = text.splitlines(keepends=True)
    # pin P of each unit is its end nearer H, and the lower units are written from L upwards
    nets = ["L"] + [line.split()[1] for line in lines if line.startswith("XRl")]
    turned = {net: nets[len(nets) - 1 - n] for n, net in enumerate(nets)}
    for n, line in enumerate(lines):
        if line.startswith(("XRl", "XSL")):
            words = line.split()
            words[1], words[2] = turned[words[2]], turned[words[1]]
            lines[n] = " ".join(words) + "\n"
    return "".join(lines)


@pytest.fixture(scope="module")
def table():
    return table_rows(MODEL_DOC.read_text())


@pytest.fixture(scope="module")
def netlist_text():
    return rendered(SPEC)


def test_the_rendered_string_follows_the_table(table, netlist_text):
    assert differences(table, parse_netlist(netlist_text)) == []


def test_the_terminal_sentence_names_what_touches_l_and_h(netlist_text):
    found = TERMINALS.search(MODEL_DOC.read_text())
    assert found, "the string section does not say which unit and shunt touch L and H"
    string = parse_netlist(netlist_text)
    assert string.at("L") == (found.group(1), [found.group(2)])
    assert string.at("H") == (found.group(3), [found.group(4)])


def test_every_on_phase_is_high_exactly_where_the_table_closes_its_switch(table):
    spec = specification.load(SPEC)
    wrong = []
    for code in range(spec.steps):
        levels = decoder.expected_outputs(spec.fine_bits, spec.coarse_bits, code)
        for row in table:
            for name, phases, (shift, mask, value) in zip(row.switches, row.phases, row.closed):
                if levels[phases[0]] != int((code >> shift) & mask == value):
                    wrong.append((code, name, phases[0]))
    assert len(table) == 2 * spec.coarse_bits + 1
    assert wrong == []


def test_a_missing_table_is_refused():
    text = MODEL_DOC.read_text()
    with pytest.raises(ValueError, match="tables titled"):
        table_rows(text.replace(f".. list-table:: {TITLE}", ".. list-table::"))
    with pytest.raises(ValueError, match="tables titled"):
        table_rows(text + f"\n.. list-table:: {TITLE}\n")


@pytest.mark.parametrize("old, new", [
    ("     - ``XSL1``\n", ""),
    ("     - Closed while\n", "     - Closed\n"),
    ("     - lon2, lonb2, loff2, loffb2\n", "     - lon2, lonb2, loff2\n"),
    ("     - D6 = 0\n", "     - D6 low\n"),
    ("   * - 3\n", "   * - third\n"),
], ids=["cell left out", "header", "three phases", "condition", "position"])
def test_a_garbled_table_is_refused(old, new):
    text = MODEL_DOC.read_text()
    assert old in text
    with pytest.raises(ValueError):
        table_rows(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("XRl0_3 l0_4 l0_3 GND dpp_unit\n", "XRl0_3 l0_4 GND dpp_unit\n"),
    ("XSL1 l1 l2 lon1 lonb1 loff1 loffb1 VCC GND dpp_shunt\n", "XSL1 l1 l2 lon1 lonb1 loff1 VCC GND dpp_shunt\n"),
    ("XRW_3 tap4 tap3 GND dpp_unit\n", "XRW_3 tap4 tap3 GND dpp_unti\n"),
    ("XRW_7 tap8 tap7 GND dpp_unit\n", ""),
    ("XRW_7 tap8 tap7 GND dpp_unit\n", "XRW_7 tap8 tap7 GND dpp_unit\nXRW_7b tap8 tap2 GND dpp_unit\n"),
    ("XRW_7 tap8 tap7 GND dpp_unit\n", "XRW_7 tap8 tap7 GND dpp_unit\n+ tap9\n"),
    (".ends dpp_string", ""),
], ids=["unit net left out", "shunt phase left out", "unknown cell", "unit left out", "branch", "stray continuation",
        "no end"])
def test_a_garbled_netlist_is_refused(netlist_text, old, new):
    assert old in netlist_text
    with pytest.raises(ValueError):
        parse_netlist(netlist_text.replace(old, new, 1))


def test_a_mirrored_lower_zone_fails_the_check(table, netlist_text):
    mirrored = mirrored_lower_zone(netlist_text)
    assert mirrored != netlist_text
    found = differences(table, parse_netlist(mirrored))
    assert "position 1: 16 units in the table, 128 in the netlist" in found
    assert any(line.startswith("L touches") for line in found)


def test_the_planted_reversed_lower_zone_fails_the_check(tmp_path, table, netlist_text):
    folder = copy_with("reversed_lower_zone.patch", tmp_path)
    found = run_copy(folder, RENDER_SCRIPT.format(spec=str(SPEC)))
    assert Path(found["module"]).is_relative_to(folder)
    planted = string_text(found["netlists"])
    assert planted != netlist_text
    problems = differences(table, parse_netlist(planted))
    assert "position 1: 16 units in the table, 128 in the netlist" in problems
    assert "position 4: 128 units in the table, 16 in the netlist" in problems
    assert any(line.startswith("position 1: phases") for line in problems)
