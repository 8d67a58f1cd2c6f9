#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain_spread.py  codes of one mismatch sample, clock-free channel
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import transistor_match as match              # noqa: E402

TEMPLATE = ROOT / "sweeps" / "gain_spread.sp"
TESTBENCH = ROOT / "sweeps" / "phase_table.sv"
LOGIC = ROOT / "rtl" / "adc_ctrl.sv"

PHASES = ["ramp_on", "ramp_rst", "p_track", "q_track", "p_ref", "q_share", "q_hold", "preset",
          "az1", "az2", "sample", "hold_ref", "sel_init", "sel_last", "comp_en"]
INPUTS = {"sample": "vin", "sel_init": "init", "sel_last": "last"}

CLOCK         = 50e-9
RELEASE       = 3.2e-6
DELAY         = 1e-9
EDGE          = 1e-9
VREF_INIT     = 0.4
VREF_LAST     = 1.4
VIN_CODE      = 972
SETTLED_V     = 0.1e-3
SETTLED_RAMPS = 3

# The logic starts VREF_LAST only after 16 shares since release, so a preset
# near the settled gate voltage would not shorten the run. The chip's own
# VPRESET is kept, and the settling is measured in every sample.
VPRESET       = 0.335
VIN_RAMPS     = 16

# counts of the ramp that get fine time points
START_WINDOW     = (-6, 25)
TRIP_HALF_WINDOW = 20
LAST_WINDOW      = (1007, 1073)
RAMP_STOP        = 1024
RAMP_STOP_EXT    = 1036

TABLE_LINE = re.compile(r"^(\d+) (\d+) ([01xz]{15})$")
LAT_LINE = re.compile(r"^lat (\d+)$")


class GainError(Exception):
    """The logic run, the deck or the reading failed, so the sample has no codes."""


# ----------------------------------------------------------------------------
# Phases from the logic
# ----------------------------------------------------------------------------

def read_table(text):
    """LAT and the rows (edge, count, levels) of a phase_table.sv run."""
    rows, lat, ended = [], None, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise GainError(f"logic run line {number}: text after the end")
        if line == "end":
            ended = True
        elif match_lat := LAT_LINE.match(line):
            lat = int(match_lat[1])
        elif match_row := TABLE_LINE.match(line):
            rows.append((int(match_row[1]), int(match_row[2]), match_row[3]))
        else:
            raise GainError(f"logic run line {number}: not a phase row: {line[:60]}")
    if not ended:
        raise GainError("the logic run stopped before its end")
    if lat is None:
        raise GainError("the logic run printed no LAT")
    if len(rows) < 2:
        raise GainError("the logic run printed no phases")
    return lat, rows


def release_row(rows):
    """Index of the row whose edge releases reset: preset opens at count 1074.

    Phases may be unknown at power-up, but not from the reset state on.
    """
    preset = PHASES.index("preset")
    for index in range(1, len(rows)):
        edge, count, levels = rows[index]
        if rows[index - 1][2][preset] == "1" and levels[preset] == "0":
            if count != 1074:
                raise GainError(f"preset opens at count {count}, not 1074")
            unknown = [row[0] for row in rows[index - 1:] if set(row[2]) - {"0", "1"}]
            if unknown:
                raise GainError(f"a phase is unknown after edge {unknown[0]}")
            return index
    raise GainError("preset never opens")


def absolute_counts(rows, release):
    """(period, count) of every row from the release on, checked against the logic's count."""
    edge_release = rows[release][0]
    placed = []
    for edge, count, levels in rows[release:]:
        position = 1074 + edge - edge_release
        period, within = divmod(position, match.PERIOD)
        if within != count:
            raise GainError(f"edge {edge} holds count {count}, expected {within}")
        placed.append((period, count, levels))
    return placed


def conversions(placed):
    """What each ramp converts, from the window before it, and whether it is extended."""
    ramp_on = PHASES.index("ramp_on")
    chosen, plan = {}, []
    for index, (period, count, levels) in enumerate(placed):
        for phase, kind in INPUTS.items():
            if levels[PHASES.index(phase)] == "1":
                if chosen.get(period + 1, kind) != kind:
                    raise GainError(f"two inputs sampled in period {period}")
                chosen[period + 1] = kind
        if levels[ramp_on] == "1" and (index == 0 or placed[index - 1][2][ramp_on] == "0"):
            if count != 0:
                raise GainError(f"ramp_on rises at count {count} of period {period}")
            stop = next((c for p, c, row in placed[index + 1:] if row[ramp_on] == "0"), None)
            if stop not in (RAMP_STOP, RAMP_STOP_EXT):
                raise GainError(f"ramp {period} stops at count {stop}")
            if period not in chosen:
                raise GainError(f"ramp {period} follows no sample window")
            plan.append({"ramp": period, "input": chosen[period], "extended": stop == RAMP_STOP_EXT})
    if [entry["ramp"] for entry in plan] != list(range(1, len(plan) + 1)):
        raise GainError("the ramps are not one a period from period 1")
    return plan


