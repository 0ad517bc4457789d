import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
CASES = Path(__file__).resolve().parent / "cases"

CELLS = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())["library"]["cells"]
PARENTS = [name for name in ("divider", "pll_core") if (CIRCUITS / f"{name}.sp").is_file()]

PORTS = {
    "bias": "vdd vss en preset cal_side ibias_cp ibias_ota vmid vcal",
    "pfd": "vdd vss ref div up upb dn dnb inwin",
    "charge_pump": "vdd vss up upb dn dnb ibias icp2 icp1 icp0 en vctrl",
    "loop_filter": "vdd vss vctrl preset sel_cal vmid vcal",
    "regulator": "vdd vss en ibias vctrl vreg",
    "ring": "vreg vss vdd band2 band1 band0 n1 n2 n3",
    "output_buffer": "vdd vss vreg n1 n2 clk_out clk_div",
    "prescaler": "vdd vss clk mc q",
    "swallow_counter": "vdd vss clk load s1 s0 mc",
    "program_counter": "vdd vss clk p2 p1 p0 load div_clk",
    "divider": "vdd vss clk p2 p1 p0 s1 s0 div_clk",
}

MODELS = {f"{kind}_{flavour}" for kind in ("nmos", "pmos") for flavour in ("lvt", "rvt", "slvt")}
DEVICE_PARAMETERS = {"l", "nfin", "asej", "adej", "psej", "pdej"}
JUNCTIONS = ("asej", "adej", "psej", "pdej")
SUPPLIES = {"vdd", "vreg"}
GROUNDS = {"0", "gnd"}
WIRE_LEAF = 0.15e-15
WIRE_PARENT = 1e-15

FORBIDDEN = {
    "b": "a behavioural source", "e": "a controlled source", "f": "a controlled source",
    "g": "a controlled source", "h": "a controlled source", "s": "an ideal switch", "w": "an ideal switch",
    "v": "a voltage source", "i": "a current source", "a": "an XSPICE model",
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
            "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


# parser

@dataclass
class Element:
    name: str
    tokens: list
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    line: int = 0


@dataclass
class Netlist:
    path: Path
    subcircuits: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def split(text):
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"[^\s{]*\{[^}]*\}|\S+", text)


