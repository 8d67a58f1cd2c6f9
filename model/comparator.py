# ----------------------------------------------------------------------------
# comparator.py  comparator trip delay and stage 1 noise
# ----------------------------------------------------------------------------
"""Characterisation of the comparator for the channel model.

comparator_lag gives the trip delay of one comparator slice per code against
the corner's transistor ramp, and comparator_noise gives the stage 1 noise
density at X with the capacitances that scale it. Both run ngspice on the
templates in model/decks with the corner's header and netlist.
"""

import math
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402

decks = Path(__file__).resolve().parent / "decks"
ngspice = "ngspice"

adc_codes = 1024
period_counts = 1124
default_codes = [1, 2, 3, 4, 6, 8, 12, 16, 20, 256, 512, 768,
                 1003, 1008, 1012, 1016, 1019, 1020, 1021, 1022]

# Period layout in counts: the deck starts at count 1073 of the period before
# the first, and count c of the measured period falls at (1175 + c) clocks.
first_ramp_offset = 51
measured_offset = 1175
ramp_first_count = -40
ramp_last_count = 1073
reset_counts = (1074, 1076)
auto_zero_open_count = -10
gated_from_count = -49

fine_step = 10e-9
fine_windows = [(-2, 25), (1015, 1030)]
slices_per_deck = 5
run_timeout_s = 1800

noise_ac_hz = 100e3
az_level_tolerance_v = 5e-3
ramp_check_tolerance_v = 1e-6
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
# Ramp and crossings
# ----------------------------------------------------------------------------

def value_at(t, v, when):
    """v linearly interpolated at time when, inside the samples."""
    if not t[0] <= when <= t[-1]:
        raise SimulationError(f"no sample around {when:.6g} s")
    return float(np.interp(when, t, v))


def rising_crossing(t, v, level, start):
    """First time after start at which v rises through level.

    v must be below level at start, so a waveform already past the level or
    a falling edge gives no crossing.
    """
    if value_at(t, v, start) >= level:
        raise SimulationError(f"the waveform is already at {level:.4g} V at {start:.6g} s")
    after = np.nonzero((t > start) & (v >= level))[0]
    if len(after) == 0:
        raise SimulationError(f"the waveform never rises through {level:.4g} V after {start:.6g} s")
    i = after[0]
    t0, t1, v0, v1 = t[i - 1], t[i], v[i - 1], v[i]
    if t0 < start:
        t0, v0 = start, value_at(t, v, start)
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def check_steps(t, start, stop, limit):
    """Every time step between start and stop is at most limit."""
    inside = t[(t >= start) & (t <= stop)]
    if len(inside) < 2 or inside[0] - start > limit or stop - inside[-1] > limit:
        raise SimulationError(f"no samples cover {start:.6g} to {stop:.6g} s")
    largest = float(np.max(np.diff(inside)))
    if largest > limit * (1 + 1e-6):
        raise SimulationError(f"time step of {largest:.3g} s between {start:.6g} and "
                              f"{stop:.6g} s, more than {limit:.3g} s")


