# ----------------------------------------------------------------------------
# record.py  crossing, gain spread and model records outside CI
# ----------------------------------------------------------------------------
"""Runs benches through ``signoff sim`` and writes their figures as a record.

    python3 sweeps/record.py crossings     doc/crossings.rst
    python3 sweeps/record.py gain-spread   doc/mismatch.rst
    python3 sweeps/record.py gain-spread --written   the same from the last run's folders
    python3 sweeps/record.py model [CORNER ...]   doc/model_records.rst
    python3 sweeps/record.py model --from-edges   the same from the runs of the edges record
    python3 sweeps/record.py linearity     doc/linearity.rst
    python3 sweeps/record.py linearity --written   the same from the last run's folder
    python3 sweeps/record.py edges [CORNER ...]   doc/model_edges.rst
    python3 sweeps/record.py edges --written   the same from the corners kept under build/records

Every run is recorded, failures too: a bench that does not finish or prints
no figure is written as failed with the reason that signoff gave.
"""

import json
import math
import re
import statistics
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

ROW = re.compile(r"^row (\w+), (.*)$")
CROSSINGS_FILE = Path("signoff/crossings.limits.toml")
CROSSINGS_CONFIG = Path("build/sweeps/crossings.toml")
CROSSING_FIGURES = {
    "ramp":             ["end_error_mv", "adapt_error_mv", "loop_factor", "span_error_mv",
                         "settled_vg_v", "preset_gap_mv", "q_min_v", "ramp_start_lsb",
                         "ramp_count1_lsb", "ramp_dnl_lsb", "ramp_inl_lsb"],
    "oa1_loop":         ["pm_reset_deg", "pm_ramp_low_deg", "pm_ramp_mid_deg", "pm_ramp_high_deg",
                         "pm_hold_deg", "pm_track_deg", "phase_margin_deg"],
    "oa2_loop":         ["unity_follower_hz", "phase_margin_deg"],
    "comparator_az":    ["unity_stage1_hz", "phase_margin_deg"],
    "comparator_block": ["delay_code1_clk", "delay_code512_clk", "delay_code1022_clk",
                         "delay_spread_clk", "coupled_min_v", "coupled_max_v", "x_min_v",
                         "x_max_v"],
}
VPRESET_MARGIN_V = 0.025
VPRESET_V = 0.335


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(config, bench, corner, samples=0, cores=None):
    """One ``signoff sim`` run: its rows, its text and the run folders it left."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples)]
    if cores:
        command += ["-j", str(cores)]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            rows[match[1]] = match[2]
    name = Path(config).stem
    folder = Path("build/signoff") / f"{name}.sim.{bench}" / "spec" / bench
    return result.returncode, text, rows, folder


def folder_figures(folder):
    """Every ``name = number`` in a run folder's logs: a deck's and its post-processing, or a command's."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = measure.LINE.match(line)
                if match:
                    figures[match[1].lower()] = float(match[2])
    return figures


def first_error(text):
    """The line of a failed run that says why, for the record."""
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match and not match[2].startswith("met"):
            return line.strip()[:160]
    for line in text.splitlines():
        if "rror" in line or "fail" in line or "missing" in line:
            return line.strip()[:160]
    return text.strip().splitlines()[-1][:160] if text.strip() else "no output"


def cell(value):
    if value is None:
        return "--"
    if not math.isfinite(value):
        return str(value)
    return f"{value:.4g}"


def rst_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}


