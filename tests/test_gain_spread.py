# ----------------------------------------------------------------------------
# test_gain_spread.py  known answers for the gain spread sample reading
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
import gain_spread as gain  # noqa: E402
import record  # noqa: E402
from channel_waves import channel_waves, write_run as channel_run  # noqa: E402

cases = Path(__file__).resolve().parent / "cases"

T = 50e-9
T0 = gain.RELEASE - 1074 * T
VDD = 1.8
LAT = 6
PLAN = [{"ramp": n, "input": "vin", "extended": False} for n in range(1, 17)] + [
    {"ramp": 17, "input": "init", "extended": False}, {"ramp": 18, "input": "last", "extended": True}]
TEND = T0 + (18 * 1124 + 1076) * T
SETTLING = [-0.9, -0.3, -0.05, -0.004] + [0.0002] * 12


def count_time(ramp, count):
    return T0 + (ramp * 1124 + count) * T


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def synthetic(trips=(976.3, 2.5, 1027.6), ends=SETTLING, end_init=1.40018, end_last=1.4119,
              coarse=None):
    """Waveforms of a whole run: 16 VIN ramps with the given end errors (V)
    against VREF_LAST, then INIT and LAST, COMP rising at the given counts
    of ramps 16, 17 and 18 (None for no trip)."""
    levels = [1.4 + error for error in ends] + [end_init, end_last]
    ramp_points, comp_points = [(0.0, 0.4)], [(0.0, 0.0)]
    for ramp, end in enumerate(levels, 1):
        stop = 1036 if ramp == 18 else 1024
        ramp_points += [(count_time(ramp, 0), 0.4), (count_time(ramp, stop), end),
                        (count_time(ramp, 1074), end), (count_time(ramp, 1075), 0.4)]
    for ramp, trip in zip((16, 17, 18), trips):
        if trip is not None:
            rise = count_time(ramp, trip)
            gate = count_time(ramp, 1074)
            comp_points += [(rise - 0.5e-9, 0.0), (rise + 0.5e-9, VDD),
                            (gate + 1e-9, VDD), (gate + 2e-9, 0.0)]
    comp_points.sort()
    gate_points = [(0.0, 0.335), (count_time(16, -1), 0.4459), (TEND, 0.4459)]

    dense = [np.arange(count_time(r, a), count_time(r, b), 5e-9)
             for r, a, b in [(16, -8, 28), (16, 950, 1000), (17, -8, 28), (17, 950, 1000),
                             (18, -8, 28), (18, 1005, 1074)]]
    time = np.concatenate([np.arange(0.0, TEND, 25e-9), *dense,
                           [t for points in (ramp_points, comp_points) for t, _ in points], [TEND]])
    if coarse is not None:
        time = time[(time <= coarse[0]) | (time >= coarse[1])]
    return channel_waves(time, TEND, comp_points, ramp_points, gate_points)


def write_run(folder, waves, vdd=VDD, tend=TEND):
    return channel_run(folder, waves, gain.match.WAVE_COLUMNS, T0, T, tend, vdd)


def read(folder, waves, plan=PLAN, **written):
    return gain.read_sample(write_run(folder, waves, **written), VDD, LAT, plan)


# ----------------------------------------------------------------------------
# Phases from the logic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def logic_table(tmp_path_factory):
    return gain.logic_run(tmp_path_factory.mktemp("logic"))


def test_logic_converts_vin_then_the_test_pair(logic_table):
    lat, rows = gain.read_table(logic_table)
    release = gain.release_row(rows)
    plan = gain.conversions(gain.absolute_counts(rows, release))
    gain.check_plan(plan, 16)
    assert lat == 6
    assert [entry["ramp"] for entry in plan] == list(range(1, 19))
    assert [entry["extended"] for entry in plan] == [False] * 17 + [True]


def test_logic_holds_vref_last_until_sixteen_shares(tmp_path):
    lat, rows = gain.read_table(gain.logic_run(tmp_path, vin_ramps=3))
    plan = gain.conversions(gain.absolute_counts(rows, gain.release_row(rows)))
    assert [entry["input"] for entry in plan] == ["vin"] * 3 + ["init"] * 2
    with pytest.raises(gain.GainError, match="expected vin vin vin init last"):
        gain.check_plan(plan, 3)


