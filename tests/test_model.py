import importlib.util
import math
import os
import sys

import numpy as np
import pytest

from sector_fuse import model, netlist, rig, timed_read
from sector_fuse.ngspice import NgspiceError, Session

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import plot_error_rate  # noqa: E402

FAKE = os.path.join(os.path.dirname(__file__), "cases", "fake_ngspice.py")
SENSE = os.path.join(os.path.dirname(__file__), "cases", "model_sense.spice")


def figures(**change):
    values = {
        "v_schmitt_rising": 0.95, "r_shunt_sl": 9000.0, "r_shunt_rl": 10000.0,
        "r_tap_normal": 2000.0, "r_on_tap_normal": 30.0, "r_on_select_normal": 35.0,
        "mirror_ratio_normal": 0.99, "v_rl_normal": 0.2, "dv_clamp_normal": 0.002,
    }
    values.update(change)
    return values


# TRIP EQUATION

def test_ideal_legs_trip_at_the_tap():
    ideal = figures(r_shunt_sl=10000.0, r_on_select_normal=30.0, mirror_ratio_normal=1.0, dv_clamp_normal=0.0)
    assert model.trip_resistance(ideal, "normal") == pytest.approx(2000.0, rel=1e-12)


def test_trip_by_hand():
    # I_ref = 0.2 / 2030 + 0.2 / 10000 = 118.522 uA, mirrored 117.337 uA; at 0.202 V that is
    # 580.876 uS, less 111.111 uS of shunt, so 2128.72 Ohm, less the 35 Ohm switch.
    assert model.trip_resistance(figures(), "normal") == pytest.approx(2093.7246, rel=1e-6)


def test_clamp_difference_sign():
    # A fuse leg above the reference leg needs more resistance for the same current.
    assert model.trip_resistance(figures(dv_clamp_normal=-0.002), "normal") == pytest.approx(2041.8444, rel=1e-6)
    higher = model.trip_resistance(figures(dv_clamp_normal=0.004), "normal")
    lower = model.trip_resistance(figures(dv_clamp_normal=-0.004), "normal")
    assert higher > 2093.7246 > lower


def test_mirror_ratio_moves_the_trip_the_right_way():
    assert model.trip_resistance(figures(mirror_ratio_normal=0.5), "normal") > 2 * 2093.7
    assert model.trip_resistance(figures(mirror_ratio_normal=1.01), "normal") < 2093.7


def test_shunt_difference_in_both_orders():
    equal = model.contributions(figures(r_shunt_sl=10000.0), "normal")["shunt difference"]
    low = model.contributions(figures(r_shunt_sl=9000.0, r_shunt_rl=10000.0), "normal")["shunt difference"]
    high = model.contributions(figures(r_shunt_sl=10000.0, r_shunt_rl=9000.0), "normal")["shunt difference"]
    assert equal == pytest.approx(0.0, abs=1e-9)
    assert low > 0 > high


def test_no_balance_fails():
    with pytest.raises(model.ModelError, match="no fuse balances"):
        model.trip_resistance(figures(r_shunt_sl=100.0), "normal")


# BLOCK FIGURES

def test_complete_figures_pass():
    model.check_figures(figures(), ["normal"])


@pytest.mark.parametrize("name", ["r_shunt_sl", "mirror_ratio_normal", "dv_clamp_normal", "v_schmitt_rising"])
def test_missing_figure_fails(name):
    values = figures()
    del values[name]
    with pytest.raises(model.ModelError, match="missing"):
        model.check_figures(values, ["normal"])


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.9e3", None])
def test_garbled_figure_fails(value):
    with pytest.raises(model.ModelError, match="not a number"):
        model.check_figures(figures(r_tap_normal=value), ["normal"])


@pytest.mark.parametrize("name", ["r_tap_normal", "r_on_select_normal", "v_rl_normal"])
def test_figure_of_wrong_sign_fails(name):
    with pytest.raises(model.ModelError, match="positive"):
        model.check_figures(figures(**{name: -1.0}), ["normal"])


def test_other_mode_needs_its_own_figures():
    with pytest.raises(model.ModelError, match="r_tap_margin_low is missing"):
        model.check_figures(figures(), ["normal", "margin_low"])


