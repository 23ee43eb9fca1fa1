import importlib.util
import os

import numpy as np
import pytest

from sector_fuse import loop_gain, netlist, rig

FREQUENCY = np.logspace(0, 10, 401)


def two_pole(gain, pole_1, pole_2, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / pole_1) * (1 + s / pole_2))


def two_pole_answer(gain, pole_1, pole_2):
    """Exact unity frequency and phase margin of a two-pole loop."""
    # |T| = 1 is a quadratic in x = f^2
    a = 1 / (pole_1 * pole_2) ** 2
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    x = (-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    unity = np.sqrt(x)
    return unity, 180 - np.degrees(np.arctan(unity / pole_1) + np.arctan(unity / pole_2))


# PHASE MARGIN

@pytest.mark.parametrize("pole_2", [2e5, 1e6, 1e7])
def test_two_pole_loop_gives_its_phase_margin(pole_2):
    unity, margin = two_pole_answer(1000, 1e3, pole_2)
    found_unity, found_margin = loop_gain.phase_margin(FREQUENCY, two_pole(1000, 1e3, pole_2))
    assert found_margin == pytest.approx(margin, abs=0.3)
    assert found_unity == pytest.approx(unity, rel=0.01)


def test_half_the_gain_moves_the_margin():
    _, margin = loop_gain.phase_margin(FREQUENCY, two_pole(1000, 1e3, 1e6))
    _, halved = loop_gain.phase_margin(FREQUENCY, two_pole(500, 1e3, 1e6))
    assert 51 < margin < 52
    assert 65 < halved < 67


def test_positive_feedback_has_no_phase_margin():
    with pytest.raises(ValueError, match="negative feedback"):
        loop_gain.phase_margin(FREQUENCY, -two_pole(1000, 1e3, 1e6))


def test_gain_below_one_has_no_phase_margin():
    response = two_pole(0.5, 1e3, 1e6)
    assert loop_gain.phase_margin(FREQUENCY, response) is None
    assert loop_gain.peak_gain(FREQUENCY, response) == pytest.approx(0.5, rel=1e-3)


def two_crossings(first_margin, second_margin):
    """A loop that falls through 1 at 100 Hz, rises above it at 31.6 kHz and falls again at 10 MHz."""
    level = np.interp(np.log10(FREQUENCY), [0, 4, 5, 9, 10], [2, -2, 2, -2, -3])
    phase = np.interp(np.log10(FREQUENCY), [0, 1.5, 2.5, 6.5, 7.5, 10],
                      [0, first_margin - 180, first_margin - 180, second_margin - 180, second_margin - 180, -200])
    return 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(30, 70), (70, 30)])
def test_worst_of_several_crossings_is_taken_in_both_orders(first, second):
    crossings = loop_gain.unity_crossings(FREQUENCY, two_crossings(first, second))
    assert [round(np.log10(f), 2) for f, _ in crossings] == [2, 4.5, 7]
    unity, margin = loop_gain.phase_margin(FREQUENCY, two_crossings(first, second))
    assert margin == pytest.approx(30, abs=0.5)
    assert unity == pytest.approx(1e2 if first < second else 1e7, rel=0.01)


def test_sample_exactly_at_unity_is_one_crossing():
    response = 10 ** np.linspace(2, -2, len(FREQUENCY)) * np.exp(-1j * np.radians(60))
    assert len(loop_gain.unity_crossings(FREQUENCY, response)) == 1
    assert loop_gain.phase_margin(FREQUENCY, response)[1] == pytest.approx(120)


# TIAN PROBE

def probe_readings(gm, output, load):
    """Both injections of a probe between an amplifier's output (x) and its input load (y)."""
    # Voltage injection: x returns -output (gm + 1/load) times the voltage at y.
    v_cut = 1 / (1 + output * (gm + 1 / load))
    v_driving = v_cut - 1
    # Current injection: the unit current splits between (1/output + gm) and 1/load.
    i_probe = (1 / load) / (1 / output + gm + 1 / load)
    return v_driving, v_cut, i_probe


def test_probe_gives_the_loop_gain_with_both_sides_loaded():
    s = 2j * np.pi * FREQUENCY
    output = 1 / (1 / 100e3 + s * 1e-12)
    load = 1 / (1 / 50e3 + s * 3e-12)
    expected = 1e-3 * output * load / (output + load)
    gain = loop_gain.return_ratio(*probe_readings(1e-3, output, load))
    assert np.allclose(gain, expected, rtol=1e-9)
    assert gain[0].real == pytest.approx(33.33, rel=1e-3)


