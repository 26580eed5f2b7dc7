"""Known-answer tests of benches/measure.py."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CLEAN_LOG = """
Circuit: bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 451
Note: Simulation executed from .control section
"""

# As ngspice-45 logs an operating point that failed
FALLBACK_LOG = CLEAN_LOG.replace("No. of Data Rows", """Warning: singular matrix:  check node 1

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

No. of Data Rows""")

# The kit's model set-up at tt, as signoff writes it
KIT_MODELS = [
    ".param MC_MM_SWITCH=0",
    ".param MC_PR_SWITCH=0",
    ".param corner_factor=1",
    ".param process_mc_factor=1",
    ".param mismatch_factor=1",
    *(f".include {{kit}}/{name}" for name in (
        "continuous/parameters_fet_tt.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "corners/tt.spice",
        "corners/tt/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    )),
    ".temp 27",
]


# Helpers

def write_table(path, *columns):
    """Write (name, values) columns as ngspice's wrdata does, a complex vector in two columns."""
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in zip(*data)]
    path.write_text("\n".join(lines) + "\n")


def write_alive(folder, iref_ua=(5.0,), out_error_mv=(1.0,), log=CLEAN_LOG):
    (folder / "run.log").write_text(log)
    write_table(folder / "alive.txt", ("time", np.arange(len(iref_ua)) * 1e-6),
                ("iref_ua", iref_ua), ("out_error_mv", out_error_mv))


def run(bench, folder, monkeypatch, capsys):
    """Run main on a folder, and return its exit code, its figures and its text."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = measure.main(["measure.py", bench])
    text = capsys.readouterr().out
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}
    return code, figures, text


def assert_fails(bench, folder, monkeypatch, capsys):
    code, figures, text = run(bench, folder, monkeypatch, capsys)
    assert code != 0
    assert figures == {}
    assert text.strip()


def ngspice(deck, folder):
    """Run a deck as signoff does, both streams into run.log."""
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       check=True, timeout=120)


# Reader

def test_reader_pairs_complex_columns(tmp_path):
    (tmp_path / "ac.txt").write_text(
        " frequency       v(b)            v(b)            i(v1)           i(v1)\n"
        " 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06\n")
    frequency, voltage, current = measure.read_vectors(tmp_path, "ac.txt", "frequency", "v(b)", "i(v1)")
    assert frequency[0] == 1e3
    assert voltage[0] == pytest.approx(0.999960523 - 0.00628293727j)
    assert current[0] == pytest.approx(-3.94768591e-08 - 6.28293727e-06j)


def test_reader_takes_a_plot_without_scale(tmp_path):
    # wrdata writes the first vector twice when the plot has no scale
    (tmp_path / "alive.txt").write_text(
        " iref_ua         iref_ua         out_error_mv\n"
        " 5.00000000e+00  5.00000000e+00 -2.00000000e+00\n"
        " 6.00000000e+00  6.00000000e+00  1.00000000e+00\n")
    iref_ua, out_error_mv = measure.read_vectors(tmp_path, "alive.txt", "iref_ua", "out_error_mv")
    assert list(iref_ua) == [5, 6]
    assert list(out_error_mv) == [-2, 1]


AC_HEADER = " frequency       out             out             vd              vd\n"


@pytest.mark.parametrize("text", [
    "",
    AC_HEADER,
    AC_HEADER + " 1.0e2 20.0 0.0 1.0 0.0\n 1.0e4 20.0 0.0 1.0\n",
    AC_HEADER + " 1.0e2 20.0 0.0 1.0 0.0\n 1.0e4 20.0 0.0 x 0.0\n",
    AC_HEADER + " 1.0e2 20.0 0.0 1.0 0.0\n 1.0e4 nan 0.0 1.0 0.0\n",
    AC_HEADER + " 1.0e4 20.0 0.0 1.0 0.0\n 1.0e2 20.0 0.0 1.0 0.0\n",
    " 1.0e2 20.0 0.0 1.0 0.0\n 1.0e4 20.0 0.0 1.0 0.0\n",
])
def test_garbled_ac_file_fails(tmp_path, monkeypatch, capsys, text):
    write_alive(tmp_path)
    (tmp_path / "ac.txt").write_text(text)
    assert_fails("ac", tmp_path, monkeypatch, capsys)


# Alive check

def write_ac(folder, gain=20.0):
    frequency = np.logspace(1, 6, 51)
    vd = np.full(len(frequency), 0.5 + 0.5j)
    write_table(folder / "ac.txt", ("frequency", frequency), ("out", gain * vd), ("vd", vd))


def write_noise(folder, density=20e-9):
    frequency = np.logspace(2, 6, 41)
    write_table(folder / "noise.txt", ("frequency", frequency), ("inoise_spectrum", np.full(len(frequency), density)))


def test_alive_circuit_prints(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path, iref_ua=(3.0, 9.5), out_error_mv=(-14.0, 14.0))
    write_noise(tmp_path)
    code, figures, _ = run("noise", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"en_10k": pytest.approx(20.0, rel=1e-6)}


@pytest.mark.parametrize("iref_ua, out_error_mv", [
    ((0.01,), (0.0,)),
    ((12.0,), (0.0,)),
    ((5.0, 0.0), (0.0, 0.0)),
    ((0.0, 5.0), (0.0, 0.0)),
    ((5.0,), (16.0,)),
    ((5.0, 5.0), (1.0, -16.0)),
    ((5.0, 5.0), (-16.0, 1.0)),
])
def test_dead_circuit_prints_nothing(tmp_path, monkeypatch, capsys, iref_ua, out_error_mv):
    write_alive(tmp_path, iref_ua, out_error_mv)
    write_noise(tmp_path)
    assert_fails("noise", tmp_path, monkeypatch, capsys)


def test_transient_fallback_is_dead(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path, log=FALLBACK_LOG)
    write_noise(tmp_path)
    assert_fails("noise", tmp_path, monkeypatch, capsys)


def test_error_line_is_dead(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path, log=CLEAN_LOG + "Error: no such vector v(out)\n")
    write_noise(tmp_path)
    assert_fails("noise", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("out_error_mv, alive", [(-150.0, True), (150.0, True), (-250.0, False), (250.0, False)])
def test_ac_allows_the_offset_of_a_mismatch_sample(tmp_path, monkeypatch, capsys, out_error_mv, alive):
    write_alive(tmp_path, out_error_mv=(out_error_mv,))
    write_ac(tmp_path)
    if alive:
        code, figures, _ = run("ac", tmp_path, monkeypatch, capsys)
        assert code == 0
        assert figures == {"gain": pytest.approx(20.0, rel=1e-6), "peaking_db": pytest.approx(0.0, abs=1e-6)}
    else:
        assert_fails("ac", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("missing", ["run.log", "alive.txt", "ac.txt"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, missing):
    write_alive(tmp_path)
    write_ac(tmp_path)
    (tmp_path / missing).unlink()
    assert_fails("ac", tmp_path, monkeypatch, capsys)


# Transfer

def write_staircase(folder, errors_mv, levels_mv=(-20, -10, 0, 10, 20)):
    """A staircase of 40 us steps, OUT settling on each step to the given error."""
    time, vd, error = [], [], []
    for index, (level, final_mv) in enumerate(zip(levels_mv, errors_mv)):
        start = index * 40e-6
        step_time = start + np.linspace(0.1e-6, 40e-6, 400)
        time += list(step_time)
        vd += [level * 1e-3] * len(step_time)
        # a large error just after each edge, which the measurement must not take
        error += list(final_mv * 1e-3 + 50e-3 * np.exp(-(step_time - start) / 2e-6))
    time, vd, error = np.array(time), np.array(vd), np.array(error)
    vref = np.full(len(time), 0.9)
    write_table(folder / "transfer.txt", ("time", time), ("out", vref + 20 * vd + error), ("vref", vref), ("vd", vd))


@pytest.mark.parametrize("errors_mv, worst", [
    ((1.0, -4.0, 0.5, 2.0, 3.0), 4.0),
    ((3.0, 2.0, 0.5, -4.0, 1.0), 4.0),
    ((6.0, 2.0, 0.5, 1.0, 1.0), 6.0),
    ((1.0, 2.0, 0.5, 1.0, -6.0), 6.0),
])
def test_transfer_worst_step(tmp_path, monkeypatch, capsys, errors_mv, worst):
    write_alive(tmp_path)
    write_staircase(tmp_path, errors_mv)
    code, figures, _ = run("transfer", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["error_mv"] == pytest.approx(worst, abs=1e-4)
    assert figures["steps"] == 5


def test_transfer_averages_whole_chopper_periods(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    write_staircase(tmp_path, (1.0, -2.0, 0.5, 2.0, 3.0))
    columns = np.genfromtxt(tmp_path / "transfer.txt", names=True)
    # a 1 us ripple of 10 mV peak that is at its peak at every step's last sample
    ripple = 10e-3 * np.cos(2 * np.pi * columns["time"] / 1e-6)
    write_table(tmp_path / "transfer.txt", ("time", columns["time"]), ("out", columns["out"] + ripple),
                ("vref", columns["vref"]), ("vd", columns["vd"]))
    code, figures, _ = run("transfer", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["error_mv"] == pytest.approx(3.0, abs=0.1)


def test_transfer_ignores_short_steps():
    time = np.arange(200) * 0.5e-6
    vd = np.where(time < 49.9e-6, 0.0, 0.01)
    vd[(time > 29.9e-6) & (time < 39.9e-6)] = 0.005
    assert list(time[measure.flat_step_ends(time, vd)]) == pytest.approx([29.5e-6, 99.5e-6])


def test_transfer_needs_two_steps(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    write_staircase(tmp_path, (1.0,), levels_mv=(10,))
    assert_fails("transfer", tmp_path, monkeypatch, capsys)


# Start-up

def write_startup(path, settle_us, startup_off_us=None, ramp_end_us=10.0, length_us=100.0, offset_v=1e-3, core=10.0):
    """OUT off until settle_us after the ramp's end, the start-up current off at startup_off_us."""
    time = np.linspace(0, length_us * 1e-6, 1001)
    after = time - ramp_end_us * 1e-6
    vref = np.full(len(time), 0.9)
    vd = np.full(len(time), 0.01)
    out = np.where(after < settle_us * 1e-6, 0.5, 1.1 + offset_v)
    core_ua = np.full(len(time), core)
    startup_off = settle_us if startup_off_us is None else startup_off_us
    startup_ua = np.where(after < startup_off * 1e-6, 5.0, 0.05)
    write_table(path, ("time", time), ("out", out), ("vref", vref), ("vd", vd), ("i_startup_ua", startup_ua),
                ("i_core_ua", core_ua), ("ramp_end", np.full(len(time), ramp_end_us * 1e-6)))


