#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py  characterise the blocks, run the model, print its figures
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise as ch                     # noqa: E402
from model import equations as eq                        # noqa: E402
from model.spice import SimulationError                  # noqa: E402

# Places of the input above VREF_INIT, in LSB, at which the comparator's lag
# is taken from the clock-free channel. The lag changes by up to 0.5 clock
# over the first two LSB, and near the top, where the ramp stops, by several
# clocks an LSB: an input above the stopped ramp is crossed only by the kick
# of ramp_on's fall and trips late or not at all. So the places are closest
# there, and run half an LSB past the top code.
LAG_LOW = [0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0, 6.0, 8.0, 12.0, 24.0]
LAG_MID = [64.0, 256.0, 512.0, 768.0]
LAG_HIGH = [1000.0, 1016.0, 1020.0, 1021.0, 1021.5, 1022.0, 1022.5, 1023.0, 1023.5, 1024.0]
MATCH_CODES = [4, 12, 51, 300, 512, 750, 972, 1010, 1019]
MID_COUNTS = 512.5
AZ_LEAD = 10                     # counts from az1 opening to ramp_on


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def logic_lat(path: Path = ROOT / "rtl" / "adc_ctrl.sv") -> int:
    """LAT as the logic has it."""
    found = re.findall(r"parameter\s+int\s+LAT\s*=\s*(\d+)", path.read_text())
    if len(found) != 1:
        raise SimulationError(f"{path}: LAT not found once")
    return int(found[0])


