# ----------------------------------------------------------------------------
# record.py  crossing and mismatch records outside CI
# ----------------------------------------------------------------------------
"""Runs benches through ``signoff sim`` and writes their figures as a record.

    python3 sweeps/record.py crossings     doc/crossings.rst
    python3 sweeps/record.py mismatch      doc/mismatch.rst
    python3 sweeps/record.py mismatch --written   the same from the last run's folders
    python3 sweeps/record.py model [CORNER ...]   doc/model_records.rst
    python3 sweeps/record.py linearity     doc/linearity.rst
    python3 sweeps/record.py linearity --written   the same from the last run's folder

Every run is recorded, failures too: a bench that does not finish or prints
no figure is written as failed with the reason that signoff gave.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

ROW = re.compile(r"^row (\w+), (.*)$")
CROSSINGS = ["slow_cold_high", "fast_hot_low", "ss_passives_low", "ff_passives_high",
             "sf_low_hot", "fs_low_cold"]
CROSSING_TEXT = {
    "slow_cold_high":   "ss, 1.98 V, -40 C, R and C high",
    "fast_hot_low":     "ff, 1.62 V, 85 C, R and C low",
    "ss_passives_low":  "ss, 1.62 V, -40 C, R and C low",
    "ff_passives_high": "ff, 1.98 V, 85 C, R and C high",
    "sf_low_hot":       "sf, 1.62 V, 85 C",
    "fs_low_cold":      "fs, 1.62 V, -40 C",
}
CROSSING_FIGURES = {
    "ramp":             ["end_error_mv", "adapt_error_mv", "loop_factor", "span_error_mv",
                         "settled_vg_v", "preset_gap_mv", "q_min_v", "ramp_start_lsb",
                         "ramp_dnl_lsb", "ramp_inl_lsb"],
    "oa1_loop":         ["pm_reset_deg", "pm_ramp_deg", "pm_hold_deg", "phase_margin_deg"],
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

def run_bench(config, bench, corner, samples=0):
    """One ``signoff sim`` run: its rows, its text and the run folders it left."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples)]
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
    """Every ``name = number`` in a run folder's log and post-processing log."""
    figures = {}
    for log in ("run.log", "post.log"):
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

def crossings(config="sweeps/crossings.toml", output="doc/crossings.rst"):
    results = {}
    for bench, names in CROSSING_FIGURES.items():
        for corner in CROSSINGS:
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
        "Each short bench was run once with ``signoff sim sweeps/crossings.toml",
        "BENCH --corner CORNER --samples 0`` at the crossings below, without",
        "mismatch. The ramp bench simulates the extracted ramp_core, and the",
        "loop benches the schematics of OA1, OA2 and the comparator. A row that",
        "the bench judges is given as signoff printed it, whose words 'on the",
        "schematic' are kept although ramp_core is extracted in the ramp runs.",
        "",
    ]
    for number, (bench, names) in enumerate(CROSSING_FIGURES.items(), 1):
        title = f"{number}. {bench}"
        lines += [title, "=" * len(title), "", f"The {bench} bench gave these figures at each crossing.", ""]
        header = ["corner", *names, "state"]
        table = []
        for corner in CROSSINGS:
            state, figures, _ = results[bench, corner]
            table.append([corner, *[cell(figures.get(name)) for name in names], state])
        lines += rst_table(header, table) + [""]
        judged = [(corner, row, verdict) for corner in CROSSINGS
                  for row, verdict in results[bench, corner][2].items()]
        if judged:
            lines += ["The rows judged on these runs were:", ""]
            lines += [f"- {corner}: {row}, {verdict}" for corner, row, verdict in judged]
            lines += [""]

    settled = [(results["ramp", corner][1].get("settled_vg_v"), corner) for corner in CROSSINGS]
    settled = [(value, corner) for value, corner in settled if value is not None]
    title = f"{len(CROSSING_FIGURES) + 1}. VPRESET margin"
    lines += [title, "=" * len(title), ""]
    if len(settled) == len(CROSSINGS):
        lowest, where = min(settled)
        margin = lowest - VPRESET_V
        verdict = "meets" if margin >= VPRESET_MARGIN_V else "misses"
        lines += [
            f"The lowest settled gate voltage over the crossings is {lowest:.4f} V at",
            f"{where} ({CROSSING_TEXT[where]}). VPRESET is {VPRESET_V} V, so the margin is",
            f"{1e3 * margin:.1f} mV, which {verdict} the 25 mV that the preset needs.",
            "",
        ]
    else:
        lines += ["The settled gate voltage is missing at some crossing, so no margin is given.", ""]
    lines += ["The crossings are:", ""]
    lines += rst_table(["corner", "process, supply, temperature, passives"],
                       [[corner, CROSSING_TEXT[corner]] for corner in CROSSINGS])
    Path(output).write_text("\n".join(lines) + "\n")
    return 0


# ----------------------------------------------------------------------------
# Mismatch of whole conversions
# ----------------------------------------------------------------------------

