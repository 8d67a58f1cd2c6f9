# ----------------------------------------------------------------------------
# test_measure.py  known answers for the bench figures
# ----------------------------------------------------------------------------

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

cases = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Samples and worst values
# ----------------------------------------------------------------------------

def test_samples_last_value_wins():
    text = "a = 1.0\nb =  2e-3 at=  1e-6\na = 3.5\n"
    assert measure.read_samples(text, ["a", "b"]) == {"a": 3.5, "b": 2e-3}


def test_samples_missing_name_fails():
    with pytest.raises(measure.MeasureError, match="no sample for c"):
        measure.read_samples("a = 1\n", ["a", "c"])


def test_samples_failed_measure_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_samples("a = failed\n", ["a"])


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([-1.0, 4.0]) == 4.0
    assert measure.worst([4.0, -1.0]) == 4.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# ----------------------------------------------------------------------------
# Ramp bench
# ----------------------------------------------------------------------------

def ramp_samples():
    return measure.read_samples((cases / "ramp_samples.log").read_text(), measure.RAMP_SAMPLES)


def test_ramp_known_figures():
    figures = measure.ramp_figures(ramp_samples())
    assert figures["end_error_mv"] == pytest.approx(1.5)
    assert figures["adapt_error_mv"] == pytest.approx(0.3)
    assert figures["loop_factor"] == pytest.approx(0.9)
    assert figures["span_error_mv"] == pytest.approx(1.2)
    assert figures["preset_gap_mv"] == pytest.approx(105.0)
    assert figures["settled_vg_v"] == pytest.approx(0.445)
    assert figures["q_min_v"] == pytest.approx(-0.1)


def test_ramp_end_error_takes_the_low_ramp_in_either_order():
    samples = ramp_samples() | {"vend18": 1.3970, "vend19": 1.4010, "vend20": 1.4020}
    assert measure.ramp_figures(samples)["end_error_mv"] == pytest.approx(-3.0)
    samples |= {"vend18": 1.4020, "vend20": 1.3970}
    assert measure.ramp_figures(samples)["end_error_mv"] == pytest.approx(-3.0)


def test_ramp_loop_factor_tells_half_from_whole():
    samples = ramp_samples() | {"vend22": 1.4012 + 0.01}
    assert measure.ramp_figures(samples)["loop_factor"] == pytest.approx(0.5)
    samples |= {"vend22": 1.4012 + 0.02}
    assert measure.ramp_figures(samples)["loop_factor"] == pytest.approx(1.0)


def test_ramp_without_step_fails():
    with pytest.raises(measure.MeasureError, match="step"):
        measure.ramp_figures(ramp_samples() | {"vlast21": 1.4})


def test_ramp_missing_sample_fails():
    with pytest.raises(measure.MeasureError, match="vg20"):
        measure.read_samples("vend16 = 1.4\n", measure.RAMP_SAMPLES)


# ----------------------------------------------------------------------------
# Ramp linearity
# ----------------------------------------------------------------------------

LSB = 1.0 / 1024


def straight_ramp(slope=1.0):
    return [0.4 + slope * count * LSB for count in range(1024)]


def moved(values, offsets):
    """The ramp with some counts moved, in LSB."""
    values = list(values)
    for count, offset in offsets.items():
        values[count] += offset * LSB
    return values


def shifted(values, steps):
    """The ramp with a level step, in LSB, from each given count on."""
    values = list(values)
    for first, step in steps.items():
        for count in range(first, len(values)):
            values[count] += step * LSB
    return values


def linearity(values):
    return measure.ramp_linearity(values, 0.4, 1.4)


def linearity_text(values, step=6.4e-9):
    lines = ["vinit20 = 4.0e-01", "vlast20 = 1.4e+00", f"fine_step_s = {step:.4e}"]
    lines += [f"vcount{count} = {value:.9e}" for count, value in enumerate(values)]
    return "\n".join(lines) + "\n"