def test_phases_follow_the_count_table(logic_table):
    lat, rows = gain.read_table(logic_table)
    text = gain.pwl_sources(rows, gain.release_row(rows))
    lines = {line.split()[0]: line for line in text.replace("\n+", "").splitlines()}

    def edges(phase):
        words = lines[f"V{phase}_l"].split("PWL(")[1].rstrip(")").split()
        points = list(zip(words[::2], words[1::2]))
        return [(round((float(t) - gain.DELAY - T0) / T), level) for t, level in points[2::2]]

    # first ramp, its result, the share window and the extended last ramp
    assert edges("preset")[0] == (1074, "0")
    assert edges("ramp_on")[:2] == [(1124, "{h}"), (1124 + 1024, "0")]
    assert edges("ramp_on")[-1] == (18 * 1124 + 1036, "0")
    assert edges("q_share")[:3] == [(1106, "0"), (1124 + 1075, "{h}"), (1124 + 1106, "0")]
    assert edges("q_track")[:2] == [(1124 + 1025, "{h}"), (1124 + 1072, "0")]
    assert edges("p_track")[:2] == [(1124 + 1026, "{h}"), (1124 + 1073, "0")]
    assert edges("az1")[:2] == [(1114, "0"), (1124 + 1074, "{h}")]
    assert edges("az2")[0] == (1115, "0")
    assert edges("hold_ref")[:2] == [(1117, "{h}"), (1124 + 1074, "0")]
    assert edges("comp_en")[:2] == [(1124, "{h}"), (1124 + 1074, "0")]
    assert edges("sel_init") == [(16 * 1124 + 1075, "{h}"), (16 * 1124 + 1116, "0"),
                                 (18 * 1124 + 1075, "{h}")]
    assert edges("sel_last") == [(17 * 1124 + 1075, "{h}"), (17 * 1124 + 1116, "0")]
    # q_hold stays closed through the extended ramp
    assert edges("q_hold")[-2:] == [(17 * 1124 + 1074, "0"), (17 * 1124 + 1107, "{h}")]


def test_deck_is_filled(tmp_path, logic_table):
    header, netlist = tmp_path.resolve() / "header.spice", tmp_path.resolve() / "cells.spice"
    deck, plan, lat, vin = gain.write_deck(tmp_path, header, netlist, logic_table)
    text = deck.read_text()
    assert "@" not in text
    assert f".include {header}\n" in text and f".include {netlist}\n" in text
    assert vin == pytest.approx(0.4 + 972.5 / 1024)
    assert "vpreset=0.335 vin=1.34970703\n" in text
    assert "PULSE(0 1 {tc(16,955)}" in text and "{T} 41)" in text
    assert "PULSE(0 1 {tc(18,1007)}" in text
    assert ".param tend={tc(18,1076)}" in text
    assert "set num_threads=1" in text
    assert text.count("PWL(") == 15


def test_table_with_garbled_line_fails():
    with pytest.raises(gain.GainError, match="line 3"):
        gain.read_table("lat 6\n1 1073 010011011100000\n2 1074 0100110111\nend\n")


def test_table_without_end_or_lat_fails():
    with pytest.raises(gain.GainError, match="before its end"):
        gain.read_table("lat 6\n1 1073 010011011100000\n2 1074 010011001100000\n")
    with pytest.raises(gain.GainError, match="no LAT"):
        gain.read_table("1 1073 010011011100000\n2 1074 010011001100000\nend\n")


def test_release_at_another_count_fails():
    lat, rows = gain.read_table("lat 6\n1 1073 010011011100000\n2 1075 010011001100000\nend\n")
    with pytest.raises(gain.GainError, match="count 1075"):
        gain.release_row(rows)


def test_unknown_phase_after_reset_fails():
    lat, rows = gain.read_table("lat 6\n1 1073 010011011100000\n2 1074 0100110011000x0\nend\n")
    with pytest.raises(gain.GainError, match="unknown after edge 2"):
        gain.release_row(rows)


def test_count_off_the_edges_fails():
    lat, rows = gain.read_table("lat 6\n1 1073 010011011100000\n2 1074 010011001100000\n"
                                "5 1076 010011001110000\nend\n")
    with pytest.raises(gain.GainError, match="edge 5 holds count 1076, expected 1077"):
        gain.absolute_counts(rows, gain.release_row(rows))