def check_plan(plan, vin_ramps):
    kinds = [entry["input"] for entry in plan]
    expected = ["vin"] * vin_ramps + ["init", "last"]
    if kinds != expected:
        raise GainError(f"the logic converted {' '.join(kinds)}, expected {' '.join(expected)}")
    for entry in plan:
        if entry["extended"] != (entry["input"] == "last"):
            raise GainError(f"ramp {entry['ramp']} of {entry['input']} has the wrong length")


def pwl_sources(rows, release, clock=CLOCK):
    """One PWL source a phase, held at its reset level until the release."""
    edge_release = rows[release][0]
    lines = []
    for bit, phase in enumerate(PHASES):
        level = rows[release - 1][2][bit]
        points = [("0", level)]
        for edge, _, levels in rows[release:]:
            if levels[bit] != level:
                t = RELEASE + (edge - edge_release) * clock + DELAY
                points += [(f"{t:.10g}", level), (f"{t + EDGE:.10g}", levels[bit])]
                level = levels[bit]
        words = [f"{t} {'{h}' if value == '1' else '0'}" for t, value in points]
        name = f"V{phase}_l".ljust(12)
        node = f"{phase}_l".ljust(10)
        chunks = [" ".join(words[i:i + 4]) for i in range(0, len(words), 4)]
        text = f"{name} {node} 0 PWL({chunks[0]}"
        for chunk in chunks[1:]:
            text += f"\n+ {chunk}"
        lines.append(text + ")")
    return "\n".join([".param h={vdd}", *lines])


def fine_windows(plan, vin):
    """Counts with fine time points: the start of every ramp read, the trips of
    the VIN and VREF_LAST conversions."""
    lsb = (VREF_LAST - VREF_INIT) / match.ADC_CODES
    centre = math.floor((vin - VREF_INIT) / lsb) + match.TRIP_LAG
    windows = []
    for entry in plan[-3:]:
        windows.append((entry["ramp"], *START_WINDOW))
        if entry["input"] == "vin":
            windows.append((entry["ramp"], centre - TRIP_HALF_WINDOW, centre + TRIP_HALF_WINDOW))
        elif entry["input"] == "last":
            windows.append((entry["ramp"], *LAST_WINDOW))
    lines = []
    for number, (ramp, start, stop) in enumerate(windows, 1):
        lines.append(f"Vfine{number} fine{number} 0 PULSE(0 1 {{tc({ramp},{start})}} {{0.3*T}} {{0.3*T}} "
                     f"{{0.2*T}} {{T}} {stop - start + 1})")
        lines.append(f"Rfine{number} fine{number} 0 1meg")
    return "\n".join(lines)