def write_ramps(folder, settles, **others):
    """The three ramp files, each settling at its own time."""
    for index, settle_us in enumerate(settles, start=1):
        write_startup(folder / f"startup_{index}.txt", settle_us, **others)


@pytest.mark.parametrize("settles", [(12.05, 30.05, 5.05), (30.05, 12.05, 5.05), (5.05, 12.05, 30.05)])
def test_startup_worst_file(tmp_path, monkeypatch, capsys, settles):
    write_ramps(tmp_path, settles)
    code, figures, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    # the settle time is that of the last unsettled sample
    assert figures == {"settle_us": pytest.approx(30.0, abs=1e-6)}


def test_startup_waits_for_the_startup_current(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path, (5.05, 5.05, 5.05))
    write_startup(tmp_path / "startup_2.txt", 5.05, startup_off_us=40.05)
    code, figures, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert figures == {"settle_us": pytest.approx(40.0, abs=1e-6)}


@pytest.mark.parametrize("never", [1, 3])
def test_startup_that_never_settles_reads_the_run_length(tmp_path, monkeypatch, capsys, never):
    write_ramps(tmp_path, [200.0 if index == never else 5.05 for index in (1, 2, 3)])
    code, figures, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert figures == {"settle_us": pytest.approx(100.0)}


