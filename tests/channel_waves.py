# ----------------------------------------------------------------------------
# channel_waves.py  the clock-free channel's written waves, for tests that
#                   read a run folder with a known answer
# ----------------------------------------------------------------------------

import numpy as np


def channel_waves(time, tend, comp_points, ramp_points, gate_points):
    """COMP, RAMP and the sink gate as piecewise-linear waves on a time axis
    kept inside 0..tend, sorted, with no two points closer than 10 ps."""
    time = np.unique(time)
    time = time[(time >= 0) & (time <= tend)]
    time = time[np.concatenate([[True], np.diff(time) > 1e-11])]

    def wave(points):
        return np.interp(time, [t for t, _ in points], [v for _, v in points])

    return {"time": time, "v(comp)": wave(comp_points), "v(xadc.ramp)": wave(ramp_points),
            "v(xadc.xcore.g)": wave(gate_points)}


def write_run(folder, waves, columns, t0, clock, tend, vdd):
    """waves.txt in ngspice's wrdata layout and the run.log lines the reader takes."""
    rows = np.column_stack([waves[name] for name in columns])
    lines = [" " + " ".join(f"{name:<15}" for name in columns)]
    lines += [" " + "  ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"t0_s = {t0:.12e}\nclock_s = {clock:.12e}\n"
                                    f"tend_s = {tend:.12e}\nvdd_v = {vdd:.12e}\n")
    return folder
