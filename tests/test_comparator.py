# ----------------------------------------------------------------------------
# test_comparator.py  known answers for the comparator characterisation
# ----------------------------------------------------------------------------

import re
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import comparator  # noqa: E402
from comparator import SimulationError  # noqa: E402

cases = Path(__file__).resolve().parent / "cases"
schematic = Path(__file__).resolve().parents[1] / "cells" / "comparator.spice"
flat_cells = cases / "comparator_flat.spice"
clock = 50e-9
vdd = 1.8
edge = 1e-9


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def edge_wave(time_s, at, rising):
    """A 2 ns edge centred on at, high after it when rising."""
    share = np.clip((time_s - at + edge) / (2 * edge), 0, 1)
    return vdd * (share if rising else 1 - share)


def waveforms(ramp, trips, rising=True, stop_count=comparator.ramp_last_count + 1):
    """Time from count 0 of the measured period, with each trip's edge corners
    on the grid so that the waveforms are exact between samples."""
    ramp_t, ramp_v = ramp
    corners = [trip + offset for trip in trips for offset in (-edge, edge)]
    counts = np.round(np.arange(-500, 10 * stop_count) / 10, 1)
    time_s = np.unique(np.concatenate([counts * clock, corners]))
    comp = [edge_wave(time_s, trip, rising) for trip in trips]
    decision = [edge_wave(time_s, trip, not rising) for trip in trips]
    return time_s, comp, decision


def ideal_time(ramp, code):
    vin = comparator.input_voltage(code, 0.4, 1.4)
    return comparator.crossing_target(*ramp, clock, vin, 0.4)[1]


def write_run(folder, ramp, delays, time_shift=0.0, **options):
    """lag.txt as the deck writes it, for codes tripping at the given delays."""
    codes = list(delays)
    trips = [ideal_time(ramp, code) + delays[code] * clock for code in codes]
    time_s, comp, decision = waveforms(ramp, trips, **options)
    deck_time = time_s + comparator.measured_offset * clock
    points = np.array(comparator.ramp_points(*ramp, clock))
    columns = [deck_time, np.interp(deck_time + time_shift, points[:, 0], points[:, 1]),
               np.full_like(deck_time, vdd)]
    for index in range(len(codes)):
        columns += [comp[index], decision[index]]
    names = ["time", "v(ramp_s)", "v(avdd)",
             *[vector for code in codes for vector in comparator.slice_vectors(code)]]
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns))
    (folder / "lag.txt").write_text(" " + " ".join(names) + "\n" + rows + "\n")


@pytest.fixture
def straight():
    return comparator.straight_ramp(clock)


# ----------------------------------------------------------------------------
# Crossings and trip delay
# ----------------------------------------------------------------------------

def test_rising_crossing_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert comparator.rising_crossing(t, v, 0.25, 0.5) == pytest.approx(1.25)


def test_rising_crossing_refuses_falling_and_high_waveforms():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(SimulationError, match="already"):
        comparator.rising_crossing(t, np.array([1.0, 1.0, 0.0]), 0.5, 0.0)
    with pytest.raises(SimulationError, match="never rises"):
        comparator.rising_crossing(t, np.array([0.0, 0.1, 0.2]), 0.5, 0.0)


def test_ideal_crossing_of_straight_ramp(straight):
    # 0.4035 V held, 1 LSB a count: code 100 at 100.5 counts
    assert ideal_time(straight, 100) / clock == pytest.approx(100.5)


def test_ideal_crossing_follows_held_level_and_slope():
    # held at 0.41 V and half the slope: 100.5 LSB take 201 counts
    ramp = comparator.straight_ramp(clock, start=0.41, span=0.5)
    level, when = comparator.crossing_target(*ramp, clock, 0.4 + 100.5 / 1024, 0.4)
    assert level == pytest.approx(0.41 + 100.5 / 1024)
    assert when / clock == pytest.approx(201.0)


@pytest.mark.parametrize("delay", [2.5, 5.0, 0.75])
def test_trip_delay_known_answer(straight, delay):
    code = 300
    time_s, comp, decision = waveforms(straight, [ideal_time(straight, code) + delay * clock])
    vin = comparator.input_voltage(code, 0.4, 1.4)
    found = comparator.trip_delay(time_s, comp[0], decision[0], *straight, vin, 0.4, vdd, clock)
    assert found == pytest.approx(delay, abs=1e-6)


def test_trip_delay_refuses_swapped_edge(straight):
    code = 300
    time_s, comp, decision = waveforms(straight, [ideal_time(straight, code) + 2.5 * clock], rising=False)
    vin = comparator.input_voltage(code, 0.4, 1.4)
    with pytest.raises(SimulationError):
        comparator.trip_delay(time_s, comp[0], decision[0], *straight, vin, 0.4, vdd, clock)


