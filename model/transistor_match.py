# ----------------------------------------------------------------------------
# transistor_match.py  clock-free transistor codes of the whole channel
# ----------------------------------------------------------------------------
"""Codes of clock-free transistor runs of the channel, read as the logic reads COMP."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "model" / "decks" / "match.sp"
PHASE_DRIVER = ROOT / "cells" / "phase_driver.spice"
CHANNEL = ROOT / "cells" / "adc_channel.spice"
LOGIC = ROOT / "rtl" / "adc_ctrl.sv"

PERIOD = 1124
RAMP_STOP = 1024
RESULT = 1074
LAST_READ = 1073
SYNC_LAG = 2
CODE_MAX = 1023
ADC_CODES = 1024

# levels read from the run
END_COUNT = 1070
SHARED_COUNT = 1123
AZ_OPEN = -10                   # az1 opens, which freezes X against RAMP

# time points
START_FROM, START_TO = -2, 26
FINE_FROM = -20
TRIP_LAG, TRIP_SPAN = 3, 10
TRIP_LOOKBACK = 4
FINE_STEP_S = 10e-9
TIME_RESOLUTION_S = 10e-12

WAVE_COLUMNS = ["time", "v(comp)", "v(xadc.ramp)", "v(xadc.xcore.g)"]
RUN_VALUES = ["t0_s", "clock_s", "tend_s", "vdd_v"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")
LOCALPARAM = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", re.MULTILINE)
PHASES = ["ramp_on", "ramp_rst", "p_track", "q_track", "p_ref", "q_share", "q_hold", "preset",
          "az1", "az2", "sample", "hold_ref", "sel_init", "sel_last", "comp_en"]


class MatchError(Exception):
    """A run failed or its output can't be read, so no code is given."""


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

TABLE_NAMES = ["PERIOD", "RAMP_STOP", "Q_TRACK_ON", "P_TRACK_ON", "Q_TRACK_OFF", "P_TRACK_OFF",
               "RESULT", "SAMPLE_ON", "Q_SHARE_OFF", "P_REF_OFF", "RAMP_RST_OFF", "AZ1_OFF",
               "AZ2_OFF", "SAMPLE_OFF", "HOLD_REF_ON"]


def count_table(text):
    """The counts of the sequence, as the logic's localparams give them."""
    found = {}
    for name, value in LOCALPARAM.findall(text):
        if name in found:
            raise MatchError(f"count {name} is given twice in the logic")
        found[name] = int(value)
    missing = [name for name in TABLE_NAMES if name not in found]
    if missing:
        raise MatchError(f"the logic gives no {', '.join(missing)}")
    table = {name: found[name] for name in TABLE_NAMES}
    if (table["PERIOD"], table["RAMP_STOP"], table["RESULT"]) != (PERIOD, RAMP_STOP, RESULT):
        raise MatchError("the logic's period, ramp stop or result count is not the reader's")
    return table


def phase_edges(ramps, table):
    """Level at the start and (period, count, level) edges of every phase for
    a release at count 1074 of period 0 and ramps 1 to ramps, TEST low.

    Period p ends with the window that samples the input of ramp p + 1, and
    period ramps ends with the closing of the reset set at its result count.
    """
    if ramps < 1:
        raise MatchError("a run needs one ramp or more")
    start = {phase: 0 for phase in PHASES}
    for phase in ("preset", "ramp_rst", "p_ref", "q_share", "az1", "az2"):
        start[phase] = 1
    edges = {phase: [] for phase in PHASES}

    def pulse(phase, period, on, off):
        edges[phase] += [(period, table[on], 1), (period, table[off], 0)]

    edges["preset"].append((0, table["RESULT"], 0))
    for period in range(ramps + 1):
        later = period > 0
        last = period == ramps
        for phase, off in (("ramp_rst", "RAMP_RST_OFF"), ("p_ref", "P_REF_OFF"),
                           ("az1", "AZ1_OFF"), ("az2", "AZ2_OFF")):
            if later:
                edges[phase].append((period, table["RESULT"], 1))
            if not last:
                edges[phase].append((period, table[off], 0))
        if later:
            edges["q_hold"].append((period, table["RESULT"], 0))
            edges["hold_ref"].append((period, table["RESULT"], 0))
        if last:
            break
        if later:
            pulse("q_share", period, "SAMPLE_ON", "Q_SHARE_OFF")
        else:
            edges["q_share"].append((0, table["Q_SHARE_OFF"], 0))
        edges["q_hold"].append((period, table["P_REF_OFF"], 1))
        pulse("sample", period, "SAMPLE_ON", "SAMPLE_OFF")
        edges["hold_ref"].append((period, table["HOLD_REF_ON"], 1))

        ramp = period + 1
        edges["ramp_on"] += [(ramp, 0, 1), (ramp, table["RAMP_STOP"], 0)]
        pulse("q_track", ramp, "Q_TRACK_ON", "Q_TRACK_OFF")
        pulse("p_track", ramp, "P_TRACK_ON", "P_TRACK_OFF")
        edges["comp_en"] += [(ramp, 0, 1), (ramp, table["RESULT"], 0)]
    for phase in PHASES:
        edges[phase].sort()
    return start, edges


