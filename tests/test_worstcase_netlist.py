import importlib.util
import math
import os

import pytest

from sector_fuse import mismatch, netlist, rig

CASE = os.path.join(os.path.dirname(__file__), "cases", "extracted_blocks.spice")
TOP = """
xmirror vdd 0 a b mirror
xchain 0 top tap chain
xswitch tap g out 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15
"""


def devices():
    subckts, _ = netlist.parse(open(CASE).read())
    _, top = netlist.parse(TOP)
    return netlist.flatten(subckts, top)


def test_fingers_of_both_orientations_form_one_transistor():
    groups = {(g.devices[0].nets[1], frozenset(g.devices[0].nets[::2]), g.devices[0].l): g
              for g in netlist.mos_groups(devices())}
    diode = groups[("a", frozenset(("a", "vdd")), 3.0)]
    output = groups[("a", frozenset(("b", "vdd")), 3.0)]
    assert len(diode.devices) == 2 and len(output.devices) == 2
    # sigma of the total area of two 10 x 3 fingers, not of one finger
    variable = mismatch.mos_variable(output)
    assert variable.sigma == pytest.approx(10.89e-3 / math.sqrt(60))
    assert len(variable.targets) == 2
    # the L 2 device on the same nets stays apart
    assert len(groups[("a", frozenset(("b", "vdd")), 2.0)].devices) == 1


def test_merged_fingers_count_their_copies_once():
    # A merged extraction gives both m and the kit's mult the number of fingers.
    _, top = netlist.parse("xswitch a g b 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 M=10 mult=10\n")
    group, = netlist.mos_groups(netlist.flatten({}, top))
    assert netlist.area(group) == pytest.approx(50.0)
    assert mismatch.mos_variable(group).sigma == pytest.approx(8.2e-3 / math.sqrt(50))


def test_dummies_and_metre_sizes_are_read():
    groups = netlist.mos_groups(devices())
    dummies = [g for g in groups if netlist.is_dummy(g.devices[0])]
    assert len(dummies) == 2
    nfet = [g for g in dummies if g.devices[0].model == "nfet_01v8"][0]
    assert nfet.devices[0].w == pytest.approx(5.0)


def test_chain_stops_at_the_switch_on_its_tap():
    found = devices()
    chains = netlist.resistor_chains(found, netlist.conducting_nets(found))
    assert sorted(len(chain.devices) for chain in chains) == [1, 2]
    lower = [chain for chain in chains if len(chain.devices) == 2][0]
    assert netlist.chain_ends(lower) == ["tap", "vss"]
    # without the switch the tap is an inner node and the chain runs through it
    alone = [device for device in found if device.kind == "res"]
    assert sorted(len(c.devices) for c in netlist.resistor_chains(alone, {})) == [3]


def test_body_and_head_are_separate_variables():
    found = devices()
    chains = netlist.resistor_chains(found, netlist.conducting_nets(found))
    variables = mismatch.resistor_variables(chains[0])
    kinds = sorted(v.kind for v in variables)
    assert kinds.count("body") == kinds.count("head") == len(chains[0].devices)
    body = [v for v in variables if v.kind == "body"][0]
    head = [v for v in variables if v.kind == "head"][0]
    assert body.sigma == pytest.approx(2.06e-2 / math.sqrt(2.85 * 3))
    assert head.sigma == pytest.approx(6.3e-2 / math.sqrt(2.85))
    assert body.targets[0].parameter.endswith(".x0.rbody[resistance]")


