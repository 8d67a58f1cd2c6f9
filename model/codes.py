#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# codes.py  codes of chosen inputs from a saved corner
# ----------------------------------------------------------------------------
"""python3 model/codes.py MODEL_JSON VIN [VIN ...]

MODEL_JSON is the model.json that the model bench leaves in its run folder
(or a copy under build/records/ from make model-records)."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import equations as eq  # noqa: E402


def channel_from_record(record: dict) -> eq.Channel:
    try:
        ramp = eq.ramp_from_samples(np.array(record["ramp_t"]), np.array(record["ramp_v"]))
        return eq.Channel(ramp, eq.Comparator.from_table(record["lag"]), int(record["lat"]))
    except (KeyError, TypeError, ValueError) as error:
        raise eq.ModelError(f"record is not a model corner: {error}") from None


def main(arguments: list[str]) -> int:
    if len(arguments) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    channel = channel_from_record(json.loads(Path(arguments[0]).read_text()))
    for text in arguments[1:]:
        vin = float(text)
        print(f"{vin:.6f} V  code {channel.code(vin)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, eq.ModelError) as error:
        print(f"codes.py: {error}", file=sys.stderr)
        sys.exit(1)