def phase_lines(ramps, table):
    """PWL sources of every phase at logic level, before the 1 kOhm into the drivers."""
    start, edges = phase_edges(ramps, table)
    lines = []
    for phase in PHASES:
        level = start[phase]
        name = f"{phase}_l"
        if not edges[phase]:
            lines.append(f"V{name:<10} {name:<10} 0 {'{h}' if level else 0}")
            continue
        points = [f"0 {'{h}' if level else 0}"]
        for period, count, new in edges[phase]:
            if new == level:
                raise MatchError(f"{phase} is set to {new} twice in a row")
            points.append(f"{{ton({period},{count})}} {'{h}' if level else 0}")
            points.append(f"{{ton({period},{count})+edge}} {'{h}' if new else 0}")
            level = new
        rows = [points[i:i + 4] for i in range(0, len(points), 4)]
        text = f"V{name:<10} {name:<10} 0 PWL({' '.join(rows[0])}"
        for row in rows[1:]:
            text += "\n+ " + " ".join(row)
        lines.append(text + ")")
    return "\n".join(lines)


def input_lines(inputs):
    """PWL points of VIN: the input of ramp r from half a count after the result of ramp r - 1."""
    if not inputs:
        raise MatchError("no input to convert")
    points = [f"+ 0 {inputs[0]:.9g}"]
    for ramp, (before, after) in enumerate(zip(inputs, inputs[1:]), 1):
        step = f"tc({ramp},{RESULT}.5)"
        points.append(f"+ {{{step}}} {before:.9g} {{{step}+edge}} {after:.9g}")
    return "\n".join(points)


def fine_lines(windows):
    """Pulse trains whose corners hold the time step near 10 ns over each window."""
    lines = []
    for index, (ramp, first, last) in enumerate(windows, 1):
        node = f"fine{index}"
        lines.append(f"V{node} {node} 0 PULSE(0 1 {{tc({ramp},{first})}} {{0.3*T}} {{0.3*T}} "
                     f"{{0.2*T}} {{T}} {last - first + 1})")
        lines.append(f"R{node} {node} 0 1meg")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Logic reading
# ----------------------------------------------------------------------------

def trip_code(k, lat):
    """CODE for first synchronised count k (None for no trip), as the logic forms it."""
    if k is None:
        return CODE_MAX
    return min(max(k - lat, 0), CODE_MAX)


def trip_count(t_comp, t_start, clock):
    """Count k the logic reads for COMP rising at t_comp, None if it reads no trip.

    COMP high before the edge that ends count j gives k = j + 2. The logic reads
    comp_sync up to count 1073, so a later rise reads as no trip.
    """
    if t_comp is None:
        return None
    j = math.floor((t_comp - t_start) / clock)
    if j < 0:
        raise MatchError(f"COMP rose {t_start - t_comp:.3g} s before count 0")
    k = j + SYNC_LAG
    return k if k <= LAST_READ else None


def trip_window(vin, vref_init, vref_last):
    """Counts around the expected trip that get fine time points."""
    lsb = (vref_last - vref_init) / ADC_CODES
    if lsb <= 0:
        raise MatchError("VREF_LAST is not above VREF_INIT")
    centre = min(max(math.floor((vin - vref_init) / lsb) + TRIP_LAG, 0), RESULT)
    last = centre + TRIP_SPAN
    # an input that the ramp reaches only as it stops can trip many counts
    # later, so the window then runs to the result
    return max(centre - TRIP_SPAN, START_FROM), RESULT if last >= RAMP_STOP else last


def input_for_code(code, vref_init=0.4, vref_last=1.4):
    """DC input at the middle of a code."""
    return vref_init + (code + 0.5) * (vref_last - vref_init) / ADC_CODES


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def value_at(time, values, t):
    if not time[0] <= t <= time[-1]:
        raise MatchError(f"no sample at {t:.6g} s, the run covers {time[0]:.6g} to {time[-1]:.6g} s")
    return float(np.interp(t, time, values))


