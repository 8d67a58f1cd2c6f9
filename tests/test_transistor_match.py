# ----------------------------------------------------------------------------
# test_transistor_match.py  known answers for the transistor code reading
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import transistor_match as match  # noqa: E402
from channel_waves import channel_waves, write_run as channel_run  # noqa: E402

cases = Path(__file__).resolve().parent / "cases"

T = 50e-9
T0 = -50.5e-6
VDD = 1.8
TEND = T0 + (2 * 1124 + 1076) * T
LAT = 6
SUPPLY = re.compile(r"^\s*\.param\b.*\bvdd\s*=", re.IGNORECASE | re.MULTILINE)


def count_time(ramp, count):
    return T0 + (ramp * 1124 + count) * T


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def synthetic(trips=(55.5, 975.85), ends=(1.4023, 1.4001), gates=(0.4460, 0.4459),
              step=5e-9, coarse=None, extra_comp=()):
    """Waveforms of a run with COMP crossing VDD/2 at the given counts.

    coarse drops the time points strictly inside one window; extra_comp adds
    (t_up, t_down) pulses to COMP.
    """
    ramp_points, comp_points = [(0.0, 0.4)], [(0.0, 0.0)]
    for ramp, (trip, end) in enumerate(zip(trips, ends), 1):
        ramp_points += [(count_time(ramp, 0), 0.4), (count_time(ramp, 1024), end),
                        (count_time(ramp, 1074), end), (count_time(ramp, 1075), 0.4)]
        if trip is not None:
            rise = count_time(ramp, trip)
            gate = count_time(ramp, 1074)
            comp_points += [(rise - 0.5e-9, 0.0), (rise + 0.5e-9, VDD),
                            (gate + 1e-9, VDD), (gate + 2e-9, 0.0)]
    for up, down in extra_comp:
        comp_points += [(up - 0.5e-9, 0.0), (up + 0.5e-9, VDD),
                        (down - 0.5e-9, VDD), (down + 0.5e-9, 0.0)]
    comp_points.sort()
    gate_points = [(0.0, gates[0]), (count_time(1, 1106), gates[0]), (count_time(1, 1107), gates[1])]

    time = np.arange(0.0, TEND, step)
    if coarse is not None:
        time = time[(time <= coarse[0]) | (time >= coarse[1])]
    breaks = [t for points in (ramp_points, comp_points, gate_points) for t, _ in points]
    return channel_waves(np.concatenate([time, breaks, [TEND]]), TEND, comp_points, ramp_points, gate_points)


def write_run(folder, waves, vdd=VDD, tend=TEND):
    return channel_run(folder, waves, match.WAVE_COLUMNS, T0, T, tend, vdd)


def read(folder, waves, **written):
    return match.read_run(write_run(folder, waves, **written), VDD, LAT)


# ----------------------------------------------------------------------------
# Count and code rules
# ----------------------------------------------------------------------------

def test_trip_either_side_of_an_edge_differs_by_one():
    start = 1e-6
    assert match.trip_count(start + 58 * T - 0.2e-9, start, T) == 59
    assert match.trip_count(start + 58 * T + 0.2e-9, start, T) == 60


def test_trip_in_count_zero_and_the_last_read_count():
    start = 1e-6
    assert match.trip_count(start + 0.1 * T, start, T) == 2
    assert match.trip_count(start + 1071.9 * T, start, T) == 1073
    assert match.trip_count(start + 1072.1 * T, start, T) is None
    assert match.trip_count(None, start, T) is None


def test_trip_before_count_zero_fails():
    with pytest.raises(match.MatchError, match="before count 0"):
        match.trip_count(1e-6 - 1e-9, 1e-6, T)


def test_code_clips_at_both_ends():
    assert match.trip_code(2, LAT) == 0
    assert match.trip_code(6, LAT) == 0
    assert match.trip_code(7, LAT) == 1
    assert match.trip_code(1028, LAT) == 1022
    assert match.trip_code(1029, LAT) == 1023
    assert match.trip_code(1073, LAT) == 1023
    assert match.trip_code(None, LAT) == 1023


def test_code_follows_latency_in_the_right_direction():
    assert match.trip_code(60, 6) == 54
    assert match.trip_code(60, 7) == 53


def test_mid_code_input():
    assert match.input_for_code(51) == pytest.approx(0.4 + 51.5 / 1024)
    assert match.input_for_code(0, 0.5, 1.5) == pytest.approx(0.5 + 0.5 / 1024)


