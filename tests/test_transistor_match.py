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
    assert match.trip_window(match.input_for_code(1010), 0.4, 1.4) == (1003, 1023)
    # a window that would reach the ramp's stop runs on to the result
    assert match.trip_window(match.input_for_code(1011), 0.4, 1.4) == (1004, 1074)
    assert match.trip_window(match.input_for_code(1019), 0.4, 1.4) == (1012, 1074)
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
    inputs = [match.input_for_code(51), match.input_for_code(1000)]
    deck = match.write_deck(tmp_path, header, netlist, inputs, 0.4459, 0.4, 1.4, 50e-9)
    text = deck.read_text()
    assert "@" not in text
    assert f".include {header}\n" in text and f".include {netlist}\n" in text
    assert "vpreset=0.4459\n" in text
    # code 51 converts in ramp 1 and code 1000 from half a count after its result
    assert "+ 0 0.450292969\n+ {tc(1,1074.5)} 0.450292969 {tc(1,1074.5)+edge} 1.37705078\n" in text
    # fine steps from count -20 of each ramp and ten counts either side of each trip
    for ramp, first, pulses in ((1, -20, 46), (1, 44, 21), (2, -20, 46), (2, 993, 21)):
        assert f"PULSE(0 1 {{tc({ramp},{first})}} {{0.3*T}} {{0.3*T}} {{0.2*T}} {{T}} {pulses})" in text
    assert ".param tend={tc(2,1076)}\n" in text
    assert "set num_threads=1" in text
    assert SUPPLY.search(text) is None


# ----------------------------------------------------------------------------
# Sequence from the logic
# ----------------------------------------------------------------------------

LOGIC_TEXT = (Path(__file__).resolve().parents[1] / "rtl" / "adc_ctrl.sv").read_text()


def test_count_table_reads_the_logic():
    table = match.count_table(LOGIC_TEXT)
    assert table["PERIOD"] == 1124 and table["RESULT"] == 1074
    assert table["AZ1_OFF"] < table["AZ2_OFF"] < table["HOLD_REF_ON"] < table["PERIOD"]


@pytest.mark.parametrize("old, new, message", [
    (r"localparam int AZ1_OFF\b", "localparam int AZ1_LATE", "AZ1_OFF"),
    (r"(localparam int PERIOD\s*=\s*)1124", r"\g<1>1125", "period"),
])
def test_count_table_refuses_a_garbled_logic(old, new, message):
    garbled = re.sub(old, new, LOGIC_TEXT, count=1)
    assert garbled != LOGIC_TEXT
    with pytest.raises(match.MatchError, match=message):
        match.count_table(garbled)
    twice = LOGIC_TEXT + "\nlocalparam int RESULT = 1074;\n"
    with pytest.raises(match.MatchError, match="twice"):
        match.count_table(twice)


TABLE = {"PERIOD": 1124, "RAMP_STOP": 1024, "Q_TRACK_ON": 1025, "P_TRACK_ON": 1026,
         "Q_TRACK_OFF": 1072, "P_TRACK_OFF": 1073, "RESULT": 1074, "SAMPLE_ON": 1075,
         "Q_SHARE_OFF": 1106, "P_REF_OFF": 1107, "RAMP_RST_OFF": 1110, "AZ1_OFF": 1114,
         "AZ2_OFF": 1115, "SAMPLE_OFF": 1116, "HOLD_REF_ON": 1117}


def test_phase_edges_of_two_ramps():
    start, edges = match.phase_edges(2, TABLE)
    assert start["az1"] == 1 and start["ramp_on"] == 0 and start["hold_ref"] == 0
    assert edges["ramp_on"] == [(1, 0, 1), (1, 1024, 0), (2, 0, 1), (2, 1024, 0)]
    assert edges["az1"] == [(0, 1114, 0), (1, 1074, 1), (1, 1114, 0), (2, 1074, 1)]
    assert edges["hold_ref"] == [(0, 1117, 1), (1, 1074, 0), (1, 1117, 1), (2, 1074, 0)]
    assert edges["q_share"] == [(0, 1106, 0), (1, 1075, 1), (1, 1106, 0)]
    assert edges["preset"] == [(0, 1074, 0)]
    assert edges["sel_init"] == [] and edges["sel_last"] == []
    # one ramp more adds one period of every periodic phase
    _, three = match.phase_edges(3, TABLE)
    assert len(three["sample"]) == len(edges["sample"]) + 2
    assert len(three["preset"]) == 1