def crossing_corners(path=CROSSINGS_FILE):
    """The crossings as the locked crossings file gives them, in its order."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if not corners:
        raise measure.MeasureError(f"{path}: no [[corner]]")
    for corner in corners:
        missing = {"name", "process", "vdd", "temp"} - corner.keys()
        if missing or corner.keys() - CORNER_KEYS:
            raise measure.MeasureError(f"{path}: corner {corner.get('name', '?')} is not "
                                       f"process, vdd, temp and passives")
        if corner.get("res") != corner.get("cap"):
            raise measure.MeasureError(f"{path}: corner {corner['name']} moves R and C apart")
    return corners


def crossing_text(corner):
    """'ss, 1.98 V, -40 C, R and C high' for a corner of crossing_corners."""
    text = f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']:g} C"
    return text + (f", R and C {corner['res']}" if "res" in corner else "")


def toml_value(value):
    return f'"{value}"' if isinstance(value, str) else f"{value:g}"


def crossings_config(corners, path=CROSSINGS_CONFIG):
    """A scratch configuration of the channel's benches at the crossings."""
    lines = ["# Generated by sweeps/record.py from signoff/crossings.limits.toml; do not edit.",
             "# The channel's short benches at the crossings, outside CI.", "",
             'include = "signoff/adc_channel.toml"', 'name    = "crossings"']
    for corner in corners:
        lines += ["", "[[corner]]"]
        lines += [f"{key:<7} = {toml_value(value)}" for key, value in corner.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def crossings(output="doc/crossings.rst"):
    corners = crossing_corners()
    at = [corner["name"] for corner in corners]
    config = str(crossings_config(corners))
    results = {}
    for bench, names in CROSSING_FIGURES.items():
        for corner in at:
            code, text, rows, folder = run_bench(config, bench, corner)
            figures = folder_figures(folder / corner)
            missing = [name for name in names if name not in figures]
            state = "ran" if code == 0 and not missing else f"failed: {first_error(text)}"
            if code == 0 and missing and len(missing) < len(names):
                state = f"ran, no {', '.join(missing)}"
            results[bench, corner] = (state, figures, rows)
            print(f"{bench} {corner}: {state}", flush=True)

    lines = [
        "..",
        "   Generated by sweeps/record.py crossings (make crossings); do not edit.",
        "",
        "=======================================",
        "Crossings of the ramp ADC channel",
        "=======================================",
        "",
        "Each short bench was run once with ``signoff sim build/sweeps/crossings.toml",
        "BENCH --corner CORNER --samples 0`` at the crossings below, without",
        "mismatch. That configuration is written by the generator from the",
        "crossings of signoff/crossings.limits.toml and includes the channel's.",
        "The ramp bench simulates the extracted ramp_core, and comparator_az and",
        "comparator_block the extracted comparator. oa1_loop simulates the",
        "drawn OA1 inside the extracted ramp_core, in a channel with the",
        "extracted comparator. oa2_loop simulates the schematic of OA2, loaded",
        "with the wiring of the drawn ramp_core and comparator from their",
        "extracted netlists. A row that the bench judges is given as signoff printed it.",
        "Its words 'on the schematic' refer to the bias cell, which has no",
        "layout, and not to the blocks named above.",
        "",
    ]
    for number, (bench, names) in enumerate(CROSSING_FIGURES.items(), 1):
        title = f"{number}. {bench}"
        lines += [title, "=" * len(title), "", f"The {bench} bench gave these figures at each crossing.", ""]
        header = ["corner", *names, "state"]
        table = []
        for corner in at:
            state, figures, _ = results[bench, corner]
            table.append([corner, *[cell(figures.get(name)) for name in names], state])
        lines += rst_table(header, table) + [""]
        judged = [(corner, row, verdict) for corner in at
                  for row, verdict in results[bench, corner][2].items()]
        if judged:
            lines += ["The rows judged on these runs were:", ""]
            lines += [f"- {corner}: {row}, {verdict}" for corner, row, verdict in judged]
            lines += [""]

    settled = [(results["ramp", corner][1].get("settled_vg_v"), corner) for corner in at]
    settled = [(value, corner) for value, corner in settled if value is not None]
    title = f"{len(CROSSING_FIGURES) + 1}. VPRESET margin"
    lines += [title, "=" * len(title), ""]
    if len(settled) == len(at):
        lowest, where = min(settled)
        margin = lowest - VPRESET_V
        verdict = "meets" if margin >= VPRESET_MARGIN_V else "misses"
        lines += [
            f"The lowest settled gate voltage over the crossings is {lowest:.4f} V at",
            f"{where} ({crossing_text(corners[at.index(where)])}). VPRESET is {VPRESET_V} V,",
            f"so the margin is {1e3 * margin:.1f} mV, which {verdict} the 25 mV that the",
            "preset needs.",
            "",
        ]
    else:
        lines += ["The settled gate voltage is missing at some crossing, so no margin is given.", ""]
    lines += ["The crossings are:", ""]
    lines += rst_table(["corner", "process, supply, temperature, passives"],
                       [[corner['name'], crossing_text(corner)] for corner in corners])
    Path(output).write_text("\n".join(lines) + "\n")
    return 0


# ----------------------------------------------------------------------------
# Gain spread over mismatch samples
# ----------------------------------------------------------------------------

GAIN_CODES = [("vin", "code of 1.35 V", 972), ("init", "test code VREF_INIT", 0),
              ("last", "test code VREF_LAST", 1023)]
GAIN_MIDCODE = 972.5
GAIN_SPAN_V = 1.0
GAIN_VREF_LAST = 1.4
NETLIST_LINE = re.compile(r"^Not a sign-off\. (?:Schematic of ([\w, ]+)|Configured netlists|Extracted netlists);")


def sample_folders(folder, corner):
    """Run folders of one corner: the nominal run, then the samples in order."""
    def number(path):
        return int(path.name.rsplit("_", 1)[1])
    samples = sorted((path for path in folder.glob(f"{corner}_sample_*") if path.is_dir()), key=number)
    nominal = [folder / corner] if (folder / corner).is_dir() else []
    return [path for path in nominal + samples if (path / "command.log").exists()]


def schematic_cells(text):
    """Cells that signoff simulated from their schematics, from its last line."""
    for line in text.splitlines():
        match = NETLIST_LINE.match(line.strip())
        if match:
            return [] if match[1] is None else [cell.strip() for cell in match[1].split(",")]
    raise measure.MeasureError("signoff did not say which netlists ran")


def gain_sample(path):
    """Codes, trips and state of one sample's run folder."""
    log = (path / "command.log").read_text(errors="replace")
    errors = [line.strip() for line in log.splitlines() if line.startswith("gain_spread.py:")]
    saved = path / "gain_spread.json"
    if not saved.exists():
        return {"state": f"failed: {errors[0] if errors else 'no gain_spread.json'}"[:160]}
    result = json.loads(saved.read_text())
    result["state"] = f"failed: {errors[0]}"[:160] if errors else "ran"
    return result


def count(k):
    return "none" if k is None else k


def clocks(trip):
    return "none" if trip is None else f"{trip:.2f}"


def paragraph(text):
    return textwrap.wrap(text, width=76, break_on_hyphens=False, break_long_words=False)


def ramp_share(end_v):
    """Counts that a ramp end off VREF_LAST moves the trip of the mid-code 972 input."""
    return -GAIN_MIDCODE * (end_v - GAIN_VREF_LAST) / GAIN_SPAN_V


def spread(values, ideal):
    """Mean, sigma and the value farthest from ideal, or None where too few."""
    if not values:
        return None, None, None
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return statistics.fmean(values), sigma, ideal + measure.worst([value - ideal for value in values])


def gain_record(samples, schematic, command, note=""):
    """Lines of doc/mismatch.rst from the samples read by gain_sample."""
    ran = [sample for sample in samples if "code_vin" in sample]
    mean_trip = statistics.fmean(s["trip_vin_clk"] for s in ran if s.get("trip_vin_clk") is not None) \
        if any(s.get("trip_vin_clk") is not None for s in ran) else None
    mean_share = statistics.fmean(ramp_share(s["end_vin_v"]) for s in ran) if ran else None
    settled = [s["settled_ramp"] for s in ran]
    drawn = [cell for cell in ("ramp_core", "comparator") if cell not in schematic]
    plain = [cell for cell in ("ramp_core", "comparator", "bias") if cell in schematic]
    netlists = " and ".join(
        part for part in (f"the extracted {' and '.join(drawn)}" if drawn else "",
                          f"the schematic {' and '.join(plain)}" if plain else "") if part)
    first = ran[0] if ran else {}
    lat = f"LAT = {first['lat']}" if "lat" in first else "LAT"
    preset = f" ({first['vpreset_v']:.3f} V)" if "vpreset_v" in first else ""
    vin = f" of {first['vin_v']:.6f} V" if "vin_v" in first else ""
    if not settled:
        settling = ""
    elif min(settled) == max(settled):
        settling = f" Every sample that gave codes had settled by ramp {min(settled)}."
    else:
        settling = f" The samples that gave codes settled by ramps {min(settled)} to {max(settled)}."

    lines = [
        "..",
        "   Generated by sweeps/record.py gain-spread (make gain-spread); do not edit.",
        "",
        "==========================================",
        "Column gain spread from mismatch",
        "==========================================",
        "",
        "1. Runs",
        "========",
        "",
        *paragraph(
            "The gain of a column is set by the ratio of C1 to C2 in its comparator and by "
            "its ramp, whose end the loop holds at VREF_LAST. C1 and C2 have no loop, so "
            "their mismatch (0.18 % at one sigma in the design estimate, about 1.7 LSB at "
            f"code 972) stays in every code. The channel was simulated clock-free with "
            f"``{command}``, which ran {netlists}, with the channel's own phase drivers fed "
            "from PWL sources. Each sample draws the mismatch of every device with "
            "signoff's fixed seed of that sample."),
        "",
        *paragraph(
            "The phases are the outputs of rtl/adc_ctrl.sv, simulated edge by edge "
            "(sweeps/phase_table.sv). After reset is released with the gate at VPRESET"
            f"{preset}, ramps 1 to 16 convert a DC input{vin} (VREF_INIT + 972.5 LSB). TEST is then raised, ramp 17 converts VREF_INIT and ramp 18 VREF_LAST, "
            "with its ramp 12 counts longer and no track or share. The logic starts the "
            "VREF_LAST conversion only after 16 shares since release, which sets the length "
            "of the run. A sample has settled from the ramp after which every VIN ramp end "
            f"lies within 0.1 mV of that of ramp 16.{settling}"),
        "",
        *paragraph(
            "Codes are read as the logic reads COMP. The first count k at which the "
            f"two-flop synchroniser reads COMP high gives CODE = k - LAT ({lat}), clipped "
            "to 0 to 1023. No trip reads 1023, or 0 in the VREF_LAST test conversion. The "
            "trip is also given in clocks from the ramp start, before the synchroniser."),
        "",
    ]
    if note:
        lines += [*paragraph(note), ""]

    lines += ["2. Codes",
              "========",
              "",
              "Every sample is listed below, failures too. The held ramp end is that of",
              "ramp 16 at count 1070, against VREF_LAST. The ramp share is the part of",
              "the 1.35 V trip that the ramp end explains, and the rest is what remains",
              "of the trip's deviation from the mean, mostly C1/C2 with a little of the",
              "comparator's lag and switch charge. Both are in LSB.",
              ""]
    header = ["seed", "code 1.35 V", "k", "trip (clk)", "code INIT", "k INIT", "code LAST", "k LAST",
              "trip LAST (clk)", "ramp end (mV)", "settled", "ramp share", "rest", "state"]
    table = []
    for sample in samples:
        seed = sample.get("seed") or sample.get("label", "--")
        if "code_vin" not in sample:
            table.append([seed, *["--"] * (len(header) - 2), sample["state"]])
            continue
        share = ramp_share(sample["end_vin_v"])
        rest = None
        if sample.get("trip_vin_clk") is not None and mean_trip is not None:
            rest = sample["trip_vin_clk"] - mean_trip - (share - mean_share)
        table.append([seed, sample["code_vin"], count(sample["k_vin"]), clocks(sample["trip_vin_clk"]),
                      sample["code_init"], count(sample["k_init"]), sample["code_last"],
                      count(sample["k_last"]), clocks(sample["trip_last_clk"]),
                      f"{1e3 * (sample['end_vin_v'] - GAIN_VREF_LAST):.3f}", sample["settled_ramp"],
                      f"{share - mean_share:.2f}", "--" if rest is None else f"{rest:.2f}", sample["state"]])
    lines += rst_table(header, table) + [""]

    lines += ["3. Spread",
              "=========",
              "",
              f"Over the {len(ran)} samples that gave codes, the codes spread as below. The",
              "worst is the code farthest from the ideal one.",
              ""]
    spread_rows = []
    for kind, name, ideal in GAIN_CODES:
        mean, sigma, far = spread([s[f"code_{kind}"] for s in ran], ideal)
        spread_rows.append([name, ideal, "--" if mean is None else f"{mean:.2f}",
                            "--" if sigma is None else f"{sigma:.2f}", "--" if far is None else f"{far:.0f}"])
    lines += rst_table(["code", "ideal", "mean", "sigma", "worst"], spread_rows) + [""]
    at_once = [s for s in ran if s.get("k_init") == 2]
    short = [s for s in ran if s["code_last"] != 1023]
    if ran and len(at_once) == len(ran):
        lines += [*paragraph(
            "The VREF_INIT conversion tripped within the first count (k = 2) in every sample, "
            "so its code of 0 shows no spread."), ""]
    if short:
        lines += [*paragraph(
            f"The VREF_LAST test code read below 1023 in {len(short)} of {len(ran)} samples "
            f"(seeds {', '.join(str(s.get('seed')) for s in short)}), where the column's gain "
            "puts the first synchronised count k below 1029."), ""]

    trips = [[s[f"trip_{kind}_clk"] for s in ran if s.get(f"trip_{kind}_clk") is not None]
             for kind in ("vin", "init", "last")]
    shares = [ramp_share(s["end_vin_v"]) for s in ran]
    if len(trips[0]) > 1 and len(shares) > 1:
        rests = [s["trip_vin_clk"] - mean_trip - (ramp_share(s["end_vin_v"]) - mean_share)
                 for s in ran if s.get("trip_vin_clk") is not None]
        lines += ["The trip of the 1.35 V input splits into the ramp's share and the rest",
                  "as follows, in LSB at one sigma.", ""]
        lines += rst_table(["part", "sigma (LSB)"],
                           [["trip of 1.35 V", cell(statistics.stdev(trips[0]))],
                            ["ramp share", cell(statistics.stdev(shares))],
                            ["rest (C1/C2)", cell(statistics.stdev(rests))]]) + [""]
    failed = [sample for sample in samples if sample["state"] != "ran"]
    if failed:
        lines += [f"{len(failed)} of {len(samples)} samples failed; their reasons are in the table.", ""]
    return lines


def gain_spread(samples=20, config="sweeps/gain_spread.toml", output="doc/mismatch.rst", run=True):
    RECORDS.mkdir(parents=True, exist_ok=True)
    kept = RECORDS / "gain_spread_signoff.txt"
    command = f"signoff sim {config} gain_spread --corner tt --samples {samples}"
    folder = Path("build/signoff") / f"{Path(config).stem}.sim.gain_spread" / "spec" / "gain_spread"
    if run:
        code, text, rows, folder = run_bench(config, "gain_spread", "tt", samples, cores=2)
        kept.write_text(text)
    elif kept.exists():
        text = kept.read_text()
    else:
        text = ""
    try:
        schematic = schematic_cells(text)
    except measure.MeasureError as error:
        Path(output).write_text("\n".join([
            "..", "   Generated by sweeps/record.py gain-spread (make gain-spread); do not edit.", "",
            f"The gain spread run gave no record: {error}.", ""]))
        print(f"gain-spread: failed, {error}", flush=True)
        return 1
    found = []
    for path in sample_folders(folder, "tt"):
        sample = gain_sample(path)
        sample.setdefault("seed", path.name.replace("tt_sample_", "") if path.name != "tt" else "nominal")
        found.append(sample)
    note = ""
    if len(found) != samples:
        note = f"Only {len(found)} of {samples} samples left a run folder: {first_error(text)}"
    if not run:
        note = (note + " " if note else "") + "This record was written from the run folders of the last run."
    if "comparator" in schematic:
        note = (note + " " if note else "") + ("The comparator's schematic ran, not its extracted "
                                               "layout, so C1, C2 and X carry no wiring.")
    lines = gain_record(found, schematic, command, note)
    Path(output).write_text("\n".join(lines) + "\n")
    states = [sample["state"] for sample in found]
    print(f"gain-spread: {states.count('ran')} of {samples} samples ran", flush=True)
    return 0 if len(found) == samples and all(state == "ran" for state in states) else 1


# ----------------------------------------------------------------------------
# Model at every corner
# ----------------------------------------------------------------------------

MODEL_CORNERS = ["tt", "slow_cold", "fast_hot"]
MODEL_FIGURES = ["inl_lsb", "dnl_lsb", "code_width_1_lsb", "code_width_2_lsb", "code_width_3_lsb",
                 "code_width_4_lsb", "inl_signed_lsb", "dnl_signed_lsb", "noise_lsb", "noise_oa2_lsb", "noise_sink_lsb",
                 "noise_oa2_sampled_lsb", "noise_ktc_cf_lsb", "noise_ktc_cg_lsb", "noise_oa1_lsb",
                 "noise_comparator_lsb", "noise_ktc_x_lsb", "noise_ktc_c1_lsb", "noise_ktc_ref_lsb",
                 "lag_low_clk",
                 "lag_mid_clk", "lag_high_clk", "lag_spread_clk", "model_loop_factor",
                 "model_gm_over_i", "model_span_mv", "model_settled_end_mv", "code_match_lsb"]
RECORDS = Path("build/records")


def model(config="signoff/adc_channel.toml", output="doc/model_records.rst", corners=None,
          from_edges=False):
    """The model bench at the corners asked for; keeps each corner's parameters,
    code edges and state under build/records, and writes the record from all
    corners kept there. from_edges takes the runs that the edges record
    made of the same bench instead of running it again."""
    import json
    import shutil
    RECORDS.mkdir(parents=True, exist_ok=True)
    for corner in corners or MODEL_CORNERS:
        if from_edges:
            text = (EDGES / corner / "signoff.txt").read_text()
            rows = {match[1]: match[2] for match in map(ROW.match, map(str.strip, text.splitlines()))
                    if match}
            saved = EDGES / corner / "model.json"
        else:
            code, text, rows, folder = run_bench(config, "model", corner)
            saved = folder / corner / "model" / "model.json"
        figures = json.loads(saved.read_text())["figures"] if saved.exists() else {}
        missing = [name for name in MODEL_FIGURES[:3] if name not in figures]
        # a run away from tt leaves the tt-only model_match row unmeasured
        state = "ran" if saved.exists() and not missing else f"failed: {first_error(text)}"
        if saved.exists():
            shutil.copy(saved, RECORDS / f"model_{corner}.json")
        (RECORDS / f"model_{corner}.state.json").write_text(json.dumps(
            {"state": state, "rows": {row: verdict for row, verdict in rows.items()
                                      if row != "model_match" or corner == "tt"}}))
        print(f"model {corner}: {state}", flush=True)

    results = {}
    for corner in MODEL_CORNERS:
        kept = RECORDS / f"model_{corner}.state.json"
        if not kept.exists():
            results[corner] = ("not run", {}, {})
            continue
        state = json.loads(kept.read_text())
        saved = RECORDS / f"model_{corner}.json"
        figures = json.loads(saved.read_text())["figures"] if saved.exists() else {}
        results[corner] = (state["state"], figures, state["rows"])

    lines = [
        "..",
        "   Generated by sweeps/record.py model (make model-records); do not edit.",
        "",
        "==========================================",
        "Model records of the ramp ADC channel",
        "==========================================",
        "",
        "The model bench was run once at each corner with ``signoff sim",
        "signoff/adc_channel.toml model --corner CORNER`` (by this generator, or by",
        "the edges record with ``--out`` when written with --from-edges). Its",
        "parameters come from the block simulations of that run: the extracted",
        "ramp_core's settled ramp, the schematic sink, OA2 and OA1 in .noise, the",
        "extracted comparator's .noise, and the comparator's trip lag on the",
        "clock-free channel. INL and DNL are taken over all 1023 code edges",
        "against the line through the first and last edge, and inl_lsb and",
        "dnl_lsb are their largest magnitudes. The noise is an",
        "estimate from .noise and kT/C, since ngspice has no periodic noise",
        "analysis. code_match_lsb is printed at tt only.",
        "",
    ]
    header = ["figure", *MODEL_CORNERS]
    table = [[name, *[cell(results[corner][1].get(name)) for corner in MODEL_CORNERS]]
             for name in MODEL_FIGURES]
    table.append(["state", *[results[corner][0] for corner in MODEL_CORNERS]])
    lines += ["The model printed these figures.", ""] + rst_table(header, table) + [""]
    judged = [(corner, row, verdict) for corner in MODEL_CORNERS
              for row, verdict in results[corner][2].items()]
    if judged:
        lines += ["The rows judged on these runs were:", ""]
        lines += [f"- {corner}: {row}, {verdict}" for corner, row, verdict in judged] + [""]
    Path(output).write_text("\n".join(lines) + "\n")
    return 0 if all(results[corner][0] == "ran" for corner in MODEL_CORNERS) else 1


# ----------------------------------------------------------------------------
# Longer transistor linearity check at tt
# ----------------------------------------------------------------------------

def linearity(config="sweeps/linearity.toml", output="doc/linearity.rst", run=True):
    import json
    if run:
        code, text, rows, folder = run_bench(config, "linearity", "tt")
    else:
        folder = Path("build/signoff") / f"{Path(config).stem}.sim.linearity" / "spec" / "linearity"
        log = folder / "tt" / "command.log"
        text = log.read_text() if log.exists() else "no command.log"
        code = 0 if "model_minus_transistors_worst" in text else 1
    saved = folder / "tt" / "model" / "linearity.json"
    lines = [
        "..",
        "   Generated by sweeps/record.py linearity (make linearity); do not edit.",
        "",
        "=============================================",
        "Transistor linearity check of the channel",
        "=============================================",
        "",
        "``signoff sim sweeps/linearity.toml linearity --corner tt`` characterised",
        "the blocks as the model bench does, then converted 33 mid-code DC inputs",
        "from code 1 to 1022 on the clock-free transistor channel (extracted",
        "ramp_core and comparator, schematic bias, phases from PWL sources, one",
        "input a run) and with the model. The transistor code is that of the",
        "second ramp after release, read as the logic reads the trip.",
        "",
    ]
    if code != 0 or not saved.exists():
        lines += [f"The run failed: {first_error(text)}", ""]
        Path(output).write_text("\n".join(lines) + "\n")
        print("linearity: failed", flush=True)
        return 1
    RECORDS.mkdir(parents=True, exist_ok=True)
    record = json.loads(saved.read_text())
    (RECORDS / "linearity_tt.json").write_text(json.dumps(record))
    table = [[r["ideal"], f"{r['vin']:.6f}", r["transistors"], r["transistors_ramp1"], r["model"],
              r["transistors"] - r["ideal"], r["model"] - r["transistors"]] for r in record["inputs"]]
    worst_t = max((r[5] for r in table), key=abs)
    worst_m = max((r[6] for r in table), key=abs)
    lines += [f"LAT is {record['lat']} and the settled gate voltage {record['vg_settled']:.5f} V.",
              f"The transistor codes differ from the ideal codes by {worst_t} LSB at most, and",
              f"the model's codes from the transistors' by {worst_m} LSB at most.", "",
              "The codes of every input are listed below.", ""]
    lines += rst_table(["ideal", "VIN (V)", "transistors", "ramp 1", "model", "tr - ideal",
                        "model - tr"], table) + [""]
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"linearity: ran, transistors - ideal {worst_t}, model - transistors {worst_m}", flush=True)
    return 0


