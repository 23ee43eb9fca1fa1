import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings_table  # noqa: E402

CONFIG = """\
kind = "models"
[[spec]]
name = "trip_normal"
figure = "trip.r_normal"
min = 1500
max = 2500
[[spec]]
name = "stretch_row"
figure = "trip.r_normal"
min = 1800
max = 2200
stretch = true
"""


def run_folder(tmp_path, lines, status="0"):
    (tmp_path / "config.toml").write_text(CONFIG)
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "fuse_sense.spice").write_text("")
    (folder / "netlists" / "fuse_bias.schematic.spice").write_text("")
    (tmp_path / "run.status").write_text(status + "\n")
    return str(tmp_path / "config.toml"), str(folder)


@pytest.mark.parametrize("order", [(1490.0, 2100.0), (2100.0, 1490.0)])
def test_low_value_misses_in_either_order(tmp_path, order):
    config, folder = run_folder(tmp_path, [f"trip_normal,ss_rclow_cold,{value},Ohm,schematic" for value in order])
    text = crossings_table.table(config, folder)
    assert "1490 Ohm" in text and "2100 Ohm" in text
    assert "MISSED" in text


def test_values_inside_limits_are_met_and_stretch_is_marked(tmp_path):
    config, folder = run_folder(tmp_path, ["trip_normal,ff_hot_1v62,1600,Ohm,schematic",
                                           "stretch_row,ff_hot_1v62,1600,Ohm,schematic"])
    text = crossings_table.table(config, folder)
    assert "     - met" in text
    assert "stretch, missed" in text
    assert "MISSED" not in text


def test_failed_run_is_said(tmp_path):
    config, folder = run_folder(tmp_path, ["trip_normal,ff_hot_1v62,1600,Ohm,schematic"], status="1")
    assert "exited with status 1" in crossings_table.table(config, folder)


def test_missing_values_fail(tmp_path):
    config, folder = run_folder(tmp_path, ["trip_normal,ff_hot_1v62,1600,Ohm,schematic"])
    (Path(folder) / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit):
        crossings_table.table(config, folder)


@pytest.mark.parametrize("line", ["trip_normal,ff_hot_1v62,abc,Ohm,schematic", "unknown_row,ff_hot_1v62,1600,Ohm,schematic"])
def test_garbled_values_fail(tmp_path, line):
    config, folder = run_folder(tmp_path, [line])
    with pytest.raises(SystemExit):
        crossings_table.table(config, folder)


def test_run_that_did_not_end_fails(tmp_path):
    config, folder = run_folder(tmp_path, ["trip_normal,ff_hot_1v62,1600,Ohm,schematic"])
    (tmp_path / "run.status").unlink()
    with pytest.raises(SystemExit):
        crossings_table.table(config, folder)


def test_extracted_and_schematic_blocks_are_named(tmp_path):
    config, folder = run_folder(tmp_path, ["trip_normal,ff_hot_1v62,1600,Ohm,schematic"])
    assert "extracted: ``fuse_sense``; schematic: ``fuse_bias``" in crossings_table.table(config, folder)


def test_run_without_netlists_fails(tmp_path):
    config, folder = run_folder(tmp_path, ["trip_normal,ff_hot_1v62,1600,Ohm,schematic"])
    for path in (Path(folder) / "netlists").iterdir():
        path.unlink()
    with pytest.raises(SystemExit):
        crossings_table.table(config, folder)


def test_samples_are_grouped_by_corner(tmp_path):
    config, folder = run_folder(tmp_path, ["trip_normal,ss_rclow_cold sample 1,1600,Ohm,layout",
                                           "trip_normal,ss_rclow_cold sample 2,2600,Ohm,layout"])
    text = crossings_table.table(config, folder)
    assert text.count("     - ss_rclow_cold") == 1
    assert "2600 Ohm" in text and "MISSED" in text
