# ----------------------------------------------------------------------------
# spice.py  ngspice runs from deck templates
# ----------------------------------------------------------------------------

import re
import subprocess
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