def test_probe_sides_swapped_gives_another_gain():
    v_driving, v_cut, i_probe = probe_readings(1e-3, 100e3, 50e3)
    assert loop_gain.return_ratio(v_driving, v_cut, i_probe) == pytest.approx(33.33, rel=1e-3)
    assert abs(loop_gain.return_ratio(v_cut, v_driving, i_probe) - 33.33) > 1


# GARBLED INPUT

@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:5], two_pole(1000, 1e3, 1e6, FREQUENCY[:5])),
    (FREQUENCY, two_pole(1000, 1e3, 1e6)[:-1]),
    (FREQUENCY[::-1], two_pole(1000, 1e3, 1e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, two_pole(1000, 1e3, 1e6))),
])
def test_garbled_response_fails(frequency, gain):
    with pytest.raises(ValueError):
        loop_gain.phase_margin(frequency, gain)


def write_sweep(path, rows):
    lines = [" frequency v(a) v(a)"] + [f" {f:e} {1.0:e} {0.0:e}" for f in FREQUENCY[:rows]]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_file_is_read(tmp_path):
    write_sweep(tmp_path / "sweep.txt", 50)
    frequency, vectors = loop_gain.read_columns(tmp_path / "sweep.txt", ["v(a)"])
    assert len(frequency) == 50 and np.all(vectors["v(a)"] == 1)


def test_truncated_sweep_fails(tmp_path):
    write_sweep(tmp_path / "sweep.txt", 3)
    with pytest.raises(ValueError):
        loop_gain.read_columns(tmp_path / "sweep.txt", ["v(a)"])


def test_sweep_with_a_garbled_row_fails(tmp_path):
    write_sweep(tmp_path / "sweep.txt", 50)
    text = (tmp_path / "sweep.txt").read_text().splitlines()
    text[20] = text[20][:15]
    (tmp_path / "sweep.txt").write_text("\n".join(text))
    with pytest.raises(ValueError):
        loop_gain.read_columns(tmp_path / "sweep.txt", ["v(a)"])


def test_missing_column_or_file_fails(tmp_path):
    write_sweep(tmp_path / "sweep.txt", 50)
    with pytest.raises(ValueError):
        loop_gain.read_columns(tmp_path / "sweep.txt", ["v(b)"])
    with pytest.raises(OSError):
        loop_gain.read_columns(tmp_path / "absent.txt", ["v(a)"])


# FINDING THE LOOPS

BIAS = """\
.subckt fuse_bias VDD VSS PD PDB VCLAMP
X4 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
X0 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=10
X7 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=5
X2 n1 n2 n3 VSS sky130_fd_pr__nfet_01v8 l=1
+ w=20 nf=4
X9 VSS n3 VSS sky130_fd_pr__res_high_po w=0.69 l=13.32
X1 VCLAMP n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=30
X3 VCLAMP n4 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=30
X8 n4 VCLAMP VSS sky130_fd_pr__res_high_po w=0.69 l=107.16
X5 VSS n4 VSS sky130_fd_pr__res_high_po w=0.69 l=211.19
X6 VCLAMP PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2
C1 n4 VSS 2f
.ends fuse_bias
"""


def test_loops_are_found_by_connectivity():
    ports, body = loop_gain.subcircuits(BIAS)["fuse_bias"]
    loops = loop_gain.find_loops(ports, body)
    assert loops["vclamp"]["name"] == "X3" and loops["vclamp"]["g"] == "n4"
    assert loops["beta"]["name"] == "X2" and loops["beta"]["g"] == "n2"


def test_broken_copy_cuts_each_gate_and_keeps_the_rest():
    ports, body = loop_gain.subcircuits(BIAS)["fuse_bias"]
    copy, driving = loop_gain.broken_cell("fuse_bias_loop", ports, body, loop_gain.find_loops(ports, body))
    assert driving == {"vclamp": "n4", "beta": "n2"}
    assert "X3 VCLAMP loop_vclamp_in VSS VSS" in copy
    assert "vloop_vclamp n4 loop_vclamp_in dc 0 ac 0" in copy
    assert "iloop_beta VSS n2 dc 0 ac 0" in copy
    assert copy.count("\nX") == len(body) - 1


