import math
import os

import pytest

from sector_fuse import mismatch, netlist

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