# NOISE

def sweep():
    return np.logspace(math.log10(0.5), 7, 147)


def test_white_noise_over_the_band():
    frequency = sweep()
    density = np.full_like(frequency, 1e-6)
    expected = 1e-6 * math.sqrt(5e6 - 1)
    assert model.band_rms(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_over_the_band():
    frequency = sweep()
    density = np.sqrt(1e-8 / frequency)
    assert model.band_rms(frequency, density) == pytest.approx(math.sqrt(1e-8 * math.log(5e6)), rel=1e-9)


def test_white_and_flicker_together():
    frequency = sweep()
    density = np.sqrt(1e-12 + 1e-8 / frequency)
    expected = math.sqrt(1e-12 * (5e6 - 1) + 1e-8 * math.log(5e6))
    assert model.band_rms(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_band_edges_count():
    frequency = sweep()
    density = np.full_like(frequency, 1.0)
    assert model.band_rms(frequency, density, (10.0, 1010.0)) == pytest.approx(math.sqrt(1000.0), rel=1e-9)


@pytest.mark.parametrize("frequency, density, message", [
    (np.logspace(1, 7, 50), np.ones(50), "does not cover"),
    (np.logspace(-1, 6, 50), np.ones(50), "does not cover"),
    (np.logspace(-1, 7, 50), np.r_[np.ones(49), np.nan], "not finite"),
    (np.logspace(-1, 7, 50), np.r_[np.ones(49), 0.0], "positive"),
    (np.logspace(7, -1, 50), np.ones(50), "rising"),
    (np.logspace(-1, 7, 50), np.ones(49), "matching"),
])
def test_bad_spectrum_fails(frequency, density, message):
    with pytest.raises(model.ModelError, match=message):
        model.band_rms(frequency, density)


def test_silent_poly_fails():
    with pytest.raises(model.ModelError, match="silent"):
        model.poly_noise_ratio([0.0, 0.0, 0.0], 1e-3)
    with pytest.raises(model.ModelError, match="silent"):
        model.poly_noise_ratio([1e-3], 0.0)
    assert model.poly_noise_ratio([3e-4, 4e-4], 1e-3) == pytest.approx(0.5)


def test_slope_from_noise_gain():
    # 1.2e5 V/A beside a 2 kOhm fuse at 0.2 V: 6 mV/Ohm
    assert model.slope_from_noise(1.2e-6, 1e-11, 0.2, 2000.0) == pytest.approx(6e-3, rel=1e-12)


# ERROR RATE

def test_error_rate_at_known_distances():
    rates = model.error_rate([2000.0, 2000.5, 1999.5, 2001.5, 1998.5], 2000.0, 0.5)
    assert rates == pytest.approx([0.5, 0.158655254, 0.158655254, 1.349898e-3, 1.349898e-3], rel=1e-6)


def test_error_rate_needs_noise():
    with pytest.raises(model.ModelError):
        model.error_rate([2000.0], 2000.0, 0.0)


def test_guard_distance():
    assert model.guard_distance(0.5) == pytest.approx(0.5 * 5.997807, rel=1e-6)
    assert model.error_rate([2000.0 + model.guard_distance(0.5)], 2000.0, 0.5)[0] == pytest.approx(1e-9, rel=1e-6)


# SPECTRUM FILES

def test_spectrum_file_is_read(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n 1 2e-6 3e-11\n 10 1e-6 2e-11\n 100 5e-7 1e-11\n")
    frequency, vectors = model.read_spectrum(path, ["onoise_spectrum", "inoise_spectrum"])
    assert list(frequency) == [1, 10, 100]
    assert list(vectors["inoise_spectrum"]) == [3e-11, 2e-11, 1e-11]


@pytest.mark.parametrize("text, message", [
    (" frequency onoise_spectrum\n 1 2e-6\n", "too short"),
    (" frequency onoise_spectrum\n 1 2e-6\n 10 1e-6\n 100 5e-7 4\n", "rows"),
    (" frequency onoise_spectrum\n 1 2e-6\n 10 1.0.0\n 100 5e-7\n", "could not convert"),
    (" frequency inoise_spectrum\n 1 2e-6\n 10 1e-6\n 100 5e-7\n", "no column"),
])
def test_bad_spectrum_file_fails(tmp_path, text, message):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_spectrum(path, ["onoise_spectrum"])


# DEVICES

def sense_devices(text):
    subckts, top = netlist.parse(text)
    return netlist.flatten(subckts, top)


def test_sense_pieces_by_connectivity():
    pieces = model.sense_pieces(sense_devices(open(SENSE).read()))
    names = {group: sorted(device.path for device in found) for group, found in pieces.items()}
    # x3 and x5 are written drain to source and source to drain, as extraction leaves them.
    assert names == {"diode": ["xdut.xsense.x1", "xdut.xsense.x2"], "output": ["xdut.xsense.x3", "xdut.xsense.x5"],
                     "clamp_fuse": ["xdut.xsense.x6"], "clamp_reference": ["xdut.xsense.x7"]}


def test_sense_without_diode_fails():
    text = open(SENSE).read().replace("x1 mg mg vdd vdd", "x1 mg vdd vdd vdd").replace("x2 vdd mg mg vdd", "x2 vdd vdd mg vdd")
    with pytest.raises(model.ModelError, match="diode-connected"):
        model.sense_pieces(sense_devices(text))


def test_sense_without_output_fails():
    text = open(SENSE).read().replace("x3 out mg vdd", "x3 nowhere mg vdd").replace("x5 vdd mg out", "x5 vdd mg nowhere")
    with pytest.raises(model.ModelError, match="no output"):
        model.sense_pieces(sense_devices(text))


# DECKS AND NGSPICE

def test_probe_deck_keeps_the_core_and_adds_probes():
    deck = model.probe_deck("* old title\nv1 a 0 1\n.end\n", "new title", ["i1 0 a dc 0"])
    assert deck.splitlines() == ["* new title", "v1 a 0 1", "", "i1 0 a dc 0", ".end"]
    with pytest.raises(model.ModelError, match=".end"):
        model.probe_deck("* old title\nv1 a 0 1\n", "new title", [])


def rig_with(mode, tmp_path):
    bench = object.__new__(model.ModelRig)
    bench.session = Session(str(tmp_path), command=(sys.executable, FAKE, mode), timeout=20)
    bench.pieces = model.sense_pieces(sense_devices(open(SENSE).read()))
    return bench


def test_currents_sum_every_piece(tmp_path):
    bench = rig_with("good", tmp_path)
    try:
        assert bench.currents("output") == pytest.approx(2 * 1927.4)
    finally:
        bench.session.close()


@pytest.mark.parametrize("mode, message", [("truncated", "died"), ("garbled", "garbled"), ("silent", "no value")])
def test_currents_from_bad_ngspice_fail(mode, message, tmp_path):
    bench = rig_with(mode, tmp_path)
    try:
        with pytest.raises(NgspiceError, match=message):
            bench.currents("diode")
    finally:
        bench.session.close()


# TIMED READ

def test_first_one_in_any_order():
    reads = [(2230.0, 1), (2220.0, 0), (2240.0, 1), (2210.0, 0)]
    assert timed_read.first_one(reads) == (2220.0, 2230.0)
    assert timed_read.first_one(list(reversed(reads))) == (2220.0, 2230.0)


def test_first_one_edges():
    assert timed_read.first_one([(2210.0, 0), (2220.0, 0)]) == (2220.0, None)
    assert timed_read.first_one([(2210.0, 1), (2220.0, 1)]) == (None, 2210.0)


def test_timed_reads_out_of_order_fail():
    with pytest.raises(rig.BenchError, match="not monotonic"):
        timed_read.first_one([(2210.0, 0), (2220.0, 1), (2230.0, 0)])


# ERROR-RATE PLOT

def bench_log(drop=None):
    lines = []
    for mode, trip, sigma in (("margin_low", 987.8, 0.24), ("normal", 1959.3, 0.47), ("margin_high", 3413.6, 0.9)):
        lines += [f"r_model_{mode} = {trip}", f"sigma_r_{mode} = {sigma}"]
        resistances = trip + model.ERROR_POINTS * sigma
        lines += [f"* rate {mode} {r:.6f} {e:.4e}" for r, e in zip(resistances, model.error_rate(resistances, trip, sigma))]
    lines.append("* tt: 9 s")
    return [line for line in lines if line != drop]


def test_plot_reads_the_log():
    points, figures, corner = plot_error_rate.parse(bench_log())
    assert corner == "tt"
    assert figures["r_model", "normal"] == 1959.3
    assert points["normal"][16] == (pytest.approx(1959.3), pytest.approx(0.5))


@pytest.mark.parametrize("drop, message", [
    ("* tt: 9 s", "corner"),
    ("sigma_r_normal = 0.47", "sigma_r_normal"),
    ("* rate margin_high 3413.600000 5.0000e-01", "margin_high: 32"),
])
def test_plot_of_a_truncated_log_fails(drop, message):
    with pytest.raises(ValueError, match=message):
        plot_error_rate.parse(bench_log(drop))


def test_plot_writes_a_picture(tmp_path):
    target = tmp_path / "rate.png"
    plot_error_rate.plot(*plot_error_rate.parse(bench_log()), "a run", target)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# FLAT CORE

def test_sense_pieces_of_the_flat_core():
    cases = os.path.join(os.path.dirname(__file__), "cases")
    spec = importlib.util.spec_from_file_location("flat_core", os.path.join(cases, "flat_core.py"))
    stand_in = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stand_in)
    core = open(rig.CORE).read()
    text = stand_in.flatten_core(core, [open(os.path.join(cases, "core_leaves.spice")).read()])
    subckts, _ = netlist.parse(text)
    _, top = netlist.parse(rig.core_deck("header.spice", os.path.join(cases, "core_leaves.spice")))
    devices = netlist.flatten(subckts, top, {"fuse_read": core_leaves()})
    pieces = model.sense_pieces(devices)
    assert {group: [(d.nets[0], d.nets[2]) for d in found] for group, found in pieces.items()} == {
        "diode": [("xdut.xsense_mg", "vdda")], "output": [("vdda", "xdut.out")],
        "clamp_fuse": [("xdut.out", "xdut.sl")], "clamp_reference": [("xdut.xsense_mg", "xdut.rl")]}
    assert all(d.block_path == "xdut.xsense" for found in pieces.values() for d in found)


def core_leaves():
    cases = os.path.join(os.path.dirname(__file__), "cases")
    return netlist.leaves(open(rig.CORE).read(), "fuse_read", [open(os.path.join(cases, "core_leaves.spice")).read()])


def test_sense_pieces_and_ladder_of_the_extracted_core():
    cases = os.path.join(os.path.dirname(__file__), "cases")
    subckts, _ = netlist.parse(open(os.path.join(cases, "extracted_core.spice")).read())
    _, top = netlist.parse(rig.core_deck("header.spice", os.path.join(cases, "extracted_core.spice")))
    devices = netlist.flatten(subckts, top, {"fuse_read": core_leaves()})
    pieces = model.sense_pieces(devices)
    assert {group: sorted(d.path for d in found) for group, found in pieces.items()} == {
        "diode": ["xdut.x18", "xdut.x19"], "output": ["xdut.x20", "xdut.x21"],
        "clamp_fuse": ["xdut.x24", "xdut.x25"], "clamp_reference": ["xdut.x22", "xdut.x23"]}
    # the ladder's units on unnamed chain nets are the ones whose noise .noise must show
    ladder = [d for d in devices if d.block == "fuse_ladder" and d.kind == "res" and not netlist.is_dummy(d)]
    assert len(ladder) == 15
    assert model.poly_vector(ladder[0], "rbody") == "onoise_total_r.xdut.x37.x0.rbody"


def test_decks_leave_out_the_core_file_where_the_cells_hold_the_core(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.subckt fuse_read VDD VSS\nX0 VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    for deck in (rig.core_deck("header.spice", str(cells)), timed_read.timed_deck("header.spice", str(cells))):
        assert rig.CORE not in deck and f".include {cells}" in deck
    cells.write_text("* cells\n.subckt fuse_sense VDD VSS\n.ends\n")
    for deck in (rig.core_deck("header.spice", str(cells)), timed_read.timed_deck("header.spice", str(cells))):
        assert f".include {rig.CORE}" in deck
