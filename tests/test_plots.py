import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import plot_read_waveform  # noqa: E402
import plot_trip_temperature  # noqa: E402


def netlists(folder):
    (folder / "netlists").mkdir(parents=True)
    for name in ("fuse_sense.spice", "fuse_ladder.spice", "fuse_bias.schematic.spice"):
        (folder / "netlists" / name).write_text("")


def trip_run(tmp_path, values=None):
    folder = tmp_path / "trip"
    (folder / "spec").mkdir(parents=True)
    text = (CASES / "plot_trip_values.csv").read_text() if values is None else values
    (folder / "spec" / "values.csv").write_text(text)
    netlists(folder)
    return folder


def wave_run(tmp_path, waves=None, log=None):
    folder = tmp_path / "wave"
    run = folder / "spec" / "read_wave" / "tt"
    run.mkdir(parents=True)
    (run / "read_wave.txt").write_text((CASES / "plot_read_wave.txt").read_text() if waves is None else waves)
    (run / "run.log").write_text((CASES / "plot_read_wave.log").read_text() if log is None else log)
    netlists(folder)
    return folder


def script(name, *args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / name), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


# KNOWN ANSWERS

def test_trip_values_by_corner(tmp_path):
    corners = plot_trip_temperature.read_corners(CASES / "plot_trip_corners.toml")
    trips = plot_trip_temperature.read_trips(trip_run(tmp_path) / "spec" / "values.csv", corners)
    assert trips["trip_normal"]["ss_125c"] == pytest.approx(2328.7)
    assert trips["trip_margin_low"]["tt_m40c"] == pytest.approx(973.09)
    assert trips["trip_margin_high"]["tt_125c"] == pytest.approx(3522.0)
    assert set(trips["trip_normal"]) == {"tt_m40c", "tt_125c", "ss_m40c", "ss_125c"}
    assert corners["ss_m40c"][:3] == ("ss", -40.0, 1.62)


def test_trip_plot_written_with_table(tmp_path):
    png = tmp_path / "trip.png"
    result = script("plot_trip_temperature.py", trip_run(tmp_path), CASES / "plot_trip_corners.toml", png)
    assert result.returncode == 0, result.stderr
    assert "ss_125c,ss,1.62,125,2328.7,1178.7,4052.4" in result.stdout
    assert 0 < png.stat().st_size < 150_000


def test_caption_names_extracted_blocks(tmp_path):
    folder = trip_run(tmp_path)
    assert plot_trip_temperature.netlist_words(folder / "netlists") == \
        "sense stage and ladder extracted, other blocks schematic"


def test_waveform_figures_and_columns(tmp_path):
    folder = wave_run(tmp_path) / "spec" / "read_wave" / "tt"
    figures = plot_read_waveform.read_figures(folder / "run.log")
    waves = plot_read_waveform.read_waves(folder / "read_wave.txt")
    assert figures["strobe_to_dout_blown"] == pytest.approx(6.0)
    assert figures["strobe_to_dout_intact"] == pytest.approx(0.5)
    assert waves["time"][16] == pytest.approx(16e-9)
    assert waves["v(DOUT)"][16] == pytest.approx(1.8)
    assert waves["v(FUSE1)"][11] == pytest.approx(0.01)


def test_waveform_plot_written(tmp_path):
    png = tmp_path / "wave.png"
    result = script("plot_read_waveform.py", wave_run(tmp_path), png)
    assert result.returncode == 0, result.stderr
    assert "strobe_to_dout_blown = 6.000 ns" in result.stdout
    assert 0 < png.stat().st_size < 150_000


# MISSING AND GARBLED INPUTS

def garbled_values():
    text = (CASES / "plot_trip_values.csv").read_text()
    return {
        "empty": "",
        "wrong header": text.replace("row,where,value", "name,corner,figure", 1),
        "unparsed value": text.replace("2328.7", "2328.7x"),
        "not finite": text.replace("2328.7", "nan"),
        "missing corner": "\n".join(line for line in text.splitlines() if "trip_margin_high,ss_m40c" not in line),
        "duplicate": text + "trip_normal,ss_125c,2328.7,Ohm,schematic\n",
        "wrong unit": text.replace("2328.7,Ohm", "2328.7,V"),
        "truncated": text[:text.index("trip_margin_high")],
    }


@pytest.mark.parametrize("case", sorted(garbled_values()))
def test_trip_plot_fails_on_garbled_values(tmp_path, case):
    png = tmp_path / "trip.png"
    result = script("plot_trip_temperature.py", trip_run(tmp_path, garbled_values()[case]),
                    CASES / "plot_trip_corners.toml", png)
    assert result.returncode != 0
    assert "plot_trip_temperature:" in result.stderr
    assert not png.exists()


def test_trip_plot_fails_without_run(tmp_path):
    folder = trip_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    result = script("plot_trip_temperature.py", folder, CASES / "plot_trip_corners.toml", tmp_path / "trip.png")
    assert result.returncode != 0
    assert "no " in result.stderr


def test_trip_plot_fails_without_netlists(tmp_path):
    folder = trip_run(tmp_path)
    shutil.rmtree(folder / "netlists")
    result = script("plot_trip_temperature.py", folder, CASES / "plot_trip_corners.toml", tmp_path / "trip.png")
    assert result.returncode != 0


def test_trip_plot_fails_on_garbled_corners(tmp_path):
    corners = tmp_path / "corners.toml"
    corners.write_text('[[corner]]\nname = "tt_m40c"\nprocess = "tt"\n')
    result = script("plot_trip_temperature.py", trip_run(tmp_path), corners, tmp_path / "trip.png")
    assert result.returncode != 0


def garbled_waves():
    text = (CASES / "plot_read_wave.txt").read_text()
    lines = text.splitlines(keepends=True)
    return {
        "empty": "",
        "header only": lines[0],
        "missing column": text.replace(" v(FUSE2)", "", 1),
        "short row": "".join(lines[:20]) + " 2.0e-08  0.0\n" + "".join(lines[21:]),
        "unparsed number": text.replace("1.6500000000e+00", "1.65OOOOOOOOe+00", 1),
        "time backwards": "".join(lines[:5] + lines[6:7] + lines[5:6] + lines[7:]),
    }


@pytest.mark.parametrize("case", sorted(garbled_waves()))
def test_waveform_plot_fails_on_garbled_data(tmp_path, case):
    png = tmp_path / "wave.png"
    result = script("plot_read_waveform.py", wave_run(tmp_path, waves=garbled_waves()[case]), png)
    assert result.returncode != 0
    assert "plot_read_waveform:" in result.stderr
    assert not png.exists()


def garbled_logs():
    text = (CASES / "plot_read_wave.log").read_text()
    return {
        "empty": "",
        "missing figure": text.replace("strobe_to_dout_intact = 5.0000000000e-01\n", ""),
        "unparsed figure": text.replace("6.0000000000e+00", "6.0e+0x"),
        "never settled": text.replace("6.0000000000e+00", "1.0000000000e+03"),
    }


@pytest.mark.parametrize("case", sorted(garbled_logs()))
def test_waveform_plot_fails_on_garbled_log(tmp_path, case):
    png = tmp_path / "wave.png"
    result = script("plot_read_waveform.py", wave_run(tmp_path, log=garbled_logs()[case]), png)
    assert result.returncode != 0
    assert "plot_read_waveform:" in result.stderr
    assert not png.exists()


def test_waveform_plot_fails_without_run(tmp_path):
    result = script("plot_read_waveform.py", tmp_path / "nothing", tmp_path / "wave.png")
    assert result.returncode != 0
