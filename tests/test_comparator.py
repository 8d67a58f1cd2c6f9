# ----------------------------------------------------------------------------
# test_comparator.py  known answers for the comparator characterisation
# ----------------------------------------------------------------------------

import re
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import comparator  # noqa: E402
from comparator import SimulationError  # noqa: E402

cases = Path(__file__).resolve().parent / "cases"
schematic = Path(__file__).resolve().parents[1] / "cells" / "comparator.spice"
flat_cells = cases / "comparator_flat.spice"
vdd = 1.8


# ----------------------------------------------------------------------------
# Runs and tables
# ----------------------------------------------------------------------------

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
    with pytest.raises(SimulationError, match="no net"):
        comparator.noise_nets(text.replace("xstage2_coupled", "xstage2_lost")
                              .replace(" coupled ", " lost ").replace("\ncoupled ", "\nlost "))


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

SUPPLY = re.compile(r"^\s*\.param\b.*\bvdd\s*=", re.IGNORECASE | re.MULTILINE)


@pytest.mark.parametrize("name", ["comparator_noise.sp"])
def test_templates_leave_the_supply_to_the_header(name):
    assert SUPPLY.findall((comparator.decks / name).read_text()) == []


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