def test_pwl_known_answer():
    lat, rows = gain.read_table("lat 6\n1 1073 010011011100000\n2 1074 010011001100000\n"
                                "52 0 100011001100001\nend\n")
    text = gain.pwl_sources(rows, 1)
    assert "Vpreset_l    preset_l   0 PWL(0 {h} 3.201e-06 {h} 3.202e-06 0)" in text
    assert "Vramp_on_l   ramp_on_l  0 PWL(0 0 5.701e-06 0 5.702e-06 {h})" in text
    assert "Vsample_l    sample_l   0 PWL(0 0)" in text


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def test_sample_known_answer(tmp_path):
    result = read(tmp_path, synthetic())
    assert (result["k_vin"], result["code_vin"]) == (978, 972)
    assert (result["k_init"], result["code_init"]) == (4, 0)
    assert (result["k_last"], result["code_last"]) == (1029, 1023)
    assert result["trip_vin_clk"] == pytest.approx(976.3, abs=1e-3)
    assert result["trip_last_clk"] == pytest.approx(1027.6, abs=1e-3)
    assert result["end_vin_v"] == pytest.approx(1.4002, abs=1e-7)
    assert result["end_init_v"] == pytest.approx(1.40018, abs=1e-7)
    assert result["end_last_v"] == pytest.approx(1.4119, abs=1e-7)
    assert result["settled_ramp"] == 5
    assert result["settle_step_v"] == pytest.approx(0.0, abs=1e-9)
    assert result["settled"]


def test_conversions_are_not_swapped(tmp_path):
    result = read(tmp_path, synthetic(trips=(1.5, 976.3, 1026.6)))
    assert (result["k_vin"], result["code_vin"]) == (3, 0)
    assert (result["k_init"], result["code_init"]) == (978, 972)
    assert (result["k_last"], result["code_last"]) == (1028, 1022)


def test_no_trip_reads_full_scale_but_zero_in_the_last_conversion(tmp_path):
    result = read(tmp_path, synthetic(trips=(None, 2.5, None)))
    assert (result["k_vin"], result["code_vin"], result["trip_vin_clk"]) == (None, 1023, None)
    assert (result["k_last"], result["code_last"]) == (None, 0)


def test_trip_after_count_1072_is_no_trip(tmp_path):
    result = read(tmp_path, synthetic(trips=(976.3, 2.5, 1072.2)))
    assert (result["k_last"], result["code_last"]) == (None, 0)
    assert result["trip_last_clk"] == pytest.approx(1072.2, abs=1e-3)


def test_settling_is_judged_on_the_vin_ramps():
    assert gain.settled_from([-1e-3, -2e-4, -5e-5, 0.0]) == 3
    assert gain.settled_from([0.0, -5e-5, -2e-4, -1e-3]) == 4
    assert gain.settled_from([1e-6, 2e-6, 0.0]) == 1


def test_unsettled_sample_is_marked(tmp_path):
    ends = [-0.9, -0.3, -0.05] + [-0.004 / 2 ** n for n in range(13)]
    ends[-3:] = [-2e-4, -1e-4, 0.0]
    result = read(tmp_path, synthetic(ends=ends))
    assert result["settled_ramp"] == 15
    assert result["settle_step_v"] == pytest.approx(1e-4, abs=1e-9)
    assert not result["settled"]


def test_coarse_steps_before_a_trip_fail(tmp_path):
    rise = count_time(16, 976.3)
    with pytest.raises(gain.match.MatchError, match="before the trip of ramp 16"):
        read(tmp_path, synthetic(coarse=(rise - 40e-9, rise - 1e-9)))


def test_run_stopped_short_fails(tmp_path):
    with pytest.raises(gain.GainError, match="stopped"):
        read(tmp_path, synthetic(), tend=TEND + 1e-6)


def test_other_supply_fails(tmp_path):
    with pytest.raises(gain.GainError, match="supply"):
        read(tmp_path, synthetic(), vdd=1.62)


def test_missing_log_or_waves_fail(tmp_path):
    write_run(tmp_path, synthetic())
    (tmp_path / "waves.txt").unlink()
    with pytest.raises(gain.match.MatchError, match="no waveform file"):
        gain.read_sample(tmp_path, VDD, LAT, PLAN)
    (tmp_path / "run.log").unlink()
    with pytest.raises(gain.GainError, match="no log"):
        gain.read_sample(tmp_path, VDD, LAT, PLAN)


def test_garbled_waves_fail(tmp_path):
    write_run(tmp_path, synthetic())
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines))
    with pytest.raises(gain.match.MatchError, match="not a row of numbers"):
        gain.read_sample(tmp_path, VDD, LAT, PLAN)


def test_figures_leave_out_missing_trips():
    result = {"code_vin": 972, "k_vin": 978, "trip_vin_clk": 976.3, "end_vin_v": 1.4002,
              "code_init": 0, "k_init": 4, "trip_init_clk": 2.5, "end_init_v": 1.4,
              "code_last": 0, "k_last": None, "trip_last_clk": None, "end_last_v": 1.412,
              "vg_vin_v": 0.4459, "settled_ramp": 8, "settle_step_v": 2e-6}
    out = gain.figures(result)
    assert out["code_last"] == 0 and "k_last" not in out and "trip_last_clk" not in out
    assert out["end_vin_mv"] == pytest.approx(0.2)
    assert out["settle_step_uv"] == pytest.approx(2.0)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def sample(seed, code, trip, end, state="ran"):
    return {"seed": str(seed), "code_vin": code, "k_vin": code + 6, "trip_vin_clk": trip,
            "code_init": 0, "k_init": 4, "trip_init_clk": 2.5, "code_last": 1023, "k_last": 1029,
            "trip_last_clk": 1027.5, "end_vin_v": end, "settled_ramp": 8, "state": state}


