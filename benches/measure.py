# ----------------------------------------------------------------------------
# measure.py  bench figures from ngspice samples
# ----------------------------------------------------------------------------
"""Figures of the ramp, adc and loop benches, computed from what the decks print.

Each deck prints raw samples as ``name = number`` lines (meas and print) and,
for the loop benches, writes its loop gain with wrdata. This module turns them
into the figures of the specification rows and prints ``name = number``.
"""

import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")

ramp_span_v = 1.0
adc_codes = 1024
ramp_start_counts = 6
fine_step_limit_s = 10e-9


class MeasureError(Exception):
    """A sample is missing or garbled, so no figure can be given."""


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def read_samples(text, names):
    """The last value printed under each name, as a float."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"no sample for {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"sample not finite: {', '.join(bad)}")
    return values


def read_table(path, columns):
    """Rows of numbers written by wrdata, as lists of columns."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != columns:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return [list(column) for column in zip(*rows)]


def worst(values):
    """The value of largest magnitude, sign kept (the first one on a tie)."""
    values = list(values)
    if not values:
        raise MeasureError("no value to take the worst of")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


# ----------------------------------------------------------------------------
# Ramp bench
# ----------------------------------------------------------------------------

RAMP_SAMPLES = ["vend16", "vend18", "vend19", "vend20", "vend21", "vend22",
                "vlast20", "vlast21", "vstart20", "vg20", "qmin", "vpreset_v"]


def ramp_figures(samples):
    """End error, adaptation, loop factor, span, preset gap and lowest Q."""
    s = samples
    ends = [s["vend18"] - s["vlast20"], s["vend19"] - s["vlast20"], s["vend20"] - s["vlast20"]]
    step = s["vlast21"] - s["vlast20"]
    if abs(step) < 1e-3:
        raise MeasureError("the VREF_LAST step is missing")
    before = s["vend21"] - s["vend20"] - step
    after = s["vend22"] - s["vend20"] - step
    if abs(before) < 0.25 * abs(step):
        raise MeasureError("ramp 21 did not see the VREF_LAST step")
    return {
        "end_error_mv":   1e3 * worst(ends),
        "adapt_error_mv": 1e3 * abs(s["vend16"] - s["vend20"]),
        "loop_factor":    1 - after / before,
        "span_error_mv":  1e3 * (s["vend20"] - s["vstart20"] - ramp_span_v),
        "settled_vg_v":   s["vg20"],
        "preset_gap_mv":  1e3 * (s["vg20"] - s["vpreset_v"]),
        "q_min_v":        s["qmin"],
    }


RAMP_LINEARITY_SAMPLES = ["vinit20", "vlast20", "fine_step_s",
                          *[f"vcount{count}" for count in range(adc_codes)]]


def ramp_linearity(counts, vref_init, vref_last):
    """Start, DNL and INL of one ramp sampled at counts 0 to 1023, in LSB.

    One LSB is (VREF_LAST - VREF_INIT)/1024. The line is the least-squares fit
    to the samples at counts 6 to 1023, which leaves the start out of it. The
    start is the worst distance from that line over counts 0 to 5, the DNL the
    worst step between adjacent counts less one LSB, and the INL the worst
    distance from the line over counts 0 to 1023. Each keeps its sign. Count
    1's own distance is given too, the first count after the held start.
    """
    values = list(counts)
    if len(values) != adc_codes:
        raise MeasureError(f"{len(values)} ramp samples, expected {adc_codes}")
    lsb = (vref_last - vref_init) / adc_codes
    if lsb <= 0:
        raise MeasureError("VREF_LAST is not above VREF_INIT")

    fitted = range(ramp_start_counts, adc_codes)
    mean_count = sum(fitted) / len(fitted)
    mean_value = sum(values[count] for count in fitted) / len(fitted)
    slope = (sum((count - mean_count) * (values[count] - mean_value) for count in fitted)
             / sum((count - mean_count) ** 2 for count in fitted))
    if slope <= 0:
        raise MeasureError("the ramp does not rise")

    distance = [(value - mean_value - slope * (count - mean_count)) / lsb
                for count, value in enumerate(values)]
    steps = [(values[count + 1] - values[count]) / lsb - 1 for count in range(adc_codes - 1)]
    return {
        "ramp_start_lsb": worst(distance[:ramp_start_counts]),
        "ramp_count1_lsb": distance[1],
        "ramp_dnl_lsb":   worst(steps),
        "ramp_inl_lsb":   worst(distance),
    }


