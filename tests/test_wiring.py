import pytest

from sector_fuse import wiring

TRUNK = """wire sl metal4 2.0 0 0 100 0
port sl SENSE metal4 0 0
port sl FAR metal4 100 0
"""


def records(text):
    return wiring.read_straps(text)


def test_straight_wire_has_its_sheet_resistance():
    # 50 squares of metal 4 at 47 mOhm
    assert wiring.strap_ohm(records(TRUNK), "sl", "SENSE", "FAR") == pytest.approx(2.35, rel=1e-6)


def test_port_inside_a_wire_splits_it():
    text = TRUNK + "port sl MID metal4 25 0.5\n"
    assert wiring.strap_ohm(records(text), "sl", "SENSE", "MID") == pytest.approx(0.5875, rel=1e-4)


def test_via_stack_adds_its_cuts():
    # one via3 cut of 3.41 Ohm in a 0.4 um square, then 10 squares of metal 3
    text = """wire rl metal4 1.0 0 0 10 0
wire rl metal3 1.0 10 0 20 0
via rl 10 0 0.4 0.4 metal3 metal4
port rl SENSE metal4 0 0
port rl FAR metal3 20 0
"""
    assert wiring.strap_ohm(records(text), "rl", "SENSE", "FAR") == pytest.approx(0.47 + 3.41 + 0.47, rel=1e-4)


def test_parallel_straps_halve():
    text = """wire sl metal4 2.0 0 0 0 10 100 10 100 0
wire sl metal4 2.0 0 0 0 -10 100 -10 100 0
port sl SENSE metal4 0 0
port sl FAR metal4 100 0
"""
    one = wiring.wire("metal4", 120, 2.0)
    assert wiring.strap_ohm(records(text), "sl", "SENSE", "FAR") == pytest.approx(one / 2, rel=1e-4)


def test_port_off_the_metal_fails():
    with pytest.raises(ValueError):
        wiring.strap_ohm(records(TRUNK + "port sl OFF metal4 50 5\n"), "sl", "SENSE", "OFF")
    with pytest.raises(ValueError):
        wiring.strap_ohm(records(TRUNK + "port sl WRONG metal3 50 0\n"), "sl", "SENSE", "WRONG")


def test_garbled_records_fail():
    with pytest.raises(wiring.WiringError):
        records("wire sl metal4 2.0 0 0 100\n")
    with pytest.raises(wiring.WiringError):
        records("wire sl metal9 2.0 0 0 100 0\n")
    with pytest.raises(wiring.WiringError):
        records("strap sl metal4 2.0 0 0 100 0\n")
    with pytest.raises(wiring.WiringError):
        wiring.strap_ohm(records("wire sl metal4 2.0 0 0 10 10\nport sl A metal4 0 0\nport sl B metal4 10 10\n"),
                         "sl", "A", "B")


NETLIST = """* fuse_read, extracted by Magic
.subckt fuse_read VDD VSS SEL0 STROBE
X0 out sel0_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 sl VSS 2e-13
Cw1 out sl 1e-15
Cw2 out strobe_buf 0.3f
Cw3 sel0_buf out 4e-16
Cw4 out VSS 2e-15
Cw5 out xbuf_strobe_yb 1e-16
Cw6 out xsense_srst_n 2e-16
Cw7 out xsense_mg 19f
.ends fuse_read
"""


def test_capacitance_and_coupling_in_both_orders():
    capacitors = wiring.read_capacitors(NETLIST)
    assert wiring.net_capacitance(capacitors, "sl") == pytest.approx(2.01e-13)
    found = wiring.coupling(capacitors, "out")
    assert found == pytest.approx({"strobe_buf": 3e-16, "sel0_buf": 4e-16, "xbuf_strobe_yb": 1e-16,
                                   "xsense_srst_n": 2e-16})


def test_missing_or_garbled_netlist_fails():
    with pytest.raises(wiring.WiringError):
        wiring.read_capacitors(NETLIST.replace("fuse_read", "fuse_bank"))
    with pytest.raises(wiring.WiringError):
        wiring.read_capacitors(NETLIST.replace("0.3f", "0.3.x"))
    with pytest.raises(wiring.WiringError):
        wiring.read_capacitors(".subckt fuse_read A B\nR1 A B 1k\n.ends\n")


def legs(select_length, tap_length):
    text = f"""wire sl metal4 2.0 0 0 {select_length} 0
wire rl metal4 2.0 0 10 {tap_length} 10
port sl SENSE metal4 0 0
port rl SENSE metal4 0 10
port rl SHUNT metal4 0 10
port sl SHUNT metal4 0 0
"""
    text += "".join(f"port sl SEL{i} metal4 {select_length} 0\n" for i in range(8))
    text += "".join(f"port rl {tap} metal4 {tap_length} 10\n" for tap in ("TAP_LO", "TAP_NOM", "TAP_HI"))
    return records(text)


def test_strap_difference_takes_the_worst_either_way():
    capacitors = wiring.read_capacitors(NETLIST)
    for select_length, tap_length in ((100, 20), (20, 100)):
        lines = wiring.figures(legs(select_length, tap_length), capacitors)
        difference = float([line for line in lines if line.startswith("strap_difference")][0].split("=")[1])
        assert difference == pytest.approx(wiring.wire("metal4", 80, 2.0), rel=1e-3)
    lines = wiring.figures(legs(50, 50), capacitors)
    assert "out_control_coupling = 0.4" in lines
    assert "shunt_strap_difference = 0.0000" in lines