def test_two_replicas_are_refused():
    twice = BIAS.replace("C1 n4 VSS 2f", "X10 VCLAMP n5 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=30\n"
                                         "X11 n5 VCLAMP VSS sky130_fd_pr__res_high_po w=0.69 l=107.16")
    ports, body = loop_gain.subcircuits(twice)["fuse_bias"]
    with pytest.raises(ValueError, match="2 candidates"):
        loop_gain.find_loops(ports, body)


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        loop_gain.subcircuits(BIAS.replace(".ends fuse_bias", ""))


def test_deck_puts_the_broken_copy_into_the_core():
    ports, body = loop_gain.subcircuits(BIAS)["fuse_bias"]
    copy, driving = loop_gain.broken_cell("fuse_bias_loop", ports, body, loop_gain.find_loops(ports, body))
    instance = loop_gain.bias_instance()
    text = loop_gain.deck("header.spice", "cells.spice", copy, instance, driving, 1.8)
    line = next(line for line in text.splitlines() if line.split()[:1] == [instance])
    assert line.endswith(" fuse_bias_loop")
    assert text.count("alter @v.xdut.%s.vloop_vclamp[acmag] = 1" % instance.lower()) == len(loop_gain.STATES)


def test_bank_deck_puts_the_broken_copy_into_the_bank():
    ports, body = loop_gain.subcircuits(BIAS)["fuse_bias"]
    copy, driving = loop_gain.broken_cell("fuse_bias_loop", ports, body, loop_gain.find_loops(ports, body))
    instance = loop_gain.bias_instance(rig.BANK32)
    text = loop_gain.deck("header.spice", "cells.spice", copy, instance, driving, 1.62, rig.BANK32)
    subckts, top = netlist.parse(text)
    assert [child.target for child in subckts["fuse_bank32"].instances if child.name == instance.lower()] == [
        "fuse_bias_loop"]
    dut = [child for child in top if child.name == "xdut"][0]
    assert dut.target == "fuse_bank32" and len(dut.nodes) == len(subckts["fuse_bank32"].ports)
    named = dict(zip(subckts["fuse_bank32"].ports, dut.nodes))
    assert named["vpp"] == "vpp" and "vvpp vpp 0 {vpp}" in text
    assert {named[f"pgm{i}"] for i in range(32)} == {"0"} and named["vppdet_en"] == "0"
    # Bit 0, the farthest from the SL feed, is the one selected
    assert "vl_sel0 l_sel0 0 1.62" in text and "vl_sel31 l_sel31 0 0" in text
    assert sum(line.startswith("vl_sel") for line in text.splitlines()) == 32
    assert text.count("\nrfuse") == 32
    assert text.count(f"alter @v.xdut.{instance.lower()}.vloop_vclamp[acmag] = 1") == len(loop_gain.STATES)


def test_bank_cells_without_bias_fail():
    with pytest.raises(ValueError, match="neither fuse_bank32 nor fuse_bias"):
        loop_gain.cut_loops(loop_gain.subcircuits(".subckt fuse_sense a b\n.ends\n"), rig.BANK32)


# FLAT CORE

CASES = os.path.join(os.path.dirname(__file__), "cases")