def test_trip_delay_refuses_trip_before_count_0(straight):
    # decided at count -5, so COMP rises only as the gate opens after count 0
    time_s, comp, decision = waveforms(straight, [-5 * clock])
    comp = [np.where(time_s < 2 * edge, 0.0, comp[0])]
    vin = comparator.input_voltage(3, 0.4, 1.4)
    with pytest.raises(SimulationError, match="had tripped before count 0"):
        comparator.trip_delay(time_s, comp[0], decision[0], *straight, vin, 0.4, vdd, clock)


def test_trip_delay_refuses_output_through_the_gate(straight):
    time_s, comp, decision = waveforms(straight, [-20 * clock])
    vin = comparator.input_voltage(3, 0.4, 1.4)
    with pytest.raises(SimulationError, match="while gated"):
        comparator.trip_delay(time_s, comp[0], np.full_like(time_s, vdd), *straight, vin, 0.4, vdd, clock)


def test_trip_delay_refuses_no_trip(straight):
    time_s, comp, decision = waveforms(straight, [1100 * clock])
    vin = comparator.input_voltage(1022, 0.4, 1.4)
    with pytest.raises(SimulationError, match="never rises"):
        comparator.trip_delay(time_s, comp[0], decision[0], *straight, vin, 0.4, vdd, clock)


# ----------------------------------------------------------------------------
# Ramp source
# ----------------------------------------------------------------------------

def test_ramp_checks_coverage_and_fine_windows(straight):
    ramp_t, ramp_v = straight
    comparator.check_ramp(ramp_t, ramp_v, clock)
    with pytest.raises(SimulationError, match="cover"):
        comparator.check_ramp(ramp_t[ramp_t < 1000 * clock], ramp_v[ramp_t < 1000 * clock], clock)
    coarse = np.arange(-40, 1074) * clock
    with pytest.raises(SimulationError, match="time step"):
        comparator.check_ramp(coarse, np.interp(coarse, ramp_t, ramp_v), clock)
    with pytest.raises(SimulationError, match="rise strictly"):
        comparator.check_ramp(ramp_t[::-1], ramp_v, clock)


def test_ramp_points_place_both_periods(straight):
    points = np.array(comparator.ramp_points(*straight, clock))
    assert np.all(np.diff(points[:, 0]) > 0)
    for offset in (comparator.first_ramp_offset, comparator.measured_offset):
        for count in (-10, 0, 0.5, 500, 1024):
            value = np.interp((offset + count) * clock, points[:, 0], points[:, 1])
            assert value == pytest.approx(0.4035 + max(count, 0) / 1024, abs=1e-9)
    # reset from the held end back to the start, count 1074 of the period before
    assert np.interp(1 * clock, points[:, 0], points[:, 1]) == pytest.approx(1.4035)
    assert np.interp(1127 * clock, points[:, 0], points[:, 1]) == pytest.approx(0.4035)


def test_split_deals_every_code_once():
    codes = comparator.default_codes
    groups = comparator.split(codes, 2)
    assert sorted(code for group in groups for code in group) == sorted(codes)
    assert len(groups) >= 2
    assert max(len(group) for group in groups) <= comparator.slices_per_deck
    assert comparator.split([1, 2, 3], 8) == [[1], [2], [3]]


# ----------------------------------------------------------------------------
# Run output
# ----------------------------------------------------------------------------

def test_delays_from_a_run_in_both_orders(tmp_path, straight):
    write_run(tmp_path / "a", straight, {1: 2.5, 1022: 1.25})
    write_run(tmp_path / "b", straight, {1: 1.25, 1022: 2.5})
    found_a = comparator.lag_delays(tmp_path / "a", [1, 1022], *straight, 0.4, 1.4, vdd, clock)
    found_b = comparator.lag_delays(tmp_path / "b", [1, 1022], *straight, 0.4, 1.4, vdd, clock)
    assert found_a == pytest.approx({1: 2.5, 1022: 1.25}, abs=1e-6)
    assert found_b == pytest.approx({1: 1.25, 1022: 2.5}, abs=1e-6)


def test_run_with_ramp_out_of_step_fails(tmp_path, straight):
    write_run(tmp_path, straight, {512: 2.5}, time_shift=clock)
    with pytest.raises(SimulationError, match="misses the crossing"):
        comparator.lag_delays(tmp_path, [512], *straight, 0.4, 1.4, vdd, clock)


def test_truncated_run_fails(tmp_path, straight):
    write_run(tmp_path, straight, {512: 2.5}, stop_count=800)
    with pytest.raises(SimulationError):
        comparator.lag_delays(tmp_path, [512], *straight, 0.4, 1.4, vdd, clock)


