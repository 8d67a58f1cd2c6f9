# ----------------------------------------------------------------------------
# comparator.py  comparator trip delay and stage 1 noise
# ----------------------------------------------------------------------------
"""Stage 1 noise of the comparator for the channel model.

comparator_noise gives the stage 1 noise density at X with the capacitances
that scale it, from ngspice on the template model/decks/comparator_noise.sp
with the corner's header and netlist. The comparator's trip lag comes from
the whole clock-free channel (model/transistor_match.py channel_lags).
"""

import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402

decks = Path(__file__).resolve().parent / "decks"
ngspice = "ngspice"

run_timeout_s = 1800

noise_ac_hz = 100e3
az_level_tolerance_v = 5e-3
supply_tolerance_v = 1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAILED_RUN = re.compile(r"simulation\(s\) aborted|timestep too small|"
                        r"no such vector|transient op started|^\s*error\b", re.IGNORECASE | re.MULTILINE)
NOISY_DEVICES = re.compile(r"sky130_fd_pr__res_\w*|sky130_fd_pr__nfet_g5v0d10v5\w*", re.IGNORECASE)


# a failed simulation, or a missing, garbled or out-of-range output or
# netlist, as the netlist helpers of model/spice.py raise it too
SimulationError = spice.SimulationError


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def fill(template, values):
    """The template with every @NAME@ replaced; a name left over is an error."""
    text = template
    for name, value in values.items():
        marker = f"@{name}@"
        if marker not in text:
            raise SimulationError(f"the template has no {marker}")
        text = text.replace(marker, str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise SimulationError(f"template values missing for {', '.join(left)}")
    return text


def run_deck(folder, text):
    """Writes deck.sp into folder and runs it in batch mode, log in run.log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    log = folder / "run.log"
    log.unlink(missing_ok=True)
    try:
        result = subprocess.run([ngspice, "-b", "-o", "run.log", "deck.sp"], cwd=folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=run_timeout_s)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{folder}: ngspice did not run: {error}") from None
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    if not log.exists():
        raise SimulationError(f"{folder}: ngspice wrote no log")
    text = log.read_text(errors="replace")
    failure = FAILED_RUN.search(text)
    if failure:
        raise SimulationError(f"{folder}/run.log: {failure[0].strip()}")
    return text


def printed_values(text, names):
    """The last value printed under each name."""
    return spice.last_values(text, names, SimulationError, PRINTED)


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise SimulationError(f"{path}: fewer than two rows")
    header = [word.lower() for word in lines[0].split()]
    if header != [name.lower() for name in names]:
        raise SimulationError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"{path}: a row is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise SimulationError(f"{path}: rows do not all have {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Stage 1 noise and capacitances
# ----------------------------------------------------------------------------

NOISE_CELLS = ["comparator", "bias"]


def check_noise_devices(netlist_text, cells=NOISE_CELLS):
    """No poly resistor or 5 V nfet in the noise path.

    The kit's poly resistors can lose their noise in ngspice, and a fully-on
    nfet_g5v0d10v5 gets negative thermal noise, so either would read low.
    """
    for cell in cells:
        for item in spice.flat_cell(netlist_text, cell):
            device = NOISY_DEVICES.search(" ".join(item.rest))
            if device:
                raise SimulationError(f"{cell} holds {device[0]}, whose noise ngspice does not model right")


def noise_nets(netlist_text):
    """Inner nets of the comparator that the noise deck drives or reads."""
    return {
        "REFERENCE": spice.inner_net(netlist_text, "comparator", "xstage1.reference"),
        "COUPLED":   spice.inner_net(netlist_text, "comparator", "xstage2.coupled"),
        "OUTPUT":    spice.inner_net(netlist_text, "comparator", "stage1"),
    }


def capacitance(frequency, real, imaginary):
    """Capacitance from an admittance phasor at frequency, G + jwC."""
    c = imaginary / (2 * math.pi * frequency)
    if not c > 0:
        raise SimulationError(f"admittance {real:.3g}{imaginary:+.3g}j is not capacitive")
    return c


def noise_figures(log_text, table, vdd):
    """The model's noise dictionary from the printed values and the noise table."""
    s = printed_values(log_text, ["x_az_v", "reference_az_v", "coupled_az_v", "out_noise_v",
                                  "coupled_noise_v", "x_capacitance_v",
                                  "ac_hz", "x_re", "x_im", "c1_re", "c1_im", "c2_re", "c2_im"])
    for name, node in (("x_az_v", "X"), ("reference_az_v", "the held reference"),
                       ("coupled_az_v", "stage 2's coupled node")):
        if not 0 < s[name] < vdd:
            raise SimulationError(f"{node} auto-zeroes at {s[name]:.4g} V, outside the supply")
    if abs(s["out_noise_v"] - s["x_az_v"]) > az_level_tolerance_v:
        raise SimulationError(f"stage 1 sits at {s['out_noise_v']:.4g} V in the noise run, "
                              f"not at its auto-zero level {s['x_az_v']:.4g} V")
    if abs(s["coupled_noise_v"] - s["coupled_az_v"]) > az_level_tolerance_v:
        raise SimulationError(f"stage 2's coupled node sits at {s['coupled_noise_v']:.4g} V in the "
                              f"noise run, not at its auto-zero level {s['coupled_az_v']:.4g} V")
    if abs(s["x_capacitance_v"] - s["x_az_v"]) > az_level_tolerance_v:
        raise SimulationError("X of the capacitance copy is not at its auto-zero level")
    frequency = table["frequency"]
    density = table["inoise_spectrum"]
    if np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise SimulationError("the noise density is not positive at every frequency")
    magnitude = s["x_re"] ** 2 + s["x_im"] ** 2
    if magnitude == 0:
        raise SimulationError("X did not move under the AC current")
    # stage 1's gain from X, as the ratio of output to input-referred noise
    gain = table["onoise_spectrum"] / density
    if np.any(~np.isfinite(gain)) or np.any(gain <= 0):
        raise SimulationError("stage 1 gain from the noise table is not positive")
    return {
        "frequency":  frequency,
        "input_psd":  density ** 2,
        "gain":       gain,
        "cx_farad":   capacitance(s["ac_hz"], s["x_re"] / magnitude, -s["x_im"] / magnitude),
        "c1_farad":   capacitance(s["ac_hz"], s["c1_re"], s["c1_im"]),
        "c2_farad":   capacitance(s["ac_hz"], s["c2_re"], s["c2_im"]),
    }


def comparator_noise(workdir: Path, header: Path, netlist: Path, vdd: float,
                     vref_init: float = 0.4, vref_last: float = 1.4,
                     ramp_start: float = 0.4035) -> dict:
    """Stage 1 noise density at X with az1 open, and Cx, C1 and C2.

    Every copy is the whole comparator cell. A copy in auto-zero gives the
    levels of X, the held reference and stage 2's coupled node; the copy
    with az1 open has X, X_GATE and the reference driven from sources at
    those levels and stage 2 on its output as the load.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SimulationError(f"{netlist}: {error.strerror}") from None
    check_noise_devices(text)
    folder = Path(workdir) / "noise"
    (folder / "noise.txt").unlink(missing_ok=True)
    log = run_deck(folder, fill((decks / "comparator_noise.sp").read_text(), {
        **noise_nets(text),
        "HEADER":       Path(header).resolve(),
        "NETLIST":      Path(netlist).resolve(),
        "VREF_INIT":    f"{vref_init:.9f}",
        "VREF_LAST":    f"{vref_last:.9f}",
        "RAMP_START":   f"{ramp_start:.9f}",
        "DATA":         "noise.txt",
        "AC_FREQUENCY": f"{noise_ac_hz:.6g}",
    }))
    table = read_columns(folder / "noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    return noise_figures(log, table, vdd)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(arguments):
    """python3 model/comparator.py CORNER_FOLDER WORKDIR

    CORNER_FOLDER holds header.spice and cells.spice.
    """
    if len(arguments) != 2:
        raise SimulationError("usage: comparator.py CORNER_FOLDER WORKDIR")
    corner, workdir = Path(arguments[0]), Path(arguments[1])
    header, netlist = corner / "header.spice", corner / "cells.spice"
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*(" + NUMBER + ")", header.read_text(), re.MULTILINE)
    if not match:
        raise SimulationError(f"{header}: no .param vdd")
    vdd = float(match[1])
    cpu, wall = child_cpu_s(), time.time()
    noise = comparator_noise(workdir, header, netlist, vdd)
    for label, hz in (("1khz", 1e3), ("20khz", 20e3), ("1mhz", 1e6)):
        density = math.sqrt(np.interp(math.log(hz), np.log(noise["frequency"]), noise["input_psd"]))
        print(f"noise_{label}_nv = {1e9 * density:.2f}")
    for name in ("cx_farad", "c1_farad", "c2_farad"):
        print(f"{name[:2]}_ff = {1e15 * noise[name]:.2f}")
    print(f"noise_cpu_s = {child_cpu_s() - cpu:.1f}")
    print(f"noise_wall_s = {time.time() - wall:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, OSError) as error:
        print(f"comparator.py: {error}", file=sys.stderr)
        sys.exit(1)
