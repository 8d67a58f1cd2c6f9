# ----------------------------------------------------------------------------
# test_model.py  arithmetic of the behavioural model
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise as ch                     # noqa: E402
from model import equations as eq                        # noqa: E402
from model import spice                                  # noqa: E402
from model.bench import logic_lat                        # noqa: E402

CASES = ROOT / "tests" / "cases"
T = eq.CLOCK


def ideal_samples(slope_error=0.0, kick=0.0):
    """A straight 1 V ramp from 0.4 V over 1024 counts, held before and after."""
    t = np.arange(-60 * T, 1074 * T, 5e-9)
    slope = (1 + slope_error) / (1024 * T)
    v = 0.4 + slope * np.clip(t, 0, 1024 * T)
    v = v + np.where(t > 1024 * T, kick, 0.0)
    return t, v


def channel(lag_places=(1, 1022), lags=(3.0, 3.0), lat=6, **ramp):
    """An ideal ramp and a lag table, None where no trip was read."""
    r = eq.ramp_from_samples(*ideal_samples(**ramp))
    return eq.Channel(r, eq.Comparator.from_table(dict(zip(lag_places, lags))), lat)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def test_ideal_ramp_has_no_inl_or_dnl():
    inl, dnl = eq.linearity(channel().transitions())
    assert abs(eq.worst(inl)) < 1e-3
    assert abs(eq.worst(dnl)) < 1e-3


def test_code_edges_follow_lag_and_lat():
    # edge c lies where the ramp, less the lag, meets the start of count c + LAT - 2
    levels = channel(lags=(3.0, 3.0), lat=6).transitions()
    assert levels[0] == pytest.approx(0.4 + (1 + 6 - 2 - 3.0) / 1024, abs=1e-6)
    levels = channel(lags=(2.0, 2.0), lat=6).transitions()
    assert levels[0] == pytest.approx(0.4 + (1 + 6 - 2 - 2.0) / 1024, abs=1e-6)


def test_slope_error_gives_gain_error():
    # a ramp 1 % steep spans the 1022 code edges in 1 % less input
    levels = channel(slope_error=0.01).transitions()
    span_lsb = (levels[-1] - levels[0]) * 1024
    assert span_lsb == pytest.approx(1022 * 1.01, rel=1e-4)
    inl, dnl = eq.linearity(levels)
    assert abs(eq.worst(inl)) < 1e-3


# With a lag of 3 clocks and LAT = 6, edge c lies at place c + 1 (LSB above
# VREF_INIT). The lag tables below change only between edges 1 and 2, or
# between edges 1022 and 1023, so the moved edge sits on a flat part.
LATE_FIRST = ((0.0, 2.0, 2.5, 1022.0), (3.5, 3.5, 3.0, 3.0))
EARLY_FIRST = ((0.0, 2.0, 2.4, 1022.0), (3.0, 3.0, 3.5, 3.5))
LATE_LAST = ((1.0, 1023.0, 1023.4, 1024.0), (3.0, 3.0, 3.5, 3.5))


def test_extra_lag_at_low_end_gives_dnl():
    # half a clock more lag where edge 1 falls pulls it down by half an LSB
    inl, dnl = eq.linearity(channel(*LATE_FIRST).transitions())
    assert dnl[0] == pytest.approx(0.5, abs=0.01)
    assert abs(eq.worst(dnl[1:])) < 0.01
    # the same where edge 1023 falls narrows code 1022
    inl, dnl = eq.linearity(channel(*LATE_LAST).transitions())
    assert dnl[-1] == pytest.approx(-0.5, abs=0.01)


