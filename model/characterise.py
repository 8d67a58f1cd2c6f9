# ----------------------------------------------------------------------------
# characterise.py  block simulations behind the model's parameters
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import spice

CLOCK = 50e-9
PERIOD = 1124
VREF_INIT = 0.4
VREF_LAST = 1.4
RAMP_COUNTS = 1024


# ----------------------------------------------------------------------------
# Capacitors from the netlist
# ----------------------------------------------------------------------------

# net pairs of each array in the flat cell, where the extracted netlist and
# the schematic expanded by spice.flat_cell name them alike
ARRAYS = {
    "cr": ("ramp_core", {"sum", "ramp"}),
    "cf": ("ramp_core", {"q", "p"}),
    "cg": ("ramp_core", {"g", "avss"}),
    "c1": ("comparator", {"x", "s"}),
    "c2": ("comparator", {"x", "ramp"}),
    "cref": ("comparator", {"xstage1_reference", "avss"}),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"
WIRE = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$", re.I)


def capacitor_units(netlist: Path) -> dict[str, int]:
    """Count the 10 x 10 um MIM units of each array."""
    text = netlist.read_text()
    flat = {cell: spice.flat_cell(text, cell) for cell in {cell for cell, _ in ARRAYS.values()}}
    units = {}
    for array, (cell, nets) in ARRAYS.items():
        count = 0
        for item in flat[cell]:
            if not item.name.startswith("x") or not item.rest or item.rest[0].lower() != MIM:
                continue
            if set(item.nodes) != nets:
                continue
            size = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", " ".join(item.rest[1:]).lower()))
            if float(size.get("w", 0)) != 10 or float(size.get("l", 0)) != 10:
                raise spice.SimulationError(f"{cell}: {array} unit {item.name} is not 10 x 10 um")
            if float(size.get("m", 1)) != 1 or float(size.get("mf", 1)) != 1:
                raise spice.SimulationError(f"{cell}: {array} unit {item.name} has a multiplier")
            count += 1
        if count == 0:
            raise spice.SimulationError(f"{cell}: no {array} units between {sorted(nets)}")
        units[array] = count
    return units


def wiring(netlist: Path, cell: str, net: str, other: str | None = None) -> float:
    """Extracted wiring capacitance of a cell's net, to one other net or to all."""
    cells = spice.subcircuits(netlist.read_text())
    total = 0.0
    for line in cells.get(cell, ([], []))[1]:
        match = WIRE.match(line)
        if not match:
            continue
        ends = {match.group(1).lower(), match.group(2).lower()}
        if net in ends and (other is None or other in ends):
            total += float(match.group(3))
    return total


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float


def sink_sweep(corner: Corner) -> tuple[float, np.ndarray, np.ndarray]:
    """MIM unit capacitance, and the sink's current against its gate voltage."""
    deck = spice.write_deck("sink_sweep.sp", corner.folder, "sink_sweep.sp",
                            header=corner.header, netlist=corner.netlist, out="sink_sweep.dat")
    output = spice.run(deck)
    unit = spice.figures(output, ["unit_capacitance_ff"])["unit_capacitance_ff"] * 1e-15
    data = spice.table(corner.folder / "sink_sweep.dat")
    gate, current = data[list(data)[0]], data["sink_current"]
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise spice.SimulationError("sink current is not positive and rising with its gate")
    return unit, gate, current


def gate_for_current(gate: np.ndarray, current: np.ndarray, target: float) -> float:
    if not current[0] < target < current[-1]:
        raise spice.SimulationError(f"sink current {target:.3e} A outside the sweep")
    return float(np.interp(np.log(target), np.log(current), gate))


def settled_ramp(corner: Corner, vpreset: float, ramps: int = 6) -> dict:
    """Run the loop from vpreset for a few shares; return the last ramp."""
    deck = spice.write_deck("settled_ramp.sp", corner.folder, "settled_ramp.sp",
                            header=corner.header, netlist=corner.netlist, ramps=ramps,
                            vpreset=f"{vpreset:.6f}", out="settled_ramp.dat")
    output = spice.run(deck)
    names = [f"vend{ramps - 1}", f"vend{ramps}", f"vg{ramps - 1}", f"vg{ramps}"]
    ends = spice.figures(output, names)
    data = spice.table(corner.folder / "settled_ramp.dat")
    t0 = 3.2e-6 - 1074 * CLOCK
    start = t0 + ramps * PERIOD * CLOCK
    keep = data["time"] >= start - 60 * CLOCK
    return {
        "t": data["time"][keep] - start,
        "v": data["v(ramp)"][keep],
        "g": data["v(xcore.g)"][keep],
        "vend_before": ends[f"vend{ramps - 1}"],
        "vend": ends[f"vend{ramps}"],
        "vg_before": ends[f"vg{ramps - 1}"],
        "vg": ends[f"vg{ramps}"],
    }


def noise(corner: Corner, vg: float, cf: float, cr_units: int) -> dict:
    """Spectra of OA2, the sink and OA1, the sink's gm/I, the poly check."""
    cr_lines = "\n".join(f"XCRI{i:03d} sum_i ramp_i sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1"
                         for i in range(1, cr_units + 1))
    load = "\n".join(f"XC2I{i} ramp_i 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1"
                     for i in range(1, 6))
    prefix = "noise"
    deck = spice.write_deck("noise.sp", corner.folder, "noise.sp", header=corner.header,
                            netlist=corner.netlist, vg=f"{vg:.6f}", cf=f"{cf:.6e}",
                            cr_units=cr_lines, ramp_load=load, prefix=prefix,
                            kelvin=f"{corner.temp + 273.15:.2f}")
    output = spice.run(deck)
    values = spice.figures(output, ["oa2_offset_mv", "sink_current_na", "sink_gm_over_i",
                                    "poly_noise_ratio"])
    spectra = {}
    for part in ("oa2_ramp", "oa2_track", "sink", "oa1"):
        data = spice.table(corner.folder / f"{prefix}_{part}.dat")
        frequency, density = data[list(data)[0]], data["onoise_spectrum"]
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise spice.SimulationError(f"{part}: noise density not finite and positive")
        spectra[part] = (frequency, density ** 2)
    values["spectra"] = spectra
    return values