def logic_run(folder, vin_ramps=VIN_RAMPS):
    """Compile and run phase_table.sv against the RTL; its printed table."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise GainError(f"{tool} is not on the path")
    image = folder / "phase_table.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", f"-Pphase_table.VIN_RAMPS={vin_ramps}", "-o", str(image),
                               str(TESTBENCH), str(LOGIC)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise GainError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:200]}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "phase_table.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise GainError(f"vvp exited with {ran.returncode}: {(ran.stdout + ran.stderr).strip()[-200:]}")
    return ran.stdout


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def write_deck(folder, header, netlist, table_text, vin=None, vpreset=VPRESET, vin_ramps=VIN_RAMPS):
    """deck.sp of one sample, and its plan of ramps."""
    vin = match.input_for_code(VIN_CODE, VREF_INIT, VREF_LAST) if vin is None else vin
    lat, rows = read_table(table_text)
    release = release_row(rows)
    plan = conversions(absolute_counts(rows, release))
    check_plan(plan, vin_ramps)
    fields = {
        "HEADER":       Path(header).resolve(),
        "NETLIST":      Path(netlist).resolve(),
        "PHASE_DRIVER": match.PHASE_DRIVER,
        "CHANNEL":      match.CHANNEL,
        "CLOCK":        f"{CLOCK:.9g}",
        "VREF_INIT":    f"{VREF_INIT:.9g}",
        "VREF_LAST":    f"{VREF_LAST:.9g}",
        "VPRESET":      f"{vpreset:.9g}",
        "VIN":          f"{vin:.9g}",
        "PHASES":       pwl_sources(rows, release),
        "FINE":         fine_windows(plan, vin),
        "TEND":         f"{{tc({plan[-1]['ramp']},1076)}}",
    }
    deck = Path(folder) / "deck.sp"
    deck.write_text(match.fill_template(TEMPLATE.read_text(), fields))
    return deck, plan, lat, vin


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def settled_from(ends, limit=SETTLED_V):
    """First ramp (from 1) from which every end lies within limit of the last one."""
    first = len(ends)
    for index in range(len(ends) - 1, -1, -1):
        if abs(ends[index] - ends[-1]) > limit:
            break
        first = index + 1
    return first


def read_sample(folder, vdd, lat, plan):
    """Codes, trips and ramp ends of one finished run folder."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise GainError(f"{log}: no log")
    values = match.read_values(log.read_text(errors="replace"), match.RUN_VALUES)
    if abs(values["vdd_v"] - vdd) > 1e-6:
        raise GainError(f"the run's supply is {values['vdd_v']} V, expected {vdd} V")
    t0, clock = values["t0_s"], values["clock_s"]
    if clock <= 0:
        raise GainError("clock period is not positive")
    waves = match.read_waves(folder / "waves.txt")
    if waves["time"][-1] < values["tend_s"] * (1 - 1e-9):
        raise GainError(f"the run stopped at {waves['time'][-1]:.6g} s of {values['tend_s']:.6g} s")
    match.check_step(waves["time"], waves["time"][0], waves["time"][-1], clock, "the run")

    # held ends of the VIN conversions, for the settling
    converted = [entry["ramp"] for entry in plan if entry["input"] == "vin"]
    ends = [match.value_at(waves["time"], waves["v(xadc.ramp)"],
                           t0 + (ramp * match.PERIOD + match.END_COUNT) * clock) for ramp in converted]

    result = {"lat": lat, "ends_v": ends, "settled_ramp": settled_from(ends)}
    for entry in plan[-3:]:
        kind = entry["input"]
        reading = match.ramp_reading(waves, entry["ramp"], t0, clock, vdd, lat)
        if kind == "last":
            code = 0 if reading["k"] is None else match.trip_code(reading["k"], lat)
        else:
            code = reading["code"]
        result |= {
            f"ramp_{kind}":     entry["ramp"],
            f"k_{kind}":        reading["k"],
            f"code_{kind}":     code,
            f"trip_{kind}_clk": reading["t_comp_clk"],
            f"end_{kind}_v":    reading["vend"],
            f"vg_{kind}_v":     reading["vg"],
        }
    if result["ramp_vin"] != converted[-1]:
        raise GainError(f"ramp {result['ramp_vin']} is read, but the last VIN conversion is ramp {converted[-1]}")
    result["settle_step_v"] = abs(ends[-1] - ends[-2])
    result["settled"] = result["settled_ramp"] <= len(ends) - SETTLED_RAMPS + 1
    return result


def figures(result):
    """The printed figures of a sample, numbers only."""
    out = {}
    for kind in ("vin", "init", "last"):
        out[f"code_{kind}"] = result[f"code_{kind}"]
        if result[f"k_{kind}"] is not None:
            out[f"k_{kind}"] = result[f"k_{kind}"]
            out[f"trip_{kind}_clk"] = result[f"trip_{kind}_clk"]
        out[f"end_{kind}_mv"] = 1e3 * (result[f"end_{kind}_v"] - VREF_LAST)
    out["vg_vin_mv"] = 1e3 * result["vg_vin_v"]
    out["settled_ramp"] = result["settled_ramp"]
    out["settle_step_uv"] = 1e6 * result["settle_step_v"]
    return out


# ----------------------------------------------------------------------------
# One sample under signoff
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise GainError(f"environment variable {missing} is not set") from None
    for path in (header, netlist):
        if not path.is_file():
            raise GainError(f"{path}: no such file")
    run = folder / "gain_spread"
    run.mkdir(parents=True, exist_ok=True)

    deck, plan, lat, vin = write_deck(run, header, netlist, logic_run(run))
    cpu = match.run_ngspice(run, timeout=3 * 3600)
    result = read_sample(run, vdd, lat, plan)
    result |= {"seed": os.environ.get("SIGNOFF_SEED", ""), "vin_v": vin, "vpreset_v": VPRESET,
               "cpu_s": cpu, "plan": plan}
    (folder / "gain_spread.json").write_text(json.dumps(result, indent=1))

    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.4g}")
    if not result["settled"]:
        raise GainError(f"the ramp ends are within {1e3 * SETTLED_V:.1f} mV of the last VIN conversion's "
                        f"only from ramp {result['settled_ramp']}, so fewer than {SETTLED_RAMPS} agree")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (GainError, match.MatchError, OSError, subprocess.SubprocessError) as error:
        print(f"gain_spread.py: {error}", file=sys.stderr)
        sys.exit(1)