# ----------------------------------------------------------------------------
# Model code edges against the clock-free channel
# ----------------------------------------------------------------------------

EDGE_CODES = [1, 2, 3, 4, 512, 1020, 1021, 1022, 1023]
# Places of the record's inputs in LSB above VREF_INIT, quarter-LSB steps on
# odd eighths, so that none is a place at which the model takes its lag.
EDGE_PLACES = ([0.375 + 0.25 * i for i in range(18)] + [511.375 + 0.25 * i for i in range(6)]
               + [1019.625 + 0.25 * i for i in range(18)])
EDGES = Path("build/records/edges")
VDD_LINE = re.compile(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


def edge_corners():
    """(configuration, corner) of the three corners and every crossing."""
    return ([("signoff/adc_channel.toml", corner) for corner in MODEL_CORNERS]
            + [("signoff/crossings.toml", corner["name"]) for corner in crossing_corners()])


def edge_model(config, corner):
    """The model bench at one corner, its model.json and corner files kept."""
    import shutil
    kept = EDGES / corner
    if kept.exists():
        shutil.rmtree(kept)
    kept.mkdir(parents=True)
    out = kept / "signoff"
    command = ["signoff", "sim", config, "model", "--corner", corner, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (kept / "signoff.txt").write_text(text)
    # away from tt the tt-only model_match row is unmeasured and signoff sim
    # exits non-zero, so the bench's own model.json tells whether it ran
    found = [path for path in out.rglob("model.json") if corner in path.parts]
    if len(found) != 1:
        return f"failed: {first_error(text)}"
    corner_folder = found[0].parent.parent
    for name in ("header.spice", "cells.spice"):
        shutil.copy(corner_folder / name, kept / name)
    shutil.copy(found[0], kept / "model.json")
    return "ran"


def edge_channel(corner, jobs):
    """Trips of the record's inputs on the clock-free channel with the model's
    corner files and settled gate, and the code edges they give."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import transistor_match as tm
    kept = EDGES / corner
    record = json.loads((kept / "model.json").read_text())
    match = VDD_LINE.search((kept / "header.spice").read_text())
    if not match:
        raise measure.MeasureError(f"{kept}/header.spice: no .param vdd")
    vdd, lat = float(match[1]), int(record["lat"])
    runs = tm.chained_runs(kept / "channel", kept / "header.spice", kept / "cells.spice", vdd,
                           record["figures"]["model_vg_settled_mv"] / 1e3, EDGE_PLACES, lat,
                           jobs=jobs)
    trips = {place: run["t_comp_clk"] for place, run in runs.items()}
    channel = tm.channel_edges(trips, lat, EDGE_CODES)
    levels = record["code_edges_v"]
    model_edges = {c: (levels[c - 1] - 0.4) * 1024 for c in EDGE_CODES}
    return {"trips": {str(place): trip for place, trip in trips.items()},
            "channel": {str(c): place for c, place in channel.items()},
            "model": {str(c): place for c, place in model_edges.items()},
            "cpu_s": sum(run["cpu_s"] for run in runs.values())}


def edge_differences(result):
    """Model less channel at each edge, in LSB, and the one of largest magnitude."""
    differences = {int(c): result["model"][c] - result["channel"][c] for c in result["channel"]}
    far = max(differences, key=lambda c: abs(differences[c]))
    return differences, far


def model_edges(output="doc/model_edges.rst", corners=None, jobs=6):
    """Runs the model and the channel at each corner asked for (all by
    default) and writes the record from every corner kept under EDGES."""
    from concurrent.futures import ThreadPoolExecutor
    wanted = [(config, corner) for config, corner in edge_corners() if not corners or corner in corners]
    with ThreadPoolExecutor(max_workers=3) as pool:
        states = dict(zip([corner for _, corner in wanted],
                          pool.map(lambda item: edge_model(*item), wanted)))
    for _, corner in wanted:
        state = states[corner]
        result = {}
        if state == "ran":
            try:
                result = edge_channel(corner, jobs)
            except Exception as error:                   # noqa: BLE001
                state = f"failed: channel: {error}"[:160]
        (EDGES / corner / "edges.json").write_text(json.dumps({"state": state, **result}))
        print(f"edges {corner}: {state}", flush=True)
    return write_edges(output)


def write_edges(output):
    lines = [
        "..",
        "   Generated by sweeps/record.py edges (make model-edges); do not edit.",
        "",
        "===============================================",
        "Model code edges against the transistor channel",
        "===============================================",
        "",
        *paragraph(
            "At each corner the model bench ran with ``signoff sim CONFIG model --corner "
            "CORNER --samples 0`` (signoff/adc_channel.toml for the three corners, "
            "signoff/crossings.toml for the crossings), on the extracted ramp_core and "
            "comparator and the schematic bias. The clock-free transistor channel of "
            "model/transistor_match.py then converted "
            f"{len(EDGE_PLACES)} DC inputs with that run's corner files and the model's "
            "settled gate voltage as the preset, in six runs of consecutive inputs, as "
            "the model's lag is taken: two warm-up ramps of a run's first input, then one "
            "input a ramp in ascending order, each converted once unread first where the "
            "input before it lies more than 4 LSB away. The inputs lie "
            "in quarter-LSB steps on odd eighths of an LSB (0.375 to 4.625, 511.375 to "
            "512.625 and 1019.625 to 1023.875 LSB above VREF_INIT), none of them a place "
            "at which the model takes its comparator lag. Each input's trip time is "
            "read; edge c is where that trip reaches c + LAT - 2 clocks, interpolated between "
            "the two neighbouring inputs that straddle it. The model's edge is its own "
            "solution of the same condition. Places are in LSB of a 1 V span above "
            "VREF_INIT; a difference is model less channel."),
        "",
    ]
    worst = None
    summary = []
    for config, corner in edge_corners():
        saved = EDGES / corner / "edges.json"
        if not saved.exists():
            summary.append([corner, "--", "--", "not run"])
            continue
        result = json.loads(saved.read_text())
        if result["state"] != "ran":
            summary.append([corner, "--", "--", result["state"]])
            continue
        differences, far = edge_differences(result)
        summary.append([corner, far, f"{differences[far]:+.3f}", "ran"])
        if worst is None or abs(differences[far]) > abs(worst[2]):
            worst = (corner, far, differences[far])
        title = f"{corner}"
        lines += [title, "-" * len(title), ""]
        table = [[c, f"{result['model'][str(c)]:.3f}", f"{result['channel'][str(c)]:.3f}",
                  f"{differences[c]:+.3f}"] for c in EDGE_CODES]
        lines += rst_table(["edge", "model (LSB)", "channel (LSB)", "difference"], table)
        widths = [(result[side]["2"] - result[side]["1"], result[side]["3"] - result[side]["2"],
                   result[side]["4"] - result[side]["3"]) for side in ("model", "channel")]
        lines += ["", *paragraph(
            f"Codes 1 to 3 are {', '.join(f'{w:.3f}' for w in widths[0])} LSB wide in the "
            f"model and {', '.join(f'{w:.3f}' for w in widths[1])} in the channel; the "
            f"channel's runs took {result['cpu_s'] / 60:.1f} CPU-minutes."), ""]
    title = "Summary"
    lines += [title, "-" * len(title), ""]
    lines += rst_table(["corner", "worst edge", "difference (LSB)", "state"], summary) + [""]
    if worst and all(row[3] == "ran" for row in summary):
        lines += [*paragraph(f"The largest difference over every corner and edge is {worst[2]:+.3f} "
                             f"LSB, at edge {worst[1]} at {worst[0]}."), ""]
    elif worst:
        lines += [*paragraph(f"Of the corners that ran, the largest difference is {worst[2]:+.3f} LSB, "
                             f"at edge {worst[1]} at {worst[0]}; the others are listed above with "
                             "their state."), ""]
    Path(output).write_text("\n".join(lines) + "\n")
    return 0 if worst and all(row[3] == "ran" for row in summary) else 1


def main(arguments):
    if arguments[:1] == ["crossings"]:
        return crossings()
    if arguments[:1] == ["gain-spread"]:
        return gain_spread(run="--written" not in arguments)
    if arguments[:1] == ["model"]:
        if "--from-edges" in arguments:
            return model(corners=[name for name in arguments[1:] if name != "--from-edges"] or None,
                         from_edges=True)
        return model(corners=arguments[1:] or None)
    if arguments[:1] == ["linearity"]:
        return linearity(run="--written" not in arguments)
    if arguments[:1] == ["edges"]:
        if "--written" in arguments:
            return write_edges("doc/model_edges.rst")
        return model_edges(corners=arguments[1:] or None)
    print("usage: record.py crossings|gain-spread|model|linearity|edges", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
