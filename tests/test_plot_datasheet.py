"""Tests of the readers of scripts/plot_datasheet.py."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from test_measure import FREQUENCY, two_pole, write_alive, write_probe, write_ramps, write_startup, write_table

ROOT = Path(__file__).resolve().parents[1]
MODEL_RUN = ROOT / "tests" / "cases" / "model_run"

specification = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_datasheet)
BadRun = plot_datasheet.BadRun


# Run folders

def test_run_folder_under_one_root(tmp_path):
    folder = tmp_path / "run" / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    assert plot_datasheet.run_folder([tmp_path / "other", tmp_path / "run"], "ac", "tt") == folder


def test_bench_that_never_ran_fails(tmp_path):
    with pytest.raises(BadRun, match="No run of the ac bench"):
        plot_datasheet.run_folder([tmp_path], "ac", "tt")


def test_corner_that_never_ran_fails(tmp_path):
    (tmp_path / "spec" / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(BadRun, match="not run at ff_hot"):
        plot_datasheet.run_folder([tmp_path], "ac", "ff_hot")


def test_bench_under_two_roots_fails(tmp_path):
    for root in ("first", "second"):
        (tmp_path / root / "spec" / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(BadRun, match="ran under both"):
        plot_datasheet.run_folder([tmp_path / "first", tmp_path / "second"], "ac", "tt")


# Bench files

def test_ac_gain(tmp_path):
    frequency = np.logspace(1, 8, 141)
    vd = np.full(len(frequency), 0.5 - 0.5j)
    write_table(tmp_path / "ac.txt", ("frequency", frequency), ("out", 20 * vd / (1 + 1j * frequency / 2e6)), ("vd", vd))
    read_frequency, gain = plot_datasheet.read_ac(tmp_path)
    assert read_frequency == pytest.approx(frequency)
    assert abs(gain[0]) == pytest.approx(20, rel=1e-6)
    assert np.angle(gain) == pytest.approx(-np.arctan(frequency / 2e6), abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    " frequency out out vd vd\n",
    " frequency out out vd vd\n 1e2 20 0 1 0\n 1e4 20 0 1\n",
    " frequency out out vd vd\n 1e2 20 0 1 0\n 1e4 x 0 1 0\n",
    " frequency out out vd vd\n 1e4 20 0 1 0\n 1e2 20 0 1 0\n",
    " frequency out vd\n 1e2 20 1\n 1e4 20 1\n",
    " frequency out out vd vd\n 1e2 20 0 0 0\n 1e4 20 0 1 0\n",
])
def test_garbled_ac_file_fails(tmp_path, text):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(BadRun, match=str(tmp_path)):
        plot_datasheet.read_ac(tmp_path)


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(BadRun, match="ac.txt is missing"):
        plot_datasheet.read_ac(tmp_path)


def test_noise_density(tmp_path):
    frequency = np.logspace(2, 6, 81)
    write_table(tmp_path / "noise.txt", ("frequency", frequency), ("inoise_spectrum", 15e-9 * np.sqrt(1 + 1e4 / frequency)))
    read_frequency, density = plot_datasheet.read_noise(tmp_path)
    assert density[np.searchsorted(frequency, 1e4)] == pytest.approx(15e-9 * math.sqrt(2))


@pytest.mark.parametrize("density", [0.0, -1e-9, math.nan])
def test_noise_density_that_is_not_positive_fails(tmp_path, density):
    frequency = np.logspace(2, 6, 5)
    values = np.full(len(frequency), 20e-9)
    values[2] = density
    write_table(tmp_path / "noise.txt", ("frequency", frequency), ("inoise_spectrum", values))
    with pytest.raises(BadRun):
        plot_datasheet.read_noise(tmp_path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(BadRun, match="noise.txt is missing"):
        plot_datasheet.read_noise(tmp_path)


def test_loop_gain_and_margin(tmp_path):
    # As in the measure.py test, the crossover sits on the 1 MHz pole
    frequency = FREQUENCY * 1.013
    expected = two_pole(frequency, math.sqrt(2 * (1 + 1000 ** 2)))
    write_alive(tmp_path)
    write_probe(tmp_path, expected, frequency)
    _, gain, figures = plot_datasheet.read_loop(tmp_path)
    # wrdata's nine digits leave the far tail, 90 dB down, a few parts in 1e4
    below = frequency < 1e8
    assert gain[below] == pytest.approx(expected[below], rel=1e-5)
    assert figures["crossover_mhz"] == pytest.approx(1.0, rel=1e-3)


def test_missing_loop_file_fails(tmp_path):
    write_alive(tmp_path)
    with pytest.raises(BadRun, match="loop.txt is missing"):
        plot_datasheet.read_loop(tmp_path)


def test_garbled_loop_file_fails(tmp_path):
    write_alive(tmp_path)
    write_probe(tmp_path, two_pole(FREQUENCY, 1e3), FREQUENCY)
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[5] = lines[5].rsplit(None, 1)[0]
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BadRun, match="garbled"):
        plot_datasheet.read_loop(tmp_path)


def test_startup_ramps_in_order(tmp_path):
    write_ramps(tmp_path, (1.0, 2.0, 3.0))
    ramps = plot_datasheet.read_startup(tmp_path)
    assert len(ramps) == 3
    time, out, target = ramps[0]
    assert target == pytest.approx(np.full(len(time), 0.9 + 20 * 0.01))
    assert out[0] == 0.5


@pytest.mark.parametrize("lost", ["startup_1.txt", "startup_3.txt"])
def test_startup_with_a_ramp_missing_fails(tmp_path, lost):
    write_ramps(tmp_path, (1.0, 2.0, 3.0))
    (tmp_path / lost).unlink()
    with pytest.raises(BadRun, match=f"{lost} is missing"):
        plot_datasheet.read_startup(tmp_path)


def test_garbled_startup_file_fails(tmp_path):
    write_ramps(tmp_path, (1.0, 2.0, 3.0))
    path = tmp_path / "startup_2.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(BadRun, match="startup_2.txt is garbled"):
        plot_datasheet.read_startup(tmp_path)


def test_wakeup_time_from_the_rising_edge(tmp_path):
    write_startup(tmp_path / "wakeup.txt", 4.05, ramp_end_us=55.0)
    time, out, target, core_ua = plot_datasheet.read_wakeup(tmp_path, "wakeup.txt")
    assert time[0] == pytest.approx(-55e-6)
    assert time[-1] == pytest.approx(45e-6)
    assert target == pytest.approx(np.full(len(time), 0.9 + 20 * 0.01))
    assert core_ua == pytest.approx(np.full(len(time), 10.0))


def test_missing_or_garbled_wakeup_fails(tmp_path):
    with pytest.raises(BadRun, match="toggle_1.txt is missing"):
        plot_datasheet.read_wakeup(tmp_path, "toggle_1.txt")
    write_startup(tmp_path / "toggle_1.txt", 4.05)
    path = tmp_path / "toggle_1.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(BadRun, match="toggle_1.txt is garbled"):
        plot_datasheet.read_wakeup(tmp_path, "toggle_1.txt")


# Model records

def test_model_case_reads():
    shares = plot_datasheet.read_noise_shares(MODEL_RUN / "model_noise.txt")
    assert ("xinp", "flicker", 6.6) in shares
    swing, hd3 = plot_datasheet.read_curve(MODEL_RUN / "hd3_swing.txt", "vpp hd3_dbc")
    assert swing[0] == 0.1 and swing[-1] == 1.0
    frequency, hd3 = plot_datasheet.read_curve(MODEL_RUN / "hd3_frequency.txt", "frequency hd3_dbc")
    assert frequency[0] == 1e3 and frequency[-1] == 200e3
    assert plot_datasheet.read_transistor_hd3(MODEL_RUN) == -88.0


@pytest.mark.parametrize("text", [
    "",
    "device kind en_nv\n",
    "device kind\nr1a resistor\n",
    "device kind en_nv\nr1a resistor 4.6\nxinp flicker\n",
    "device kind en_nv\nr1a resistor 4.6 extra\n",
    "device kind en_nv\nr1a resistor four\n",
    "device kind en_nv\nr1a resistor nan\n",
    "device kind en_nv\nr1a resistor -1\n",
    "device kind en_nv\nr1a shot 4.6\n",
    "device kind en_nv\nxinp flicker 6.6\nxinp flicker 6.6\n",
    "r1a resistor 4.6\n",
])
def test_garbled_noise_shares_fail(tmp_path, text):
    (tmp_path / "model_noise.txt").write_text(text)
    with pytest.raises(BadRun):
        plot_datasheet.read_noise_shares(tmp_path / "model_noise.txt")


def test_missing_noise_shares_fail(tmp_path):
    with pytest.raises(BadRun, match="missing"):
        plot_datasheet.read_noise_shares(tmp_path / "model_noise.txt")


@pytest.mark.parametrize("text", [
    "",
    "vpp hd3_dbc\n",
    "frequency hd3_dbc\n0.1 -120\n0.2 -110\n",
    "vpp hd3_dbc\n0.1 -120\n",
    "vpp hd3_dbc\n0.2 -110\n0.1 -120\n",
    "vpp hd3_dbc\n0.1 -120\n0.1 -110\n",
    "vpp hd3_dbc\n0.1 -120\n0.2 low\n",
    "vpp hd3_dbc\n0.1 -120\n0.2 inf\n",
    "vpp hd3_dbc\n0.1 -120\n0.2\n",
])
def test_garbled_hd3_record_fails(tmp_path, text):
    (tmp_path / "hd3_swing.txt").write_text(text)
    with pytest.raises(BadRun):
        plot_datasheet.read_curve(tmp_path / "hd3_swing.txt", "vpp hd3_dbc")


def test_missing_hd3_record_fails(tmp_path):
    with pytest.raises(BadRun, match="missing"):
        plot_datasheet.read_curve(tmp_path / "hd3_frequency.txt", "frequency hd3_dbc")


@pytest.mark.parametrize("log", ["command.log", "run.log"])
def test_transistor_hd3_from_either_log(tmp_path, log):
    (tmp_path / log).write_text("hd3_model_dbc = -90.5\nhd3_transistor_dbc = -87.25\n")
    assert plot_datasheet.read_transistor_hd3(tmp_path) == -87.25


@pytest.mark.parametrize("text", [
    None,
    "hd3_model_dbc = -90.5\n",
    "hd3_transistor_dbc = low\n",
    "hd3_transistor_dbc = nan\n",
    "hd3_transistor_dbc = -87\nhd3_transistor_dbc = -91\n",
])
def test_missing_or_garbled_transistor_hd3_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "command.log").write_text(text)
    with pytest.raises(BadRun):
        plot_datasheet.read_transistor_hd3(tmp_path)


# Rejection

def test_run_folder_of_each_corner_from_its_own_root(tmp_path):
    for corner in ("tt", "ff_hot"):
        (tmp_path / f"psrr_{corner}" / "spec" / "psrr" / corner).mkdir(parents=True)
    roots = [tmp_path / "psrr_tt", tmp_path / "psrr_ff_hot"]
    assert plot_datasheet.run_folder(roots, "psrr", "ff_hot") == tmp_path / "psrr_ff_hot" / "spec" / "psrr" / "ff_hot"
    assert plot_datasheet.run_folder(roots, "psrr", "tt") == tmp_path / "psrr_tt" / "spec" / "psrr" / "tt"
    with pytest.raises(BadRun, match="not run at ss_cold"):
        plot_datasheet.run_folder(roots, "psrr", "ss_cold")


def test_sample_folders_in_sample_order(tmp_path):
    bench = tmp_path / "spec" / "cmrr"
    for name in ("tt_sample_10", "tt_sample_2", "tt_sample_1", "ss_cold_sample_3", "tt"):
        (bench / name).mkdir(parents=True)
    (bench / "tt_sample_4").write_text("not a folder")
    folders = plot_datasheet.sample_folders([tmp_path], "cmrr", "tt")
    assert [folder.name for folder in folders] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_bench_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "cmrr" / "tt").mkdir(parents=True)
    with pytest.raises(BadRun, match="No mismatch sample"):
        plot_datasheet.sample_folders([tmp_path], "cmrr", "tt")


def test_samples_under_two_roots_fail(tmp_path):
    for root in ("first", "second"):
        (tmp_path / root / "spec" / "cmrr" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(BadRun, match="ran under both"):
        plot_datasheet.sample_folders([tmp_path / "first", tmp_path / "second"], "cmrr", "tt")


def write_rejection_curve(folder, rejection, frequency=np.logspace(1, 7, 7)):
    folder.mkdir(parents=True, exist_ok=True)
    rows = "".join(f"{f:.10e} {r:.6f}\n" for f, r in zip(frequency, rejection))
    (folder / "rejection.txt").write_text("frequency rejection_db\n" + rows)


def test_rejection_curve(tmp_path):
    frequency = np.logspace(1, 7, 7)
    rejection = 102 - 20 * np.log10(1 + frequency / 1e3)
    write_rejection_curve(tmp_path, rejection, frequency)
    read_frequency, read_rejection = plot_datasheet.read_rejection(tmp_path)
    assert read_frequency == pytest.approx(frequency)
    assert read_rejection == pytest.approx(rejection, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "frequency rejection_db\n",
    "frequency rejection_db\n10 102\n100\n",
    "frequency rejection_db\n10 102\n100 high\n",
    "frequency rejection_db\n100 102\n10 101\n",
    "frequency psrr_db\n10 102\n100 101\n",
    "10 102\n100 101\n",
])
def test_garbled_rejection_curve_fails(tmp_path, text):
    (tmp_path / "rejection.txt").write_text(text)
    with pytest.raises(BadRun, match=str(tmp_path)):
        plot_datasheet.read_rejection(tmp_path)


def test_missing_rejection_curve_fails(tmp_path):
    with pytest.raises(BadRun, match="rejection.txt is missing"):
        plot_datasheet.read_rejection(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_typical_sample(order):
    frequency = np.logspace(1, 7, 7)
    curves = [(frequency, np.full(7, start)) for start in (90.0, 70.0, 110.0, 80.0, 100.0)][::order]
    worst, typical = plot_datasheet.worst_and_typical(curves)
    assert curves[worst][1][0] == 70.0
    assert curves[typical][1][0] == 90.0


def test_worst_of_no_samples_fails():
    with pytest.raises(BadRun):
        plot_datasheet.worst_and_typical([])