def test_phase_lines_and_inputs():
    lines = match.phase_lines(1, TABLE)
    assert "Vsel_init_l sel_init_l 0 0" in lines
    assert "Vpreset_l   preset_l   0 PWL(0 {h} {ton(0,1074)} {h} {ton(0,1074)+edge} 0)" in lines
    with pytest.raises(match.MatchError):
        match.phase_edges(0, TABLE)
    assert match.input_lines([0.5]) == "+ 0 0.5"
    assert match.input_lines([0.5, 0.6]).endswith("{tc(1,1074.5)} 0.5 {tc(1,1074.5)+edge} 0.6")
    with pytest.raises(match.MatchError):
        match.input_lines([])


# ----------------------------------------------------------------------------
# Lag against the run's own ramp
# ----------------------------------------------------------------------------

def test_ramp_crossing_known_answer():
    # held at 0.4 V, rising 1 mV a count from count 0: 2.5 mV is reached at count 2.5
    time = np.arange(0, 200) * 10e-9
    t_start = 100 * 10e-9
    ramp = 0.4 + 1e-3 * np.clip((time - t_start) / T, 0, None)
    assert match.ramp_crossing(time, ramp, t_start, T, 2.5e-3) == pytest.approx(2.5)
    assert match.ramp_crossing(time, ramp, t_start, T, 0.5e-3) == pytest.approx(0.5)
    assert match.ramp_crossing(time, ramp, t_start, T, 0.5) is None
    with pytest.raises(match.MatchError, match="already"):
        match.ramp_crossing(time, ramp, t_start, T, -1e-3)


def test_ramp_lag_known_answer_in_both_ramps(tmp_path):
    # ramp 2 ends at 1.4001 V: VIN 972 of its LSB up is crossed at count 972.0,
    # and COMP rises at 975.85, so the lag is 3.85 clocks; ramp 1 ends at
    # 1.4023 V and trips at 55.5
    run = read(tmp_path, synthetic())
    vin2 = 0.4 + 972.0 * 1.0001 / 1024
    assert match.ramp_lag(run, 2, vin2, 0.4) == pytest.approx(3.85, abs=1e-4)
    vin1 = 0.4 + 52.0 * 1.0023 / 1024
    assert match.ramp_lag(run, 1, vin1, 0.4) == pytest.approx(3.5, abs=1e-4)
    # a later trip reads as a longer lag, not a shorter one
    (tmp_path / "later").mkdir()
    later = read(tmp_path / "later", synthetic(trips=(55.5, 976.35)))
    assert match.ramp_lag(later, 2, vin2, 0.4) == pytest.approx(4.35, abs=1e-4)


def test_ramp_lag_without_trip_or_fine_steps(tmp_path):
    # no trip read gives no lag; a trip above the ramp's reach fails
    run = read(tmp_path, synthetic(trips=(55.5, None)))
    assert match.ramp_lag(run, 2, 0.9, 0.4) is None
    with pytest.raises(match.MatchError, match="never reached"):
        match.ramp_lag(run, 1, 1.45, 0.4)
    az_open = count_time(2, -10)
    (tmp_path / "coarse").mkdir()
    coarse = read(tmp_path / "coarse", synthetic(coarse=(az_open - 20e-9, az_open + 20e-9)))
    with pytest.raises(match.MatchError, match="az1 opening"):
        match.ramp_lag(coarse, 2, 0.9, 0.4)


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


# ----------------------------------------------------------------------------
# Code edges from trip times
# ----------------------------------------------------------------------------

def test_channel_edges_known_answer_in_both_orders():
    # a lag of 3 clocks on an ideal ramp: trip = place + 3, so edge c (trip
    # c + 4 at LAT 6) lies at place c + 1
    places = [0.625 + 0.25 * i for i in range(17)]
    trips = {place: place + 3.0 for place in places}
    edges = match.channel_edges(trips, 6, [1, 2, 3])
    assert edges == pytest.approx({1: 2.0, 2: 3.0, 3: 4.0})
    backwards = dict(reversed(list(trips.items())))
    assert match.channel_edges(backwards, 6, [1, 2, 3]) == edges
    # LAT 7 takes one count more off k, so every edge moves one LSB up, not down
    assert match.channel_edges(trips, 7, [1])[1] == pytest.approx(3.0)


