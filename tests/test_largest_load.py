"""Tests of scripts/largest_load.py."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("largest_load", ROOT / "scripts" / "largest_load.py")
largest_load = importlib.util.module_from_spec(specification)
specification.loader.exec_module(largest_load)
BadSweep = largest_load.BadSweep

LOADS = "10p,22p,33p,47p,68p,100p,150p,220p"


def write_sweep(path, margins, corner="tt"):
    """What signoff sim prints for a load sweep, with its row verdicts and make's exit line."""
    lines = [f"loop {corner} cload={load}: pm_deg={margin}, crossover_mhz=2.0" for load, margin in margins]
    lines += [f"row pm, missed: 30 deg (at least 55) at {corner} cload=80p; 4 values from 30 to 60, 2 outside",
              "Not a sign-off. Configured netlists; runs in build/cload/tt/spec",
              "exit 1 of signoff sim signoff/jarlin.toml loop --corner tt --at cload=10p,20p,40p,80p"]
    path.write_text("\n".join(lines) + "\n")


# 10 degrees lost per octave of load, so 45 degrees falls at 10p * 2 ** 1.5 on log load
OCTAVES = [("10p", 60.0), ("20p", 50.0), ("40p", 40.0), ("80p", 30.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_load_at_45_degrees_on_log_load(tmp_path, capsys, order):
    write_sweep(tmp_path / "tt.txt", OCTAVES[::order])
    loads = ",".join(load for load, _ in OCTAVES[::order])
    assert largest_load.main(["--loads", loads, str(tmp_path / "tt.txt")]) == 0
    assert capsys.readouterr().out.splitlines()[1].split() == ["tt", f"{10 * 2 ** 1.5:.1f}"]


def test_signoff_output_of_ff_hot():
    corner, margins = largest_load.read_sweep(CASES / "cload_ff_hot.txt", LOADS.split(","))
    assert corner == "ff_hot"
    loads = [largest_load.farads(load) for load in LOADS.split(",")]
    share = (45.622 - 45) / (45.622 - 39.584)
    expected = 47e-12 * (68 / 47) ** share
    assert largest_load.load_at_margin(loads, margins) == pytest.approx(expected, rel=1e-4)
    assert expected * 1e12 == pytest.approx(48.8, abs=0.05)


def test_first_fall_counts():
    loads = [10e-12, 20e-12, 40e-12, 80e-12]
    assert largest_load.load_at_margin(loads, [60.0, 40.0, 50.0, 30.0]) == pytest.approx(10e-12 * 2 ** 0.75)


@pytest.mark.parametrize("margins", [[44.0, 40.0, 35.0, 30.0], [60.0, 55.0, 50.0, 46.0]])
def test_sweep_that_does_not_bracket_45_degrees_fails(margins):
    with pytest.raises(BadSweep):
        largest_load.load_at_margin([10e-12, 20e-12, 40e-12, 80e-12], margins)


@pytest.mark.parametrize("text, farads", [("10p", 10e-12), ("1.5n", 1.5e-9), ("47pF", 47e-12), ("2e-11", 2e-11)])
def test_load_names(text, farads):
    assert largest_load.farads(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["bogus", "10x", "", "0p"])
def test_bad_load_name_fails(text):
    with pytest.raises(BadSweep):
        largest_load.farads(text)


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if "cload=40p" not in line],
    lambda lines: lines + ["loop tt cload=40p: pm_deg=40, crossover_mhz=2.0"],
    lambda lines: lines + ["loop tt cload=160p: pm_deg=20, crossover_mhz=2.0"],
    lambda lines: lines + ["loop ss_cold cload=160p: pm_deg=20, crossover_mhz=2.0"],
    lambda lines: [line.replace("pm_deg=40.0", "pm_deg=low") for line in lines],
    lambda lines: [line.replace("pm_deg=40.0", "pm_deg=nan") for line in lines],
    lambda lines: lines + ["loop tt cload=40p: ngspice: ERROR: fatal error in ngspice, exit(1)"],
    lambda lines: lines + ["Traceback (most recent call last):"],
    lambda lines: [],
])
def test_missing_or_unparsed_line_fails(tmp_path, capsys, edit):
    write_sweep(tmp_path / "tt.txt", OCTAVES)
    lines = (tmp_path / "tt.txt").read_text().splitlines()
    (tmp_path / "tt.txt").write_text("\n".join(edit(lines)) + "\n")
    assert largest_load.main(["--loads", "10p,20p,40p,80p", str(tmp_path / "tt.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    assert largest_load.main(["--loads", "10p,20p,40p,80p", str(tmp_path / "tt.txt")]) == 1


def test_repeated_corner_fails(tmp_path):
    write_sweep(tmp_path / "a.txt", OCTAVES)
    write_sweep(tmp_path / "b.txt", OCTAVES)
    assert largest_load.main(["--loads", "10p,20p,40p,80p", str(tmp_path / "a.txt"), str(tmp_path / "b.txt")]) == 1
