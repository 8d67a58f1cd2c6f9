# ----------------------------------------------------------------------------
# test_oa1_loop.py  opening OA1's loop in the core and channel netlists
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import oa1_loop  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8_lvt"


def flat_core(gates=("sum", "sum", "sum", "sum"), width=10):
    fingers = "\n".join(f"X{i} xoa1_tail {gate} xoa1_n2 AVDD {PFET} ad=1.5 w={width} l=4"
                        for i, gate in enumerate(gates))
    return (".subckt ramp_core VREF_INIT RAMP AVDD AVSS\n"
            f"{fingers}\n"
            f"X9 xoa1_tail VREF_INIT xoa1_n1 AVDD {PFET} w=10 l=4\n"
            "X10 sum RAMP sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
            "Cw1 sum RAMP 6.1e-14\n"
            ".ends\n")


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def test_flat_core_gates_move_to_inn():
    text = oa1_loop.open_core(flat_core())
    lines = text.splitlines()
    assert lines[0] == ".subckt ramp_core_probe vref_init ramp avdd avss sum inn"
    moved = [line for line in lines if f" inn xoa1_n2 AVDD {PFET}" in line]
    assert len(moved) == 4
    assert f"X9 xoa1_tail VREF_INIT xoa1_n1 AVDD {PFET} w=10 l=4" in lines
    assert "Cw1 sum RAMP 6.1e-14" in lines
    assert lines[-1] == ".ends ramp_core_probe"


def test_schematic_core_opens_at_its_oa1():
    text = (".subckt ramp_core VREF_INIT RAMP pbias AVDD AVSS\n"
            "XOA1 VREF_INIT sum RAMP pbias AVDD AVSS oa1\n"
            "XCR001 sum RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1\n"
            ".ends ramp_core\n")
    lines = oa1_loop.open_core(text).splitlines()
    assert "XOA1 VREF_INIT inn RAMP pbias AVDD AVSS oa1" in lines
    assert "XCR001 sum RAMP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1" in lines


def test_core_missing_a_finger_fails():
    with pytest.raises(oa1_loop.LoopError, match="W=30"):
        oa1_loop.open_core(flat_core(gates=("sum", "sum", "sum", "xoa1_n9")))


def test_core_with_wider_fingers_fails():
    with pytest.raises(oa1_loop.LoopError, match="W=80"):
        oa1_loop.open_core(flat_core(width=20))


def test_core_without_input_devices_fails():
    with pytest.raises(oa1_loop.LoopError, match="no OA1 input device"):
        oa1_loop.open_core(flat_core(gates=()))


def test_netlist_without_core_fails():
    with pytest.raises(oa1_loop.LoopError, match="no subcircuit ramp_core"):
        oa1_loop.open_core(".subckt bias a b\nR1 a b 1k\n.ends\n")


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

def test_channel_takes_the_opened_core():
    lines = oa1_loop.open_channel((ROOT / "cells" / "adc_channel.spice").read_text()).splitlines()
    assert lines[0].startswith(".subckt adc_channel_probe VIN ")
    assert lines[0].endswith(" AVDD AVSS DVDD DVSS RAMP sum inn")
    cores = [line for line in lines if line.startswith("XCORE ")]
    assert len(cores) == 1
    assert cores[0].endswith(" pbias vcasc AVDD AVSS sum inn ramp_core_probe")
    assert lines[-1] == ".ends adc_channel_probe"


def test_channel_without_core_fails():
    with pytest.raises(oa1_loop.LoopError, match="found 1 and 0"):
        oa1_loop.open_channel(".subckt adc_channel VIN AVSS\nR1 VIN AVSS 1k\n.ends adc_channel\n")