def test_trip_window_follows_the_input_and_stays_in_the_ramp():
    assert match.trip_window(match.input_for_code(51), 0.4, 1.4) == (44, 64)
    assert match.trip_window(match.input_for_code(4), 0.4, 1.4) == (-2, 17)
    assert match.trip_window(match.input_for_code(1019), 0.4, 1.4) == (1012, 1032)
    assert match.trip_window(1.8, 0.4, 1.4) == (1064, 1074)
    with pytest.raises(match.MatchError):
        match.trip_window(0.9, 1.4, 0.4)


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def test_run_known_answer(tmp_path):
    result = read(tmp_path, synthetic())
    assert (result["k1"], result["code1"]) == (57, 51)
    assert (result["k2"], result["code2"]) == (977, 971)
    assert result["t_comp1_clk"] == pytest.approx(55.5, abs=1e-3)
    assert result["t_comp2_clk"] == pytest.approx(975.85, abs=1e-3)
    assert result["vend1"] == pytest.approx(1.4023, abs=1e-6)
    assert result["vend2"] == pytest.approx(1.4001, abs=1e-6)
    assert result["vg1"] == pytest.approx(0.4460, abs=1e-7)
    assert result["vg2"] == pytest.approx(0.4459, abs=1e-7)


def test_ramps_are_not_swapped(tmp_path):
    result = read(tmp_path, synthetic(trips=(975.85, 55.5), ends=(1.4001, 1.4023),
                                      gates=(0.4459, 0.4460)))
    assert (result["k1"], result["k2"]) == (977, 57)
    assert (result["vend1"], result["vg1"]) == pytest.approx((1.4001, 0.4459), abs=1e-6)
    assert (result["vend2"], result["vg2"]) == pytest.approx((1.4023, 0.4460), abs=1e-6)


def test_run_trip_either_side_of_an_edge(tmp_path):
    result = read(tmp_path, synthetic(trips=(57.99, 58.01)))
    assert (result["k1"], result["code1"]) == (59, 53)
    assert (result["k2"], result["code2"]) == (60, 54)


def test_run_without_trip_reads_full_scale(tmp_path):
    result = read(tmp_path, synthetic(trips=(None, 1072.3)))
    assert (result["k1"], result["code1"], result["t_comp1_clk"]) == (None, 1023, None)
    assert (result["k2"], result["code2"]) == (None, 1023)
    assert result["t_comp2_clk"] == pytest.approx(1072.3, abs=1e-3)


def test_run_trip_at_once_reads_zero(tmp_path):
    result = read(tmp_path, synthetic(trips=(0.06, 3.2)))
    assert (result["k1"], result["code1"]) == (2, 0)
    assert (result["k2"], result["code2"]) == (5, 0)


def test_comp_high_while_gated_fails(tmp_path):
    waves = synthetic(extra_comp=[(count_time(2, -3), count_time(2, -2))])
    with pytest.raises(match.MatchError, match="gated"):
        read(tmp_path, waves)


def test_comp_high_at_count_zero_fails(tmp_path):
    waves = synthetic(extra_comp=[(count_time(1, -0.5), count_time(1, 0.5))])
    with pytest.raises(match.MatchError):
        read(tmp_path, waves)


def test_comp_pulse_between_edges_fails(tmp_path):
    waves = synthetic(trips=(None, 975.85), extra_comp=[(count_time(1, 55.2), count_time(1, 55.6))])
    with pytest.raises(match.MatchError, match="fell back"):
        read(tmp_path, waves)


def test_coarse_steps_before_the_trip_fail(tmp_path):
    rise = count_time(1, 55.5)
    waves = synthetic(coarse=(rise - 40e-9, rise - 1e-9))
    with pytest.raises(match.MatchError, match="before the trip of ramp 1"):
        read(tmp_path, waves)


def test_coarse_steps_at_the_ramp_start_fail(tmp_path):
    waves = synthetic(coarse=(count_time(2, 10), count_time(2, 10) + 30e-9))
    with pytest.raises(match.MatchError, match="counts -2 to 25 of ramp 2"):
        read(tmp_path, waves)


def test_step_over_a_clock_fails(tmp_path):
    waves = synthetic(coarse=(count_time(1, 500), count_time(1, 502)))
    with pytest.raises(match.MatchError, match="over the run"):
        read(tmp_path, waves)


def test_steps_of_ten_ns_pass(tmp_path):
    assert read(tmp_path, synthetic(step=10e-9))["k1"] == 57


def test_supply_other_than_the_callers_fails(tmp_path):
    with pytest.raises(match.MatchError, match="supply"):
        read(tmp_path, synthetic(), vdd=1.62)