def test_channel_edges_interpolate_between_neighbours():
    trips = {1.0: 4.8, 1.25: 5.2, 1.5: 5.4}
    assert match.channel_edges(trips, 6, [1])[1] == pytest.approx(1.125)


def test_channel_edges_that_cannot_be_found_fail():
    with pytest.raises(match.MatchError, match="straddle edge 5"):
        match.channel_edges({1.0: 4.0, 2.0: 5.0}, 6, [5])
    with pytest.raises(match.MatchError, match="straddle edge 1"):
        match.channel_edges({1.0: 4.8, 1.5: None, 2.0: 5.4}, 6, [1])
    with pytest.raises(match.MatchError, match="twice"):
        match.channel_edges({1.0: 4.8, 1.5: 5.2, 2.0: 4.9, 2.5: 5.3}, 6, [1])


# ----------------------------------------------------------------------------
# Chained runs
# ----------------------------------------------------------------------------

def test_chains_deal_places_in_ascending_blocks():
    assert match.chains([3, 1, 2, 4, 5], 2) == [[1.0, 2.0], [3.0, 4.0, 5.0]]
    assert match.chains([5, 4, 3, 2, 1], 2) == [[1.0, 2.0], [3.0, 4.0, 5.0]]
    assert match.chains([1, 2, 3, 4], 2) == [[1.0, 2.0], [3.0, 4.0]]
    assert match.chains([2.5, 0.5], 6) == [[0.5], [2.5]]
    with pytest.raises(match.MatchError, match="distinct"):
        match.chains([1, 1.0], 2)
    with pytest.raises(match.MatchError, match="jobs"):
        match.chains([1, 2], 0)
    with pytest.raises(match.MatchError):
        match.chains([], 2)


def test_chain_inputs_warm_up_and_repeat_after_a_jump():
    # two warm-up ramps of the first input, then each input, repeated unread
    # where the one before lies more than 4 LSB away, in either direction
    assert match.chain_inputs([1.0, 2.0, 512.0, 515.0]) == [
        (1.0, False), (1.0, False), (1.0, True), (2.0, True), (512.0, False), (512.0, True),
        (515.0, True)]
    assert match.chain_inputs([10.0, 5.0]) == [
        (10.0, False), (10.0, False), (10.0, True), (5.0, False), (5.0, True)]
    assert match.chain_inputs([3.0, 7.0]) == [(3.0, False), (3.0, False), (3.0, True), (7.0, True)]


def test_chained_runs_read_each_place_in_its_own_ramp(tmp_path, monkeypatch):
    # each run reports the inputs it was given; place p must be read in the
    # ramp that converted it, after two warm-up ramps of the chain's first
    seen = {}

    def fake_run(folder, header, netlist, vdd, vpreset, inputs, lat, vref_init, vref_last, clock):
        seen[folder.name] = inputs
        return {f"t_comp{ramp}_clk": 1000.0 * ramp + (vin - 0.4) * 1024
                for ramp, vin in enumerate(inputs, 1)}, 8.0

    monkeypatch.setattr(match, "run_inputs", fake_run)
    monkeypatch.setattr(match, "ramp_lag", lambda run, ramp, vin, vref_init: float(ramp))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    runs = match.chained_runs(tmp_path / "work", tmp_path / "header.spice", tmp_path / "cells.spice",
                              VDD, 0.45, [40.0, 1.0, 30.0, 2.0], LAT, jobs=2)
    assert list(runs) == [1.0, 2.0, 30.0, 40.0]
    assert [round((vin - 0.4) * 1024, 6) for vin in seen["chain00"]] == [1.0, 1.0, 1.0, 2.0]
    assert [round((vin - 0.4) * 1024, 6) for vin in seen["chain01"]] == [30.0, 30.0, 30.0, 40.0, 40.0]
    assert runs[2.0]["lag_clk"] == 4.0 and runs[2.0]["t_comp_clk"] == pytest.approx(4002.0)
    assert runs[1.0]["lag_clk"] == 3.0 and runs[30.0]["t_comp_clk"] == pytest.approx(3030.0)
    assert runs[40.0]["lag_clk"] == 5.0 and runs[40.0]["t_comp_clk"] == pytest.approx(5040.0)
    assert runs[40.0]["cpu_s"] == pytest.approx(4.0)