def check_ramp(ramp_t, ramp_v, clock):
    """The ramp covers counts -40 to 1073, finely enough where it turns."""
    ramp_t = np.asarray(ramp_t, dtype=float)
    ramp_v = np.asarray(ramp_v, dtype=float)
    if ramp_t.ndim != 1 or ramp_t.shape != ramp_v.shape or len(ramp_t) < 2:
        raise SimulationError("ramp_t and ramp_v must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(ramp_t)) and np.all(np.isfinite(ramp_v))):
        raise SimulationError("the ramp holds a value that is not finite")
    if np.any(np.diff(ramp_t) <= 0):
        raise SimulationError("ramp_t does not rise strictly")
    slack = 1e-3 * fine_step
    if ramp_t[0] > ramp_first_count * clock + slack or ramp_t[-1] < ramp_last_count * clock - slack:
        raise SimulationError(f"the ramp must cover counts {ramp_first_count} to {ramp_last_count}")
    check_steps(ramp_t, ramp_first_count * clock, ramp_last_count * clock, clock + slack)
    for first, last in fine_windows:
        check_steps(ramp_t, first * clock, last * clock, fine_step + slack)
    return ramp_t, ramp_v


def ramp_segment(ramp_t, ramp_v, clock):
    """The ramp from count -40 to 1073 exactly, ends interpolated."""
    first, last = ramp_first_count * clock, ramp_last_count * clock
    inside = (ramp_t > first) & (ramp_t < last)
    t = np.concatenate([[first], ramp_t[inside], [last]])
    v = np.concatenate([[np.interp(first, ramp_t, ramp_v)], ramp_v[inside],
                        [np.interp(last, ramp_t, ramp_v)]])
    return t, v


def ramp_points(ramp_t, ramp_v, clock):
    """PWL corners of the ramp source over the whole run, deck time from 0."""
    t, v = ramp_segment(ramp_t, ramp_v, clock)
    start, end = v[0], v[-1]
    fall_start, fall_end = (count - period_counts for count in reset_counts)
    points = [(0.0, end)]
    for offset in (first_ramp_offset, measured_offset):
        points += [((offset + fall_start) * clock, end), ((offset + fall_end) * clock, start)]
        points += list(zip(t + offset * clock, v))
    return points


def pwl_lines(points, per_line=4):
    """PWL pairs as continuation lines."""
    pairs = [f"{t:.12e} {v:.9e}" for t, v in points]
    return "\n".join("+ " + "  ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line))


def crossing_target(ramp_t, ramp_v, clock, vin, vref_init):
    """The ramp level at which an ideal comparator trips and the time the
    ramp first reaches it after az1 opens."""
    t, v = ramp_segment(ramp_t, ramp_v, clock)
    held = value_at(t, v, auto_zero_open_count * clock)
    level = held + (vin - vref_init)
    return level, rising_crossing(t, v, level, auto_zero_open_count * clock)


# ----------------------------------------------------------------------------
# Trip delay
# ----------------------------------------------------------------------------

def input_voltage(code, vref_init, vref_last):
    return vref_init + (code + 0.5) * (vref_last - vref_init) / adc_codes


def trip_delay(time_s, comp, decision, ramp_t, ramp_v, vin, vref_init, vdd, clock):
    """Delay in clocks of the first rise of COMP after count 0 behind the
    ramp's ideal crossing.

    time_s counts from count 0 of the measured period. decision is the node
    that drives the output gate (high until the comparator decides), so a
    comparator that has tripped before count 0 is caught although its gate
    holds COMP low until then.
    """
    half = vdd / 2
    gated = (time_s >= gated_from_count * clock) & (time_s <= 0)
    if not np.any(gated):
        raise SimulationError("no samples in the gated window")
    if np.max(comp[gated]) >= half or value_at(time_s, comp, 0.0) >= half:
        raise SimulationError("COMP rose while gated, before count 0")
    if value_at(time_s, decision, 0.0) <= half:
        raise SimulationError("the comparator had tripped before count 0")
    if time_s[-1] < ramp_last_count * clock:
        raise SimulationError("the run ends before the gate closes")
    enabled = time_s <= (ramp_last_count + 1) * clock
    t_comp = rising_crossing(time_s[enabled], comp[enabled], half, 0.0)
    _, t_x = crossing_target(ramp_t, ramp_v, clock, vin, vref_init)
    return (t_comp - t_x) / clock


def slice_lines(codes, vref_init, vref_last):
    lines = []
    for code in codes:
        lines.append(f"Vin_c{code} in_c{code}_s 0 {input_voltage(code, vref_init, vref_last):.9f}")
        lines.append(f"XC{code} in_c{code}_s ramp_s init_s last_s comp_c{code} sample sample_b "
                     f"hold hold_b\n+ az1 az1_b az2 az2_b en en_b on off avdd slice")
    return "\n".join(lines)


def slice_vectors(code, decision="xstage2.stage3"):
    return [f"v(comp_c{code})", f"v(xc{code}.xcmp.{decision})"]


def decision_net(netlist):
    """Stage 3's output as a deck reaches it in this netlist's comparator."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SimulationError(f"{netlist}: {error.strerror}") from None
    return spice.inner_net(text, "comparator", "xstage2.stage3")


def lag_deck(header, netlist, codes, points, vref_init, vref_last, clock, decision="xstage2.stage3"):
    vectors = [vector for code in codes for vector in slice_vectors(code, decision)]
    return fill((decks / "comparator_lag.sp").read_text(), {
        "HEADER":    Path(header).resolve(),
        "NETLIST":   Path(netlist).resolve(),
        "CLOCK":     f"{clock:.9e}",
        "VREF_INIT": f"{vref_init:.9f}",
        "VREF_LAST": f"{vref_last:.9f}",
        "RAMP":      pwl_lines(points),
        "SLICES":    slice_lines(codes, vref_init, vref_last),
        "VECTORS":   " ".join(["v(avdd)", *vectors]),
        "STOP":      f"{(measured_offset + ramp_last_count + 1) * clock:.9e}",
        "DATA":      "lag.txt",
    })


def split(codes, jobs):
    """Codes dealt over decks of at most slices_per_deck, at least one deck a job."""
    count = min(len(codes), max(jobs, math.ceil(len(codes) / slices_per_deck)))
    return [codes[i::count] for i in range(count)]


def lag_delays(folder, codes, ramp_t, ramp_v, vref_init, vref_last, vdd, clock,
               decision="xstage2.stage3"):
    """Delays of the codes of one finished run."""
    names = ["time", "v(ramp_s)", "v(avdd)",
             *[vector for code in codes for vector in slice_vectors(code, decision)]]
    columns = read_columns(folder / "lag.txt", names)
    time_s = columns["time"] - measured_offset * clock
    if abs(columns["v(avdd)"][0] - vdd) > supply_tolerance_v:
        raise SimulationError(f"{folder}: the deck ran at {columns['v(avdd)'][0]:.4g} V, not {vdd:.4g} V")
    check_steps(time_s, -2 * clock, ramp_last_count * clock, fine_step)
    delays = {}
    for code in codes:
        vin = input_voltage(code, vref_init, vref_last)
        level, t_x = crossing_target(ramp_t, ramp_v, clock, vin, vref_init)
        if abs(value_at(time_s, columns["v(ramp_s)"], t_x) - level) > ramp_check_tolerance_v:
            raise SimulationError(f"{folder}: the simulated ramp misses the crossing of code {code}")
        comp, stage3 = (columns[vector] for vector in slice_vectors(code, decision))
        try:
            delays[code] = trip_delay(time_s, comp, stage3, ramp_t, ramp_v, vin, vref_init, vdd, clock)
        except SimulationError as error:
            raise SimulationError(f"{folder}: code {code}: {error}") from None
    return delays


def comparator_lag(workdir: Path, header: Path, netlist: Path, vdd: float,
                   ramp_t: np.ndarray, ramp_v: np.ndarray, codes: list[int],
                   vref_init: float = 0.4, vref_last: float = 1.4, clock: float = 50e-9,
                   jobs: int = 2) -> dict[int, float]:
    """Trip delay in clocks of each code against the corner's ramp.

    One comparator slice with its own bias is simulated per code, with
    Vin = vref_init + (code + 0.5) LSB, through one auto-zero and ramp before
    the measured one. The delay is (t_comp - t_x)/clock, with t_comp the
    first rise of COMP through vdd/2 after count 0 and t_x the time the ramp
    source first reaches its level at count -10 plus Vin - vref_init.
    """
    codes = [int(code) for code in codes]
    if not codes or len(set(codes)) != len(codes) or not all(0 <= code < adc_codes for code in codes):
        raise SimulationError("codes must be distinct, from 0 to 1023")
    if jobs < 1:
        raise SimulationError("jobs must be at least 1")
    ramp_t, ramp_v = check_ramp(ramp_t, ramp_v, clock)
    points = ramp_points(ramp_t, ramp_v, clock)
    groups = split(codes, jobs)
    workdir = Path(workdir)
    decision = decision_net(netlist)

    def run(index):
        folder = workdir / f"lag_{index + 1}"
        (folder / "lag.txt").unlink(missing_ok=True)
        run_deck(folder, lag_deck(header, netlist, groups[index], points, vref_init, vref_last, clock,
                                  decision))
        return lag_delays(folder, groups[index], ramp_t, ramp_v, vref_init, vref_last, vdd, clock,
                          decision)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, range(len(groups))))
    delays = {}
    for result in results:
        delays |= result
    return {code: delays[code] for code in codes}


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

def straight_ramp(clock, start=0.4035, span=1.0):
    """A ramp from start at count 0 rising span over 1024 counts, held either side."""
    counts = np.concatenate([np.arange(ramp_first_count, -2),
                             np.arange(-2, 25, fine_step / clock / 2),
                             np.arange(25, 1015),
                             np.arange(1015, 1030, fine_step / clock / 2),
                             np.arange(1030, ramp_last_count + 1)])
    counts = np.unique(np.round(counts, 9))
    return counts * clock, start + span * np.clip(counts, 0, adc_codes) / adc_codes


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(arguments):
    """python3 model/comparator.py CORNER_FOLDER WORKDIR [lag|noise]...

    CORNER_FOLDER holds header.spice and cells.spice. The straight ramp of
    straight_ramp stands in for the corner's transistor ramp.
    """
    if len(arguments) < 2:
        raise SimulationError("usage: comparator.py CORNER_FOLDER WORKDIR [lag|noise]...")
    corner, workdir = Path(arguments[0]), Path(arguments[1])
    parts = arguments[2:] or ["lag", "noise"]
    header, netlist = corner / "header.spice", corner / "cells.spice"
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*(" + NUMBER + ")", header.read_text(), re.MULTILINE)
    if not match:
        raise SimulationError(f"{header}: no .param vdd")
    vdd = float(match[1])
    clock = 50e-9
    if "lag" in parts:
        cpu, wall = child_cpu_s(), time.time()
        ramp_t, ramp_v = straight_ramp(clock)
        delays = comparator_lag(workdir, header, netlist, vdd, ramp_t, ramp_v, default_codes)
        for code, delay in delays.items():
            print(f"delay_code{code}_clk = {delay:.4f}")
        print(f"lag_cpu_s = {child_cpu_s() - cpu:.1f}")
        print(f"lag_wall_s = {time.time() - wall:.1f}")
    if "noise" in parts:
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
