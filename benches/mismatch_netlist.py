"""Per-device threshold offsets: a bench body and its cells rewritten with delvtrand on every device."""

import re
import zlib

import numpy as np

SIGMA_V = 0.010

# A device drawn as parallel instances names them after itself with _u1, _u2 and so on
# (nup0_u1, nup0_u2), and they share the device's one draw.
UNIT = re.compile(r"^(?P<device>\S+)_u(?P<unit>[1-9][0-9]*)$", re.I)


class NetlistError(RuntimeError):
    """A netlist that can't be expanded."""


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return lines


def read_cells(text):
    """Subcircuits of a netlist: name to (ports, lines)."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} is not closed before {words[1]}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            if any("=" in word or word.lower() == "params:" for word in words[2:]):
                raise NetlistError(f"subcircuit {words[1]} has parameters, which the expansion does not carry")
            current = words[1].lower()
            if current in cells:
                raise NetlistError(f"subcircuit {current} is defined twice")
            cells[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no subcircuit open")
            current = None
        elif current is not None:
            cells[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return cells


def draw(seed, path, sigma=SIGMA_V):
    """Threshold offset of the device at path for seed, in volts; the same pair always gives the same value."""
    generator = np.random.default_rng([int(seed), zlib.crc32(path.lower().encode())])
    return float(sigma * generator.standard_normal())


def device_units(lines, where):
    """Instance name to device name for the parallel units of each device in one subcircuit or body.

    The units of a device are numbered from 1 without a gap, and each repeats the first unit's
    terminals, model and sizes. Two devices in parallel that are not named as units of one device
    fail, so a repeated instance can't take a draw of its own.
    """
    devices, terminals = {}, {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "n":
            continue
        if len(words) < 6:
            raise NetlistError(f"{where}: device {words[0]} needs four terminals and a model")
        name = words[0].lower()
        found = UNIT.match(name)
        device = found.group("device") if found else name
        devices.setdefault(device, []).append((int(found.group("unit")) if found else 0, name, words[1:]))
        key = tuple(word.lower() for word in words[1:6])
        if key in terminals and terminals[key] != device:
            raise NetlistError(f"{where}: {terminals[key]} and {device} are in parallel; name them as units of one "
                               "device (_u1, _u2)")
        terminals[key] = device
    units = {}
    for device, members in devices.items():
        numbers = sorted(number for number, _, _ in members)
        if numbers == [0]:
            continue
        if 0 in numbers:
            raise NetlistError(f"{where}: {device} is both a device and the name of units")
        if numbers != list(range(1, len(numbers) + 1)) or len(numbers) < 2:
            raise NetlistError(f"{where}: the units of {device} are numbered {numbers}, not 1 to n with n of 2 or more")
        first = [word.lower() for word in members[0][2]]
        for _, name, words in members:
            if [word.lower() for word in words] != first:
                raise NetlistError(f"{where}: {name} is not a copy of the other units of {device}")
            units[name] = device
    return units


def instance_cell(words):
    """Subcircuit name of an X line: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


class Expansion:
    """One seed's copy of a body: a private subcircuit for every instance, delvtrand on every device."""

    def __init__(self, cells, seed, sigma=SIGMA_V, within=None):
        self.cells = cells
        self.seed = seed
        self.sigma = sigma
        self.within = within
        self.copies = []
        self.offsets = {}

    def device(self, line, prefix, units):
        words = line.split()
        if any(word.lower().startswith("delvtrand=") for word in words):
            raise NetlistError(f"{words[0]} already carries delvtrand")
        path = prefix + words[0].lower()
        device = prefix + units.get(words[0].lower(), words[0].lower())
        # devices outside the named groups keep an offset of zero, to split the spread by group
        inside = self.within is None or device.startswith(tuple(group.lower() for group in self.within))
        offset = draw(self.seed, device, self.sigma) if inside else 0.0
        self.offsets[path] = offset
        return f"{line} delvtrand={offset:.6e}"

    def instance(self, line, prefix, stack):
        words = line.split()
        cell = instance_cell(words)
        if cell not in self.cells:
            raise NetlistError(f"instance {words[0]} calls {cell}, which the netlist does not define")
        if cell in stack:
            raise NetlistError(f"subcircuit {cell} contains itself")
        path = prefix + words[0].lower()
        copy = f"{cell}__{path.replace('.', '__')}"
        ports, body = self.cells[cell]
        units = device_units(body, f"subcircuit {cell}")
        lines = [self.element(item, path + ".", units, stack + (cell,)) for item in body]
        self.copies.append("\n".join([f".subckt {copy} {' '.join(ports)}", *lines, ".ends"]))
        position = len(words) - 1 - [word.lower() for word in reversed(words)].index(cell)
        words[position] = copy
        return " ".join(words)

    def element(self, line, prefix, units, stack=()):
        first = line[0].lower()
        if first == "n":
            return self.device(line, prefix, units)
        if first == "x":
            return self.instance(line, prefix, stack)
        if first == ".":
            if line.split()[0].lower() in (".subckt", ".ends", ".include", ".lib"):
                raise NetlistError(f"{line.split()[0]} in a body to be expanded")
        return line

    def expand(self, body):
        body_lines = logical_lines(body)
        units = device_units(body_lines, "the bench body")
        lines = [self.element(line, "", units) for line in body_lines]
        if not self.offsets:
            raise NetlistError("the body holds no device to give an offset")
        return "\n".join(self.copies + [""] + lines) + "\n"


def expand(body, netlist_text, seed, sigma=SIGMA_V, within=None):
    """The body with its own copy of every subcircuit instance for seed, and the offsets by instance path.

    within, a list of path prefixes, keeps the offsets on those devices alone.
    """
    expansion = Expansion(read_cells(netlist_text), seed, sigma, within)
    text = expansion.expand(body)
    return text, expansion.offsets
