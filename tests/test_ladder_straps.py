import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import ladder_straps  # noqa: E402

SCRIPT = """set pitch 3.33
set pad_half 1.405
set pad_inner 1.475
set pad_outer 3.52
set ring_outer 4.23
set band_outer 4.43
set track_width 2.5
set track_space 0.5
set via_inset 0.12
set row {R1 R2 R3}

# LADDER CORE
to_ring 0 b
strap 0 2 t 1 {metal2}
bridge 1 b

# SHUNTS

set bottom_edge [expr {[track_y b 2] - $track_width / 2.0}]
set top_edge [expr {[track_y t 3] + $track_width / 2.0}]
foreach {name i side} {VSS 0 b TLO 2 t THI 1 t} {
"""


def test_cut_counts_match_the_drawn_arrays():
    # counted in build/gds/fuse_ladder.gds: 56 via1 cuts on a track landing, 48 mcon cuts on a head
    assert ladder_straps.cuts("via1", 2.57, 2.26) == 56
    assert ladder_straps.cuts("mcon", 2.85, 2.16) == 48
    assert ladder_straps.cuts("via1", 0.26, 0.26) == 1


def test_an_area_too_small_for_a_cut_fails():
    with pytest.raises(ValueError):
        ladder_straps.cuts("via2", 0.2, 0.2)


def test_strap_has_the_hand_figure():
    constants, _, _, _ = ladder_straps.parse(SCRIPT)
    # two 3.48 um stubs of 2.81 um metal 1, two arrays of 56 via1 cuts, 6.66 um of 2.5 um metal 2
    stub = 0.125 * (4.23 + 3.0 - 1.25 - 2.4975) / 2.81
    expected = 2 * stub + 2 * 4.5 / 56 + 0.125 * 6.66 / 2.5
    assert ladder_straps.strap_ohm(constants, 2, 1, ("metal2",)) == pytest.approx(expected, rel=1e-9)
    # twice the span adds exactly one more track length, so a doubled track term shows
    assert ladder_straps.strap_ohm(constants, 4, 1, ("metal2",)) - \
        ladder_straps.strap_ohm(constants, 2, 1, ("metal2",)) == pytest.approx(0.125 * 6.66 / 2.5, rel=1e-9)


def test_head_level_stack_has_the_hand_figure():
    constants, _, _, _ = ladder_straps.parse(SCRIPT)
    # landings of 2.81 x 2.955 um: 64 via1, 36 via2 and 25 via3 cuts, as counted in build/gds/fuse_ladder.gds
    via1, via2, via3 = 4.5 / 64, 3.41 / 36, 3.41 / 25
    metal3 = 0.047 * 13.32 / 2.955
    metal4 = metal3
    expected = 2 * via1 + 2 * via2 + 1 / (1 / metal3 + 1 / (2 * via3 + metal4))
    assert ladder_straps.strap_ohm(constants, 4, 0, ("metal3", "metal4")) == pytest.approx(expected, rel=1e-9)


def test_parallel_metal_one_track_has_the_hand_figure():
    constants, _, _, _ = ladder_straps.parse(SCRIPT)
    # metal 1 runs straight from stub to stub, and metal 2 joins it through 56 via1 cuts at each corner
    stub = 0.125 * (4.23 + 3.0 - 1.25 - 2.4975) / 2.81
    metal = 0.125 * 9.99 / 2.5
    expected = 2 * stub + 1 / (1 / metal + 1 / (2 * 4.5 / 56 + metal))
    assert ladder_straps.strap_ohm(constants, 3, 1, ("metal1", "metal2")) == pytest.approx(expected, rel=1e-9)


def test_network_solution_of_a_bridge():
    # balanced Wheatstone bridge: the middle resistor carries nothing
    resistors = [("a", "b", 1.0), ("a", "c", 2.0), ("b", "d", 1.0), ("c", "d", 2.0), ("b", "c", 5.0)]
    assert ladder_straps.solve(resistors, "a", "d") == pytest.approx(1 / (1 / 2.0 + 1 / 4.0), rel=1e-12)


def test_tap_paths_count_units_and_straps():
    constants, links, ports, row = ladder_straps.parse(SCRIPT)
    edges = ladder_straps.graph(constants, links, ports, row)
    head = 9.3 / 48
    ends = ladder_straps.port_ohm(constants, "t") + ladder_straps.port_ohm(constants, "b")
    strap = ladder_straps.strap_ohm(constants, 2, 1, ("metal2",))
    units, ohm = ladder_straps.path(edges, "TLO", "VSS")
    assert units == 1
    assert ohm == pytest.approx(ends + strap + 2 * head, rel=1e-9)
    units, ohm = ladder_straps.path(edges, "THI", "VSS")
    assert units == 3
    assert ohm == pytest.approx(ends + strap + ladder_straps.bridge_ohm(constants) + 6 * head, rel=1e-9)


def test_worst_junction_in_both_orders():
    low, high = ("bridge 1-2 b", 0.6), ("strap 3-7 t2", 1.8)
    assert ladder_straps.worst([low, high]) == high
    assert ladder_straps.worst([high, low]) == high


def test_garbled_or_missing_input_fails():
    with pytest.raises(ValueError):
        ladder_straps.parse(SCRIPT.replace("set track_width 2.5\n", ""))
    with pytest.raises(ValueError):
        ladder_straps.parse(SCRIPT.replace("strap 0 2 t 1 {metal2}", "strap 0 2 t 1"))
    with pytest.raises(ValueError):
        ladder_straps.parse(SCRIPT.replace("{metal2}", "{metal5}"))
    with pytest.raises(ValueError):
        ladder_straps.parse(SCRIPT.replace("{metal2}", "{metal3 metal2}"))
    with pytest.raises(ValueError):
        ladder_straps.parse(SCRIPT.replace("strap 0 2 t 1 {metal2}", "strap 0 2 t 0 {metal1 metal2}"))
    with pytest.raises(ValueError):
        ladder_straps.parse(SCRIPT.replace("# LADDER CORE", "# CORE"))
    constants, links, ports, row = ladder_straps.parse(SCRIPT.replace("strap 0 2 t 1 {metal2}\n", ""))
    with pytest.raises(ValueError):
        ladder_straps.path(ladder_straps.graph(constants, links, ports, row), "TLO", "VSS")


def test_drawn_ladder_meets_its_budget_line():
    text = (ROOT / "mag" / "fuse_ladder.tcl").read_text()
    output = ladder_straps.report(text, 485.0)
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert 0.05 < float(figures["tnom_strap_percent"]) < 0.3
    assert float(figures["worst_junction_ohm"].split()[0]) <= 1.0


def test_command_line_needs_its_arguments():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "ladder_straps.py")], capture_output=True)
    assert result.returncode == 2