def ramp_linearity_figures(samples):
    """Linearity of ramp 20, from samples taken with a fine enough time step."""
    s = samples
    if not 0 < s["fine_step_s"] <= fine_step_limit_s:
        raise MeasureError(f"largest time step over the ramp start is {s['fine_step_s']:.3g} s, "
                           f"outside 0 to {fine_step_limit_s:.3g} s")
    counts = [s[f"vcount{count}"] for count in range(adc_codes)]
    return ramp_linearity(counts, s["vinit20"], s["vlast20"])


RAMP_RECOVERY_SAMPLES = ["reset_min", "reset_end", "reset_step_s",
                         "gate_before", "gate_low", "gate_high", "gate_final", "track_step_s"]


def ramp_recovery_figures(samples):
    """Undershoot of RAMP at the reset, and the sink gate's dip and overshoot
    as OA2 recovers from the first P step after release, in mV."""
    s = samples
    for name in ("reset_step_s", "track_step_s"):
        if not 0 < s[name] <= fine_step_limit_s:
            raise MeasureError(f"largest time step {name} is {s[name]:.3g} s, "
                               f"outside 0 to {fine_step_limit_s:.3g} s")
    if not s["gate_low"] <= s["gate_final"] <= s["gate_high"]:
        raise MeasureError("the sink gate's final level lies outside its own range")
    if s["reset_min"] > s["reset_end"]:
        raise MeasureError("RAMP's lowest level lies above its level at the end of the reset")
    return {
        "reset_undershoot_mv": 1e3 * (s["reset_end"] - s["reset_min"]),
        "gate_dip_mv":         1e3 * (s["gate_before"] - s["gate_low"]),
        "gate_overshoot_mv":   1e3 * (s["gate_high"] - s["gate_final"]),
    }


# ----------------------------------------------------------------------------
# Whole-channel bench
# ----------------------------------------------------------------------------

def adc_figures(samples, dc_conversions, test_init, test_last):
    """DC error of the mid-code inputs, the two test codes, the power and the
    spread of the held ramp end over the DC conversions."""
    s = samples
    lsb = (s["vref_last_v"] - s["vref_init_v"]) / adc_codes
    if lsb <= 0:
        raise MeasureError("VREF_LAST is not above VREF_INIT")
    figures, errors = {}, []
    for n in [*dc_conversions, test_init, test_last]:
        code = s[f"code{n}"]
        if code != round(code) or not 0 <= code < adc_codes:
            raise MeasureError(f"code{n} = {code} is not a code")
    for n in dc_conversions:
        ideal = math.floor((s[f"vin{n}"] - s["vref_init_v"]) / lsb)
        figures[f"ideal{n}"] = ideal
        errors.append(abs(s[f"code{n}"] - ideal))
    if s["iavdd"] >= 0:
        raise MeasureError("the AVDD source sinks current")
    ends = [s[f"rampend{n}"] for n in dc_conversions]
    figures |= {
        "end_spread_mv":  1e3 * (max(ends) - min(ends)),
        "dc_error_lsb":   max(errors),
        "test_init_code": s[f"code{test_init}"],
        "test_last_code": s[f"code{test_last}"],
        "power_uw":       -s["iavdd"] * s["vdd_v"] * 1e6,
    }
    return figures


ADC_DC = [17, 18, 19, 20, 21]
ADC_TEST_INIT, ADC_TEST_LAST = 22, 23
ADC_SAMPLES = ["vref_init_v", "vref_last_v", "iavdd", "vdd_v",
               *[f"code{n}" for n in ADC_DC + [ADC_TEST_INIT, ADC_TEST_LAST]],
               *[f"vin{n}" for n in ADC_DC],
               *[f"rampend{n}" for n in ADC_DC]]


# ----------------------------------------------------------------------------
# Comparator block bench
# ----------------------------------------------------------------------------

COMPARATOR_CODES = [1, 2, 512, 1021, 1022]
COMPARATOR_SLICES = ["c1", "c2", "c512", "c1021", "c1022", "gnd", "vdd"]
COMPARATOR_SAMPLES = ["start_s", "clock_s", "idd_period", "idd_zero", "x_min_v", "x_max_v",
                      *[f"trip_c{code}" for code in COMPARATOR_CODES],
                      *[f"{name}_{end}" for name in COMPARATOR_SLICES for end in ("min", "max")],
                      *[f"g{name[1:] if name[0] == 'c' else name}" for name in COMPARATOR_SLICES]]


