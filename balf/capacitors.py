"""Ratio capacitors of the biquad, in units, from the schematic or from the extracted core."""

import re
from pathlib import Path

from balf import deck

# capacitors of one side of each integrator, and the cell around them
CAPACITORS = {"balf_sc_int1": ("ca", "c1", "c5"), "balf_sc_int2": ("cb", "c4", "c6")}
TOP = "balf_sc"
SCHEMATIC = deck.ROOT / "cells" / "balf_sc.spice"
RANGE_PIN = "rng"
UNIT_CAP = "sky130_fd_pr__cap_mim_m3_1"
UNIT_SIDE_UM = 4.3
FET = re.compile(r"sky130_fd_pr__([np])fet_\w+")
INVERTER = re.compile(r"sky130_fd_sc_\w+__inv_\d+")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class CapacitorError(Exception):
    """A netlist whose ratio capacitors can't be read."""


# schematic

def _cells(text):
    """Every .subckt as (ports, instance lines), continuation lines joined and comments dropped."""
    joined = deck.netlist_lines(text)
    found, current = {}, None
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def _nodes(words):
    """Nodes and master of an X line, nothing for any other line."""
    names = [word for word in words[1:] if "=" not in word]
    if not words[0].startswith("x") or not names:
        return [], ""
    return names[:-1], names[-1]


