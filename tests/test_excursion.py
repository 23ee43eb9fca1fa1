import pytest

from sector_fuse import excursion

# Two thin-oxide inverters on VDD, and an HV device that may see VPP
NETLIST = """* bench
.subckt gate VDD VSS IN OUT VPP
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xhv VPP OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends
xfirst VDD 0 a b VPP gate
xsecond VDD 0 b c VPP gate
"""


def waveform(tmp_path, name, columns, rows):
    path = tmp_path / name
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")
    return path


def measure(tmp_path, columns, rows, text=NETLIST):
    path = waveform(tmp_path, "excursion_program.txt", columns, rows)
    devices = excursion.thin_devices(text)
    return excursion.worst(devices, {path.name: excursion.read_waveforms(path)})


COLUMNS = ["time", "v(vdd)", "v(a)", "v(b)", "v(c)", "v(vpp)"]


def test_known_excursion_is_found(tmp_path):
    rows = [[0, 1.8, 0, 1.8, 0, 3.3], [1e-9, 1.8, 0, 1.9, 0, 3.3], [2e-9, 1.8, 0, 2.05, 0, 3.3]]
    found = measure(tmp_path, COLUMNS, rows)
    assert found.volts == pytest.approx(0.25)
    assert found.net == "b"
    assert found.rail == "above vdd"
    assert found.time == pytest.approx(2e-9)


def test_below_vss_is_found(tmp_path):
    rows = [[0, 1.8, 0, 1.8, 0, 3.3], [1e-9, 1.8, -0.12, 1.8, 0, 3.3]]
    found = measure(tmp_path, COLUMNS, rows)
    assert found.volts == pytest.approx(0.12)
    assert found.rail == "below vss"
    assert found.net == "a"


def test_rail_follows_a_falling_vdd(tmp_path):
    # VDD falls to 0 and c stays at 0.4 V, so c is 0.4 V above the rail
    rows = [[0, 1.8, 0, 1.8, 0, 3.3], [1e-6, 0.0, 0, 0, 0.4, 3.3]]
    found = measure(tmp_path, COLUMNS, rows)
    assert found.volts == pytest.approx(0.4)
    assert found.net == "c"


@pytest.mark.parametrize("order", [["xfirst", "xsecond"], ["xsecond", "xfirst"]])
def test_larger_of_two_devices_in_either_order(tmp_path, order):
    # a sits 0.1 V below VSS (first gate's input), c 0.3 V above VDD (second gate's output)
    lines = {"xfirst": "xfirst VDD 0 a b VPP gate", "xsecond": "xsecond VDD 0 b c VPP gate"}
    text = NETLIST.split("xfirst")[0] + "\n".join(lines[name] for name in order) + "\n"
    rows = [[0, 1.8, -0.1, 1.0, 2.1, 3.3]]
    found = measure(tmp_path, COLUMNS, rows, text)
    assert found.volts == pytest.approx(0.3)
    assert found.device.startswith("xsecond.")


@pytest.mark.parametrize("columns", [COLUMNS, ["time", "v(c)", "v(vpp)", "v(b)", "v(a)", "v(vdd)"]])
def test_column_order_does_not_matter(tmp_path, columns):
    values = {"time": 0, "v(vdd)": 1.8, "v(a)": 0.0, "v(b)": 1.8, "v(c)": 1.95, "v(vpp)": 3.3}
    found = measure(tmp_path, columns, [[values[name] for name in columns]])
    assert found.volts == pytest.approx(0.15)
    assert found.net == "c"