def largest_step(time, t_from, t_to):
    """Largest time step of any interval that overlaps t_from to t_to.

    A step that ends or starts within 10 ps of the window's edge, the
    resolution of the written time, is taken as outside.
    """
    inside = (time[1:] > t_from + TIME_RESOLUTION_S) & (time[:-1] < t_to - TIME_RESOLUTION_S)
    if not inside.any():
        raise MatchError(f"no time step between {t_from:.6g} and {t_to:.6g} s")
    return float(np.max(np.diff(time)[inside]))


def check_step(time, t_from, t_to, limit, what):
    step = largest_step(time, t_from, t_to)
    if step > limit + TIME_RESOLUTION_S:
        raise MatchError(f"time step of {step * 1e9:.3g} ns over {what}, "
                         f"limit {limit * 1e9:.3g} ns")


def check_gated(time, comp, threshold, t_from, t_to):
    """COMP must read low over a window where the comparator is gated."""
    inside = (time >= t_from) & (time <= t_to)
    high = inside & (comp >= threshold)
    if high.any():
        raise MatchError(f"COMP reads high at {time[np.argmax(high)]:.6g} s, "
                         f"before count 0 with the comparator gated")


def first_rise(time, comp, threshold, t_from, t_to):
    """Time at which COMP first rises through threshold after t_from, or None."""
    level = value_at(time, comp, t_from)
    if level >= threshold:
        raise MatchError(f"COMP is already high ({level:.3g} V) at count 0")
    above = (time > t_from) & (time <= t_to) & (comp >= threshold)
    if not above.any():
        return None
    i = int(np.argmax(above))
    t_low, v_low = (time[i - 1], comp[i - 1]) if time[i - 1] >= t_from else (t_from, level)
    return float(t_low + (threshold - v_low) * (time[i] - t_low) / (comp[i] - v_low))


