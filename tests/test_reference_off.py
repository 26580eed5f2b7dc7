"""Benches print no figure when the reference is held off."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "reference_off.patch"


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference_off")
    for part in ("spice", "benches", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder, check=True, capture_output=True)
    return folder


# The schematic is simulated, since this tests the alive check and not the drawing
@pytest.mark.parametrize("bench, figure", [("ac", "gain"), ("supply", "idd_ua"), ("transfer", "error_mv")])
def test_dead_reference_prints_no_figure(copy, bench, figure):
    result = subprocess.run(["signoff", "sim", "signoff/jarlin.toml", bench, "--corner", "tt", "--schematic"],
                            cwd=copy, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    assert "reference current" in text, text
    assert f" {figure}=" not in text and f", {figure}=" not in text, text