def test_linearity_known_start():
    figures = linearity(moved(straight_ramp(), {2: -0.3, 3: 0.2}))
    assert figures["ramp_start_lsb"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["ramp_dnl_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert figures["ramp_inl_lsb"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["ramp_count1_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_linearity_count1_keeps_its_sign():
    assert linearity(moved(straight_ramp(), {1: 0.15, 2: -0.3}))["ramp_count1_lsb"] == pytest.approx(0.15, abs=1e-6)
    assert linearity(moved(straight_ramp(), {1: -0.15, 2: 0.3}))["ramp_count1_lsb"] == pytest.approx(-0.15, abs=1e-6)


def test_linearity_through_the_deck_samples():
    text = linearity_text(moved(straight_ramp(), {1: -0.8, 2: -0.3}))
    figures = measure.ramp_linearity_figures(measure.read_samples(text, measure.RAMP_LINEARITY_SAMPLES))
    assert figures["ramp_start_lsb"] == pytest.approx(-0.8, abs=1e-5)
    assert figures["ramp_count1_lsb"] == pytest.approx(-0.8, abs=1e-5)
    assert figures["ramp_dnl_lsb"] == pytest.approx(-0.8, abs=1e-5)
    assert figures["ramp_inl_lsb"] == pytest.approx(-0.8, abs=1e-5)


def test_linearity_lsb_comes_from_the_references():
    figures = linearity(straight_ramp(slope=1.02))
    assert figures["ramp_dnl_lsb"] == pytest.approx(0.02, abs=1e-6)
    assert figures["ramp_start_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ramp_inl_lsb"] == pytest.approx(0.0, abs=1e-6)
    doubled = measure.ramp_linearity(moved(straight_ramp(), {2: -0.3}), 0.4, 2.4)
    assert doubled["ramp_start_lsb"] == pytest.approx(-0.15, abs=1e-6)


def test_linearity_start_worst_in_either_order():
    assert linearity(moved(straight_ramp(), {1: -0.4, 4: 0.6}))["ramp_start_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert linearity(moved(straight_ramp(), {1: 0.6, 4: -0.4}))["ramp_start_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert linearity(moved(straight_ramp(), {1: -0.6, 4: 0.4}))["ramp_start_lsb"] == pytest.approx(-0.6, abs=1e-6)
    assert linearity(moved(straight_ramp(), {1: 0.4, 4: -0.6}))["ramp_start_lsb"] == pytest.approx(-0.6, abs=1e-6)


def test_linearity_dnl_worst_in_either_order():
    assert linearity(shifted(straight_ramp(), {200: 0.3, 700: -0.45}))["ramp_dnl_lsb"] == pytest.approx(-0.45, abs=1e-6)
    assert linearity(shifted(straight_ramp(), {200: -0.45, 700: 0.3}))["ramp_dnl_lsb"] == pytest.approx(-0.45, abs=1e-6)
    assert linearity(shifted(straight_ramp(), {200: 0.45, 700: -0.3}))["ramp_dnl_lsb"] == pytest.approx(0.45, abs=1e-6)


def test_linearity_inl_worst_in_either_order():
    # two counts of the 1018 fitted tilt the line by under 0.005 LSB
    assert linearity(moved(straight_ramp(), {100: 0.5, 900: -0.7}))["ramp_inl_lsb"] == pytest.approx(-0.7, abs=5e-3)
    assert linearity(moved(straight_ramp(), {100: -0.7, 900: 0.5}))["ramp_inl_lsb"] == pytest.approx(-0.7, abs=5e-3)
    assert linearity(moved(straight_ramp(), {100: 0.7, 900: -0.5}))["ramp_inl_lsb"] == pytest.approx(0.7, abs=5e-3)


def test_linearity_missing_count_fails():
    text = linearity_text(straight_ramp()).replace("vcount517 =", "vcount517_lost =")
    with pytest.raises(measure.MeasureError, match="vcount517"):
        measure.read_samples(text, measure.RAMP_LINEARITY_SAMPLES)


def test_linearity_garbled_count_fails():
    text = linearity_text(straight_ramp()).replace("vcount3 = ", "vcount3 = nan ")
    with pytest.raises(measure.MeasureError):
        measure.read_samples(text, measure.RAMP_LINEARITY_SAMPLES)
    text = linearity_text(straight_ramp()).replace("vcount3 = ", "vcount3 = failed ")
    with pytest.raises(measure.MeasureError, match="vcount3"):
        measure.read_samples(text, measure.RAMP_LINEARITY_SAMPLES)


def test_linearity_short_ramp_fails():
    with pytest.raises(measure.MeasureError, match="1023 ramp samples"):
        linearity(straight_ramp()[:1023])


def test_linearity_falling_ramp_fails():
    with pytest.raises(measure.MeasureError, match="does not rise"):
        linearity(straight_ramp(slope=-1.0))


def test_linearity_coarse_time_step_fails():
    text = linearity_text(straight_ramp(), step=200e-9)
    with pytest.raises(measure.MeasureError, match="time step"):
        measure.ramp_linearity_figures(measure.read_samples(text, measure.RAMP_LINEARITY_SAMPLES))


def recovery_samples(**changes):
    samples = {"reset_min": 0.3985, "reset_end": 0.4001, "reset_step_s": 6e-9,
               "gate_before": 0.336, "gate_low": 0.150, "gate_high": 0.3380, "gate_final": 0.3372,
               "track_step_s": 6e-9}
    return samples | changes


def test_recovery_known_figures():
    figures = measure.ramp_recovery_figures(recovery_samples())
    assert figures["reset_undershoot_mv"] == pytest.approx(1.6)
    assert figures["gate_dip_mv"] == pytest.approx(186.0)
    assert figures["gate_overshoot_mv"] == pytest.approx(0.8)


def test_recovery_swapped_extremes_fail():
    with pytest.raises(measure.MeasureError, match="final level"):
        measure.ramp_recovery_figures(recovery_samples(gate_low=0.3380, gate_high=0.150))
    with pytest.raises(measure.MeasureError, match="lowest level"):
        measure.ramp_recovery_figures(recovery_samples(reset_min=0.4001, reset_end=0.3985))


def test_recovery_coarse_or_missing_step_fails():
    with pytest.raises(measure.MeasureError, match="reset_step_s"):
        measure.ramp_recovery_figures(recovery_samples(reset_step_s=200e-9))
    with pytest.raises(measure.MeasureError, match="track_step_s"):
        measure.ramp_recovery_figures(recovery_samples(track_step_s=0.0))


def test_recovery_missing_sample_fails():
    text = "\n".join(f"{name} = {value}" for name, value in recovery_samples().items() if name != "gate_high")
    with pytest.raises(measure.MeasureError, match="gate_high"):
        measure.read_samples(text, measure.RAMP_RECOVERY_SAMPLES)


# ----------------------------------------------------------------------------
# Whole-channel bench
# ----------------------------------------------------------------------------

def adc_samples(codes):
    lsb = 1.0 / 1024
    samples = {"vref_init_v": 0.4, "vref_last_v": 1.4, "iavdd": -10e-6, "vdd_v": 1.8}
    for n, ideal in zip(measure.ADC_DC, [51, 300, 512, 750, 972]):
        samples[f"vin{n}"] = 0.4 + (ideal + 0.5) * lsb
    for n, code in zip(measure.ADC_DC + [22, 23], codes):
        samples[f"code{n}"] = code
    for n in measure.ADC_DC:
        samples[f"rampend{n}"] = 1.4005
    return samples


def test_adc_known_figures():
    figures = measure.adc_figures(adc_samples([51, 301, 510, 750, 972, 3, 1020]), measure.ADC_DC, 22, 23)
    assert figures["dc_error_lsb"] == 2
    assert figures["test_init_code"] == 3
    assert figures["test_last_code"] == 1020
    assert figures["power_uw"] == pytest.approx(18.0)
    assert figures["ideal19"] == 512


def test_adc_worst_error_in_either_order():
    low_first = measure.adc_figures(adc_samples([47, 300, 512, 750, 974, 0, 1023]), measure.ADC_DC, 22, 23)
    high_first = measure.adc_figures(adc_samples([53, 300, 512, 750, 968, 0, 1023]), measure.ADC_DC, 22, 23)
    assert low_first["dc_error_lsb"] == 4
    assert high_first["dc_error_lsb"] == 4


def test_adc_end_spread_in_either_order():
    codes = [51, 300, 512, 750, 972, 0, 1023]
    rising = adc_samples(codes) | {"rampend17": 1.4001, "rampend21": 1.4004}
    falling = adc_samples(codes) | {"rampend17": 1.4004, "rampend21": 1.4001}
    assert measure.adc_figures(rising, measure.ADC_DC, 22, 23)["end_spread_mv"] == pytest.approx(0.4)
    assert measure.adc_figures(falling, measure.ADC_DC, 22, 23)["end_spread_mv"] == pytest.approx(0.4)
    flat = measure.adc_figures(adc_samples(codes), measure.ADC_DC, 22, 23)
    assert flat["end_spread_mv"] == pytest.approx(0.0)


def test_adc_missing_ramp_end_fails():
    text = "\n".join(f"{name} = {value}" for name, value in adc_samples([51, 300, 512, 750, 972, 0, 1023]).items()
                     if name != "rampend19")
    with pytest.raises(measure.MeasureError, match="rampend19"):
        measure.read_samples(text, measure.ADC_SAMPLES)


def test_adc_garbled_code_fails():
    with pytest.raises(measure.MeasureError, match="not a code"):
        measure.adc_figures(adc_samples([51.5, 300, 512, 750, 972, 0, 1023]), measure.ADC_DC, 22, 23)


def test_adc_sinking_supply_fails():
    samples = adc_samples([51, 300, 512, 750, 972, 0, 1023]) | {"iavdd": 10e-6}
    with pytest.raises(measure.MeasureError, match="sinks"):
        measure.adc_figures(samples, measure.ADC_DC, 22, 23)


# ----------------------------------------------------------------------------
# Comparator block bench
# ----------------------------------------------------------------------------

def comparator_samples(delays):
    samples = {"start_s": 58.75e-6, "clock_s": 50e-9, "idd_period": 2.4e-6, "idd_zero": 2.9e-6,
               "x_min_v": 0.15, "x_max_v": 1.5}
    for code, delay in zip(measure.COMPARATOR_CODES, delays):
        samples[f"trip_c{code}"] = 58.75e-6 + (code + delay) * 50e-9
    for k, name in enumerate(measure.COMPARATOR_SLICES):
        samples[f"{name}_min"] = 0.5 + 0.01 * k
        samples[f"{name}_max"] = 1.2 - 0.01 * k
    for name in ["g1", "g2", "g512", "g1021", "g1022", "ggnd", "gvdd"]:
        samples[name] = 1e-4
    return samples


def test_comparator_delays_in_clocks():
    figures = measure.comparator_figures(comparator_samples([2.8, 2.9, 2.85, 2.5, 2.6]))
    assert figures["delay_code1_clk"] == pytest.approx(2.8)
    assert figures["delay_code1022_clk"] == pytest.approx(2.6)
    assert figures["delay_spread_clk"] == pytest.approx(0.4)
    assert figures["coupled_min_v"] == pytest.approx(0.5)
    assert figures["coupled_max_v"] == pytest.approx(1.2)
    assert figures["idd_mean_ua"] == pytest.approx(2.4)


def test_comparator_spread_in_either_order():
    first = measure.comparator_figures(comparator_samples([1.0, 2.0, 2.0, 2.0, 3.5]))
    second = measure.comparator_figures(comparator_samples([3.5, 2.0, 2.0, 2.0, 1.0]))
    assert first["delay_spread_clk"] == pytest.approx(2.5)
    assert second["delay_spread_clk"] == pytest.approx(2.5)


def test_comparator_early_trip_fails():
    with pytest.raises(measure.MeasureError, match="before its crossing"):
        measure.comparator_figures(comparator_samples([2.0, -1.5, 2.0, 2.0, 2.0]))


def test_comparator_missing_trip_fails():
    with pytest.raises(measure.MeasureError, match="trip_c512"):
        measure.read_samples("trip_c1 = 5e-5\n", measure.COMPARATOR_SAMPLES)


# ----------------------------------------------------------------------------
# Loop benches
# ----------------------------------------------------------------------------

def loop(gain, poles, frequencies):
    values = [gain / math.prod(1 + 1j * f / p for p in poles) for f in frequencies]
    return list(frequencies), [v.real for v in values], [v.imag for v in values]


def sweep(start=1.0, stop=1e9, points_per_decade=40):
    decades = math.log10(stop / start)
    return [start * 10 ** (k / points_per_decade) for k in range(int(decades * points_per_decade) + 1)]


def exact_margin(gain, poles):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain / math.prod(1 + 1j * middle / p for p in poles)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - sum(math.degrees(math.atan(low / p)) for p in poles)


def test_phase_margin_single_pole():
    unity, margin = measure.phase_margin(*loop(1000, [1e3], sweep()))
    assert unity == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.2)


def test_phase_margin_two_poles():
    poles = [1e3, 1e6]
    unity, margin = measure.phase_margin(*loop(1000, poles, sweep()))
    exact_unity, exact = exact_margin(1000, poles)
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert margin == pytest.approx(exact, abs=0.5)
    assert 50 < margin < 53


def test_phase_margin_three_poles_past_180():
    poles = [1e2, 1e5, 2e5]
    _, margin = measure.phase_margin(*loop(1e4, poles, sweep()))
    _, exact = exact_margin(1e4, poles)
    assert margin == pytest.approx(exact, abs=0.5)
    assert margin < 0


def test_phase_margin_swapped_sign_fails():
    frequency, real, imaginary = loop(1000, [1e3], sweep())
    with pytest.raises(measure.MeasureError, match="negative feedback"):
        measure.phase_margin(frequency, [-x for x in real], [-y for y in imaginary])


def test_phase_margin_sweep_above_dominant_pole():
    poles = [10.0, 1e6]
    unity, margin = measure.phase_margin(*loop(1e5, poles, sweep(start=1e3)))
    _, exact = exact_margin(1e5, poles)
    assert margin == pytest.approx(exact, abs=0.5)
    frequency, real, imaginary = loop(1e5, poles, sweep(start=1e3))
    with pytest.raises(measure.MeasureError, match="negative feedback"):
        measure.phase_margin(frequency, [-x for x in real], [-y for y in imaginary])


def test_phase_margin_without_crossing_fails():
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin(*loop(1000, [1e3], sweep(stop=1e5)))


def test_loop_table_garbled_fails():
    with pytest.raises(measure.MeasureError, match="not a row"):
        measure.read_table(cases / "garbled_loop.txt", 3)


def test_loop_table_missing_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "absent.txt", 3)


def test_lowest_loop_is_reported(tmp_path):
    for name, poles in [("fast", [1e3, 1e7]), ("slow", [1e3, 1e6])]:
        frequency, real, imaginary = loop(1000, poles, sweep())
        rows = "\n".join(f"{f:.8e} {x:.8e} {y:.8e}" for f, x, y in zip(frequency, real, imaginary))
        (tmp_path / f"{name}.txt").write_text(rows + "\n")
    figures = measure.loop_figures(tmp_path, ["fast", "slow"])
    assert figures["phase_margin_deg"] == pytest.approx(figures["pm_slow_deg"])
    figures = measure.loop_figures(tmp_path, ["slow", "fast"])
    assert figures["phase_margin_deg"] == pytest.approx(figures["pm_slow_deg"])
    assert figures["pm_fast_deg"] > figures["pm_slow_deg"]