def ramp_reading(waves, ramp, t0, clock, vdd, lat):
    """Trip, code, held end and preceding G of ramp 1 or 2."""
    time, comp = waves["time"], waves["v(comp)"]
    threshold = vdd / 2
    t_start = t0 + ramp * PERIOD * clock

    gate_from = time[0] if ramp == 1 else t_start - (PERIOD - RESULT - 1) * clock
    check_gated(time, comp, threshold, gate_from, t_start)
    check_step(time, t_start + START_FROM * clock, t_start + START_TO * clock, FINE_STEP_S,
               f"counts {START_FROM} to {START_TO - 1} of ramp {ramp}")

    t_comp = first_rise(time, comp, threshold, t_start, t_start + RESULT * clock)
    k = trip_count(t_comp, t_start, clock)
    if t_comp is not None:
        check_step(time, t_comp - TRIP_LOOKBACK * clock, t_comp, FINE_STEP_S,
                   f"the {TRIP_LOOKBACK} counts before the trip of ramp {ramp}")

    # The logic samples COMP on the edge, so a rise that falls back before it
    # is not a trip the logic would read.
    if k is not None:
        edge = t_start + (k - SYNC_LAG + 1) * clock
        if value_at(time, comp, edge) < threshold:
            raise MatchError(f"COMP of ramp {ramp} fell back before the edge at {edge:.6g} s")

    return {
        "k": k,
        "code": trip_code(k, lat),
        "t_comp_clk": None if t_comp is None else (t_comp - t_start) / clock,
        "vend": value_at(time, waves["v(xadc.ramp)"], t_start + END_COUNT * clock),
        "vg": value_at(time, waves["v(xadc.xcore.g)"], t_start - (PERIOD - SHARED_COUNT) * clock),
    }


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def read_values(text, names):
    """The last value printed under each name."""
    return spice.last_values(text, names, MatchError, LINE)


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MatchError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != WAVE_COLUMNS:
        raise MatchError(f"{path}: header is not {' '.join(WAVE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MatchError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(WAVE_COLUMNS):
            raise MatchError(f"{path}:{number}: {len(row)} columns, expected {len(WAVE_COLUMNS)}")
        rows.append(row)
    if len(rows) < 2:
        raise MatchError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MatchError(f"{path}: value not finite")
    if not (np.diff(data[:, 0]) > 0).all():
        raise MatchError(f"{path}: time does not rise")
    return {name: data[:, column] for column, name in enumerate(WAVE_COLUMNS)}


def read_run(folder, vdd, lat, ramps=2):
    """Every ramp of one finished run folder."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise MatchError(f"{log}: no log")
    values = read_values(log.read_text(errors="replace"), RUN_VALUES)
    if abs(values["vdd_v"] - vdd) > 1e-6:
        raise MatchError(f"the run's supply is {values['vdd_v']} V, expected {vdd} V")
    if values["clock_s"] <= 0:
        raise MatchError("clock period is not positive")

    waves = read_waves(folder / "waves.txt")
    if waves["time"][-1] < values["tend_s"] * (1 - 1e-9):
        raise MatchError(f"the run stopped at {waves['time'][-1]:.6g} s of {values['tend_s']:.6g} s")
    check_step(waves["time"], waves["time"][0], waves["time"][-1], values["clock_s"], "the run")

    result = {"waves": waves, "t0_s": values["t0_s"], "clock_s": values["clock_s"]}
    for ramp in range(1, ramps + 1):
        reading = ramp_reading(waves, ramp, values["t0_s"], values["clock_s"], vdd, lat)
        result |= {
            f"k{ramp}":          reading["k"],
            f"code{ramp}":       reading["code"],
            f"t_comp{ramp}_clk": reading["t_comp_clk"],
            f"vend{ramp}":       reading["vend"],
            f"vg{ramp}":         reading["vg"],
        }
    return result


# ----------------------------------------------------------------------------
# Comparator lag against the run's own ramp
# ----------------------------------------------------------------------------

def ramp_crossing(time, ramp_v, t_start, clock, rise):
    """Time in clocks from count 0 at which RAMP first reaches its level at
    az1 opening plus rise, searched from count START_FROM on; None if it
    never does."""
    held = value_at(time, ramp_v, t_start + AZ_OPEN * clock)
    level = held + rise
    t_from = t_start + START_FROM * clock
    if value_at(time, ramp_v, t_from) >= level:
        raise MatchError(f"RAMP is already {1e3 * rise:.3f} mV above its held level at count {START_FROM}")
    above = (time > t_from) & (ramp_v >= level)
    if not above.any():
        return None
    i = int(np.argmax(above))
    t_low, v_low = (time[i - 1], ramp_v[i - 1]) if time[i - 1] >= t_from else \
        (t_from, value_at(time, ramp_v, t_from))
    crossing = t_low + (level - v_low) * (time[i] - t_low) / (ramp_v[i] - v_low)
    return float((crossing - t_start) / clock)


def ramp_lag(run, ramp, vin, vref_init):
    """Clocks from RAMP's crossing of the input to the rise of COMP in one
    ramp; None where the logic would read no trip."""
    waves, clock = run["waves"], run["clock_s"]
    t_start = run["t0_s"] + ramp * PERIOD * clock
    check_step(waves["time"], t_start + AZ_OPEN * clock - FINE_STEP_S, t_start + AZ_OPEN * clock,
               FINE_STEP_S, f"az1 opening of ramp {ramp}")
    crossing = ramp_crossing(waves["time"], waves["v(xadc.ramp)"], t_start, clock, vin - vref_init)
    trip = run[f"t_comp{ramp}_clk"]
    if trip is None:
        return None
    if crossing is None:
        raise MatchError(f"COMP rose in ramp {ramp}, but RAMP never reached the input")
    return trip - crossing


def channel_edges(trips, lat, codes):
    """Input place (LSB above VREF_INIT) of each code edge c, from trip times.

    trips maps input places to the clocks from count 0 to the rise of COMP
    (None for no trip). Edge c lies where the trip reaches c + LAT - 2
    clocks, the edge that ends count c + LAT - 3; it is interpolated between
    the two neighbouring places whose trips straddle it, and an edge that
    no neighbouring pair straddles, or that a missing trip hides, fails.
    """
    places = sorted(trips)
    edges = {}
    for c in codes:
        target = c + lat - SYNC_LAG
        found = None
        for low, high in zip(places, places[1:]):
            t_low, t_high = trips[low], trips[high]
            if t_low is None or t_high is None:
                continue
            if t_low < target <= t_high:
                if found is not None:
                    raise MatchError(f"edge {c} is straddled twice, the trips do not rise")
                found = low + (target - t_low) * (high - low) / (t_high - t_low)
        if found is None:
            raise MatchError(f"no two neighbouring inputs straddle edge {c}")
        edges[c] = found
    return edges


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def fill_template(template, fields):
    """Deck text with every @NAME@ replaced; a name left over or unused fails."""
    used = set(PLACEHOLDER.findall(template))
    missing = used - fields.keys()
    if missing:
        raise MatchError(f"no value for {', '.join(sorted(missing))} in the deck template")
    unused = fields.keys() - used
    if unused:
        raise MatchError(f"the deck template has no {', '.join(sorted(unused))}")
    return PLACEHOLDER.sub(lambda match: str(fields[match[1]]), template)


def write_deck(folder, header, netlist, inputs, vpreset, vref_init, vref_last, clock):
    """Deck converting inputs[r - 1] in ramp r, with fine steps where each is read."""
    table = count_table(LOGIC.read_text())
    windows = []
    for ramp, vin in enumerate(inputs, 1):
        windows.append((ramp, FINE_FROM, START_TO - 1))
        trip_from, trip_to = trip_window(vin, vref_init, vref_last)
        windows.append((ramp, max(trip_from, START_TO), trip_to))
    fields = {
        "HEADER":       Path(header).resolve(),
        "NETLIST":      Path(netlist).resolve(),
        "PHASE_DRIVER": PHASE_DRIVER,
        "CHANNEL":      CHANNEL,
        "CLOCK":        f"{clock:.9g}",
        "VREF_INIT":    f"{vref_init:.9g}",
        "VREF_LAST":    f"{vref_last:.9g}",
        "VPRESET":      f"{vpreset:.9g}",
        "VIN":          input_lines(inputs),
        "PHASES":       phase_lines(len(inputs), table),
        "FINE":         fine_lines([window for window in windows if window[2] >= window[1]]),
        "RAMPS":        len(inputs),
    }
    deck = Path(folder) / "deck.sp"
    deck.write_text(fill_template(TEMPLATE.read_text(), fields))
    return deck


def run_ngspice(folder, program="ngspice", timeout=1800):
    """Run deck.sp in folder into run.log, and return its CPU seconds."""
    folder = Path(folder)
    executable = shutil.which(program)
    if executable is None:
        raise MatchError(f"{program} is not on the path")
    for stale in ("run.log", "waves.txt"):
        (folder / stale).unlink(missing_ok=True)

    # wait4 gives this child's own CPU time while other runs go on beside it
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen([executable, "-b", "deck.sp"], cwd=folder,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    deadline = clock_time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if clock_time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise MatchError(f"{folder}: ngspice ran past {timeout} s")
        clock_time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        tail = (folder / "run.log").read_text(errors="replace").splitlines()[-5:]
        raise MatchError(f"{folder}: ngspice exited with {process.returncode}: " + " | ".join(tail))
    return usage.ru_utime + usage.ru_stime


def run_inputs(folder, header, netlist, vdd, vpreset, inputs, lat, vref_init, vref_last, clock):
    """One run converting inputs in turn; its reading and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_deck(folder, header, netlist, inputs, vpreset, vref_init, vref_last, clock)
    cpu = run_ngspice(folder)
    return read_run(folder, vdd, lat, len(inputs)), cpu


def check_files(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise MatchError(f"{path}: no such file")


def transistor_codes(workdir: Path, header: Path, netlist: Path, vdd: float, vg_settled: float,
                     inputs: list[float], lat: int, vref_init: float = 0.4, vref_last: float = 1.4,
                     clock: float = 50e-9, jobs: int = 2) -> list[dict]:
    """Codes of ramps 1 and 2 for each DC input, one run folder an input.

    k is None and the code 1023 where the logic would read no trip.
    """
    if not inputs:
        raise MatchError("no input to convert")
    if jobs < 1:
        raise MatchError("jobs must be at least 1")
    check_files(header, netlist)
    workdir = Path(workdir)

    def convert(index, vin):
        run, cpu = run_inputs(workdir / f"input{index:02d}", header, netlist, vdd, vg_settled,
                              [vin, vin], lat, vref_init, vref_last, clock)
        keys = [f"{name}{ramp}" for ramp in (1, 2) for name in ("k", "code", "vend", "vg")]
        keys += ["t_comp1_clk", "t_comp2_clk"]
        return {"vin": vin, **{key: run[key] for key in keys}, "cpu_s": cpu}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(convert, index, vin) for index, vin in enumerate(inputs)]
        return [future.result() for future in futures]


WARM_UP_RAMPS = 2
NEAR_LSB = 4.0


def chains(places, jobs):
    """Places in ascending order, dealt in consecutive blocks over at most
    jobs chains, one a run."""
    places = sorted(float(place) for place in places)
    if not places or len(set(places)) != len(places):
        raise MatchError("the inputs' places must be given and distinct")
    if jobs < 1:
        raise MatchError("jobs must be at least 1")
    count = min(jobs, len(places))
    bounds = [round(i * len(places) / count) for i in range(count + 1)]
    return [places[bounds[i]:bounds[i + 1]] for i in range(count)]


def chain_inputs(chain):
    """(place, read) of every ramp of a chain's run: WARM_UP_RAMPS of its
    first input, then each input, converted once unread first where the
    input before it lies more than NEAR_LSB away.

    The previous conversion's input moves a trip (by 0.3 clock at fast_hot
    after a jump of 508 LSB), so a reading follows a conversion of a nearby
    input, as under a steady DC input.
    """
    ramps = [(chain[0], False)] * WARM_UP_RAMPS
    for place in chain:
        if abs(place - ramps[-1][0]) > NEAR_LSB:
            ramps.append((place, False))
        ramps.append((place, True))
    return ramps


def chained_runs(workdir: Path, header: Path, netlist: Path, vdd: float, vg_settled: float,
                 places: list[float], lat: int, vref_init: float = 0.4, vref_last: float = 1.4,
                 clock: float = 50e-9, jobs: int = 2, name: str = "chain") -> dict[float, dict]:
    """Trip and lag of DC inputs at places LSB above vref_init, converted in
    chains of one run each.

    A run converts its chain's inputs in ascending order as chain_inputs
    sets out, so each is read in steady operation after a conversion of a
    nearby input. t_comp_clk runs from count 0 to the rise
    of COMP, and lag_clk from the first time the run's own RAMP reaches its
    level at az1 opening plus the input's distance from vref_init; both are
    None where the logic would read no trip.
    """
    dealt = chains(places, jobs)
    check_files(header, netlist)
    lsb = (vref_last - vref_init) / ADC_CODES
    workdir = Path(workdir)

    def convert(index, chain):
        ramps = chain_inputs(chain)
        inputs = [vref_init + place * lsb for place, _ in ramps]
        run, cpu = run_inputs(workdir / f"{name}{index:02d}", header, netlist, vdd, vg_settled,
                              inputs, lat, vref_init, vref_last, clock)
        found = {}
        for ramp, (place, read) in enumerate(ramps, 1):
            if read:
                found[place] = {"t_comp_clk": run[f"t_comp{ramp}_clk"],
                                "lag_clk": ramp_lag(run, ramp, vref_init + place * lsb, vref_init),
                                "cpu_s": cpu / len(chain)}
        return found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(convert, range(len(dealt)), dealt))
    merged = {place: run for found in results for place, run in found.items()}
    return {place: merged[place] for place in sorted(merged)}