def flat_core():
    spec = importlib.util.spec_from_file_location("flat_core", os.path.join(CASES, "flat_core.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    leaves = open(os.path.join(CASES, "core_leaves.spice")).read()
    return module.flatten_core(loop_gain.CORE.read_text(), [leaves])


def test_fingers_and_strings_of_the_drawn_bias_are_one_loop():
    ports, body = loop_gain.subcircuits(open(os.path.join(CASES, "core_leaves.spice")).read())["fuse_bias"]
    loops = loop_gain.find_loops(ports, body)
    assert loops["vclamp"]["fingers"] == ["X6", "X7"] and loops["vclamp"]["g"] == "cg"
    assert loops["beta"]["fingers"] == ["X3"] and loops["beta"]["g"] == "nb"
    copy, _ = loop_gain.broken_cell("fuse_bias_loop", ports, body, loops)
    assert "X7 VSS loop_vclamp_in VCLAMP VSS" in copy
    assert copy.count("vloop_vclamp ") == 1 and copy.count("iloop_vclamp ") == 1


def test_flat_core_is_cut_inside_the_bias():
    copy, driving, instance = loop_gain.cut_loops(loop_gain.subcircuits(flat_core()))
    assert instance is None
    assert driving == {"vclamp": "xbias_cg", "beta": "xbias_nb"}
    assert copy.startswith(".subckt fuse_read_loop VDD VSS FUSE0")
    assert "vloop_vclamp xbias_cg loop_vclamp_in dc 0 ac 0" in copy
    assert sum(" loop_vclamp_in VSS VSS " in line or " loop_vclamp_in vclamp VSS " in line
               for line in copy.splitlines()) == 2

    text = loop_gain.deck("header.spice", "cells.spice", copy, instance, driving, 1.8)
    assert "fuse_bias_loop" not in text and not any(line.startswith("xbias ") for line in text.splitlines())
    assert "TAP_LO TAP_NOM TAP_HI PD SRST STROBE DOUT fuse_read_loop" in text
    assert "wrdata read_5k_vclamp_v.txt v(xdut.xbias_cg) v(xdut.loop_vclamp_in)" in text


def test_flat_core_without_its_replica_fails():
    text = flat_core().replace("xbias_cg VSS VSS sky130_fd_pr__nfet_01v8", "xbias_x VSS VSS sky130_fd_pr__nfet_01v8")
    text = text.replace("VSS xbias_cg vclamp VSS sky130_fd_pr__nfet_01v8", "VSS xbias_x vclamp VSS sky130_fd_pr__nfet_01v8")
    with pytest.raises(ValueError, match="0 candidates for the VCLAMP replica"):
        loop_gain.cut_loops(loop_gain.subcircuits(text))


def test_cells_without_core_or_bias_fail():
    with pytest.raises(ValueError, match="neither"):
        loop_gain.cut_loops(loop_gain.subcircuits(".subckt fuse_sense a b\n.ends\n"))


def test_string_of_units_links_its_ends_only():
    string = ["X0 a n1 VSS sky130_fd_pr__res_high_po_0p69 l=1",
              "X1 n1 b VSS sky130_fd_pr__res_high_po_0p69 l=1",
              "X2 b VSS VSS sky130_fd_pr__res_high_po_0p69 l=1"]
    assert loop_gain.resistive_links(loop_gain.devices(string), ["VSS"]) == {frozenset(("a", "vss"))}
    # a gate on b makes it an end of two strings
    tapped = loop_gain.devices(string + ["X3 n2 b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1"])
    assert loop_gain.resistive_links(tapped, ["VSS"]) == {frozenset(("a", "b")), frozenset(("b", "vss"))}


# EXTRACTED NAMING

def extracted_core():
    return open(os.path.join(CASES, "extracted_core.spice")).read()


def test_extracted_core_is_cut_at_every_finger():
    ports, body = loop_gain.subcircuits(extracted_core())["fuse_read"]
    loops = loop_gain.find_loops(ports, body, loop_gain.VCLAMP_NET)
    # R2 runs through unnamed nets, the diode lists VSS first, and one finger of the degenerated NMOS its source
    assert loops["vclamp"]["fingers"] == ["X0", "X1"] and loops["vclamp"]["g"] == "xbias_cg"
    assert loops["beta"]["fingers"] == ["X8", "X9"] and loops["beta"]["g"] == "xbias_nb"
    copy, driving, instance = loop_gain.cut_loops(loop_gain.subcircuits(extracted_core()))
    assert instance is None and driving == {"vclamp": "xbias_cg", "beta": "xbias_nb"}
    assert "X9 xbias_nr loop_beta_in xbias_pb VSS" in copy and "X1 vclamp loop_vclamp_in VSS VSS" in copy


def test_diode_off_vss_leaves_no_beta_multiplier():
    text = extracted_core().replace("X10 VSS xbias_nb xbias_nb VSS", "X10 xbias_nb xbias_nb xbias_x VSS")
    ports, body = loop_gain.subcircuits(text)["fuse_read"]
    with pytest.raises(ValueError, match="0 candidates for the beta multiplier NMOS"):
        loop_gain.find_loops(ports, body, loop_gain.VCLAMP_NET)


def test_replica_pieces_of_two_lengths_are_two_transistors():
    text = "\n".join(line.replace(" l=1", " l=2") if line.startswith("X1 ") else line
                     for line in extracted_core().splitlines())
    ports, body = loop_gain.subcircuits(text)["fuse_read"]
    with pytest.raises(ValueError, match="2 candidates for the VCLAMP replica"):
        loop_gain.find_loops(ports, body, loop_gain.VCLAMP_NET)


def test_length_is_read_outside_quoted_expressions():
    found = loop_gain.devices(["X1 a b c d sky130_fd_pr__nfet_01v8 ad='W l=3' w=1 L=0.5"])
    assert found[0]["l"] == "0.5" and found[0]["model"] == "sky130_fd_pr__nfet_01v8"