def test_spread_worst_in_both_orders():
    assert record.spread([970, 975, 972], 972) == (pytest.approx(972.333, abs=1e-3),
                                                   pytest.approx(2.517, abs=1e-3), 975)
    assert record.spread([975, 970, 972], 972)[2] == 975
    assert record.spread([969, 974], 972)[2] == 969
    assert record.spread([974, 969], 972)[2] == 969
    assert record.spread([], 972) == (None, None, None)


def test_ramp_share_sign():
    assert record.ramp_share(1.401) == pytest.approx(-0.9725)
    assert record.ramp_share(1.399) == pytest.approx(0.9725)


def test_netlists_from_the_signoff_line():
    assert record.schematic_cells("x\nNot a sign-off. Schematic of bias; runs in build/s\n") == ["bias"]
    assert record.schematic_cells("Not a sign-off. Schematic of ramp_core, comparator, bias; runs in b") == \
        ["ramp_core", "comparator", "bias"]
    assert record.schematic_cells("Not a sign-off. Configured netlists; runs in b") == []
    with pytest.raises(record.measure.MeasureError):
        record.schematic_cells("gain_spread tt: code_vin=972\n")


def test_record_lists_failures_and_the_netlists():
    samples = [sample(1, 972, 976.0, 1.4000), sample(2, 974, 978.0, 1.4000),
               {"seed": "3", "state": "failed: gain_spread.py: ngspice exited with 1"}]
    lines = record.gain_record(samples, ["bias"], "signoff sim X")
    assert "Generated by sweeps/record.py gain-spread" in lines[1]
    text = " ".join(" ".join(lines).split())
    assert "the extracted ramp_core and comparator and the schematic bias" in text
    assert "failed: gain_spread.py: ngspice exited with 1" in text
    assert "1 of 3 samples failed" in text
    assert "Over the 2 samples" in text
    assert "tripped within the first count (k = 2) in every sample" not in text
    short = dict(sample(4, 971, 975.0, 1.4), code_last=1021, k_last=1027, k_init=2)
    text = " ".join(" ".join(record.gain_record([short, dict(samples[0], k_init=2)], ["bias"], "s")).split())
    assert "read below 1023 in 1 of 2 samples (seeds 4)" in text
    assert "tripped within the first count (k = 2) in every sample" in text
    schematic = " ".join(" ".join(record.gain_record(samples[:2], ["ramp_core", "comparator", "bias"], "s")).split())
    assert "the schematic ramp_core and comparator and bias" in schematic


def test_record_rest_removes_the_ramp_share():
    # the second sample trips 0.9725 clk later only because its ramp ends 1 mV low
    samples = [sample(1, 972, 976.0, 1.4000), sample(2, 973, 976.9725, 1.3990)]
    lines = record.gain_record(samples, ["bias"], "s")
    rows = [line.split() for line in lines if line.startswith(("1 ", "2 "))]
    assert [row[11] for row in rows] == ["-0.49", "0.49"]
    assert [row[12] for row in rows] == ["0.00", "0.00"]


def test_sample_folder_states(tmp_path):
    ran, failed, empty = (tmp_path / name for name in ("tt_sample_1", "tt_sample_2", "tt_sample_3"))
    for folder in (ran, failed, empty):
        folder.mkdir()
    (ran / "command.log").write_text("code_vin = 972\n")
    (ran / "gain_spread.json").write_text(json.dumps(sample(1, 972, 976.0, 1.4)))
    (failed / "command.log").write_text("gain_spread.py: the ramp ends are within 0.1 mV only from 15\n")
    (failed / "gain_spread.json").write_text(json.dumps(sample(2, 972, 976.0, 1.4)))
    (empty / "command.log").write_text("gain_spread.py: iverilog is not on the path\n")
    assert record.gain_sample(ran)["state"] == "ran"
    assert record.gain_sample(failed)["state"].startswith("failed: gain_spread.py: the ramp ends")
    assert record.gain_sample(empty) == {"state": "failed: gain_spread.py: iverilog is not on the path"}
    assert [path.name for path in record.sample_folders(tmp_path, "tt")] == \
        ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