def logical_lines(path):
    lines = []
    for index, raw in enumerate(path.read_text().splitlines(), start=1):
        text = re.split(r"\s;|^;|\s\$\s", raw, maxsplit=1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((index, text))
    return lines


def parse(path):
    netlist = Netlist(path)
    current = None
    for line, text in logical_lines(path):
        tokens = split(text)
        where = f"{path.name}:{line}"
        if tokens[0] == ".subckt":
            if current is not None:
                netlist.problems.append(f"{where}: .subckt inside .subckt {current.name}")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            if len(ports) != len(tokens) - 2:
                netlist.problems.append(f"{where}: .subckt {tokens[1]} takes parameters")
            current = Subcircuit(tokens[1], ports, line=line)
            netlist.subcircuits[current.name] = current
        elif tokens[0] == ".ends":
            if current is None:
                netlist.problems.append(f"{where}: .ends without .subckt")
            current = None
        elif tokens[0].startswith("."):
            netlist.problems.append(f"{where}: control line {tokens[0]} is not allowed in a cell")
        elif current is None:
            netlist.problems.append(f"{where}: {tokens[0]} lies outside any subcircuit")
        else:
            current.elements.append(Element(tokens[0], tokens, line))
    if current is not None:
        netlist.problems.append(f"{path.name}: .subckt {current.name} has no .ends")
    return netlist


def library(extra=()):
    ports = {}
    for path in sorted(CIRCUITS.glob("*.sp")) + list(extra):
        for name, subcircuit in parse(path).subcircuits.items():
            ports[name] = subcircuit.ports
    return ports


def scaled_by(value, scale):
    """True if value is {expression*scale}, with scale a factor of the whole expression."""
    if not (value.startswith("{") and value.endswith("}")):
        return False
    factors = top_level_factors(value[1:-1].replace(" ", ""))
    return factors is not None and ("*", scale) in factors


def top_level_factors(expression):
    """(operator, factor) pairs of a product, or None if the expression is not a product."""
    factors, depth, start, operator = [], 0, 0, "*"
    for index, character in enumerate(expression):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif depth == 0 and character in "+-" and index > 0:
            exponent = expression[index - 1] in "eE" and index > 1 and expression[index - 2].isdigit()
            if not exponent and expression[index - 1] not in "*/(":
                return None
        elif depth == 0 and character in "*/":
            factors.append((operator, expression[start:index]))
            start, operator = index + 1, character
    factors.append((operator, expression[start:]))
    return factors


def wire_load(value):
    """The capacitance of a {C*wire} value, or None if it is not a wire load."""
    if not (value.startswith("{") and value.endswith("}")):
        return None
    factors = top_level_factors(value[1:-1].replace(" ", ""))
    if factors is None or len(factors) != 2 or ("*", "wire") not in factors:
        return None
    factors.remove(("*", "wire"))
    operator, factor = factors[0]
    return number(factor) if operator == "*" else None


def nodes_of(element):
    kind = element.name[0]
    if kind == "n":
        return element.tokens[1:5]
    if kind in "rc":
        return element.tokens[1:3]
    if kind == "x":
        plain = [token for token in element.tokens[1:] if "=" not in token]
        return plain[:-1]
    return []


# checks

def check_device(element, where):
    problems = []
    tokens = element.tokens
    if len(tokens) < 6 or tokens[5] not in MODELS:
        return [f"{where}: {element.name} is not a kit transistor (nmos_/pmos_ lvt, rvt or slvt)"]
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            problems.append(f"{where}: {element.name} has a stray token {token}")
            continue
        key, value = token.split("=", 1)
        parameters[key] = value
    unknown = sorted(set(parameters) - DEVICE_PARAMETERS)
    if unknown:
        problems.append(f"{where}: {element.name} has parameters {', '.join(unknown)}")
    if "l" in parameters and not math.isclose(number(parameters["l"]) or 0.0, 20e-9, rel_tol=1e-6):
        problems.append(f"{where}: {element.name} has l={parameters['l']}; the kit fixes l at 20n")
    fins = number(parameters.get("nfin", ""))
    if fins is None or fins < 1 or fins != int(fins):
        return problems + [f"{where}: {element.name} has no whole nfin"]
    missing = [key for key in JUNCTIONS if key not in parameters]
    if missing:
        return problems + [f"{where}: {element.name} has no junction areas ({', '.join(missing)})"]
    expected = {"asej": fins * 1e-15, "adej": fins * 1e-15,
                "psej": fins * 54e-9 + 70e-9, "pdej": fins * 54e-9 + 70e-9}
    for key, target in expected.items():
        value = number(parameters[key])
        if value is None or not math.isclose(value, target, rel_tol=2e-3):
            problems.append(f"{where}: {element.name} has {key}={parameters[key]}, not {target:.4g} for nfin={fins:g}")
    return problems


def check_subcircuit(subcircuit, netlist, known, parent):
    problems = []
    for element in subcircuit.elements:
        where = f"{netlist.path.name}:{element.line}"
        kind = element.name[0]
        tokens = element.tokens
        grounded = sorted(set(nodes_of(element)) & GROUNDS)
        if grounded:
            problems.append(f"{where}: {element.name} uses node {grounded[0]}; use the cell's vss port")
        if kind in FORBIDDEN:
            problems.append(f"{where}: {element.name} is {FORBIDDEN[kind]}, which a cell may not hold")
        elif parent and kind in "nr":
            problems.append(f"{where}: {element.name} in a parent level, which only instantiates leaves")
        elif kind == "n":
            problems += check_device(element, where)
        elif kind == "r":
            if len(tokens) != 4 or not scaled_by(tokens[3], "rscale"):
                problems.append(f"{where}: {element.name} is not of the form R a b {{value*rscale}}")
        elif kind == "c":
            load = wire_load(tokens[3]) if len(tokens) == 4 else None
            if len(tokens) != 4:
                problems.append(f"{where}: {element.name} is not of the form C a b {{value}}")
            elif load is not None:
                target = WIRE_PARENT if parent else WIRE_LEAF
                if not math.isclose(load, target, rel_tol=1e-6):
                    form = "{1f*wire}" if parent else "{0.15f*wire}"
                    problems.append(f"{where}: {element.name} is a wire load of {tokens[3]}, not {form}")
            elif parent or not scaled_by(tokens[3], "cscale"):
                form = "a {1f*wire} wire load" if parent else "{value*cscale} or {0.15f*wire}"
                problems.append(f"{where}: {element.name} = {tokens[3]} is not {form}")
        elif kind == "x":
            if any(token.startswith("m=") for token in tokens[1:]):
                problems.append(f"{where}: {element.name} has m=; repeat the instance instead")
            elif any("=" in token for token in tokens[1:]):
                problems.append(f"{where}: {element.name} passes parameters to its subcircuit")
            plain = [token for token in tokens[1:] if "=" not in token]
            model = plain[-1] if plain else ""
            if model not in known:
                problems.append(f"{where}: {element.name} instantiates {model or 'nothing'}, "
                                "which no file in circuits/ defines")
            elif len(plain) - 1 != len(known[model]):
                problems.append(f"{where}: {element.name} connects {len(plain) - 1} nodes to {model}, "
                                f"which has {len(known[model])} ports")
        else:
            problems.append(f"{where}: {element.name} is not a kit transistor, R, C or subcircuit")
    return problems


def check_contents(path, parent=False, extra=()):
    netlist = parse(path)
    known = library(extra)
    problems = list(netlist.problems)
    if not netlist.subcircuits:
        problems.append(f"{path.name}: no .subckt")
    for subcircuit in netlist.subcircuits.values():
        problems += check_subcircuit(subcircuit, netlist, known, parent)
    return problems


def check_wire_loads(path, parent=False):
    """Every internal net carries a wire load to vss, and a leaf puts none on its ports."""
    problems = []
    target = WIRE_PARENT if parent else WIRE_LEAF
    for subcircuit in parse(path).subcircuits.values():
        loaded, nets = set(), set()
        for element in subcircuit.elements:
            nets.update(nodes_of(element))
            if element.name[0] == "c" and len(element.tokens) == 4:
                load = wire_load(element.tokens[3])
                ends = set(element.tokens[1:3])
                if load is not None and math.isclose(load, target, rel_tol=1e-6) and "vss" in ends:
                    net = (ends - {"vss"}).pop() if len(ends) == 2 else "vss"
                    loaded.add(net)
                    if not parent and net in subcircuit.ports:
                        problems.append(f"{path.name}:{element.line}: {element.name} loads port {net}; "
                                        "nets between blocks are loaded at the parent level")
        if "vss" not in subcircuit.ports:
            problems.append(f"{path.name}: {subcircuit.name} has no vss port for its wire loads")
        internal = nets - set(subcircuit.ports) - GROUNDS
        for net in sorted(internal - loaded):
            problems.append(f"{path.name}: {subcircuit.name} net {net} carries no wire load to vss")
    return problems


def check_bulks(path):
    """NMOS bulk on vss, PMOS bulk on a supply port."""
    problems = []
    for subcircuit in parse(path).subcircuits.values():
        supplies = SUPPLIES & set(subcircuit.ports)
        for element in subcircuit.elements:
            if element.name[0] != "n" or len(element.tokens) < 6:
                continue
            bulk, model = element.tokens[4], element.tokens[5]
            where = f"{path.name}:{element.line}"
            if model.startswith("nmos") and bulk != "vss":
                problems.append(f"{where}: {element.name} has its bulk on {bulk}, not vss")
            if model.startswith("pmos") and bulk not in supplies:
                problems.append(f"{where}: {element.name} has its bulk on {bulk}, not a supply port")
    return problems


def check_ports(path, name):
    subcircuits = parse(path).subcircuits
    if name not in subcircuits:
        return [f"{path.name} defines no .subckt {name}"]
    if name in PORTS and " ".join(subcircuits[name].ports) != PORTS[name]:
        return [f"{path.name}: .subckt {name} {' '.join(subcircuits[name].ports)}, not {PORTS[name]}"]
    return []


def report(problems):
    return "\n".join(problems)


def cell_path(cell):
    path = CIRCUITS / f"{cell}.sp"
    assert path.is_file(), f"{path.relative_to(ROOT)} is not written yet"
    return path


# cells of the library

@pytest.mark.parametrize("cell", CELLS)
def test_cell_contents(cell):
    path = cell_path(cell)
    problems = check_ports(path, cell) + check_contents(path) + check_bulks(path)
    assert not problems, report(problems)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_wire_loads(cell):
    problems = check_wire_loads(cell_path(cell))
    assert not problems, report(problems)


@pytest.mark.parametrize("parent", PARENTS)
def test_parent_contents(parent):
    path = cell_path(parent)
    problems = check_ports(path, parent) + check_contents(path, parent=True)
    assert not problems, report(problems)


@pytest.mark.parametrize("parent", PARENTS)
def test_parent_wire_loads(parent):
    problems = check_wire_loads(cell_path(parent), parent=True)
    assert not problems, report(problems)


# the checker itself

def test_checker_accepts_a_good_cell():
    path = CASES / "good_cell.sp"
    problems = check_contents(path, extra=[path]) + check_wire_loads(path) + check_bulks(path)
    assert not problems, report(problems)


@pytest.mark.parametrize("case, message", [
    ("ideal_switch", "ideal switch"),
    ("unscaled_capacitor", "is not {value*cscale}"),
    ("subcircuit_multiplier", "has m="),
    ("no_junction_areas", "no junction areas"),
    ("unscaled_resistor", "{value*rscale}"),
    ("voltage_source", "voltage source"),
    ("include_line", "control line .include"),
    ("added_resistor_term", "{value*rscale}"),
    ("missing_wire_load", "net mid carries no wire load"),
    ("port_wire_load", "loads port y"),
    ("wrong_bulk", "np1 has its bulk on stack"),
])
def test_checker_rejects(case, message):
    path = CASES / f"{case}.sp"
    problems = check_contents(path, extra=[path]) + check_wire_loads(path) + check_bulks(path)
    assert len(problems) == 1 and message in problems[0], report(problems) or "no problem found"
