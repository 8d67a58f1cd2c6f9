# ----------------------------------------------------------------------------
# spice.py  ngspice runs from deck templates
# ----------------------------------------------------------------------------

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|doAnalyses: ", re.M)


class SimulationError(RuntimeError):
    pass


def write_deck(template: str, folder: Path, name: str, **fields) -> Path:
    """Fill @KEY@ fields of a deck template and write it into folder."""
    text = (DECKS / template).read_text()
    fields.setdefault("ROOT", str(ROOT))
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimulationError(f"{template}: fields not filled: {sorted(set(left))}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(text)
    return deck


def run(deck: Path, timeout: float = 1800) -> str:
    """Run one deck in batch mode in its own folder; return its output."""
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: timed out after {timeout} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or ERROR.search(output):
        raise SimulationError(f"{deck}: ngspice failed, see {log}")
    return output


def figures(output: str, names: list[str]) -> dict[str, float]:
    """Read 'name = value' lines; every name asked for must be there once."""
    found: dict[str, list[float]] = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    values = {}
    for name in names:
        seen = found.get(name.lower())
        if not seen:
            raise SimulationError(f"no value printed for {name}")
        if len(set(seen)) > 1:
            raise SimulationError(f"{name} printed with different values {seen}")
        values[name] = seen[0]
    return values


def last_values(text: str, names: list[str], error=SimulationError,
                pattern: re.Pattern = FIGURE) -> dict[str, float]:
    """The last value printed under each name; every name must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"nothing printed for {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise error(f"printed value not finite: {', '.join(bad)}")
    return values


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# nodes of each element letter; X lines list theirs before the subcircuit name
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
               "e": 4, "g": 4, "m": 4, "q": 3, "j": 3}


@dataclass
class Element:
    name: str
    nodes: list[str]
    rest: list[str]


def netlist_lines(text: str) -> list[str]:
    """Lines with comments dropped and continuations joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationError("the netlist opens with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """Ports and body lines of every subcircuit, names in lower case."""
    cells: dict[str, tuple[list[str], list[str]]] = {}
    name = None
    for line in netlist_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise SimulationError(f"subcircuit line out of place: {line}")
            name = words[1].lower()
            cells[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(line)
    return cells


def element(line: str) -> Element:
    """One element line split into name, nodes and the rest."""
    words = line.split()
    letter = words[0][0].lower()
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise SimulationError(f"instance without a subcircuit: {line}")
        count = len(plain) - 1
    elif letter in NODE_COUNTS:
        count = NODE_COUNTS[letter]
    else:
        raise SimulationError(f"element of unknown kind: {line}")
    if len(words) < 1 + count:
        raise SimulationError(f"element with too few nodes: {line}")
    return Element(words[0].lower(), [word.lower() for word in words[1:1 + count]], words[1 + count:])


def flat_cell(text: str, cell: str) -> list[Element]:
    """The cell with every subcircuit of the netlist expanded into it.

    Inner nets and devices take their instance names joined by underscores
    (x1/n becomes x1_n), as in the flat extracted netlist, so one count
    serves the schematic and the layout.
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise SimulationError(f"the netlist has no subcircuit {cell}")

    def expand(name, ports, prefix, depth):
        if depth > 20:
            raise SimulationError(f"subcircuit {name} nests too deep")
        own_ports, body = cells[name]
        if len(own_ports) != len(ports):
            raise SimulationError(f"{name} has {len(own_ports)} ports, instanced with {len(ports)}")
        outside = dict(zip(own_ports, ports))
        rename = lambda net: outside.get(net, net if net == "0" else prefix + net)  # noqa: E731
        flat = []
        for line in body:
            item = element(line)
            nodes = [rename(net) for net in item.nodes]
            child = item.rest[0].lower() if item.name.startswith("x") else None
            if child in cells:
                flat += expand(child, nodes, prefix + item.name + "_", depth + 1)
            else:
                flat.append(Element(prefix + item.name, nodes, item.rest))
        return flat

    ports = cells[cell.lower()][0]
    return expand(cell.lower(), ports, "", 0)


def inner_net(text: str, cell: str, path: str) -> str:
    """How a deck names a net inside an instance of cell, relative to it.

    A cell that holds the subcircuit keeps the dotted path (xstage1.reference);
    a flat one has the net as xstage1_reference. The net must exist either way.
    """
    path = path.lower()
    flat_name = path.replace(".", "_")
    elements = flat_cell(text, cell)
    if not any(flat_name in item.nodes for item in elements):
        raise SimulationError(f"{cell} has no net {path}")
    if "." not in path:
        return path
    instance = path.split(".")[0]
    cells = subcircuits(text)
    for line in cells[cell.lower()][1]:
        item = element(line)
        if item.name == instance and item.rest and item.rest[0].lower() in cells:
            return path
    return flat_name


def table(path: Path) -> dict[str, np.ndarray]:
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: too short")
    names = lines[0].split()
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable row") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SimulationError(f"{path}: {rows.shape} does not match columns {names}")
    return {name: rows[:, i] for i, name in enumerate(names)}