def channel_lags(workdir: Path, header: Path, netlist: Path, vdd: float, vg_settled: float,
                 places: list[float], lat: int, vref_init: float = 0.4, vref_last: float = 1.4,
                 clock: float = 50e-9, jobs: int = 2) -> dict[float, float]:
    """Comparator lag in clocks at inputs places LSB above vref_init, None
    where the logic would read no trip (chained_runs)."""
    runs = chained_runs(workdir, header, netlist, vdd, vg_settled, places, lat, vref_init,
                        vref_last, clock, jobs, "lag")
    return {place: run["lag_clk"] for place, run in runs.items()}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    environment = os.environ
    parser = argparse.ArgumentParser(description="transistor codes of mid-code DC inputs")
    parser.add_argument("workdir", type=Path)
    parser.add_argument("codes", type=int, nargs="+")
    parser.add_argument("--header", type=Path, default=environment.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=environment.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=environment.get("SIGNOFF_VDD"))
    parser.add_argument("--vg", type=float, required=True)
    parser.add_argument("--lat", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    if options.header is None or options.netlist is None or options.vdd is None:
        raise MatchError("header, netlist and vdd come from the options or SIGNOFF_*")

    inputs = [input_for_code(code) for code in options.codes]
    results = transistor_codes(options.workdir, options.header, options.netlist, float(options.vdd),
                               options.vg, inputs, options.lat, jobs=options.jobs)
    for code, result in zip(options.codes, results):
        for name, value in result.items():
            text = "none" if value is None else f"{value:.6g}"
            print(f"c{code}_{name} = {text}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MatchError, OSError) as error:
        print(f"transistor_match.py: {error}", file=sys.stderr)
        sys.exit(1)
