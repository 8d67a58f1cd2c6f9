# ----------------------------------------------------------------------------
# oa1_loop.py  OA1 loop margins on the core as simulated
# ----------------------------------------------------------------------------
"""Runs benches/oa1_loop.sp on the ramp_core of $SIGNOFF_NETLIST, drawn or not.

The core's OA1 inverting-input gates are moved from sum to a port of their
own, and the channel of cells/adc_channel.spice is rebuilt around that core
with RAMP, sum and the gates on its ports. A drawn core is flat, so its
input devices are the lvt PMOS with sum on the gate; a schematic core holds
them inside its OA1 instance."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import spice  # noqa: E402
import measure  # noqa: E402

TEMPLATE = ROOT / "benches" / "oa1_loop.sp"
CHANNEL = ROOT / "cells" / "adc_channel.spice"
PHASE_DRIVER = ROOT / "cells" / "phase_driver.spice"

STATES = ["reset", "ramp_low", "ramp_mid", "ramp_high", "hold", "track"]
INPUT_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
INPUT_WIDTH = 40.0
WIDTH = re.compile(r"^w=([-+0-9.eE]+)$", re.IGNORECASE)


class LoopError(Exception):
    """The core or channel can't be opened, or a run failed."""


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

def instance_parts(line):
    """Nodes and subcircuit of an X line, or None for any other element."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def open_core(text, cell="ramp_core"):
    """The cell as ramp_core_probe, OA1's inverting-input gates on port inn and sum a port."""
    cells = spice.subcircuits(text)
    if cell not in cells:
        raise LoopError(f"the netlist has no subcircuit {cell}")
    ports, body = cells[cell]
    if "sum" in ports or "inn" in ports:
        raise LoopError(f"{cell} already has a port sum or inn")
    lines, width, moved = [], 0.0, 0
    for line in body:
        parts = instance_parts(line)
        if parts:
            nodes, model = parts
            words = line.split()
            if model.lower() == INPUT_DEVICE and len(nodes) == 4 and nodes[1].lower() == "sum":
                words[2] = "inn"
                widths = [float(match[1]) for word in words if (match := WIDTH.match(word))]
                if len(widths) != 1:
                    raise LoopError(f"input device without one width: {line}")
                width += widths[0]
                moved += 1
            elif model.lower() == "oa1" and len(nodes) == 6 and nodes[1].lower() == "sum":
                words[2] = "inn"
                width += INPUT_WIDTH
                moved += 1
            line = " ".join(words)
        lines.append(line)
    if not moved:
        raise LoopError(f"no OA1 input device on sum in {cell}")
    if abs(width - INPUT_WIDTH) > 1e-6:
        raise LoopError(f"OA1 input devices on sum add up to W={width:g}, not {INPUT_WIDTH:g}")
    if not any(re.search(r"(^|\s)sum(\s|$)", line, re.IGNORECASE) for line in lines):
        raise LoopError(f"{cell} has nothing left on sum")
    head = f".subckt {cell}_probe {' '.join(ports)} sum inn"
    return "\n".join([head] + lines + [f".ends {cell}_probe", ""])


def open_channel(text, core="ramp_core"):
    """The channel as adc_channel_probe around the opened core, with RAMP, sum and inn on ports."""
    lines, head, cores = [], 0, 0
    for line in spice.netlist_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "adc_channel":
            line = " ".join([".subckt", "adc_channel_probe"] + words[2:] + ["RAMP", "sum", "inn"])
            head += 1
        elif words[0].lower() == ".ends":
            line = ".ends adc_channel_probe"
        else:
            parts = instance_parts(line)
            if parts and parts[1].lower() == core:
                line = " ".join(words[:-1] + ["sum", "inn", f"{core}_probe"])
                cores += 1
        lines.append(line)
    if head != 1 or cores != 1:
        raise LoopError(f"expected one adc_channel holding one {core}, found {head} and {cores}")
    return "\n".join(lines + [""])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise LoopError(f"{missing} is not set; run through signoff") from None

    probe = folder / "probe.spice"
    probe.write_text(open_core(netlist.read_text()) + open_channel(CHANNEL.read_text()))
    fields = {"HEADER": header, "NETLIST": netlist, "PHASE_DRIVER": PHASE_DRIVER, "CHANNEL": probe}
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise LoopError(f"fields not filled: {sorted(set(left))}")
    deck = folder / "oa1_loop.sp"
    deck.write_text(text)
    spice.run(deck)

    figures = measure.loop_figures(folder, STATES)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"oa1_loop.py: {error}", file=sys.stderr)
        sys.exit(1)