def corner_from_environment() -> ch.Corner:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
        return ch.Corner(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                         folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SimulationError(f"environment variable {missing} is not set") from None


# ----------------------------------------------------------------------------
# Noise budget
# ----------------------------------------------------------------------------

def noise_budget(p: dict) -> eq.NoiseTerms:
    """Every term input-referred at mid-scale, in LSB rms."""
    kelvin = p["temp"] + 273.15
    lsb = p["span"] / eq.RAMP_COUNTS
    mid = MID_COUNTS * eq.CLOCK
    k_mid = eq.gate_gain(p["span"] * MID_COUNTS / eq.RAMP_COUNTS, p["gm_over_i"])
    a = p["a"]
    terms = eq.NoiseTerms()

    # integrated during the ramp, corrected in the next with weight a
    f, s = p["spectra"]["oa2_ramp"]
    terms.add("oa2", k_mid * np.sqrt(eq.window_mean(f, s, mid)) * eq.ramp_memory(a) / lsb)
    f, s = p["spectra"]["sink"]
    half_span = p["span"] * MID_COUNTS / eq.RAMP_COUNTS
    terms.add("sink", half_span * np.sqrt(eq.window_mean(f, s, mid)) / p["sink_current"]
              * eq.ramp_memory(a) / lsb)

    # charge left on G every cycle
    f, s = p["spectra"]["oa2_track"]
    sampled = np.sqrt(np.trapezoid(s, f)) * p["cf"] / (p["cf"] + p["cg"])
    terms.add("oa2_sampled", k_mid * sampled * eq.gate_memory(a) / lsb)
    track = eq.ktc_charge(kelvin, p["cq"]) / (p["cf"] + p["cg"])
    terms.add("ktc_cf", k_mid * track * eq.gate_memory(a) / lsb)
    series = p["cf"] * p["cg"] / (p["cf"] + p["cg"])
    share = eq.ktc_charge(kelvin, series) / p["cg"]
    terms.add("ktc_cg", k_mid * share * eq.gate_memory(a) / lsb)

    # between az1 opening and the trip
    delay = (AZ_LEAD + MID_COUNTS) * eq.CLOCK
    f, s = p["spectra"]["oa1"]
    shape = p["comparator_shape"](f)
    terms.add("oa1", np.sqrt(eq.difference(f, s, delay, shape)) / lsb)
    f, s = p["comparator_frequency"], p["comparator_psd"]
    refer = p["cx"] / p["c2"]
    terms.add("comparator", refer * np.sqrt(eq.difference(f, s, delay, p["comparator_shape"](f))) / lsb)
    terms.add("ktc_x", refer * np.sqrt(eq.BOLTZMANN * kelvin / p["cx"]) / lsb)
    terms.add("ktc_c1", np.sqrt(eq.BOLTZMANN * kelvin / p["c1"]) / lsb)
    terms.add("ktc_ref", refer * np.sqrt(eq.BOLTZMANN * kelvin / p["cref"]) / lsb)
    return terms


# ----------------------------------------------------------------------------
# Characterisation and figures
# ----------------------------------------------------------------------------

def characterise(corner: ch.Corner, jobs: int, lat: int) -> dict:
    from model.comparator import comparator_noise
    from model.transistor_match import channel_lags

    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.netlist
    units = ch.capacitor_units(netlist)
    unit, gate, current = ch.sink_sweep(corner)
    cr = units["cr"] * unit + ch.wiring(netlist, "ramp_core", "sum", "ramp")
    cf = units["cf"] * unit + ch.wiring(netlist, "ramp_core", "q", "p")
    cq = units["cf"] * unit + ch.wiring(netlist, "ramp_core", "q")
    cg = units["cg"] * unit + ch.wiring(netlist, "ramp_core", "g")

    # the settled ramp, from the gate voltage that gives the sink its ramp current
    span_target = ch.VREF_LAST - ch.VREF_INIT
    vg_start = ch.gate_for_current(gate, current, cr * span_target / (eq.RAMP_COUNTS * eq.CLOCK))
    settled = ch.settled_ramp(corner, vg_start)
    ramp = eq.ramp_from_samples(settled["t"], settled["v"])

    spectra = ch.noise(corner, settled["vg"], cf, units["cr"])
    # the lag of the whole channel's comparator on ramp_core's own RAMP, with
    # the shared bias and the channel's phase drivers
    lag = channel_lags(corner.folder / "lag", corner.header, netlist, corner.vdd, settled["vg"],
                       LAG_LOW + LAG_MID + LAG_HIGH, lat, jobs=jobs)
    comparator = comparator_noise(corner.folder / "comparator_noise", corner.header, netlist,
                                  corner.vdd)
    return dict(units=units, unit=unit, cr=cr, cf=cf, cq=cq, cg=cg, vg_start=vg_start,
                settled=settled, ramp=ramp, spectra=spectra, lag=lag, comparator=comparator)


def figures(c: dict, corner: ch.Corner, lat: int) -> tuple[dict, eq.Channel]:
    ramp, spectra, comp = c["ramp"], c["spectra"], c["comparator"]
    a = eq.loop_factor(ramp.span, spectra["sink_gm_over_i"], c["cf"], c["cg"])
    channel = eq.Channel(ramp, eq.Comparator.from_table(c["lag"]), lat)
    levels = channel.transitions()
    # the widths of codes 1 to 4 printed beside dnl_lsb
    figures = eq.linearity_figures(levels)
    linearity = {"inl_lsb": figures["inl_lsb"], "dnl_lsb": figures["dnl_lsb"],
                 **eq.code_widths(levels), **figures}

    # the places where the channel read a trip; the model takes the others as
    # never tripping
    tripped = {place: value for place, value in c["lag"].items() if value is not None}

    gain = comp["gain"]
    shape = lambda f: np.interp(f, comp["frequency"], gain) ** 2 / gain[0] ** 2   # noqa: E731
    terms = noise_budget(dict(
        temp=corner.temp, span=ramp.span, gm_over_i=spectra["sink_gm_over_i"], a=a,
        spectra=spectra["spectra"], sink_current=spectra["sink_current_na"] * 1e-9,
        cf=c["cf"], cg=c["cg"], cq=c["cq"], cx=comp["cx_farad"], c1=comp["c1_farad"],
        c2=comp["c2_farad"], cref=c["units"]["cref"] * c["unit"],
        comparator_frequency=comp["frequency"],
        comparator_psd=comp["input_psd"], comparator_shape=shape))

    out = {**linearity, "noise_lsb": terms.total}
    out.update({f"noise_{name}_lsb": value for name, value in terms.terms.items()})
    out.update({
        "lag_low_clk": max(tripped[k] for k in LAG_LOW if k in tripped),
        "lag_mid_clk": tripped[512.0],
        "lag_high_clk": max(tripped[k] for k in LAG_HIGH if k in tripped),
        "lag_spread_clk": max(tripped.values()) - min(tripped.values()),
        "lag_no_trip_places": len(c["lag"]) - len(tripped),
        "model_loop_factor": a,
        "model_gm_over_i": spectra["sink_gm_over_i"],
        "model_span_mv": 1e3 * ramp.span,
        "model_settled_end_mv": 1e3 * (c["settled"]["vend"] - ch.VREF_LAST),
        "model_vg_settled_mv": 1e3 * c["settled"]["vg"],
        "model_oa2_offset_mv": spectra["oa2_offset_mv"],
        "model_poly_noise_ratio": spectra["poly_noise_ratio"],
        "model_cr_pf": 1e12 * c["cr"],
        "model_cf_pf": 1e12 * c["cf"],
        "model_cg_pf": 1e12 * c["cg"],
    })
    return out, channel


def check_poly_noise(ratio: float) -> None:
    if not 0.8 < ratio < 1.25:
        raise SimulationError(f"res_high_po noise is {ratio:.3f} of 4kTR in .noise")


def main() -> int:
    corner = corner_from_environment()
    jobs = int(os.environ.get("MODEL_JOBS", "2"))
    lat = logic_lat()
    c = characterise(corner, jobs, lat)
    check_poly_noise(c["spectra"]["poly_noise_ratio"])
    out, channel = figures(c, corner, lat)

    # model against the clock-free transistor run, at the typical corner only
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        from model.transistor_match import transistor_codes
        inputs = [ch.VREF_INIT + (code + 0.5) / eq.RAMP_COUNTS for code in MATCH_CODES]
        runs = transistor_codes(corner.folder / "match", corner.header, corner.netlist,
                                corner.vdd, c["settled"]["vg"], inputs, lat, jobs=jobs)
        worst = 0
        for code, vin, run in zip(MATCH_CODES, inputs, runs):
            model_code = channel.code(vin)
            print(f"match_{code}: model {model_code} transistors {run['code2']}"
                  f" (ramp 1 {run['code1']})")
            if abs(model_code - run["code2"]) > abs(worst):
                worst = model_code - run["code2"]
        out["code_match_lsb"] = abs(worst)

    save(corner.folder / "model.json", c, out, channel)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


def save(path: Path, c: dict, out: dict, channel: eq.Channel) -> None:
    """Parameters, figures and code edges, for records made outside CI."""
    import json
    levels = channel.transitions()
    record = {
        "figures": out,
        "lat": channel.lat,
        "lag": {repr(float(k)): v for k, v in c["lag"].items()},
        "ramp_t": c["settled"]["t"].tolist(),
        "ramp_v": c["settled"]["v"].tolist(),
        "code_edges_v": levels.tolist(),
    }
    path.write_text(json.dumps(record))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:                           # noqa: BLE001
        # any failure of a simulation or of its reading must fail the bench
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
