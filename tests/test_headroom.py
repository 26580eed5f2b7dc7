"""Headroom of every saturated device at tt, ss_cold and ff_hot, on the schematic."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MARGIN_MIN_V = 0.05
DEVICES = 30
CASES = 3


def run_headroom(corner):
    result = subprocess.run(["signoff", "sim", "signoff/jarlin.toml", "headroom", "--corner", corner,
                             "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    where = re.search(r"runs in (\S+)", result.stdout)
    assert where, result.stdout + result.stderr
    table = ROOT / where[1] / "headroom" / corner / "headroom.txt"
    assert table.is_file(), result.stdout
    rows = [line.split() for line in table.read_text().splitlines()[1:] if line.strip()]
    assert len(rows) == DEVICES * CASES, f"{len(rows)} rows in {table}"
    return [(case, device, float(margin)) for case, device, margin in rows]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_every_device_keeps_its_margin(corner):
    short = [row for row in run_headroom(corner) if row[2] < MARGIN_MIN_V]
    assert not short, f"under {MARGIN_MIN_V * 1e3:g} mV at {corner}: {short}"