def test_run_stopped_short_fails(tmp_path):
    with pytest.raises(match.MatchError, match="stopped"):
        read(tmp_path, synthetic(), tend=TEND + 1e-6)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_waves_are_read_by_column():
    waves = match.read_waves(cases / "match_waves.txt")
    assert list(waves) == match.WAVE_COLUMNS
    assert waves["time"][-1] == pytest.approx(2e-10)
    assert waves["v(comp)"][-1] == pytest.approx(1.8)
    assert waves["v(xadc.ramp)"][-1] == pytest.approx(0.4001)
    assert waves["v(xadc.xcore.g)"][-1] == pytest.approx(0.44591)


def test_garbled_waves_fail():
    with pytest.raises(match.MatchError, match=":3: not a row of numbers"):
        match.read_waves(cases / "match_garbled.txt")


def test_missing_waves_fail(tmp_path):
    with pytest.raises(match.MatchError, match="no waveform file"):
        match.read_waves(tmp_path / "waves.txt")


def test_waves_with_other_columns_fail(tmp_path):
    text = (cases / "match_waves.txt").read_text().replace("v(xadc.ramp)", "v(ramp)")
    (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(match.MatchError, match="header"):
        match.read_waves(tmp_path / "waves.txt")


def test_waves_cut_short_fail(tmp_path):
    lines = (cases / "match_waves.txt").read_text().splitlines()
    (tmp_path / "waves.txt").write_text("\n".join(lines[:-1] + [lines[-1].rsplit(maxsplit=1)[0]]))
    with pytest.raises(match.MatchError, match="3 columns"):
        match.read_waves(tmp_path / "waves.txt")


def test_waves_with_time_going_back_fail(tmp_path):
    lines = (cases / "match_waves.txt").read_text().splitlines()
    (tmp_path / "waves.txt").write_text("\n".join([lines[0], lines[1], lines[3], lines[2]]))
    with pytest.raises(match.MatchError, match="time does not rise"):
        match.read_waves(tmp_path / "waves.txt")


def test_run_values_are_read():
    values = match.read_values((cases / "match_run.log").read_text(), match.RUN_VALUES)
    assert values == pytest.approx({"t0_s": -50.5e-6, "clock_s": 50e-9, "tend_s": 115.7e-6, "vdd_v": 1.8})


def test_missing_or_failed_value_fails():
    text = (cases / "match_run.log").read_text()
    with pytest.raises(match.MatchError, match="nothing printed for vdd_v"):
        match.read_values(text.replace("vdd_v", "vdd_x"), match.RUN_VALUES)
    with pytest.raises(match.MatchError, match="nothing printed for tend_s"):
        match.read_values(text.replace("1.157000000000e-04", "failed"), match.RUN_VALUES)


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, synthetic())
    (tmp_path / "run.log").unlink()
    with pytest.raises(match.MatchError, match="no log"):
        match.read_run(tmp_path, VDD, LAT)


# ----------------------------------------------------------------------------
# Deck and runs
# ----------------------------------------------------------------------------

def test_template_names_must_match():
    assert match.fill_template("a @X@ b @Y@", {"X": 1, "Y": "z"}) == "a 1 b z"
    with pytest.raises(match.MatchError, match="no value for Y"):
        match.fill_template("a @X@ b @Y@", {"X": 1})
    with pytest.raises(match.MatchError, match="has no Z"):
        match.fill_template("a @X@", {"X": 1, "Z": 2})


def test_deck_is_filled(tmp_path):
    header, netlist = tmp_path.resolve() / "header.spice", tmp_path.resolve() / "cells.spice"
    deck = match.write_deck(tmp_path, header, netlist, match.input_for_code(51), 0.4459, 0.4, 1.4, 50e-9)
    text = deck.read_text()
    assert "@" not in text
    assert f".include {header}\n" in text and f".include {netlist}\n" in text
    assert ".param trip_from=44 trip_to=64\n" in text
    assert "vpreset=0.4459 vin=0.450292969\n" in text
    assert "set num_threads=1" in text
    assert SUPPLY.search(text) is None


def test_failing_ngspice_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* empty\n")
    with pytest.raises(match.MatchError, match="exited with 1"):
        match.run_ngspice(tmp_path, program="false")


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(match.MatchError, match="not on the path"):
        match.run_ngspice(tmp_path, program=str(tmp_path / "ngspice"))


def test_run_that_writes_nothing_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* empty\n")
    match.run_ngspice(tmp_path, program="true")
    with pytest.raises(match.MatchError):
        match.read_run(tmp_path, VDD, LAT)