def test_missing_net_column_fails(tmp_path):
    columns = ["time", "v(vdd)", "v(a)", "v(b)"]
    with pytest.raises(excursion.ExcursionError, match="no column for c"):
        measure(tmp_path, columns, [[0, 1.8, 0, 1.8]])


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "excursion_bad.txt"
    path.write_text("time v(vdd) v(a)\n0 1.8 0\n1e-9 1.8 x\n")
    with pytest.raises(excursion.ExcursionError, match="not a number"):
        excursion.read_waveforms(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "excursion_bad.txt"
    path.write_text("time v(vdd) v(a)\n0 1.8\n")
    with pytest.raises(excursion.ExcursionError, match="2 values for 3 columns"):
        excursion.read_waveforms(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "excursion_bad.txt"
    path.write_text("")
    with pytest.raises(excursion.ExcursionError, match="no samples"):
        excursion.read_waveforms(path)


def test_run_folder_without_waveforms_fails(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    with pytest.raises(excursion.ExcursionError, match="no excursion"):
        excursion.main(["excursion", str(tmp_path)])


def test_run_folder_prints_the_figure(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(NETLIST.split("xfirst")[0])
    (tmp_path / "run.sp").write_text("* run\n.include /opt/kit/models.spice\n.include cells.spice\n"
                                     "xfirst VDD 0 a b VPP gate\nxsecond VDD 0 b c VPP gate\n")
    waveform(tmp_path, "excursion_supply.txt", COLUMNS, [[0, 1.8, 0, 1.8, 0, 3.3], [1e-9, 1.8, 0, 1.87, 0, 3.3]])
    excursion.main(["excursion", str(tmp_path)])
    out = capsys.readouterr().out
    assert "thin_oxide_devices = 4" in out
    assert "thin_oxide_excursion = 0.0700" in out


def test_inside_the_rails_prints_zero(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(NETLIST)
    waveform(tmp_path, "excursion_read.txt", COLUMNS, [[0, 1.8, 0.2, 1.6, 0.2, 3.3]])
    excursion.main(["excursion", str(tmp_path)])
    assert "thin_oxide_excursion = 0.0000" in capsys.readouterr().out


# OXIDE STRESS

# A thin NMOS with its own nets, a thin PMOS on VDD, and an HV device whose larger voltage is not counted
STRESS_NETLIST = """* stress
xn dn gn sn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp dp gp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xhv dh gp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
"""
STRESS_COLUMNS = ["time", "v(vdd)", "v(dn)", "v(gn)", "v(sn)", "v(dp)", "v(gp)", "v(dh)"]
QUIET = [0, 1.8, 0.9, 0.9, 0.0, 0.9, 0.9, 0.0]


def stress_of(tmp_path, rows, text=STRESS_NETLIST, columns=STRESS_COLUMNS):
    path = waveform(tmp_path, "excursion_stress.txt", columns, rows)
    return excursion.stress(excursion.thin_devices(text), {path.name: excursion.read_waveforms(path)})


def test_known_stress_is_found(tmp_path):
    # At 3 ns the NMOS gate is 2.05 V above its source, which is 0.25 V below VSS. The HV drain's 3.3 V
    # at 4 ns is not counted.
    rows = [QUIET, [2e-9, 1.8, 1.2, 1.9, 0.1, 0.9, 0.9, 0.0], [3e-9, 1.8, 0.9, 1.8, -0.25, 0.9, 0.9, 0.0],
            [4e-9, 1.8, 0.9, 0.9, 0.0, 0.9, 0.9, 3.3]]
    found = stress_of(tmp_path, rows)
    assert found.volts == pytest.approx(2.05, abs=1e-9)
    assert found.device == "xn"
    assert (found.high, found.low) == ("gate", "source")
    assert found.time == pytest.approx(3e-9)


def test_stress_keeps_the_sign_of_the_pair(tmp_path):
    # The PMOS drain sits 2.1 V below its body and source at VDD
    rows = [QUIET, [1e-9, 1.8, 0.9, 0.9, 0.0, -0.3, 0.9, 0.0]]
    found = stress_of(tmp_path, rows)
    assert found.volts == pytest.approx(2.1, abs=1e-9)
    assert found.device == "xp"
    assert found.high in ("source", "body") and found.low == "drain"


def test_junction_to_body_on_vss_is_counted(tmp_path):
    # The NMOS source 1.95 V above the grounded body, with no column for VSS
    rows = [QUIET, [1e-9, 1.8, 1.9, 1.9, 1.95, 0.9, 0.9, 0.0]]
    found = stress_of(tmp_path, rows)
    assert found.volts == pytest.approx(1.95, abs=1e-9)
    assert (found.high, found.low) == ("source", "body")


@pytest.mark.parametrize("order", [["xn", "xp"], ["xp", "xn"]])
def test_larger_stress_of_two_devices_in_either_order(tmp_path, order):
    lines = {line.split()[0]: line for line in STRESS_NETLIST.splitlines()[1:]}
    text = "* stress\n" + "\n".join(lines[name] for name in order + ["xhv"]) + "\n"
    # xn: gate 1.7 V above VSS; xp: gate 2.2 V below its source
    rows = [[0, 1.8, 0.9, 1.7, 0.0, 0.9, -0.4, 0.0]]
    found = stress_of(tmp_path, rows, text)
    assert found.volts == pytest.approx(2.2, abs=1e-9)
    assert found.device == "xp"
    assert found.low == "gate"


def test_stress_over_several_files(tmp_path):
    devices = excursion.thin_devices(STRESS_NETLIST)
    first = waveform(tmp_path, "excursion_a.txt", STRESS_COLUMNS, [QUIET, [1e-9, 1.8, 0.9, 2.0, 0.0, 0.9, 0.9, 0.0]])
    second = waveform(tmp_path, "excursion_b.txt", STRESS_COLUMNS, [QUIET, [5e-9, 1.8, 0.9, 2.15, 0.0, 0.9, 0.9, 0.0]])
    for names in ([first, second], [second, first]):
        found = excursion.stress(devices, {path.name: excursion.read_waveforms(path) for path in names})
        assert found.volts == pytest.approx(2.15, abs=1e-9)
        assert found.source == "excursion_b.txt"


def test_stress_without_a_net_column_fails(tmp_path):
    columns = [name for name in STRESS_COLUMNS if name != "v(sn)"]
    rows = [[value for name, value in zip(STRESS_COLUMNS, QUIET) if name != "v(sn)"]]
    with pytest.raises(excursion.ExcursionError, match="no column for sn"):
        stress_of(tmp_path, rows, columns=columns)


def test_stress_without_thin_devices_fails(tmp_path):
    text = "* hv only\nxhv d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5\n"
    with pytest.raises(excursion.ExcursionError, match="no thin-oxide device"):
        stress_of(tmp_path, [QUIET], text)


def test_run_folder_prints_the_stress(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(STRESS_NETLIST)
    waveform(tmp_path, "excursion_program.txt", STRESS_COLUMNS, [QUIET, [1e-9, 1.8, 1.9, 0.9, 0.0, 0.9, 0.9, 0.0]])
    excursion.main(["excursion", str(tmp_path)])
    out = capsys.readouterr().out
    assert "thin_oxide_stress = 1.9000" in out
    assert "xn drain 1.9000 V above source" in out


def test_run_folder_with_a_garbled_waveform_fails(tmp_path):
    (tmp_path / "run.sp").write_text(STRESS_NETLIST)
    path = waveform(tmp_path, "excursion_program.txt", STRESS_COLUMNS, [QUIET])
    path.write_text(path.read_text() + "1e-9 1.8 0.9 nan 0 0.9 0.9 0\n")
    with pytest.raises(excursion.ExcursionError, match="not finite"):
        excursion.main(["excursion", str(tmp_path)])
