#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py  model and transistor codes of 33 inputs
# ----------------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise as ch                     # noqa: E402
from model import equations as eq                        # noqa: E402
from model import bench                                  # noqa: E402
from model.transistor_match import transistor_codes      # noqa: E402

# mid-code inputs from code 1 to 1022, 32 codes apart, and the last code
CODES = list(range(1, 1022, 32)) + [1022]


def main() -> int:
    corner = bench.corner_from_environment()
    jobs = int(os.environ.get("MODEL_JOBS", "4"))
    lat = bench.logic_lat()
    c = bench.characterise(corner, jobs, lat)
    out, channel = bench.figures(c, corner, lat)
    inputs = [ch.VREF_INIT + (code + 0.5) / eq.RAMP_COUNTS for code in CODES]
    runs = transistor_codes(corner.folder / "linearity", corner.header, corner.netlist,
                            corner.vdd, c["settled"]["vg"], inputs, lat, jobs=jobs)
    record = []
    for code, vin, run in zip(CODES, inputs, runs):
        record.append({"ideal": code, "vin": vin, "model": channel.code(vin),
                       "transistors": run["code2"], "transistors_ramp1": run["code1"],
                       "t_comp_clk": run["t_comp2_clk"]})
    (corner.folder / "linearity.json").write_text(json.dumps(
        {"lat": lat, "vg_settled": c["settled"]["vg"], "figures": out, "inputs": record}))
    worst = max((r["model"] - r["transistors"] for r in record), key=abs)
    print(f"inputs = {len(record)}")
    print(f"model_minus_transistors_worst = {worst}")
    print(f"transistors_minus_ideal_worst = {max((r['transistors'] - r['ideal'] for r in record), key=abs)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:                           # noqa: BLE001
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