def test_missing_subcircuit_fails():
    subckts, _ = netlist.parse(open(CASE).read())
    _, top = netlist.parse("xnothing a b missing_cell\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(subckts, top)


def test_unfinished_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse(".subckt broken a b\nX0 a b VSS sky130_fd_pr__res_high_po_2p85 l=3\n")


# FLAT CORE

LEAVES = os.path.join(os.path.dirname(__file__), "cases", "core_leaves.spice")
STAND_IN = os.path.join(os.path.dirname(__file__), "cases", "flat_core.py")
DUT = """
xdut vdda 0 FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 TAP_LO TAP_NOM TAP_HI PD SRST STROBE DOUT fuse_read
"""


def stand_in():
    spec = importlib.util.spec_from_file_location("flat_core", STAND_IN)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def core_devices(flat):
    core = open(rig.CORE).read()
    if flat:
        texts = [stand_in().flatten_core(core, [open(LEAVES).read()])]
    else:
        texts = [open(LEAVES).read(), core]
    subckts = {}
    for text in texts:
        subckts.update(netlist.parse(text)[0])
    _, top = netlist.parse(DUT)
    return netlist.flatten(subckts, top, {"fuse_read": schematic_leaves()})


def schematic_leaves():
    return netlist.leaves(open(rig.CORE).read(), "fuse_read", [open(LEAVES).read()])


def test_stand_in_keeps_the_schematic_names():
    text = stand_in().flatten_core(open(rig.CORE).read(), [open(LEAVES).read()])
    lines = text.splitlines()
    assert lines[0] == "* fuse_read, extracted by Magic"
    assert lines[2].startswith(".subckt fuse_read VDD VSS FUSE0") and lines[-1] == ".ends fuse_read"
    assert "X0 sel0_bar SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35" in lines
    assert any(line.startswith("X") and " xsense_mg xsense_mg VDD VDD " in line for line in lines)
    assert "Cw0 sl VSS 3e-14" not in lines and any(line.startswith("Cw") and " xbias_cg VSS " in line
                                                     for line in lines)


def test_flat_core_gives_every_device_its_leaf():
    hierarchical, flat = core_devices(False), core_devices(True)
    assert [d.model for d in hierarchical] == [d.model for d in flat]
    loose = []
    for before, after in zip(hierarchical, flat):
        if after.block == "fuse_read":
            loose.append(before.path)
            continue
        assert (after.block, after.block_path) == (before.block, before.block_path)
    # Rail dummies and nets that two leaves share leave a device in the core: VCLAMP and the
    # power-down lines reach both the bias and the sense stage, pd_buf and pd_bar its own buffer too.
    # The ladder's dummy is the only poly unit of its model on VSS alone, so the ladder keeps it.
    assert sorted(loose) == ["xdut.xbias.x11", "xdut.xbias.x12", "xdut.xbuf_pd.x2", "xdut.xbuf_pd.x3",
                             "xdut.xsense.x7", "xdut.xsense.x8"]


def test_sense_path_is_found_alike_in_both_forms():
    def sense_path(devices):
        return sorted((d.block, d.model, d.w) for d in devices
                      if d.block in ("fuse_sense", "fuse_switch", "fuse_ladder") and not netlist.is_dummy(d))
    assert sense_path(core_devices(True)) == sense_path(core_devices(False))
    assert not rig.unplaced_on(core_devices(True), ["xdut.sl", "xdut.rl", "xdut.out"])


def test_device_on_two_leaves_fails():
    core = schematic_leaves()
    _, top = netlist.parse("x1 xsense_mg xbias_cg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(netlist.NetlistError, match="xbias and xsense"):
        netlist.place_in_leaf(top[0], core)


def test_longest_instance_name_wins():
    core = netlist.Core({"xtap": netlist.Leaf("xtap", "a", frozenset({"vss"})),
                         "xtap_lo": netlist.Leaf("xtap_lo", "b", frozenset({"vss"}))}, frozenset({"vss"}))
    _, top = netlist.parse("x1 xtap_lo_n vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                           "x2 xtap_n vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    assert [netlist.place_in_leaf(instance, core).cell for instance in top] == ["b", "a"]


def test_stray_device_on_the_legs_is_reported():
    devices = core_devices(True)
    shunt = netlist.Device("xdut.x999", "res", "res_high_po_2p85", ("xdut.sl", "vss", "vss"), 2.85, 3, 1,
                           "fuse_read", "xdut")
    assert rig.unplaced_on(devices + [shunt], ["xdut.sl"]) == [shunt]


def test_core_is_included_only_where_the_cells_lack_it(tmp_path):
    flat = tmp_path / "fuse_read.spice"
    flat.write_text(stand_in().flatten_core(open(rig.CORE).read(), [open(LEAVES).read()]))
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{flat}"\n')
    assert rig.core_files(str(cells)) == []
    cells.write_text(open(LEAVES).read())
    assert rig.core_files(str(cells)) == [rig.CORE]
    cells.write_text('.include "absent.spice"\n')
    with pytest.raises(OSError):
        rig.core_files(str(cells))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends fuse_sense", ""), "inside"),
    (lambda text: text.replace("fuse_schmitt VDD VSS IN OUTB", "fuse_trigger VDD VSS IN OUTB"), "not defined"),
    (lambda text: text.replace("X0 A G B VSS", "X0 A G VSS"), "nodes"),
    (lambda text: text + "R1 a b 1k\n", "outside"),
])
def test_stand_in_refuses_garbled_leaves(change, message):
    with pytest.raises(netlist.NetlistError, match=message):
        stand_in().flatten_core(open(rig.CORE).read(), [change(open(LEAVES).read())])


# EXTRACTED NAMING
# Only nets matched to the schematic keep their names: chain nodes are net_*, and fingers come apart.

EXTRACTED = os.path.join(os.path.dirname(__file__), "cases", "extracted_core.spice")
STRAY_POLY = """X90 sl net_900_10_2_5 VSS sky130_fd_pr__res_high_po_0p69 l=5
X91 net_900_10_2_5 VSS VSS sky130_fd_pr__res_high_po_0p69 l=5
"""


def extracted_devices(added=""):
    text = open(EXTRACTED).read().replace(".ends fuse_read", added + ".ends fuse_read")
    subckts, _ = netlist.parse(text)
    _, top = netlist.parse(DUT)
    return netlist.flatten(subckts, top, {"fuse_read": schematic_leaves()})


def test_clusters_through_unnamed_nets_find_their_leaves():
    placed = {int(device.path[len("xdut.x"):]): device.block_path for device in extracted_devices()}
    expected = {"xdut.xbias": [*range(0, 15), 16], "xdut.xsense": [*range(18, 29)], "xdut.xsel0": [31, 32],
                "xdut.xsel1": [33], "xdut.xtap_nom": [34, 35], "xdut.xtap_lo": [36],
                "xdut.xladder": [*range(37, 53)], "xdut.xbuf_pd": [54], "xdut.xschmitt": [55, 56],
                # VCLAMP's pull-down and the pd_buf driver sit on nets of two leaves, the rest are rail dummies
                "xdut": [15, 29, 30, 53]}
    assert placed == {number: path for path, numbers in expected.items() for number in numbers}


def test_fingers_of_the_extracted_core_are_one_variable():
    groups = {(g.devices[0].nets[1], frozenset(g.devices[0].nets[::2])): g for g in netlist.mos_groups(
        [d for d in extracted_devices() if d.block == "fuse_sense"])}
    clamp = groups[("xdut.vclamp", frozenset(("xdut.out", "xdut.sl")))]
    assert sorted(d.path for d in clamp.devices) == ["xdut.x24", "xdut.x25"]
    assert mismatch.mos_variable(clamp).sigma == pytest.approx(3.356e-3 / math.sqrt(10))
    diode = groups[("xdut.xsense_mg", frozenset(("xdut.xsense_mg", "vdda")))]
    assert len(diode.devices) == 2 and len(groups) == 7


def test_ladder_chains_end_on_named_nets():
    found = [d for d in extracted_devices() if d.block in ("fuse_sense", "fuse_switch", "fuse_ladder")]
    chains = netlist.resistor_chains(found, netlist.conducting_nets(found, ("fuse0", "vss", "vdda")))
    ends = sorted((tuple(netlist.chain_ends(chain)), len(chain.devices)) for chain in chains)
    assert ends == [(("vss", "xdut.rl"), 4), (("vss", "xdut.sl"), 4), (("vss", "xdut.tlo"), 3),
                    (("xdut.thi", "xdut.tnom"), 2), (("xdut.tlo", "xdut.tnom"), 2)]
    assert not rig.unplaced_on(extracted_devices(), ["xdut.sl", "xdut.rl", "xdut.out", "xdut.tlo"])


def test_poly_string_that_no_leaf_holds_is_reported_on_the_legs():
    # The ladder holds no 0p69 unit and the bias does not reach SL, so the string stays in the core.
    devices = extracted_devices(STRAY_POLY)
    assert [d.block for d in devices if d.path in ("xdut.x90", "xdut.x91")] == ["fuse_read", "fuse_read"]
    assert [device.path for device in rig.unplaced_on(devices, ["xdut.sl"])] == ["xdut.x90"]


@pytest.mark.parametrize("added, message", [
    ("X90 xsense_mg net_1_1 VSS sky130_fd_pr__res_high_po_2p85 l=3\n"
     "X91 net_1_1 xbias_cg VSS sky130_fd_pr__res_high_po_2p85 l=3\n", "inner nets of xbias and xsense"),
    ("X90 xbias_cg sel0_buf tlo VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n", "its ports do not carry"),
])
def test_cluster_that_spans_leaves_fails(added, message):
    with pytest.raises(netlist.NetlistError, match=message):
        extracted_devices(added)


def test_leaf_without_its_schematic_fails(tmp_path, monkeypatch):
    with pytest.raises(netlist.NetlistError, match="no schematic of fuse_buf"):
        netlist.leaves(open(rig.CORE).read(), "fuse_read", [])
    monkeypatch.setattr(rig, "LEAF_SCHEMATIC", str(tmp_path / "{cell}.spice"))
    with pytest.raises(OSError):
        rig.core_leaves()


def test_xschem_leaf_netlist_is_read():
    text = ("** sch_path: fuse_switch.sch\n**.subckt fuse_switch A B G VSS\n*.iopin A\n"
            "XM1 A G B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad='int((nf+1)/2) * W/nf * 0.29'\n"
            "**.ends\n.end\n")
    subckts, _ = netlist.parse(netlist.schematic_text(text))
    assert netlist.kit_models(subckts, "fuse_switch") == {"sky130_fd_pr__nfet_01v8"}
