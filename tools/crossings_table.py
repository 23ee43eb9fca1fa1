#!/usr/bin/env python3
"""Write doc/crossings.rst from the signoff sim runs that `make crossings` leaves."""

import csv
import sys
import tomllib
from pathlib import Path

TITLE = "Crossings of the operating ranges"
INTRO = """\
The sign-off corners pair slow transistors with high poly resistance and capacitance, low supply and
either temperature end, and fast ones with the opposite. The crossings below are the other ends that
the specification's ranges allow: slow and cold at 1.98 V (``ss_cold_1v98``), fast and hot at 1.62 V
(``ff_hot_1v62``), and passives against transistors at both temperature ends (``ss_rclow_*`` with
low resistance and capacitance, ``ff_rchigh_*`` with high). Each block's shortest bench was run once
at each of them, outside CI, by ``make crossings`` (``signoff sim`` on the configurations in
``signoff/crossings/``):

- ``fuse_bias``: ``bias_startup``, ``loop`` and ``powerdown`` in the core
- ``fuse_sense``, ``fuse_ladder``, ``fuse_switch`` and ``fuse_schmitt`` in the core: ``trip`` and
  ``fuse_stress``
- ``fuse_latch`` and ``fuse_buf``: ``strobe`` in the core
- each drawn leaf alone: ``sense_trip``, ``ladder_dc``, ``hysteresis_wc``, ``bias_vtrip``,
  ``switch_ron``, ``buf_delay`` and ``latch_strobe``, the first two on 30 fixed-seed mismatch samples
  as in sign-off

- the 32-bit bank, from schematics: ``trip``, ``strobe``, ``fuse_stress``, ``powerdown``,
  ``bias_startup``, ``switch_hv_ron``, ``vppdet``, ``program`` and ``prog_supply``, at the same six
  crossings with the program supply ``vpp`` at the other end of 3.0 to 3.6 V (3.6 V with slow
  transistors, 3.0 V with fast ones, ``*_vpp36`` and ``*_vpp30``)

The core benches of the 8-bit macro simulate ``fuse_read`` as one extracted cell.

Every figure is judged against the row of the sign-off configuration, and a miss is listed as it
came out. This page is written by ``tools/crossings_table.py`` from those runs.
"""


def rows_of(config):
    """Limits of every row that a configuration and its includes hold, by row name."""
    rows, queue = {}, [Path(config)]
    while queue:
        data = tomllib.loads(queue.pop().read_text())
        include = data.get("include", [])
        queue += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def exit_status(folder):
    status = Path(str(folder).rstrip("/") + ".status")
    if not status.is_file():
        raise SystemExit(f"crossings: no {status}, so the run of {folder} did not end")
    return int(status.read_text())


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"crossings: no {path}; the run did not finish")
    with path.open(newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise SystemExit(f"crossings: {path} holds no figure")
    for record in records:
        if set(record) != {"row", "where", "value", "unit", "netlist"}:
            raise SystemExit(f"crossings: unexpected columns in {path}: {sorted(record)}")
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise SystemExit(f"crossings: unparsed value {record['value']!r} in {path}") from None
    return records


def netlists(folder):
    """Which blocks the run simulated from their extracted layouts, read from its netlists folder."""
    names = sorted(path.name for path in (Path(folder) / "netlists").glob("*.spice"))
    if not names:
        raise SystemExit(f"crossings: {folder} holds no netlists")
    extracted = [name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice")]
    schematic = [name[:-len(".schematic.spice")] for name in names if name.endswith(".schematic.spice")]
    parts = []
    if extracted:
        parts.append("extracted: " + ", ".join(f"``{name}``" for name in extracted))
    if schematic:
        parts.append("schematic: " + ", ".join(f"``{name}``" for name in schematic))
    return "Netlists " + "; ".join(parts) + "."


def judge(row, least, greatest):
    low, high = row.get("min"), row.get("max")
    met = (low is None or least >= low) and (high is None or greatest <= high)
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "MISSED"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def table(config, folder):
    rows = rows_of(config)
    groups = {}
    for record in read_values(folder):
        if record["row"] not in rows:
            raise SystemExit(f"crossings: {folder} has row {record['row']!r}, which {config} does not hold")
        corner = record["where"].split(" sample ")[0]
        groups.setdefault((record["row"], corner, record["unit"], record["netlist"]), []).append(record["value"])
    lines = [config, "-" * len(config), "", netlists(folder), ""]
    status = exit_status(folder)
    if status:
        lines += [f"``signoff sim`` exited with status {status} on this run, so a bench may have failed. Every "
                  "figure that it printed is listed.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Corner", "     - Values", "     - Least", "     - Greatest", "     - Limit",
             "     - Netlist", "     - Status"]
    for (name, where, unit, netlist), values in sorted(groups.items()):
        least, greatest = min(values), max(values)
        lines += [f"   * - ``{name}``", f"     - {where}", f"     - {len(values)}", f"     - {least:.4g} {unit}",
                  f"     - {greatest:.4g} {unit}",
                  f"     - {limit_text(rows[name])}", f"     - {netlist}", f"     - {judge(rows[name], least, greatest)}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    if not arguments or any(":" not in argument for argument in arguments):
        raise SystemExit("usage: crossings_table.py CONFIG:RUN_FOLDER ...")
    parts = [TITLE, "=" * len(TITLE), "", INTRO]
    for argument in arguments:
        config, folder = argument.split(":", 1)
        parts.append(table(config, folder))
    sys.stdout.write("\n".join(parts))


if __name__ == "__main__":
    main(sys.argv[1:])