def comparator_figures(samples):
    """Trip delay of each code against its ideal crossing, in clocks, and node ranges."""
    s = samples
    if s["clock_s"] <= 0:
        raise MeasureError("clock period is not positive")
    figures = {}
    for code in COMPARATOR_CODES:
        delay = (s[f"trip_c{code}"] - s["start_s"]) / s["clock_s"] - code
        if delay < 0:
            raise MeasureError(f"code {code} tripped before its crossing")
        figures[f"delay_code{code}_clk"] = delay
    delays = [figures[f"delay_code{code}_clk"] for code in COMPARATOR_CODES]
    if s["idd_period"] <= 0 or s["idd_zero"] <= 0:
        raise MeasureError("the comparator supply current is not positive")
    figures |= {
        "delay_spread_clk": max(delays) - min(delays),
        "coupled_min_v":    min(s[f"{name}_min"] for name in COMPARATOR_SLICES),
        "coupled_max_v":    max(s[f"{name}_max"] for name in COMPARATOR_SLICES),
        "comp_gated_max_v": max(s[f"g{name[1:] if name[0] == 'c' else name}"] for name in COMPARATOR_SLICES),
        "x_min_v":          s["x_min_v"],
        "x_max_v":          s["x_max_v"],
        "idd_mean_ua":      s["idd_period"] * 1e6,
        "idd_az_ua":        s["idd_zero"] * 1e6,
    }
    return figures


# ----------------------------------------------------------------------------
# Loop benches
# ----------------------------------------------------------------------------

def phase_margin(frequency, real, imaginary):
    """Unity-gain frequency and phase margin of a loop gain T (positive at DC)."""
    magnitude = [math.hypot(x, y) for x, y in zip(real, imaginary)]
    phase = [math.degrees(math.atan2(y, x)) for x, y in zip(real, imaginary)]
    for i in range(1, len(phase)):
        while phase[i] - phase[i - 1] > 180:
            phase[i] -= 360
        while phase[i] - phase[i - 1] < -180:
            phase[i] += 360
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    # A sweep may start above the dominant pole, so down to -120 deg is taken
    # as negative feedback; an inverted loop starts near +180 or above +60.
    if not -120 <= phase[0] <= 30:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} deg, so the loop is not negative feedback")
    for i in range(1, len(magnitude)):
        if magnitude[i] < 1 <= magnitude[i - 1]:
            share = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
            unity = math.exp(math.log(frequency[i - 1]) + share * (math.log(frequency[i]) - math.log(frequency[i - 1])))
            return unity, 180 + phase[i - 1] + share * (phase[i] - phase[i - 1])
    raise MeasureError("the loop gain never falls through 1")


def loop_figures(folder, names):
    """Margin of each loop written as NAME.txt, and the lowest as phase_margin_deg."""
    figures = {}
    for name in names:
        unity, margin = phase_margin(*read_table(Path(folder) / f"{name}.txt", 3))
        figures[f"unity_{name}_hz"] = unity
        figures[f"pm_{name}_deg"] = margin
    figures["phase_margin_deg"] = min(figures[f"pm_{name}_deg"] for name in names)
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) < 1:
        raise MeasureError("usage: measure.py ramp|adc|comparator|loop NAME...")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kind = arguments[0]
    if kind == "ramp":
        text = (folder / "run.log").read_text()
        figures = ramp_figures(read_samples(text, RAMP_SAMPLES))
        figures |= ramp_linearity_figures(read_samples(text, RAMP_LINEARITY_SAMPLES))
        figures |= ramp_recovery_figures(read_samples(text, RAMP_RECOVERY_SAMPLES))
    elif kind == "adc":
        samples = read_samples((folder / "run.log").read_text(), ADC_SAMPLES)
        figures = adc_figures(samples, ADC_DC, ADC_TEST_INIT, ADC_TEST_LAST)
    elif kind == "comparator":
        figures = comparator_figures(read_samples((folder / "run.log").read_text(), COMPARATOR_SAMPLES))
    elif kind == "loop":
        figures = loop_figures(folder, arguments[1:])
    else:
        raise MeasureError(f"unknown bench kind {kind}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, OSError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