def test_run_at_another_supply_fails(tmp_path, straight):
    write_run(tmp_path, straight, {512: 2.5})
    with pytest.raises(SimulationError, match="ran at"):
        comparator.lag_delays(tmp_path, [512], *straight, 0.4, 1.4, 1.62, clock)


def test_missing_and_garbled_tables_fail(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert len(comparator.read_columns(cases / "comparator_noise_table.txt", names)["frequency"]) == 3
    with pytest.raises(SimulationError):
        comparator.read_columns(tmp_path / "absent.txt", names)
    with pytest.raises(SimulationError, match="not numbers"):
        comparator.read_columns(cases / "comparator_garbled.txt", names)
    with pytest.raises(SimulationError, match="columns"):
        comparator.read_columns(cases / "comparator_noise_table.txt", ["time", *names[1:]])


def fake_ngspice(folder, log, data=None):
    """A stand-in for ngspice that writes the given log and data file."""
    script = folder / "fake_ngspice"
    lines = ["#!/bin/sh", f"cat > run.log <<'END'\n{log}\nEND"]
    if data:
        lines.append(f"cat > {data[0]} <<'END'\n{data[1]}\nEND")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_lag_with_missing_output_fails(tmp_path, monkeypatch, straight):
    monkeypatch.setattr(comparator, "ngspice", fake_ngspice(tmp_path, "No. of Data Rows : 1"))
    with pytest.raises(SimulationError, match="lag.txt"):
        comparator.comparator_lag(tmp_path / "work", tmp_path / "header.spice", flat_cells,
                                  vdd, *straight, [1, 2], jobs=1)


def test_lag_with_garbled_output_fails(tmp_path, monkeypatch, straight):
    data = ("lag.txt", " time v(ramp_s)\n 0.0 0.4\n 1e-9 garbled\n")
    monkeypatch.setattr(comparator, "ngspice", fake_ngspice(tmp_path, "No. of Data Rows : 1", data))
    with pytest.raises(SimulationError):
        comparator.comparator_lag(tmp_path / "work", tmp_path / "header.spice", flat_cells,
                                  vdd, *straight, [1], jobs=1)


def test_lag_without_netlist_fails(tmp_path, straight):
    with pytest.raises(SimulationError, match="cells.spice"):
        comparator.comparator_lag(tmp_path / "work", tmp_path / "header.spice", tmp_path / "cells.spice",
                                  vdd, *straight, [1], jobs=1)


@pytest.mark.parametrize("log", ["Note: Transient op started", "Error: Can't evaluate \"x\"",
                                 "doAnalyses: TRAN:  Timestep too small"])
def test_run_log_failures_raise(tmp_path, monkeypatch, log):
    monkeypatch.setattr(comparator, "ngspice", fake_ngspice(tmp_path, log))
    with pytest.raises(SimulationError):
        comparator.run_deck(tmp_path / "run", "* deck\n.end\n")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(comparator, "ngspice", str(tmp_path / "absent"))
    with pytest.raises(SimulationError, match="did not run"):
        comparator.run_deck(tmp_path / "run", "* deck\n.end\n")


# ----------------------------------------------------------------------------
# Noise and capacitances
# ----------------------------------------------------------------------------

def noise_table():
    return comparator.read_columns(cases / "comparator_noise_table.txt",
                                   ["frequency", "inoise_spectrum", "onoise_spectrum"])


def test_noise_known_figures():
    figures = comparator.noise_figures((cases / "comparator_noise.log").read_text(), noise_table(), vdd)
    assert figures["cx_farad"] == pytest.approx(2e-12, rel=1e-5)
    assert figures["c1_farad"] == pytest.approx(1e-12, rel=1e-5)
    assert figures["c2_farad"] == pytest.approx(2e-12, rel=1e-5)
    assert figures["input_psd"] == pytest.approx([1e-10, 1e-12, 1e-14])
    assert list(figures["frequency"]) == [10, 1e3, 1e5]


def test_noise_away_from_auto_zero_fails():
    log = (cases / "comparator_noise.log").read_text().replace("out_noise_v = 8.451151e-01",
                                                                "out_noise_v = 1.051151e+00")
    with pytest.raises(SimulationError, match="auto-zero"):
        comparator.noise_figures(log, noise_table(), vdd)


def test_noise_with_coupled_node_off_its_level_fails():
    log = (cases / "comparator_noise.log").read_text().replace("coupled_noise_v = 8.842291e-01",
                                                                "coupled_noise_v = 8.742291e-01")
    with pytest.raises(SimulationError, match="coupled"):
        comparator.noise_figures(log, noise_table(), vdd)


def test_noise_with_negative_density_fails():
    table = noise_table()
    table["inoise_spectrum"][1] = -1e-6
    with pytest.raises(SimulationError, match="not positive"):
        comparator.noise_figures((cases / "comparator_noise.log").read_text(), table, vdd)


def test_noise_with_missing_print_fails():
    log = re.sub(r"^c2_im = .*$", "", (cases / "comparator_noise.log").read_text(), flags=re.MULTILINE)
    with pytest.raises(SimulationError, match="c2_im"):
        comparator.noise_figures(log, noise_table(), vdd)


def test_inductive_admittance_fails():
    with pytest.raises(SimulationError, match="capacitive"):
        comparator.capacitance(1e5, 0.0, -6.28e-7)


def test_noisy_devices_are_refused():
    text = (cases / "comparator_noisy_bias.spice").read_text()
    with pytest.raises(SimulationError, match="res_high_po"):
        comparator.check_noise_devices(text)
    clean = text.replace("XR1 vcmp top AVSS sky130_fd_pr__res_high_po_0p35 L=5.25\n", "")
    comparator.check_noise_devices(clean)
    switch = clean.replace(".ends bias", "XSW a b c AVSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5\n.ends bias")
    with pytest.raises(SimulationError, match="g5v0d10v5"):
        comparator.check_noise_devices(switch)
    with pytest.raises(SimulationError, match="no subcircuit"):
        comparator.check_noise_devices(clean, ["comparator_stage2"])
    inner = clean.replace(".ends comparator_stage1",
                          "XR2 out vcmp AVSS sky130_fd_pr__res_xhigh_po_0p35 L=5\n.ends comparator_stage1")
    with pytest.raises(SimulationError, match="res_xhigh_po"):
        comparator.check_noise_devices(inner)


@pytest.mark.parametrize("netlist, joiner", [(schematic, "."), (flat_cells, "_")])
def test_inner_nets_of_both_netlists(netlist, joiner):
    text = netlist.read_text()
    assert comparator.noise_nets(text) == {"REFERENCE": f"xstage1{joiner}reference",
                                           "COUPLED":   f"xstage2{joiner}coupled",
                                           "OUTPUT":    "stage1"}
    assert comparator.decision_net(netlist) == f"xstage2{joiner}stage3"
    with pytest.raises(SimulationError, match="no net"):
        comparator.noise_nets(text.replace("xstage2_coupled", "xstage2_lost")
                              .replace(" coupled ", " lost ").replace("\ncoupled ", "\nlost "))


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

SUPPLY = re.compile(r"^\s*\.param\b.*\bvdd\s*=", re.IGNORECASE | re.MULTILINE)


@pytest.mark.parametrize("name", ["comparator_lag.sp", "comparator_noise.sp"])
def test_templates_leave_the_supply_to_the_header(name):
    assert SUPPLY.findall((comparator.decks / name).read_text()) == []


def test_lag_deck_is_filled(straight):
    points = comparator.ramp_points(*straight, clock)
    text = comparator.lag_deck("/h.spice", "/c.spice", [1, 1022], points, 0.4, 1.4, clock)
    assert "@" not in text
    assert "Vin_c1022 in_c1022_s 0 1.398535156" in text
    assert ".include /h.spice" in text
    assert "v(xc1022.xcmp.xstage2.stage3)" in text
    flat = comparator.lag_deck("/h.spice", "/c.spice", [1], points, 0.4, 1.4, clock, "xstage2_stage3")
    assert "v(xc1.xcmp.xstage2_stage3)" in flat and "xstage2.stage3" not in flat


def test_noise_deck_is_filled():
    template = (comparator.decks / "comparator_noise.sp").read_text()
    text = comparator.fill(template, {
        **comparator.noise_nets(flat_cells.read_text()), "HEADER": "/h.spice", "NETLIST": "/c.spice",
        "VREF_INIT": 0.4, "VREF_LAST": 1.4, "RAMP_START": 0.4035, "DATA": "noise.txt",
        "AC_FREQUENCY": 1e5})
    assert "Vhold_n  xcmp_n.xstage1_reference 0" in text
    assert "noise v(xcmp_n.stage1) vx_n" in text
    assert "xstage2.coupled" not in text and "comparator_stage1" not in text


def test_fill_refuses_leftover_and_unknown_markers():
    assert comparator.fill("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(SimulationError, match="@Y@"):
        comparator.fill("a @X@ @Y@", {"X": 1})
    with pytest.raises(SimulationError, match="@Z@"):
        comparator.fill("a @X@", {"X": 1, "Z": 2})