def _options(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def _units(cell, words):
    """cap_mim_m3_1 units of one instance; m sets the capacitance, mult only its mismatch."""
    name = words[0]
    if _nodes(words)[1] != UNIT_CAP:
        raise CapacitorError(f"{cell}: {name} is a {_nodes(words)[1]}, not a {UNIT_CAP} unit")
    options = _options(words)
    try:
        sides = [float(options.get(key, "nan")) for key in ("w", "l")]
        count = float(options.get("m", "1"))
        mult = float(options.get("mult", options.get("m", "1")))
    except ValueError:
        raise CapacitorError(f"{cell}: {name} has a size or count that is not a number") from None
    if not all(abs(side - UNIT_SIDE_UM) < 1e-6 for side in sides):
        raise CapacitorError(f"{cell}: {name} is not the {UNIT_SIDE_UM} um x {UNIT_SIDE_UM} um unit")
    if count != mult or count < 1 or not count.is_integer():
        raise CapacitorError(f"{cell}: {name} has m={options.get('m')} and mult={options.get('mult')}, "
                          "not one whole count")
    return int(count)


def _high_in_150(cells, cell, net):
    """Whether a net of an integrator is high in the 150 Hz range, traced to balf_sc's range pin."""
    ports, _ = cells[cell]
    if net not in ports:
        raise CapacitorError(f"{cell}: bank switch gate {net} is not a pin of the cell")
    pin = ports.index(net)
    top_ports, top_lines = cells[TOP]
    if RANGE_PIN not in top_ports:
        raise CapacitorError(f"{TOP} has no {RANGE_PIN} pin")
    complements = {_nodes(words)[0][-1] for words in top_lines
                   if INVERTER.fullmatch(_nodes(words)[1]) and _nodes(words)[0][0] == RANGE_PIN}

    levels = set()
    for words in top_lines:
        nodes, master = _nodes(words)
        if master != cell:
            continue
        outer = nodes[pin]
        if outer == RANGE_PIN:
            levels.add(True)
        elif outer in complements:
            levels.add(False)
        else:
            raise CapacitorError(f"{TOP}: {words[0]} ties {cell}'s {net} to {outer}, "
                              f"neither {RANGE_PIN} nor its inverse")
    if len(levels) != 1:
        raise CapacitorError(f"{TOP}: the instances of {cell} tie {net} to "
                          f"{'no net' if not levels else 'both range levels'}")
    return levels.pop()


def _bank_in_150(cells, cell, fixed, bank):
    """Whether a bank joins its capacitor in the 150 Hz range, from its switch to the shared plate."""
    shared = _nodes(fixed)[0][0]
    top = _nodes(bank)[0][0]
    switches = []
    for words in cells[cell][1]:
        nodes, master = _nodes(words)
        kind = FET.fullmatch(master)
        if kind and len(nodes) == 4 and {nodes[0], nodes[2]} == {top, shared}:
            switches.append((words[0], nodes[1], kind[1] == "n"))
    if len(switches) != 1:
        raise CapacitorError(f"{cell}: {len(switches)} transistors join {bank[0]}'s top plate {top} "
                          f"to {shared}, expected one")
    _, gate, conducts_high = switches[0]
    return _high_in_150(cells, cell, gate) == conducts_high


def schematic_units(cells):
    """Units of each ratio capacitor in each range, and of the output load Co, one side."""
    for cell in (*CAPACITORS, TOP):
        if cell not in cells:
            raise CapacitorError(f"no .subckt {cell} in the netlist")

    units = {}
    for cell, names in CAPACITORS.items():
        lines = {words[0]: words for words in cells[cell][1]}
        for name in names:
            fixed = lines.get(f"x{name}")
            if fixed is None:
                raise CapacitorError(f"{cell}: no capacitor x{name}")
            counts = {150: _units(cell, fixed), 40: _units(cell, fixed)}
            bank = lines.get(f"x{name}x")
            if bank is not None:
                counts[150 if _bank_in_150(cells, cell, fixed, bank) else 40] += _units(cell, bank)
            for band, count in counts.items():
                units[f"units_{name}_{band}"] = count

    lines = {words[0]: words for words in cells[TOP][1]}
    loads = []
    for name in ("xcop", "xcon"):
        if name not in lines:
            raise CapacitorError(f"{TOP}: no output load {name}")
        loads.append(_units(TOP, lines[name]))
    if loads[0] != loads[1]:
        raise CapacitorError(f"{TOP}: output loads of {loads[0]} and {loads[1]} units differ between the sides")
    units["units_co"] = loads[0]
    return units



# extracted core

def _farads(value):
    match = re.fullmatch(r"([-+0-9.e]+)([afpnu]?)f?", value.lower())
    if not match:
        raise CapacitorError(f"capacitance {value!r} is not a number")
    try:
        return float(match[1]) * SUFFIX.get(match[2], 1.0)
    except ValueError:
        raise CapacitorError(f"capacitance {value!r} is not a number") from None


def _between(lines, unit_cap_f):
    """Units between each pair of nets: MIM units, and every other capacitor over the unit's value."""
    found = {}
    for words in lines:
        nodes, master = _nodes(words)
        if master == UNIT_CAP:
            value = _units(TOP, words) if len(nodes) == 2 else None
            if value is None:
                raise CapacitorError(f"{TOP}: {words[0]} has {len(nodes)} nodes")
        elif words[0].startswith("c") and len(words) >= 4:
            nodes, value = words[1:3], _farads(words[3]) / unit_cap_f
        else:
            continue
        if nodes[0] != nodes[1]:
            pair = frozenset(nodes)
            found[pair] = found.get(pair, 0.0) + value
    return found


def _flat(name, instance, ports, net):
    """A net of a cell instance as the extracted, flattened core names it."""
    if net in ports:
        return instance[ports.index(net)]
    return f"{name}_{net}"


def extracted_units(cells, unit_cap_f, schematic_cells):
    """Units of each ratio capacitor from a flat extracted core, the mean of both sides.

    The schematic gives each capacitor's plates and the range its bank joins in;
    the extracted netlist gives what lies between those plates, parasitic
    capacitance included.
    """
    if not unit_cap_f or unit_cap_f <= 0:
        raise CapacitorError("an extracted core needs the unit capacitance")
    bands = schematic_units(schematic_cells)
    between = _between(cells[TOP][1], unit_cap_f)
    totals = {key: [] for key in bands}

    for words in schematic_cells[TOP][1]:
        nodes, master = _nodes(words)
        if master not in CAPACITORS:
            continue
        ports = schematic_cells[master][0]
        lines = {line[0]: line for line in schematic_cells[master][1]}
        for cap in CAPACITORS[master]:
            sides = {}
            for part in (f"x{cap}", f"x{cap}x"):
                if part not in lines:
                    continue
                plates = frozenset(_flat(words[0], nodes, ports, net) for net in _nodes(lines[part])[0])
                if plates not in between:
                    raise CapacitorError(f"the extracted {TOP} has nothing between {' and '.join(sorted(plates))} "
                                         f"({words[0]}'s {part})")
                sides[part] = between[plates]
            for band in (150, 40):
                key = f"units_{cap}_{band}"
                whole = _units(master, lines[f"x{cap}"])
                bank = sides.get(f"x{cap}x", 0.0) if bands[key] != whole else 0.0
                totals[key].append(sides[f"x{cap}"] + bank)

    for name in ("xcop", "xcon"):
        lines = {line[0]: line for line in schematic_cells[TOP][1]}
        plates = frozenset(_nodes(lines[name])[0])
        if plates not in between:
            raise CapacitorError(f"the extracted {TOP} has nothing between {' and '.join(sorted(plates))} ({name})")
        totals["units_co"].append(between[plates])

    for key, values in totals.items():
        if len(values) != 2:
            raise CapacitorError(f"{key}: {len(values)} sides in the schematic, expected 2")
    return {key: sum(values) / len(values) for key, values in totals.items()}


def units(netlist_text, unit_cap_f=None, schematic_text=None):
    """Units of each ratio capacitor in each range and of Co, one side.

    A core of schematic cells gives whole counts; a flat extracted core gives
    real ones, read against the schematic (cells/balf_sc.spice unless given).
    """
    cells = _cells(netlist_text)
    if TOP not in cells:
        raise CapacitorError(f"no .subckt {TOP} in the netlist")
    if any(_nodes(words)[1] in CAPACITORS for words in cells[TOP][1]):
        return schematic_units(cells)
    if schematic_text is None:
        try:
            schematic_text = SCHEMATIC.read_text()
        except OSError as error:
            raise CapacitorError(f"can't read {SCHEMATIC}: {error.strerror}") from None
    return extracted_units(cells, unit_cap_f, _cells(schematic_text))