def sample_folders(folder, corner):
    """Run folders of one corner: the nominal run, then the samples in order."""
    def number(path):
        return int(path.name.rsplit("_", 1)[1])
    samples = sorted((path for path in folder.glob(f"{corner}_sample_*") if path.is_dir()), key=number)
    nominal = [folder / corner] if (folder / corner).is_dir() else []
    return [path for path in nominal + samples if (path / "run.log").exists()]


def mismatch(samples=5, config="signoff/adc_channel.toml", output="doc/mismatch.rst", run=True):
    if run:
        code, text, rows, folder = run_bench(config, "adc", "tt", samples)
    else:
        code, text, rows = 0, "", {}
        folder = Path("build/signoff") / f"{Path(config).stem}.sim.adc" / "spec" / "adc"
    folders = sample_folders(folder, "tt")
    names = measure.ADC_DC + [measure.ADC_TEST_INIT, measure.ADC_TEST_LAST]
    table, states = [], []
    for path in folders:
        figures = folder_figures(path)
        try:
            values = measure.read_samples((path / "run.log").read_text(errors="replace"), measure.ADC_SAMPLES)
            result = measure.adc_figures(values, measure.ADC_DC, measure.ADC_TEST_INIT, measure.ADC_TEST_LAST)
            state = "ran"
        except measure.MeasureError as error:
            result, state = {}, f"failed: {error}"
        codes = [cell(figures.get(f"code{n}")) for n in names]
        label = "nominal" if path.name == "tt" else path.name.replace("tt_sample_", "sample ")
        table.append([label, *codes, cell(result.get("dc_error_lsb")),
                      cell(result.get("end_spread_mv")), state])
        states.append(state)
    lines = [
        "..",
        "   Generated by sweeps/record.py mismatch (make mismatch); do not edit.",
        "",
        "==========================================",
        "Mismatch of whole conversions",
        "==========================================",
        "",
        f"The adc bench was run at tt with ``signoff sim {config} adc --corner tt",
        f"--samples {samples}``, each sample drawing the mismatch of every device",
        "of the channel (C1 and C2, the comparator, OA1, OA2 and the rest) with a",
        "fixed seed. The ideal codes of conversions 17 to 21 are 51, 300, 512, 750",
        "and 972 (mid-code inputs). Conversions 22 and 23 are the test codes of",
        "VREF_INIT and VREF_LAST.",
        "",
        "The codes of each sample are listed below.",
        "",
    ]
    header = ["sample", *[f"code {n}" for n in names], "dc error (LSB)", "end spread (mV)", "state"]
    lines += rst_table(header, table) if table else ["No sample left a run folder."]
    lines += [""]
    if run:
        lines += [f"signoff sim exited with {code}."]
    else:
        lines += ["This record was written from the run folders that the last",
                  "``signoff sim`` of the adc bench left, not from a new run."]
    if len(folders) != samples + 1:
        lines += [f"Only {len(folders)} of {samples + 1} runs left a run folder: {first_error(text)}"]
    for row, verdict in rows.items():
        lines += [f"Row {row}: {verdict}."]
    Path(output).write_text("\n".join(lines) + "\n")
    return 0 if code == 0 and len(folders) == samples + 1 and all(s == "ran" for s in states) else 1


# ----------------------------------------------------------------------------
# Model at every corner
# ----------------------------------------------------------------------------

MODEL_CORNERS = ["tt", "slow_cold", "fast_hot"]
MODEL_FIGURES = ["inl_lsb", "dnl_lsb", "noise_lsb", "noise_oa2_lsb", "noise_sink_lsb",
                 "noise_oa2_sampled_lsb", "noise_ktc_cf_lsb", "noise_ktc_cg_lsb", "noise_oa1_lsb",
                 "noise_comparator_lsb", "noise_ktc_x_lsb", "noise_ktc_c1_lsb", "noise_ktc_ref_lsb",
                 "lag_low_clk",
                 "lag_mid_clk", "lag_high_clk", "lag_spread_clk", "model_loop_factor",
                 "model_gm_over_i", "model_span_mv", "model_settled_end_mv", "code_match_lsb"]
RECORDS = Path("build/records")


def model(config="signoff/adc_channel.toml", output="doc/model_records.rst", corners=None):
    """The model bench at the corners asked for; keeps each corner's parameters,
    code edges and state under build/records, and writes the record from all
    corners kept there."""
    import json
    import shutil
    RECORDS.mkdir(parents=True, exist_ok=True)
    for corner in corners or MODEL_CORNERS:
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
        "signoff/adc_channel.toml model --corner CORNER``. Its parameters come from",
        "the block simulations of that run: the extracted ramp_core's settled ramp,",
        "the schematic sink, OA2 and OA1 in .noise, and the schematic comparator's",
        "trip lag and .noise. INL and DNL are taken over all 1023 code edges",
        "against the line through the first and last edge. The noise is an",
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
        "ramp_core, schematic bias and comparator, phases from PWL sources, one",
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


def main(arguments):
    if arguments[:1] == ["crossings"]:
        return crossings()
    if arguments[:1] == ["mismatch"]:
        return mismatch(run="--written" not in arguments)
    if arguments[:1] == ["model"]:
        return model(corners=arguments[1:] or None)
    if arguments[:1] == ["linearity"]:
        return linearity(run="--written" not in arguments)
    print("usage: record.py crossings|mismatch|model|linearity", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
