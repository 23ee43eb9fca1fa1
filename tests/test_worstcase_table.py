import math

import numpy as np
import pytest

from sector_fuse import table


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_spread_of_a_known_set():
    values = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    mean, sigma, uncertainty = table.spread(values)
    assert mean == 3.0
    assert sigma == pytest.approx(math.sqrt(2.5))
    assert uncertainty == pytest.approx(math.sqrt(2.5) * math.sqrt(1 / 5 + 9 / 8))


@pytest.mark.parametrize("bound, worst, verdict", [
    ("lower", 1700.0, "agrees"), ("lower", 1600.0, "differs"),
    ("upper", 2300.0, "agrees"), ("upper", 2400.0, "differs"),
])
def test_compare_uses_the_side_of_its_bound(bound, worst, verdict):
    rng = np.random.default_rng(3)
    values = 2000.0 + 100.0 * rng.standard_normal(30)
    values = 2000.0 + 100.0 * (values - values.mean()) / values.std(ddof=1)
    edge, difference, allowance, result = table.compare(worst, bound, {"values": values}, 0.0)
    assert edge == pytest.approx(1700.0 if bound == "lower" else 2300.0)
    assert allowance == pytest.approx(2 * 100.0 * math.sqrt(1 / 30 + 9 / 58))
    assert result == verdict


def test_samples_are_read_and_counted(tmp_path):
    run = tmp_path / "trip-ff_cold"
    for index in range(1, 31):
        write(run / "spec" / "trip" / f"ff_cold_sample_{index}" / "run.log",
              f"r_coarse = 1\nr_normal = {1600 + index}\n")
    write(run / "spec" / "trip" / "ff_cold" / "run.log", "r_normal = 1614.3\n")
    write(run / "spec" / "trip" / "ff_cold" / "cells.spice",
          "* fuse_schmitt, extracted by Magic\n.subckt fuse_schmitt A\n.ends\n.subckt fuse_bias B\n.ends\n")
    data = table.samples(str(run), "trip", "ff_cold", "r_normal", "run.log")
    assert data["nominal"] == 1614.3
    assert data["values"].min() == 1601 and data["values"].max() == 1630
    assert data["kind"] == "schematic, fuse_schmitt extracted"


def test_missing_sample_fails(tmp_path):
    run = tmp_path / "trip-ff_cold"
    for index in range(1, 30):
        write(run / "spec" / "trip" / f"ff_cold_sample_{index}" / "run.log", "r_normal = 1600\n")
    with pytest.raises(table.TableError, match="29 samples"):
        table.samples(str(run), "trip", "ff_cold", "r_normal", "run.log")


def test_garbled_or_absent_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    write(log, "r_normal = 16.0.1\n")
    with pytest.raises(table.TableError, match="garbled"):
        table.one(str(log), "r_normal")
    write(log, "simulations = 77\n")
    with pytest.raises(table.TableError, match="0 values"):
        table.one(str(log), "r_normal")


def normal_set(count, mean, sigma, seed=5):
    values = np.random.default_rng(seed).standard_normal(count)
    return mean + sigma * (values - values.mean()) / values.std(ddof=1)


def test_large_sample_explains_a_low_small_sigma():
    large = normal_set(300, 2326.0, 18.0)
    small = large[:30].copy()
    small = 2323.0 + 14.0 * (small - small.mean()) / small.std(ddof=1)
    large[:30] = small
    worst = {"nominal": 2324.0, "upper": {"value": 2326.0 + 3 * float(np.std(large, ddof=1))}}
    text = table.render_large("ss_hot", "upper", worst, {"values": small, "nominal": 2324.0},
                              {"values": large, "nominal": 2324.0, "kind": "extracted"})
    assert "differs" in text.split("30 samples")[1].split("\n")[0]
    assert "agrees" in text.split("300 samples  ")[1].split("\n")[0]
    assert "spread of those seeds" in text


def test_large_sample_that_also_differs_leaves_the_cause_open():
    large = normal_set(300, 2326.0, 18.0)
    worst = {"nominal": 2324.0, "upper": {"value": 2500.0}}
    text = table.render_large("ss_hot", "upper", worst, {"values": large[:30], "nominal": 2324.0},
                              {"values": large, "nominal": 2324.0, "kind": "extracted"})
    assert "cause was not found" in text


def test_large_sample_of_other_seeds_fails():
    large = normal_set(300, 2326.0, 18.0)
    with pytest.raises(table.TableError, match="seeds"):
        table.render_large("ss_hot", "upper", {"nominal": 2324.0, "upper": {"value": 2380.0}},
                           {"values": large[:30] + 1.0, "nominal": 2324.0},
                           {"values": large, "nominal": 2324.0, "kind": "extracted"})


def test_large_sample_of_a_lower_bound_uses_its_own_side():
    large = normal_set(300, 1640.0, 17.0)
    worst = {"nominal": 1640.0, "lower": {"value": 1640.0 - 3 * 17.0}}
    text = table.render_large("ff_cold", "lower", worst, {"values": large[:30], "nominal": 1640.0},
                              {"values": large, "nominal": 1640.0, "kind": "extracted"})
    assert "Mean - 3 sigma" in text
    assert "agrees" in text.split("300 samples  ")[1].split("\n")[0]