def test_linearity_figures_are_magnitudes_in_both_orders():
    # a late first edge narrows code 1 by half an LSB: DNL -0.5 at code 1,
    # and the same at the top end with the other sign of the first difference
    low = eq.linearity_figures(channel(*EARLY_FIRST).transitions())
    assert low["dnl_signed_lsb"] == pytest.approx(-0.5, abs=0.01)
    assert low["dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    high = eq.linearity_figures(channel(*LATE_LAST).transitions())
    assert high["dnl_signed_lsb"] == pytest.approx(-0.5, abs=0.01)
    assert high["dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    wide = eq.linearity_figures(channel(*LATE_FIRST).transitions())
    assert wide["dnl_signed_lsb"] == pytest.approx(0.5, abs=0.01)
    assert wide["dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    for figures in (low, high, wide):
        assert figures["inl_lsb"] == pytest.approx(abs(figures["inl_signed_lsb"]))
        assert figures["inl_lsb"] >= 0


def test_edge_solves_a_lag_that_follows_the_input():
    # lag 3 + 0.25 (x - 1) on an ideal ramp: edge 1 solves x = 5 - lag(x),
    # so x = 1.8 and not the 2 that the lag at place 1 alone would give
    c = channel((1.0, 5.0), (3.0, 4.0))
    assert (c.edge(1) - 0.4) * 1024 == pytest.approx(1.8, abs=1e-5)
    # edge 4 solves x = 8 - 3 - 0.25 (x - 1): x = 4.2
    assert (c.transitions()[3] - 0.4) * 1024 == pytest.approx(4.2, abs=1e-5)


def test_edge_under_a_steep_lag():
    # a lag of 3 clocks an LSB, as where the ramp stops: x = 7 - 3x gives 1.75
    assert (channel((0.0, 10.0), (0.0, 30.0)).edge(3) - 0.4) * 1024 == pytest.approx(1.75, abs=1e-5)


@pytest.mark.parametrize("c", [1, 2, 3, 512, 1021, 1022])
def test_codes_change_at_the_edges(c):
    # the code read just below an edge is c - 1 and just above it c
    model = channel((0.0, 1.0, 2.5, 600.0, 1021.5, 1023.0), (2.6, 3.1, 3.4, 3.2, 3.3, 3.0))
    edge = model.edge(c)
    assert model.code(edge - 1e-6 / 1024) == c - 1
    assert model.code(edge + 1e-6 / 1024) == c


def test_edge_far_from_its_place_fails():
    # a lag of -40 clocks puts every trip 40 LSB before its crossing
    with pytest.raises(eq.ModelError, match="outside 30 LSB"):
        channel((0.0, 1023.0), (-40.0, -40.0)).edge(500)
    # and one of 40 clocks 40 LSB after it
    with pytest.raises(eq.ModelError, match="outside 30 LSB"):
        channel((0.0, 1023.0), (40.0, 40.0)).edge(500)


def test_code_widths_known_answer_and_garbled():
    levels = 0.4 + np.array([1.2, 2.0, 2.9, 3.9, 5.0, 6.0]) / 1024
    widths = eq.code_widths(levels)
    assert widths == pytest.approx({"code_width_1_lsb": 0.8, "code_width_2_lsb": 0.9,
                                    "code_width_3_lsb": 1.0, "code_width_4_lsb": 1.1})
    with pytest.raises(eq.ModelError):
        eq.code_widths(levels[:4])


def test_comparator_from_a_table_with_places_that_never_trip():
    lag = eq.Comparator.from_table({"1.0": 3.0, "1022.0": 3.5, "1023.0": None, "512.0": 3.2})
    assert lag(767.0) == pytest.approx(3.35)
    assert lag(1022.9) == pytest.approx(3.5)
    assert np.isinf(lag(1023.0)) and np.isinf(lag(1023.5))
    # an input from that place on never trips, so it reads full scale
    c = channel((1.0, 1022.0, 1023.0), (3.0, 3.0, None))
    assert c.code(0.4 + 1023.2 / 1024) == 1023
    assert (c.edge(1022) - 0.4) * 1024 == pytest.approx(1023.0, abs=1e-5)
    # a trip read above a place where none was read is refused
    with pytest.raises(eq.ModelError, match="no trip"):
        eq.Comparator.from_table({"1.0": 3.0, "1022.0": None, "1023.0": 3.0})


def test_comparator_needs_distinct_finite_places():
    with pytest.raises(eq.ModelError):
        eq.Comparator(np.array([1.0, 1.0]), np.array([3.0, 3.0]))
    with pytest.raises(eq.ModelError):
        eq.Comparator(np.array([1.0, np.nan]), np.array([3.0, 3.0]))


def test_linearity_figures_refuse_garbled_edges():
    with pytest.raises(eq.ModelError):
        eq.linearity_figures(np.array([0.0, np.nan, 2.0, 3.0]))
    with pytest.raises(eq.ModelError):
        eq.linearity_figures(np.array([0.0, 1.0]))


def test_worst_keeps_sign_in_both_orders():
    assert eq.worst([0.2, -0.5]) == -0.5
    assert eq.worst([-0.5, 0.2]) == -0.5
    assert eq.worst([0.5, -0.2]) == 0.5
    assert eq.worst([-0.2, 0.5]) == 0.5
    with pytest.raises(eq.ModelError):
        eq.worst([0.1, np.nan])
    with pytest.raises(eq.ModelError):
        eq.worst([])


# ----------------------------------------------------------------------------
# Codes as the logic reads them
# ----------------------------------------------------------------------------

def test_code_rule_and_clipping():
    c = channel(lags=(0.0, 0.0), lat=6)
    # crossing inside count 300 gives k = 302 and code 296
    assert c.code(0.4 + 300.5 / 1024) == 296
    # just before and after the edge that starts count 301
    assert c.code(0.4 + 300.99 / 1024) == 296
    assert c.code(0.4 + 301.01 / 1024) == 297
    assert c.code(0.3) == 0
    assert c.code(1.45) == 1023


def test_kick_after_ramp_on_can_reach_a_top_input():
    # an input above the ramp's end is crossed only if the kick lifts the hold
    vin = 0.4 + 1.0005
    assert channel(kick=0.0).code(vin) == 1023
    # lifted 2 mV in count 1024, it trips there: k = 1026, code 1020
    assert channel(kick=0.002, lags=(0.0, 0.0)).code(vin) == 1020
    assert channel(kick=0.002).ramp.held_end == pytest.approx(1.402, abs=1e-6)


# ----------------------------------------------------------------------------
# Loop and noise
# ----------------------------------------------------------------------------

def test_loop_factor_and_memory():
    assert eq.loop_factor(1.0, 27.0, 4.0, 104.0) == pytest.approx(1.0)
    assert eq.ramp_memory(1.0) == pytest.approx(np.sqrt(1.5))
    assert eq.ramp_memory(1.29) == pytest.approx(1.3815, abs=0.0005)
    assert eq.gate_memory(1.0) == pytest.approx(1.0)
    assert eq.gate_memory(0.5) == pytest.approx(1 / np.sqrt(0.75))
    for a in (0.0, 2.0, 2.3, -0.1):
        with pytest.raises(eq.ModelError):
            eq.ramp_memory(a)


def test_window_mean_of_white_noise():
    f = np.linspace(0, 2e9, 2_000_001)
    s = np.full_like(f, 1e-16)
    # one-sided white density S over a window T leaves a mean of variance S/(2T)
    assert eq.window_mean(f, s, 25.6e-6) == pytest.approx(1e-16 / (2 * 25.6e-6), rel=0.01)
    assert eq.window_mean(f, s, 12.8e-6) == pytest.approx(1e-16 / (2 * 12.8e-6), rel=0.01)


def test_difference_of_white_noise():
    f = np.linspace(0, 1e6, 100_001)
    s = np.full_like(f, 1e-16)
    # two uncorrelated samples of band-limited white noise: twice its variance
    assert eq.difference(f, s, 26e-6) == pytest.approx(2 * 1e-16 * 1e6, rel=0.01)
    # a delay far below 1/bandwidth cancels almost all of it
    assert eq.difference(f, s, 1e-9) < 0.001 * 2e-10


def test_ktc():
    assert np.sqrt(eq.BOLTZMANN * 300 / 1e-12) == pytest.approx(64.36e-6, rel=1e-3)
    assert eq.ktc_charge(300, 1e-12) == pytest.approx(64.36e-18, rel=1e-3)


def test_noise_terms_refuse_bad_values():
    terms = eq.NoiseTerms()
    terms.add("a", 0.3)
    terms.add("b", 0.4)
    assert terms.total == pytest.approx(0.5)
    with pytest.raises(eq.ModelError):
        terms.add("c", np.nan)
    with pytest.raises(eq.ModelError):
        terms.add("d", -0.1)


# ----------------------------------------------------------------------------
# Missing or garbled characterisation
# ----------------------------------------------------------------------------

def test_short_ramp_fails():
    t, v = ideal_samples()
    with pytest.raises(eq.ModelError):
        eq.ramp_from_samples(t[t < 500 * T], v[t < 500 * T])
    with pytest.raises(eq.ModelError):
        eq.ramp_from_samples(t, np.where(t > 300 * T, np.nan, v))
    with pytest.raises(eq.ModelError):
        eq.ramp_from_samples(t, 1.8 - v)


def test_comparator_lag_must_be_usable():
    with pytest.raises(eq.ModelError):
        eq.Comparator(np.array([5]), np.array([3.0]))
    with pytest.raises(eq.ModelError):
        eq.Comparator(np.array([1, 2]), np.array([3.0, np.inf]))
    lag = eq.Comparator(np.array([1022, 1]), np.array([4.0, 2.0]))
    assert lag(511.5) == pytest.approx(3.0)


def test_figures_need_every_name(tmp_path):
    assert spice.figures("a_mv = 1.5\nb = -2e-3\n", ["a_mv", "b"]) == {"a_mv": 1.5, "b": -2e-3}
    with pytest.raises(spice.SimulationError):
        spice.figures("a_mv = 1.5\n", ["a_mv", "b"])
    with pytest.raises(spice.SimulationError):
        spice.figures("a_mv = 1.5\na_mv = 1.6\n", ["a_mv"])


def test_table_rejects_garbled_file(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(ramp)\n 0 0.4\n 1e-9 0.5\n 2e-9 0.6\n")
    assert spice.table(good)["v(ramp)"][2] == pytest.approx(0.6)
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "missing.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text(" time v(ramp)\n 0 0.4\n 1e-9 nan?\n 2e-9 0.6\n")
    with pytest.raises(spice.SimulationError):
        spice.table(bad)


CELL_UNITS = {"cr": 3, "cf": 2, "cg": 4, "c1": 2, "c2": 1, "cref": 3}


@pytest.mark.parametrize("name", ["model_cells.spice", "model_cells_flat.spice"])
def test_capacitor_units_from_netlist(name):
    # the comparator as a schematic of subcircuits, and flat as extracted
    assert ch.capacitor_units(CASES / name) == CELL_UNITS
    assert ch.wiring(CASES / name, "ramp_core", "g") == pytest.approx(3e-15)
    assert ch.wiring(CASES / name, "ramp_core", "sum", "ramp") == pytest.approx(2e-15)


def test_missing_arrays_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="cg"):
        ch.capacitor_units(CASES / "model_cells_no_cg.spice")
    flat = (CASES / "model_cells_flat.spice").read_text()
    no_ref = tmp_path / "no_ref.spice"
    no_ref.write_text(flat.replace("xstage1_reference", "xstage1_other"))
    with pytest.raises(spice.SimulationError, match="cref"):
        ch.capacitor_units(no_ref)
    no_comparator = tmp_path / "no_comparator.spice"
    no_comparator.write_text(flat.replace("comparator", "other"))
    with pytest.raises(spice.SimulationError, match="no subcircuit comparator"):
        ch.capacitor_units(no_comparator)


def test_odd_unit_fails(tmp_path):
    text = (CASES / "model_cells_flat.spice").read_text()
    for old, new in (("X2 X RAMP sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                      "X2 X RAMP sky130_fd_pr__cap_mim_m3_1 l=10 w=5"),
                     ("X2 X RAMP sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                      "X2 X RAMP sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=2")):
        netlist = tmp_path / "odd.spice"
        netlist.write_text(text.replace(old, new))
        with pytest.raises(spice.SimulationError, match="c2 unit"):
            ch.capacitor_units(netlist)


def test_flat_cell_names_inner_nets_as_extracted():
    text = (CASES / "model_cells.spice").read_text()
    flat = {item.name: item.nodes for item in spice.flat_cell(text, "comparator")}
    assert flat["xstage1_xmp_in"] == ["xstage1_out", "x_gate", "xstage1_tail", "avss"]
    assert flat["xcaps_xc1_1"] == ["x", "s"]
    assert flat["xcd"] == ["reference", "avss"]


@pytest.mark.parametrize("name, found", [("model_cells.spice", "xstage1.tail"),
                                         ("model_cells_flat.spice", "xstage1_tail")])
def test_inner_net_follows_the_netlist(name, found):
    text = (CASES / name).read_text()
    assert spice.inner_net(text, "comparator", "xstage1.tail") == found
    assert spice.inner_net(text, "comparator", "s") == "s"
    with pytest.raises(spice.SimulationError, match="no net"):
        spice.inner_net(text, "comparator", "xstage2.coupled")


def test_netlist_garbles_fail():
    with pytest.raises(spice.SimulationError, match="continuation"):
        spice.netlist_lines("+ a b\n")
    with pytest.raises(spice.SimulationError, match="unknown kind"):
        spice.flat_cell(".subckt a p\nZ1 p 0 1\n.ends\n", "a")
    with pytest.raises(spice.SimulationError, match="ports"):
        spice.flat_cell(".subckt a p\nX1 p 0 b\n.ends\n.subckt b q\nC1 q 0 1f\n.ends\n", "a")


def test_gate_for_current():
    gate = np.linspace(0.3, 0.6, 301)
    current = 1e-9 * np.exp(gate / 0.04)
    target = 1e-9 * np.exp(0.45 / 0.04)
    assert ch.gate_for_current(gate, current, target) == pytest.approx(0.45, abs=1e-6)
    with pytest.raises(spice.SimulationError):
        ch.gate_for_current(gate, current, 1.0)


def test_lat_is_read_from_the_logic(tmp_path):
    assert logic_lat() in range(3, 12)
    rtl = tmp_path / "adc_ctrl.sv"
    rtl.write_text("module adc_ctrl #(\n  parameter int LAT = 9\n) ();\nendmodule\n")
    assert logic_lat(rtl) == 9
    rtl.write_text("module adc_ctrl ();\nendmodule\n")
    with pytest.raises(spice.SimulationError):
        logic_lat(rtl)


def test_codes_from_a_saved_corner():
    from model.codes import channel_from_record
    t, v = ideal_samples()
    record = {"ramp_t": t.tolist(), "ramp_v": v.tolist(), "lat": 6,
              "lag": {"1": 0.0, "1022": 0.0}}
    assert channel_from_record(record).code(0.4 + 300.5 / 1024) == 296
    record["lat"] = 5
    assert channel_from_record(record).code(0.4 + 300.5 / 1024) == 297
    for broken in ({"lat": 6}, {**record, "lag": {"1": "slow", "1022": 0.0}},
                   {**record, "ramp_v": record["ramp_v"][:50]}):
        with pytest.raises(eq.ModelError):
            channel_from_record(broken)


def test_noise_budget_terms_with_known_answers():
    from model.bench import noise_budget
    f = np.linspace(0, 2e9, 2_000_001)
    white = np.full_like(f, 1e-16)
    zero = np.zeros_like(f)
    p = dict(temp=26.85, span=1.0, gm_over_i=25.0, a=1.0,
             spectra={"oa2_ramp": (f, white), "sink": (f, zero), "oa2_track": (f, zero),
                      "oa1": (f, zero)},
             sink_current=1e-7, cf=1e-12, cg=24e-12, cq=1e-12, cx=2e-12, c1=1e-12,
             c2=1e-12, cref=2e-12, comparator_frequency=f, comparator_psd=zero,
             comparator_shape=lambda x: np.ones_like(x))
    terms = noise_budget(p).terms
    lsb = 1 / 1024
    k_mid = 0.5004883 * 25.0
    mid = 512.5 * 50e-9
    # OA2 white density averaged over the half ramp, times the memory sqrt(1.5)
    assert terms["oa2"] == pytest.approx(k_mid * np.sqrt(1e-16 / (2 * mid)) * np.sqrt(1.5) / lsb,
                                         rel=0.01)
    # kT/C of X at 300 K referred to the ramp by Cx/C2 = 2
    assert terms["ktc_x"] == pytest.approx(2 * np.sqrt(1.380649e-23 * 300 / 2e-12) / lsb, rel=1e-3)
    assert terms["ktc_c1"] == pytest.approx(np.sqrt(1.380649e-23 * 300 / 1e-12) / lsb, rel=1e-3)
    # the share leaves sqrt(kT Cf Cg/(Cf+Cg))/Cg on G, times k_mid, at a = 1
    series = 24e-12 / 25
    assert terms["ktc_cg"] == pytest.approx(
        k_mid * np.sqrt(1.380649e-23 * 300 * series) / 24e-12 / lsb, rel=1e-3)
    assert terms["sink"] == 0 and terms["comparator"] == 0