def test_startup_without_files_fails(tmp_path, monkeypatch, capsys):
    assert_fails("startup", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("lost", ["startup_1.txt", "startup_3.txt"])
def test_startup_with_a_ramp_missing_fails(tmp_path, monkeypatch, capsys, lost):
    write_ramps(tmp_path, (5.05, 5.05, 5.05))
    (tmp_path / lost).unlink()
    assert_fails("startup", tmp_path, monkeypatch, capsys)


def test_startup_with_an_extra_ramp_fails(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path, (5.05, 5.05, 5.05))
    write_startup(tmp_path / "startup_4.txt", 5.05)
    assert_fails("startup", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("offset_v", [0.03, -0.03])
def test_startup_mismatch_settles_on_the_final_value(tmp_path, monkeypatch, capsys, offset_v):
    write_ramps(tmp_path, (12.05, 30.05, 5.05), offset_v=offset_v)
    code, figures, _ = run("startup_mismatch", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"settle_us": pytest.approx(30.0, abs=1e-6)}

    # the same offset never settles against VREF + 20 vd
    code, figures, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert figures == {"settle_us": pytest.approx(100.0)}


@pytest.mark.parametrize("offset_v, core", [(0.3, 10.0), (-0.3, 10.0), (0.001, 0.0), (0.001, 12.0)])
def test_startup_mismatch_holds_the_alive_windows(tmp_path, monkeypatch, capsys, offset_v, core):
    write_ramps(tmp_path, (5.05, 5.05, 5.05))
    write_startup(tmp_path / "startup_2.txt", 5.05, offset_v=offset_v, core=core)
    code, figures, _ = run("startup_mismatch", tmp_path, monkeypatch, capsys)
    assert figures == {"settle_us": pytest.approx(100.0)}


def test_startup_mismatch_of_a_dead_reference_reads_the_run_length(tmp_path, monkeypatch, capsys):
    # OUT parked at its target and the start-up current off, but no core current
    write_ramps(tmp_path, (5.05, 5.05, 5.05))
    write_startup(tmp_path / "startup_3.txt", 0.0, startup_off_us=0.0, core=0.0)
    code, figures, _ = run("startup_mismatch", tmp_path, monkeypatch, capsys)
    assert figures == {"settle_us": pytest.approx(100.0)}


def test_startup_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_ramps(tmp_path, (5.05, 5.05, 5.05))
    (tmp_path / "startup_2.txt").write_text(" time out\n 0.0\n")
    assert_fails("startup", tmp_path, monkeypatch, capsys)


# AC and noise

def test_ac_gain_interpolated_on_log_frequency(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    frequency = np.logspace(1.05, 6.05, 51)
    vd = np.full(len(frequency), -0.3 + 0.4j)
    gain = 20 * (1 + 0.01 * np.log10(frequency / 1e3)) * np.exp(-1j * frequency / 1e6)
    write_table(tmp_path / "ac.txt", ("frequency", frequency), ("out", gain * vd), ("vd", vd))
    code, figures, _ = run("ac", tmp_path, monkeypatch, capsys)
    assert figures == {"gain": pytest.approx(20.0, abs=1e-5), "peaking_db": pytest.approx(20 * np.log10(1.0305), abs=1e-4)}


def test_ac_peaking_of_a_second_order_response(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    frequency = np.logspace(1, 8, 7001)
    ratio = frequency / 3e6
    quality = 2.0
    vd = np.ones(len(frequency), complex)
    write_table(tmp_path / "ac.txt", ("frequency", frequency), ("out", 20 / (1 - ratio**2 + 1j * ratio / quality)), ("vd", vd))
    code, figures, _ = run("ac", tmp_path, monkeypatch, capsys)
    peak = quality / np.sqrt(1 - 1 / (4 * quality**2))
    assert figures["gain"] == pytest.approx(20.0, rel=1e-5)
    assert figures["peaking_db"] == pytest.approx(20 * np.log10(peak), abs=0.01)


def test_ac_outside_sweep_fails(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    frequency = np.logspace(3.1, 6, 31)
    vd = np.ones(len(frequency), complex)
    write_table(tmp_path / "ac.txt", ("frequency", frequency), ("out", 20 * vd), ("vd", vd))
    assert_fails("ac", tmp_path, monkeypatch, capsys)


def test_noise_at_10k(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    frequency = np.logspace(0, 6, 61) * 1.07
    spectrum = 15e-9 * (1 + 0.2 * np.log10(frequency / 10e3))
    write_table(tmp_path / "noise.txt", ("frequency", frequency), ("inoise_spectrum", spectrum))
    code, figures, _ = run("noise", tmp_path, monkeypatch, capsys)
    assert figures == {"en_10k": pytest.approx(15.0, abs=1e-5)}


# HD3

def write_tone(folder, fundamental=0.4, hd3_dbc=None, phase=0.0, length_s=120e-6, step=10e-9):
    """A 50 kHz tone about 0.9 V with HD2, an optional third harmonic, and a distorted start."""
    time = np.arange(round(length_s / step) + 1) * step
    angle = 2 * np.pi * 50e3 * time
    out = 0.9 + fundamental * np.sin(angle) + 1e-3 * np.sin(2 * angle + 1)
    if hd3_dbc is not None:
        out += fundamental * 10 ** (hd3_dbc / 20) * np.sin(3 * angle + phase)
    # the first 40 us are not in the last 4 periods, and must not count
    out += np.where(time < 40e-6, 0.05 * np.sin(3 * angle), 0.0)
    write_table(folder / "hd3.txt", ("time", time), ("out", out))


@pytest.mark.parametrize("hd3_dbc", [-80.0, -100.0])
@pytest.mark.parametrize("phase", [0.0, 1.0, math.pi / 2, 2.5])
def test_hd3_known_harmonic(tmp_path, monkeypatch, capsys, hd3_dbc, phase):
    write_alive(tmp_path)
    write_tone(tmp_path, hd3_dbc=hd3_dbc, phase=phase)
    code, figures, _ = run("hd3", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["fund_vpk"] == pytest.approx(0.4, abs=1e-6)
    assert figures["hd3_dbc"] == pytest.approx(hd3_dbc, abs=0.1)


def test_hd3_floor_of_a_pure_tone(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    write_tone(tmp_path)
    code, figures, _ = run("hd3", tmp_path, monkeypatch, capsys)
    assert figures["hd3_dbc"] <= -140


@pytest.mark.parametrize("levels_dbc", [
    {2: -70.0, 3: -85.0, 5: -95.0, 9: -100.0},
    {2: -90.0, 3: -75.0, 4: -80.0, 7: -88.0},
])
def test_hd2_and_thd_known_harmonics(tmp_path, monkeypatch, capsys, levels_dbc):
    time = np.arange(24001) * 10e-9
    angle = 2 * np.pi * 50e3 * time
    out = 0.9 + 0.4 * np.sin(angle)
    for harmonic, level in levels_dbc.items():
        out += 0.4 * 10 ** (level / 20) * np.sin(harmonic * angle + 0.3 * harmonic)
    # the tenth harmonic lies outside THD's sum
    out += 0.04 * np.sin(10 * angle)
    write_alive(tmp_path)
    write_table(tmp_path / "hd3.txt", ("time", time), ("out", out))
    code, figures, _ = run("hd3", tmp_path, monkeypatch, capsys)

    thd = 10 * math.log10(sum(10 ** (level / 10) for level in levels_dbc.values()))
    assert code == 0
    assert figures["hd2_dbc"] == pytest.approx(levels_dbc[2], abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(levels_dbc[3], abs=0.05)
    assert figures["thd_dbc"] == pytest.approx(thd, abs=0.05)


def test_hd3_weak_tone_prints_no_hd3(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    write_tone(tmp_path, fundamental=0.2, hd3_dbc=-80)
    code, figures, _ = run("hd3", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"fund_vpk": pytest.approx(0.2, abs=1e-6)}


def test_hd3_short_record_fails(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    write_tone(tmp_path, length_s=75e-6)
    assert_fails("hd3", tmp_path, monkeypatch, capsys)


def test_hd3_uneven_grid_fails(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    time = np.arange(24001) * 10e-9
    time[12000] += 3e-9
    write_table(tmp_path / "hd3.txt", ("time", time), ("out", 0.4 * np.sin(2 * np.pi * 50e3 * time)))
    assert_fails("hd3", tmp_path, monkeypatch, capsys)


def test_hd3_floor_of_the_bench_settings(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    models = "\n".join(line.format(kit=kit) for line in KIT_MODELS)
    deck = (CASES / "hd3_floor.sp").read_text().replace("* KIT_MODELS", models)
    (tmp_path / "hd3_floor.sp").write_text(deck)
    ngspice(tmp_path / "hd3_floor.sp", tmp_path)

    time, out = measure.read_vectors(tmp_path, "hd3.txt", "time", "out")
    fundamental, *harmonics = measure.harmonic_amplitudes(time, out, 50e3, measure.HD3_PERIODS, range(1, measure.THD_HARMONICS + 1))
    assert fundamental == pytest.approx(0.4, rel=0.01)
    assert max(20 * math.log10(amplitude / fundamental) for amplitude in harmonics) <= -120


# Offset

@pytest.mark.parametrize("out_error_mv, vos_mv", [(-8.0, -0.4), (150.0, 7.5)])
def test_offset(tmp_path, monkeypatch, capsys, out_error_mv, vos_mv):
    write_alive(tmp_path, out_error_mv=(out_error_mv,))
    code, figures, _ = run("offset", tmp_path, monkeypatch, capsys)
    assert figures == {"vos_mv": pytest.approx(vos_mv, abs=1e-6)}


@pytest.mark.parametrize("out_error_mv", [(250.0,), (1.0, 2.0)])
def test_offset_fails(tmp_path, monkeypatch, capsys, out_error_mv):
    write_alive(tmp_path, iref_ua=(10.0,) * len(out_error_mv), out_error_mv=out_error_mv)
    assert_fails("offset", tmp_path, monkeypatch, capsys)


# Loop

def write_probe(folder, loop_gain, frequency, orientation=1):
    """Both probe runs of an amplifier with 100 Ohm output driving 10 kOhm || 10 pF, for a given loop gain.

    The amplifier side drives -k v(out) through its output conductance g into amp_out and the
    load y sits on out, so the loop gain is k g / (g + y). The probe's own equations then give
    the runs: a 1 V source from amp_out to out (from out to amp_out for orientation -1), then
    1 A into amp_out.
    """
    g = 1 / 100
    y = 1 / 10e3 + 2j * np.pi * frequency * 10e-12
    k = loop_gain * (g + y) / g
    v_out_vi = -orientation * g / (g * (k + 1) + y)
    v_amp_vi = v_out_vi + orientation
    i_probe_vi = orientation * y * v_out_vi
    v_amp_ii = v_out_ii = 1 / (g * (k + 1) + y)
    i_probe_ii = orientation * y * v_out_ii
    write_table(folder / "loop.txt", ("frequency", frequency), ("v_amp_vi", v_amp_vi), ("v_out_vi", v_out_vi),
                ("i_probe_vi", i_probe_vi), ("v_amp_ii", v_amp_ii), ("v_out_ii", v_out_ii),
                ("i_probe_ii", i_probe_ii))


FREQUENCY = np.logspace(0, 9, 451)


def two_pole(frequency, dc_gain):
    return dc_gain / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))


def test_loop_two_poles(tmp_path, monkeypatch, capsys):
    # The gain puts the crossover exactly on the 1 MHz pole, which then gives 45 degrees
    write_alive(tmp_path)
    write_probe(tmp_path, two_pole(FREQUENCY * 1.013, math.sqrt(2 * (1 + 1000 ** 2))), FREQUENCY * 1.013)
    code, figures, _ = run("loop", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(135 - math.degrees(math.atan(1000)), abs=0.05)
    assert figures["crossover_mhz"] == pytest.approx(1.0, rel=1e-3)


def test_loop_that_never_crosses_fails(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    write_probe(tmp_path, two_pole(FREQUENCY, 0.5), FREQUENCY)
    assert_fails("loop", tmp_path, monkeypatch, capsys)


def test_loop_that_crosses_three_times_fails(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    resonance = 1 / (1 + 1j * FREQUENCY / (40 * 5e6) - (FREQUENCY / 5e6) ** 2)
    write_probe(tmp_path, 1000 / (1 + 1j * FREQUENCY / 1e3) * resonance, FREQUENCY)
    assert_fails("loop", tmp_path, monkeypatch, capsys)


def test_loop_with_positive_feedback_fails(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    write_probe(tmp_path, -two_pole(FREQUENCY, 1000), FREQUENCY)
    assert_fails("loop", tmp_path, monkeypatch, capsys)


def test_loop_with_reversed_probe_fails(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    write_probe(tmp_path, two_pole(FREQUENCY, 1000), FREQUENCY, orientation=-1)
    assert_fails("loop", tmp_path, monkeypatch, capsys)


def test_loop_with_the_voltage_left_on_fails(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    write_probe(tmp_path, two_pole(FREQUENCY, 1000), FREQUENCY)
    names = ("frequency", "v_amp_vi", "v_out_vi", "i_probe_vi", "v_amp_ii", "v_out_ii", "i_probe_ii")
    frequency, *voltage_run, v_amp_ii, v_out_ii, i_probe_ii = measure.read_vectors(tmp_path, "loop.txt", *names)
    both_on = [value + added for value, added in zip((v_amp_ii, v_out_ii, i_probe_ii), voltage_run)]
    write_table(tmp_path / "loop.txt", *zip(names, (frequency, *voltage_run, *both_on)))
    assert_fails("loop", tmp_path, monkeypatch, capsys)


def ideal_loop_gain(frequency):
    """The loop gain of tests/cases/measure_loop.sp, from its element values."""
    s = 2j * np.pi * frequency
    amplifier = 1e5 / ((1 + s * 1e3 * 1.6e-6) * (1 + s * 1e3 * 160e-12))
    load = 1 / (1 / 10e3 + 1 / 21e3 + s * 10e-12)
    return amplifier * (1e3 / 21e3) * load / (100 + load)


def test_loop_of_an_ideal_amplifier_in_ngspice(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "measure_loop.sp", tmp_path)
    ngspice(tmp_path / "measure_loop.sp", tmp_path)
    code, figures, _ = run("loop", tmp_path, monkeypatch, capsys)
    assert code == 0

    crossover = brentq(lambda frequency: abs(ideal_loop_gain(frequency)) - 1, 1e3, 1e8)
    margin = 180 + math.degrees(np.angle(ideal_loop_gain(crossover)))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


# Supply

def test_supply_time_weighted_mean(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    # sparse samples at 200 uA and dense ones at 600 uA: a plain mean of the samples reads high
    time = np.concatenate((np.linspace(0, 89e-6, 90), np.linspace(90e-6, 95e-6, 6), np.linspace(95.001e-6, 100e-6, 500)))
    idd_ua = np.concatenate((np.full(90, 1000.0), np.full(6, 200.0), np.full(500, 600.0)))
    write_table(tmp_path / "supply.txt", ("time", time), ("idd_ua", idd_ua))
    code, figures, _ = run("supply", tmp_path, monkeypatch, capsys)
    assert figures == {"idd_ua": pytest.approx(400.0, abs=0.5)}


def test_supply_short_run_fails(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    time = np.linspace(0, 5e-6, 50)
    write_table(tmp_path / "supply.txt", ("time", time), ("idd_ua", np.full(50, 400.0)))
    assert_fails("supply", tmp_path, monkeypatch, capsys)


# Chopper

def write_chop(folder, residual_uv=4.0, offset_mv=0.1, ripple_mv=12.0, length_us=24.0, second_fclk=0.0):
    """A chopped run: P - N and OUT as square waves of 1 us about their means, sampled unevenly.

    o1 - dg is a square wave about 2 mV. la - lb swings between +3 mV while LOAD1_N is low (la
    feeds o1's cascode) and -3 mV while it is high, so the o1 side's drain sits 3 mV above dg's.
    """
    write_alive(folder)
    coarse = np.arange(round((length_us - 3.0) * 100)) * 10e-9
    time = np.concatenate((coarse, (length_us - 3.0) * 1e-6 + np.arange(3001) * 1e-9))
    # edges 2.5 ns after each half period, between samples, so that rising and falling edges cancel
    square = np.sign(np.sin(2 * np.pi * (time - 2.5e-9) / 1e-6))
    vref = np.full(len(time), 0.9)
    out = vref + 20 * offset_mv * 1e-3 + ripple_mv * 1e-3 / 2 * square
    load1_n = (square < 0).astype(float)
    write_table(folder / "chop.txt", ("time", time), ("input_uv", residual_uv + 300.0 * square), ("out", out),
                ("vref", vref), ("idd_ua", np.full(len(time), 401.0)), ("o1_dg_mv", 2.0 + 0.5 * square),
                ("la_lb_mv", 3.0 * square), ("load1_n", load1_n), ("second_fclk", np.full(len(time), second_fclk)))


def write_chop_second(folder, residual_uv=6.0, fclk=4e6, periods=10):
    """The second run at CLK = fclk: P - N as a square wave of the chopper's period about its mean."""
    period = 2 / fclk
    time = np.linspace(0, 4e-6 + periods * period, 20001)
    square = np.sign(np.sin(2 * np.pi * (time - 0.25e-9) / period))
    write_table(folder / "chop_second.txt", ("time", time), ("input_uv", residual_uv + 300.0 * square),
                ("fclk", np.full(len(time), fclk)))


def test_chop_known_answer(tmp_path, monkeypatch, capsys):
    write_chop(tmp_path)
    code, figures, _ = run("chop", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["residual_uv"] == pytest.approx(4.0, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(0.1, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(401.0)
    assert figures["periods"] == 20
    assert figures["o1_dg_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["mirror_drains_mv"] == pytest.approx(3.0, abs=0.05)
    assert "residual_second_uv" not in figures


def test_chop_second_clock(tmp_path, monkeypatch, capsys):
    write_chop(tmp_path, second_fclk=4e6)
    write_chop_second(tmp_path)
    code, figures, _ = run("chop", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["residual_uv"] == pytest.approx(4.0, abs=0.05)
    assert figures["second_fclk_mhz"] == pytest.approx(4.0)
    assert figures["residual_second_uv"] == pytest.approx(6.0, abs=0.05)


def test_chop_second_clock_missing_fails(tmp_path, monkeypatch, capsys):
    write_chop(tmp_path, second_fclk=4e6)
    assert_fails("chop", tmp_path, monkeypatch, capsys)


def test_chop_second_clock_short_run_fails(tmp_path, monkeypatch, capsys):
    write_chop(tmp_path, second_fclk=4e6)
    write_chop_second(tmp_path, periods=8)
    assert_fails("chop", tmp_path, monkeypatch, capsys)


def test_chop_offset_run_of_ten_periods(tmp_path, monkeypatch, capsys):
    write_chop(tmp_path, residual_uv=-3.0, length_us=14.0)
    code, figures, _ = run("chop", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["periods"] == 10
    assert figures["residual_uv"] == pytest.approx(-3.0, abs=0.05)


def test_chop_short_run_fails(tmp_path, monkeypatch, capsys):
    write_chop(tmp_path, length_us=13.5)
    assert_fails("chop", tmp_path, monkeypatch, capsys)


# Enable

def write_enable(folder, window_ua=(0.2, 0.8), out_peak_v=0.02, wake_us=4.05, disabled_us=50.0, offset_v=1e-3,
                 op_ua=0.3):
    """An enabled run that EN turns off at 5 us for disabled_us, then wakes.

    The window's two halves draw window_ua, sampled ten times more densely in the second, and an
    earlier edge current of 50 uA sits outside the window. OUT peaks once inside the window.
    """
    write_alive(folder)
    start = 5e-6
    stop = start + disabled_us * 1e-6
    time = np.unique(np.concatenate((np.linspace(0, stop - 10e-6, 501), np.linspace(stop - 10e-6, stop + 20e-6, 3001))))
    idd_ua = np.where(time < start, 400.0, 50.0)
    idd_ua = np.where(time >= stop - 25e-6, window_ua[0], idd_ua)
    idd_ua = np.where(time > stop - 10e-6, window_ua[1], idd_ua)
    idd_ua = np.where(time > stop, 400.0, idd_ua)
    out = np.where((time >= start) & (time <= stop), 0.005, 1.3)
    out[np.argmin(np.abs(time - (stop - 5e-6)))] = out_peak_v
    write_table(folder / "disabled.txt", ("time", time), ("out", out), ("idd_ua", idd_ua),
                ("iref_pin_ua", np.full(len(time), 16.1)), ("disable_start", np.full(len(time), start)),
                ("disable_end", np.full(len(time), stop)))
    (folder / "disabled_op.txt").write_text(f"idd_ua out\n{op_ua} 0.004\n")
    write_startup(folder / "wakeup.txt", wake_us, ramp_end_us=stop * 1e6 + 0.1, length_us=stop * 1e6 + 20.0,
                  offset_v=offset_v)


def test_enable_known_answer(tmp_path, monkeypatch, capsys):
    write_enable(tmp_path)
    code, figures, _ = run("enable", tmp_path, monkeypatch, capsys)
    assert code == 0
    # the time-weighted mean of the window's halves, not the mean of its samples
    assert figures["disabled_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["disabled_out_v"] == pytest.approx(0.02)
    assert figures["disabled_op_ua"] == pytest.approx(0.3)
    assert figures["vref_pin_enabled_ua"] == pytest.approx(16.1)
    assert figures["vref_pin_disabled_ua"] == pytest.approx(16.1)
    assert figures["wakeup_us"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("window_ua, mean", [((0.9, 0.1), 0.5), ((3.0, 1.0), 2.0)])
def test_enable_window_in_both_orders(tmp_path, monkeypatch, capsys, window_ua, mean):
    write_enable(tmp_path, window_ua=window_ua)
    code, figures, _ = run("enable", tmp_path, monkeypatch, capsys)
    assert figures["disabled_ua"] == pytest.approx(mean, rel=1e-3)


def test_enable_wakeup_that_never_settles_reads_the_run_length(tmp_path, monkeypatch, capsys):
    write_enable(tmp_path, wake_us=40.0)
    code, figures, _ = run("enable", tmp_path, monkeypatch, capsys)
    assert figures["wakeup_us"] == pytest.approx(75.0)


def test_enable_short_disabled_span_fails(tmp_path, monkeypatch, capsys):
    write_enable(tmp_path, disabled_us=40.0)
    assert_fails("enable", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("lost", ["disabled.txt", "disabled_op.txt", "wakeup.txt", "alive.txt"])
def test_enable_missing_file_fails(tmp_path, monkeypatch, capsys, lost):
    write_enable(tmp_path)
    (tmp_path / lost).unlink()
    assert_fails("enable", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("text", ["idd_ua out\n", "idd_ua out\n0.3 0.004\n0.4 0.004\n", "idd_ua out\n0.3 nan\n"])
def test_enable_garbled_operating_point_fails(tmp_path, monkeypatch, capsys, text):
    write_enable(tmp_path)
    (tmp_path / "disabled_op.txt").write_text(text)
    assert_fails("enable", tmp_path, monkeypatch, capsys)


def test_enable_of_a_dead_circuit_prints_nothing(tmp_path, monkeypatch, capsys):
    write_enable(tmp_path)
    write_alive(tmp_path, iref_ua=(0.0,))
    assert_fails("enable", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("offset_v", [0.03, -0.03])
def test_enable_mismatch_settles_on_the_final_value(tmp_path, monkeypatch, capsys, offset_v):
    write_enable(tmp_path, offset_v=offset_v)
    code, figures, _ = run("enable_mismatch", tmp_path, monkeypatch, capsys)
    assert figures["wakeup_us"] == pytest.approx(4.0, abs=0.05)
    code, figures, _ = run("enable", tmp_path, monkeypatch, capsys)
    assert figures["wakeup_us"] == pytest.approx(75.0)


def write_toggle(folder, settles, dwell_ua=(4.0, 2.0)):
    """Six cases settling at their own times, and a dwell whose halves draw dwell_ua."""
    for index, settle_us in enumerate(settles, start=1):
        write_startup(folder / f"toggle_{index}.txt", settle_us, ramp_end_us=3.0 * index)
    time = np.linspace(0, 100e-6, 1001)
    idd_ua = np.where(time < 60e-6, dwell_ua[0], dwell_ua[1])
    write_table(folder / "dwell.txt", ("time", time), ("idd_ua", idd_ua),
                ("dwell_start", np.full(len(time), 55e-6)), ("dwell_end", np.full(len(time), 65e-6)))


@pytest.mark.parametrize("settles", [(9.05, 1.05, 1.05, 1.05, 1.05, 2.05), (2.05, 1.05, 1.05, 1.05, 1.05, 9.05)])
def test_toggle_worst_case(tmp_path, monkeypatch, capsys, settles):
    write_toggle(tmp_path, settles)
    code, figures, _ = run("toggle", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["wakeup_us"] == pytest.approx(9.0, abs=1e-6)
    # the second half of the dwell only
    assert figures["dwell_supply_ua"] == pytest.approx(2.0)


@pytest.mark.parametrize("lost", ["toggle_1.txt", "toggle_6.txt", "dwell.txt"])
def test_toggle_missing_file_fails(tmp_path, monkeypatch, capsys, lost):
    write_toggle(tmp_path, (1.05,) * 6)
    (tmp_path / lost).unlink()
    assert_fails("toggle", tmp_path, monkeypatch, capsys)


def test_toggle_extra_case_fails(tmp_path, monkeypatch, capsys):
    write_toggle(tmp_path, (1.05,) * 6)
    write_startup(tmp_path / "toggle_7.txt", 1.05)
    assert_fails("toggle", tmp_path, monkeypatch, capsys)


def test_toggle_dwell_outside_the_run_fails(tmp_path, monkeypatch, capsys):
    write_toggle(tmp_path, (1.05,) * 6)
    time = np.linspace(0, 60e-6, 601)
    write_table(tmp_path / "dwell.txt", ("time", time), ("idd_ua", np.full(len(time), 2.0)),
                ("dwell_start", np.full(len(time), 55e-6)), ("dwell_end", np.full(len(time), 65e-6)))
    assert_fails("toggle", tmp_path, monkeypatch, capsys)


# Command line

def test_command_line_exit_codes(tmp_path):
    write_alive(tmp_path, iref_ua=(0.0,))
    command = [sys.executable, str(ROOT / "benches" / "measure.py")]
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}

    dead = subprocess.run(command + ["offset"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert dead.returncode == 1
    assert " = " not in dead.stdout and "dead" in dead.stdout

    unknown = subprocess.run(command + ["gain"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert unknown.returncode == 2


# Headroom

def write_headroom(folder, margins):
    rows = "".join(f"{case} {device} {margin}\n" for case, device, margin in margins)
    (folder / "headroom.txt").write_text("case device margin_v\n" + rows)


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_picks_the_smallest_margin(tmp_path, monkeypatch, capsys, order):
    write_alive(tmp_path)
    write_headroom(tmp_path, [("42.5m", "xamp.xtail", 0.31), ("55m", "xamp.xout", 0.042), ("30m", "xamp.xsinkout", 0.2)][::order])
    code, figures, _ = run("headroom", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"headroom_min_mv": pytest.approx(42.0)}


def test_headroom_keeps_the_sign_of_a_device_in_triode(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path)
    write_headroom(tmp_path, [("42.5m", "xamp.xtail", 0.31), ("42.5m", "xamp.xinp", -0.02)])
    code, figures, _ = run("headroom", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"headroom_min_mv": pytest.approx(-20.0)}


@pytest.mark.parametrize("text", [
    None,
    "",
    "case device margin_v\n",
    "device margin_v\n42.5m xamp.xtail 0.3\n",
    "case device margin_v\n42.5m xamp.xtail\n",
    "case device margin_v\n42.5m xamp.xtail 0.3 0.1\n",
    "case device margin_v\n42.5m xamp.xtail nan\n",
    "case device margin_v\n42.5m xamp.xtail x\n",
])
def test_garbled_headroom_file_fails(tmp_path, monkeypatch, capsys, text):
    write_alive(tmp_path)
    if text is not None:
        (tmp_path / "headroom.txt").write_text(text)
    assert_fails("headroom", tmp_path, monkeypatch, capsys)


def test_dead_headroom_run_prints_nothing(tmp_path, monkeypatch, capsys):
    write_alive(tmp_path, iref_ua=(0.01,))
    write_headroom(tmp_path, [("42.5m", "xamp.xtail", 0.31)])
    assert_fails("headroom", tmp_path, monkeypatch, capsys)


# Rejection

SUPPLY_ENDS = ((1.71, 0.2), (1.98, -0.07))
COMMON_MODE_ENDS = ((0.02, -1.0), (0.065, 0.35))
REJECTION_FREQUENCY = np.logspace(1, 7, 121)


def source_gain(frequency):
    """OUT per volt of the source: 0.1 mV/V at low frequency, a zero at 1 kHz."""
    return 1e-4 * (1 + 1j * frequency / 1e3)


def write_rejection(folder, bench, ends, out_error_mv=(1.0,), swapped=False, frequency=REJECTION_FREQUENCY):
    """A rejection run: the corner's point and the range's two ends alive, the ends' OUT and both ac runs."""
    ends_file, source = {"psrr": ("supply_ends.txt", "vdd"), "cmrr": ("cm_ends.txt", "cm")}[bench]
    end_errors = [error for _, error in ends]
    write_alive(folder, iref_ua=(5.0, 5.0, 5.0), out_error_mv=tuple(out_error_mv) + tuple(end_errors))
    (folder / ends_file).write_text(f"{source} out_error_mv\n" + "".join(f"{value:g} {error:g}\n" for value, error in ends))
    out_source = source_gain(frequency)
    out_diff = 20 / (1 + 1j * frequency / 2e6)
    if swapped:
        out_source, out_diff = out_diff, out_source
    write_table(folder / f"{bench}.txt", ("frequency", frequency), ("out_source", out_source), ("out_diff", out_diff))


def expected_rejection_db(frequency):
    return 20 * np.log10(np.abs(20 / (1 + 1j * frequency / 2e6) / source_gain(frequency)))


@pytest.mark.parametrize("order", [1, -1])
def test_psrr_known_answer(tmp_path, monkeypatch, capsys, order):
    # OUT falls by 0.27 mV over the 0.27 V range, so the input moves by -13.5 uV: -0.05 mV/V
    write_rejection(tmp_path, "psrr", SUPPLY_ENDS[::order])
    code, figures, _ = run("psrr", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["dc_mv_per_v"] == pytest.approx(-0.05, rel=1e-4)
    assert figures["rejection_10_db"] == pytest.approx(expected_rejection_db(10.0), abs=1e-3)
    assert figures["rejection_100k_db"] == pytest.approx(expected_rejection_db(100e3), abs=0.01)
    assert figures["rejection_100k_db"] == pytest.approx(66.01, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_cmrr_known_answer(tmp_path, monkeypatch, capsys, order):
    # OUT rises by 1.35 mV over the 45 mV range: +1.5 mV/V at the input
    write_rejection(tmp_path, "cmrr", COMMON_MODE_ENDS[::order], out_error_mv=(-150.0,))
    code, figures, _ = run("cmrr", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["dc_mv_per_v"] == pytest.approx(1.5, rel=1e-4)
    assert figures["rejection_10_db"] == pytest.approx(106.02, abs=0.01)


def test_rejection_curve_is_written(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, "psrr", SUPPLY_ENDS)
    run("psrr", tmp_path, monkeypatch, capsys)
    frequency, rejection = measure.read_vectors(tmp_path, measure.REJECTION_CURVE, "frequency", "rejection_db")
    assert frequency == pytest.approx(REJECTION_FREQUENCY)
    assert rejection == pytest.approx(expected_rejection_db(REJECTION_FREQUENCY), abs=1e-5)


def test_rejection_with_swapped_runs_fails(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, "psrr", SUPPLY_ENDS, swapped=True)
    assert_fails("psrr", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("bench, ends", [
    ("psrr", ((1.71, 0.2),)),
    ("psrr", ((1.8, 0.2), (1.98, -0.07))),
    ("psrr", ((1.71, 0.2), (1.98, -0.07), (1.8, 0.1))),
    ("cmrr", ((0.0425, -1.0), (0.065, 0.35))),
])
def test_rejection_at_wrong_ends_fails(tmp_path, monkeypatch, capsys, bench, ends):
    write_rejection(tmp_path, bench, ends)
    # alive.txt keeps three rows, so that only the ends file is wrong
    write_alive(tmp_path, iref_ua=(5.0, 5.0, 5.0), out_error_mv=(1.0, 1.0, 1.0))
    assert_fails(bench, tmp_path, monkeypatch, capsys)


def test_rejection_needs_three_alive_points(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, "psrr", SUPPLY_ENDS)
    write_alive(tmp_path)
    assert_fails("psrr", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("missing", ["run.log", "alive.txt", "supply_ends.txt", "psrr.txt"])
def test_rejection_missing_file_fails(tmp_path, monkeypatch, capsys, missing):
    write_rejection(tmp_path, "psrr", SUPPLY_ENDS)
    (tmp_path / missing).unlink()
    assert_fails("psrr", tmp_path, monkeypatch, capsys)
    assert not (tmp_path / measure.REJECTION_CURVE).exists()


@pytest.mark.parametrize("file_name, text", [
    ("supply_ends.txt", ""),
    ("supply_ends.txt", "vdd out_error_mv\n"),
    ("supply_ends.txt", "vdd out_error_mv\n1.71 0.2\n1.98\n"),
    ("supply_ends.txt", "vdd out_error_mv\n1.71 0.2\n1.98 x\n"),
    ("supply_ends.txt", "vdd out\n1.71 0.2\n1.98 -0.07\n"),
    ("psrr.txt", " frequency out_source out_source out_diff out_diff\n 10 1e-4 0 20 0\n 1e5 1e-2\n"),
    ("psrr.txt", " frequency out_source out_diff\n 10 1e-4 20\n 1e7 1e-2 20\n"),
    ("psrr.txt", " frequency out_source out_source out_diff out_diff\n 1e7 1e-4 0 20 0\n 10 1e-2 0 20 0\n"),
    ("psrr.txt", " frequency out_source out_source out_diff out_diff\n 10 0 0 20 0\n 1e7 1e-2 0 20 0\n"),
])
def test_garbled_rejection_file_fails(tmp_path, monkeypatch, capsys, file_name, text):
    write_rejection(tmp_path, "psrr", SUPPLY_ENDS)
    (tmp_path / file_name).write_text(text)
    assert_fails("psrr", tmp_path, monkeypatch, capsys)


def test_rejection_outside_the_sweep_fails(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, "psrr", SUPPLY_ENDS, frequency=np.logspace(1, 4.9, 60))
    assert_fails("psrr", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("bench, iref_ua, out_error_mv", [
    ("psrr", (5.0, 0.01, 5.0), (1.0, 1.0, 1.0)),
    ("psrr", (5.0, 5.0, 5.0), (1.0, 1.0, 16.0)),
    ("cmrr", (5.0, 5.0, 0.0), (1.0, 1.0, 1.0)),
    ("cmrr", (5.0, 5.0, 5.0), (-250.0, 1.0, 1.0)),
])
def test_dead_rejection_run_prints_nothing(tmp_path, monkeypatch, capsys, bench, iref_ua, out_error_mv):
    write_rejection(tmp_path, bench, SUPPLY_ENDS if bench == "psrr" else COMMON_MODE_ENDS)
    write_alive(tmp_path, iref_ua=iref_ua, out_error_mv=out_error_mv)
    assert_fails(bench, tmp_path, monkeypatch, capsys)


def ideal_source_gain(frequency):
    """OUT per volt of supply of tests/cases/rejection_harness.sp, from its element values."""
    high_pass = 2j * np.pi * frequency * 15.9155e3 * 1e-9
    return -0.4e-3 + 4e-3 * high_pass / (1 + high_pass)


@pytest.mark.parametrize("bench", ["psrr", "cmrr"])
def test_rejection_decks_on_an_ideal_core_in_ngspice(tmp_path, monkeypatch, capsys, bench):
    # The bench's own deck, with the core and harness replaced by an ideal stand-in
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    includes = ".include ../spice/jarlin.spice\n.include harness.inc\n"
    assert includes in deck
    shutil.copy(CASES / "rejection_harness.sp", tmp_path)
    (tmp_path / f"{bench}.sp").write_text(deck.replace(includes, ".include rejection_harness.sp\n"))
    ngspice(tmp_path / f"{bench}.sp", tmp_path)
    code, figures, _ = run(bench, tmp_path, monkeypatch, capsys)
    assert code == 0

    if bench == "psrr":
        assert figures["dc_mv_per_v"] == pytest.approx(-0.02, rel=1e-3)
        for name, frequency in measure.REJECTION_FREQUENCIES_HZ.items():
            expected = 20 * math.log10(20 / abs(ideal_source_gain(frequency)))
            assert figures[name] == pytest.approx(expected, abs=0.01)
    else:
        assert figures["dc_mv_per_v"] == pytest.approx(0.1, rel=1e-3)
        assert figures["rejection_10_db"] == pytest.approx(80.0, abs=0.01)
