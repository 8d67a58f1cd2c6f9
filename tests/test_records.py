# ----------------------------------------------------------------------------
# test_records.py  known answers for the crossings and code-edge records
# ----------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
import record  # noqa: E402
import measure  # noqa: E402


def test_crossings_come_from_the_locked_file_in_its_order():
    corners = record.crossing_corners(ROOT / "signoff" / "crossings.limits.toml")
    assert [corner["name"] for corner in corners] == [
        "slow_cold_high", "fast_hot_low", "ss_passives_low", "ff_passives_high", "sf_low_hot",
        "fs_low_cold"]
    assert record.crossing_text(corners[0]) == "ss, 1.98 V, -40 C, R and C high"
    assert record.crossing_text(corners[4]) == "sf, 1.62 V, 85 C"


def test_scratch_configuration_holds_every_crossing(tmp_path):
    corners = record.crossing_corners(ROOT / "signoff" / "crossings.limits.toml")
    written = tomllib.loads(record.crossings_config(corners, tmp_path / "c.toml").read_text())
    assert written["include"] == "signoff/adc_channel.toml"
    assert written["corner"] == corners


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "x"\nprocess = "ss"\ntemp = 27\n', "not process"),
    ('[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.8\ntemp = 27\nres = "high"\ncap = "low"\n',
     "R and C apart"),
    ('[[corner]\nname = "x"\n', "crossings"),
])
def test_garbled_crossings_fail(tmp_path, text, message):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        record.crossing_corners(path)
    with pytest.raises(measure.MeasureError):
        record.crossing_corners(tmp_path / "absent.toml")


def test_edge_differences_pick_the_worst_in_both_orders():
    result = {"model": {"1": 1.20, "2": 2.00, "512": 511.70},
              "channel": {"1": 1.29, "2": 2.05, "512": 511.81}}
    differences, far = record.edge_differences(result)
    assert differences == pytest.approx({1: -0.09, 2: -0.05, 512: -0.11})
    assert far == 512
    # the same with the largest difference first and of the other sign
    result = {"model": {"512": 512.0, "1": 1.20, "2": 2.00},
              "channel": {"512": 511.81, "1": 1.29, "2": 2.05}}
    differences, far = record.edge_differences(result)
    assert far == 512 and differences[512] == pytest.approx(0.19)
    with pytest.raises(KeyError):
        record.edge_differences({"model": {"1": 1.2}, "channel": {"2": 2.0}})


def test_folder_figures_read_a_command_bench(tmp_path):
    (tmp_path / "command.log").write_text("pm_track_deg = 62.7\nphase_margin_deg = 62.7\noa1_loop.py: done\n")
    figures = record.folder_figures(tmp_path)
    assert figures == {"pm_track_deg": 62.7, "phase_margin_deg": 62.7}


def test_folder_figures_read_a_deck_and_its_post(tmp_path):
    (tmp_path / "run.log").write_text("vend20 = 1.4012\n")
    (tmp_path / "post.log").write_text("end_error_mv = 1.2\n")
    assert record.folder_figures(tmp_path) == {"vend20": 1.4012, "end_error_mv": 1.2}
