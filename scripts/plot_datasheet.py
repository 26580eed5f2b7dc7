#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of a sign-off run."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from reading import GAIN, BadRun, read_vectors, require_complex, require_increasing  # noqa: E402
from rejection import REJECTION_CURVE  # noqa: E402
from response import HD3_FREQUENCY_HZ, loop, tian_loop_gain  # noqa: E402
from settling import STARTUP_FILES, TOGGLE_FILES  # noqa: E402

DEFAULT_ROOT = ROOT / "build/signoff/jarlin"
DEFAULT_OUT = ROOT / "doc/figures"

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
RAMPS = ("10 us ramp", "1 ms ramp", "step at t = 0")
TOGGLES = ("low 100 ns", "VDD/2 for 200 ns", "low 2 us", "low 20 us", "100 us edge", "low through the ramp")

NOISE_LIMIT_NV = 25.0
NOISE_FREQUENCY_HZ = 10e3
NOISE_KINDS = ("thermal", "flicker", "resistor")
NOISE_COLOURS = {"thermal": "tab:orange", "flicker": "tab:purple", "resistor": "tab:green"}
NOISE_BARS = 12

HD3_LIMIT_DBC = -60.0
HD3_STRETCH_DBC = -70.0
HD3_SWING_VPP = 0.8

# signoff keeps what a command bench prints in command.log, and a run.log is read as well
MODEL_LOGS = ("command.log", "run.log")
TRANSISTOR_HD3 = re.compile(r"(?m)^\s*hd3_transistor_dbc\s*=\s*(\S+)\s*$")

# Rejection limits: 100 kHz supply rejection, and the common-mode one at DC (1 mV/V)
PSRR_LIMIT_DB = 40.0
PSRR_FREQUENCY_HZ = 100e3
CMRR_LIMIT_DB = 60.0

MAX_PNG_BYTES = 150_000

PLOTS = ("gain", "noise", "loop", "startup", "hd3", "rejection", "enable", "chop")

# The chopper plot reads one mismatch sample of the chop_mismatch bench run with CHOP low and high
# (make plot-chop), over its last few chopper periods
CHOP_FOLDERS = {"CHOP low": "tt_chop_0.0_periods_10_sample_1", "CHOP high": "tt_chop_1.0_periods_10_sample_1"}
CHOP_SHOWN_S = 4e-6


# Run folders

def bench_roots(roots, bench):
    """The roots under which the bench ran."""
    found = [root for root in roots if (root / "spec" / bench).is_dir()]
    if not found:
        raise BadRun(f"No run of the {bench} bench under {', '.join(str(root) for root in roots)}.")
    return found


def one_root(found, bench, what):
    if len(found) > 1:
        raise BadRun(f"The {bench} bench ran under both {found[0]} and {found[1]} ({what}), so give only one of them.")
    return found[0]


def run_folder(roots, bench, corner):
    """The bench's run folder at the corner. Each corner may come from its own root, as signoff sim leaves them."""
    found = bench_roots(roots, bench)
    holding = [root for root in found if (root / "spec" / bench / corner).is_dir()]
    if not holding:
        raise BadRun(f"{found[0] / 'spec' / bench / corner} is missing, so the {bench} bench has not run at {corner}.")
    return one_root(holding, bench, f"at {corner}") / "spec" / bench / corner


def sample_folders(roots, bench, corner):
    """The run folders of the bench's mismatch samples at the corner, in sample order."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = bench_roots(roots, bench)
    holding = [root for root in found if any(pattern.match(path.name) for path in (root / "spec" / bench).iterdir())]
    if not holding:
        raise BadRun(f"No mismatch sample of the {bench} bench at {corner} under {', '.join(str(root) for root in found)}.")
    folder = one_root(holding, bench, f"its samples at {corner}") / "spec" / bench
    samples = [(int(match[1]), path) for path in folder.iterdir() if (match := pattern.match(path.name)) and path.is_dir()]
    return [path for _, path in sorted(samples)]


def vectors(folder, file_name, *names):
    try:
        return read_vectors(folder, file_name, *names)
    except BadRun as reason:
        raise BadRun(f"{folder}: {reason}") from None


def rising(folder, file_name, name, values):
    try:
        require_increasing(file_name, name, values)
    except BadRun as reason:
        raise BadRun(f"{folder}: {reason}") from None


# Bench readers

def read_ac(folder):
    """Frequency and the complex closed-loop gain OUT/vd."""
    frequency, out, vd = vectors(folder, "ac.txt", "frequency", "out", "vd")
    rising(folder, "ac.txt", "frequency", frequency)
    try:
        require_complex("ac.txt", out=out, vd=vd)
    except BadRun as reason:
        raise BadRun(f"{folder}: {reason}") from None
    if np.any(vd == 0):
        raise BadRun(f"{folder}: ac.txt has a zero vd, so the gain is undefined there.")
    return frequency, out / vd


def read_noise(folder):
    """Frequency and the input-referred noise density in V/rtHz."""
    frequency, density = vectors(folder, "noise.txt", "frequency", "inoise_spectrum")
    rising(folder, "noise.txt", "frequency", frequency)
    if np.any(density <= 0):
        raise BadRun(f"{folder}: noise.txt holds a density that is not positive.")
    return frequency, density


def read_loop(folder):
    """Frequency, the complex loop gain, and the phase margin and crossover that measure.py finds."""
    names = ("frequency", "v_amp_vi", "i_probe_vi", "v_amp_ii", "i_probe_ii")
    frequency, v_amp_vi, i_probe_vi, v_amp_ii, i_probe_ii = vectors(folder, "loop.txt", *names)
    try:
        figures = loop(folder)
    except BadRun as reason:
        raise BadRun(f"{folder}: {reason}") from None
    return frequency, tian_loop_gain(v_amp_vi, i_probe_vi, v_amp_ii, i_probe_ii), figures


def read_startup(folder):
    """Time, OUT and its target VREF + 20 vd of each of the three ramps."""
    ramps = []
    for file_name in STARTUP_FILES:
        time, out, vref, vd = vectors(folder, file_name, "time", "out", "vref", "vd")
        rising(folder, file_name, "time", time)
        ramps.append((time, out, vref + GAIN * vd))
    return ramps


def read_wakeup(folder, file_name):
    """Time from the end of EN's last rising edge, OUT, its target and the core current."""
    time, out, vref, vd, core_ua, ramp_end = vectors(folder, file_name, "time", "out", "vref", "vd", "i_core_ua", "ramp_end")
    rising(folder, file_name, "time", time)
    return time - ramp_end[0], out, vref + GAIN * vd, core_ua


def read_rejection(folder):
    """Frequency and rejection in dB, as the psrr and cmrr benches write them."""
    frequency, rejection = vectors(folder, REJECTION_CURVE, "frequency", "rejection_db")
    rising(folder, REJECTION_CURVE, "frequency", frequency)
    return frequency, rejection


def worst_and_typical(curves):
    """Indexes of the curve lowest at the first frequency and of the median one there."""
    if not curves:
        raise BadRun("There is no rejection curve to rank.")
    start = [rejection[0] for _, rejection in curves]
    order = sorted(range(len(curves)), key=lambda index: start[index])
    return order[0], order[len(order) // 2]


# Model readers

def table_rows(path, header):
    """Word rows under the header line. Lines that begin with # are comments."""
    if not path.is_file():
        raise BadRun(f"{path} is missing.")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0] != header.split():
        raise BadRun(f"{path} does not begin with the header '{header}'.")
    rows = lines[1:]
    if not rows:
        raise BadRun(f"{path} has a header but no rows.")
    for row in rows:
        if len(row) != len(lines[0]):
            raise BadRun(f"{path} is garbled: the row '{' '.join(row)}' does not have {len(lines[0])} columns.")
    return rows


def number(path, word):
    try:
        value = float(word)
    except ValueError:
        raise BadRun(f"{path} is garbled: '{word}' is not a number.") from None
    if not math.isfinite(value):
        raise BadRun(f"{path} holds '{word}', which is not a finite number.")
    return value


def read_curve(path, header):
    """The two numeric columns of a model record, the first rising."""
    rows = table_rows(path, header)
    table = np.array([[number(path, word) for word in row] for row in rows])
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise BadRun(f"{path} does not have a rising {header.split()[0]} column of two rows or more.")
    return table[:, 0], table[:, 1]


def read_noise_shares(path):
    """(device, kind, input-referred nV/rtHz) of each contributor at 10 kHz."""
    shares = []
    for device, kind, value in table_rows(path, "device kind en_nv"):
        if kind not in NOISE_KINDS:
            raise BadRun(f"{path} gives {device} the kind '{kind}', which is not one of {', '.join(NOISE_KINDS)}.")
        share = number(path, value)
        if share < 0:
            raise BadRun(f"{path} gives {device} a negative share.")
        if any((device, kind) == (other, other_kind) for other, other_kind, _ in shares):
            raise BadRun(f"{path} lists the {kind} noise of {device} twice.")
        shares.append((device, kind, share))
    return shares


def read_transistor_hd3(folder):
    """The transistor HD3 that the model bench prints, in dBc."""
    values = []
    for name in MODEL_LOGS:
        path = folder / name
        if path.is_file():
            values += TRANSISTOR_HD3.findall(path.read_text(errors="replace"))
    if not values:
        raise BadRun(f"{folder}: neither {' nor '.join(MODEL_LOGS)} holds a line 'hd3_transistor_dbc = N'.")
    if len(set(values)) > 1:
        raise BadRun(f"{folder}: the model bench printed hd3_transistor_dbc {len(values)} times with different values.")
    return number(folder / MODEL_LOGS[0], values[0])


# Plots

def save(figure, path, source):
    figure.savefig(path, dpi=100, metadata={"Description": f"Made by scripts/plot_datasheet.py from {source}"})
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise BadRun(f"{path} is {size} bytes, over the datasheet's {MAX_PNG_BYTES} bytes.")
    print(f"{path} ({size // 1000} kB)")


def plot_gain(plt, roots, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), layout="constrained")
    for corner in CORNERS:
        frequency, gain = read_ac(run_folder(roots, "ac", corner))
        axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=corner)
    axes.axvline(1e3, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|OUT / (VINP - VINN)| (dB)")
    axes.set_title("Closed-loop gain, extracted")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, out / "closed_loop_gain.png", "ac.txt of the ac bench at tt, ss_cold and ff_hot")
    plt.close(figure)


def plot_noise(plt, roots, model, out):
    from matplotlib.patches import Patch
    from matplotlib.ticker import ScalarFormatter

    frequency, density = read_noise(run_folder(roots, "noise", "tt"))
    shares = read_noise_shares(model / "model_noise.txt")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.8), layout="constrained",
                                         gridspec_kw={"width_ratios": (3, 2)})
    left.loglog(frequency, density * 1e9, color="black")
    left.axhline(NOISE_LIMIT_NV, color="tab:red", linestyle="--", linewidth=1, label="limit at 10 kHz")
    left.axvline(NOISE_FREQUENCY_HZ, color="grey", linestyle=":", linewidth=1)
    left.set_xlabel("Frequency (Hz)")
    left.set_ylabel("Input noise (nV/rtHz)")
    left.set_title("Input-referred noise at tt, extracted")
    left.yaxis.set_major_formatter(ScalarFormatter())
    left.yaxis.set_minor_formatter(ScalarFormatter())
    left.grid(True, which="both", alpha=0.3)
    left.legend()

    total = math.sqrt(sum(share ** 2 for _, _, share in shares))
    shares.sort(key=lambda share: share[2])
    shown = shares[-NOISE_BARS:]
    rest = math.sqrt(sum(share ** 2 for _, _, share in shares[:-NOISE_BARS]))
    positions = np.arange(len(shown) + 1)
    right.barh(positions, [rest] + [share for _, _, share in shown],
               color=["grey"] + [NOISE_COLOURS[kind] for _, kind, _ in shown])
    labels = [f"{len(shares) - len(shown)} others, root sum"]
    labels += [f"{device.replace('_', ' ')} {kind}" for device, kind, _ in shown]
    right.set_yticks(positions, labels, fontsize=8)
    right.set_xlabel("Share at 10 kHz (nV/rtHz)")
    right.set_title(f"Model shares, root sum {total:.1f} nV/rtHz", fontsize=10)
    right.grid(True, axis="x", alpha=0.3)
    right.legend(handles=[Patch(color=NOISE_COLOURS[kind], label=kind) for kind in NOISE_KINDS], fontsize=8, loc="lower right")
    save(figure, out / "input_noise.png", "noise.txt of the noise bench at tt and model_noise.txt of the model bench")
    plt.close(figure)


def plot_loop(plt, roots, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True, layout="constrained")
    for corner in CORNERS:
        frequency, gain, figures = read_loop(run_folder(roots, "loop", corner))
        label = f"{corner}, {figures['pm_deg']:.1f} deg at {figures['crossover_mhz']:.2f} MHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
        phase.plot(figures["crossover_mhz"] * 1e6, figures["pm_deg"] - 180, "o", color=COLOURS[corner])
    magnitude.axhline(0, color="grey", linewidth=1)
    magnitude.set_ylabel("Loop gain (dB)")
    magnitude.set_title("Loop gain at OUT with feedback network and load, extracted")
    magnitude.legend(title="phase margin", fontsize=8)
    phase.axhline(-180, color="grey", linewidth=1)
    phase.set_ylim(-270, 10)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, out / "loop_gain.png", "loop.txt of the loop bench at tt, ss_cold and ff_hot")
    plt.close(figure)


def plot_startup(plt, roots, out):
    ramps = read_startup(run_folder(roots, "startup", "tt"))

    # The 1 ms ramp hides the fast ramps on a linear axis, so the left panel shows the first 30 us
    figure, (early, whole) = plt.subplots(1, 2, figsize=(9.6, 3.6), sharey=True, layout="constrained")
    for (time, out_v, target), name, colour in zip(ramps, RAMPS, ("tab:blue", "tab:green", "black")):
        early.plot(time * 1e6, out_v, color=colour, label=name)
        whole.plot(time * 1e3, out_v, color=colour, label=name)
    target = ramps[0][2]
    early.plot(ramps[0][0] * 1e6, target, color="grey", linestyle="--", linewidth=1, label="VREF + 20 vd")
    whole.plot(ramps[0][0] * 1e3, target, color="grey", linestyle="--", linewidth=1)
    early.set_xlim(0, 30)
    early.set_xlabel("Time (us)")
    whole.set_xlabel("Time (ms)")
    early.set_ylabel("OUT (V)")
    early.set_title("Start-up at tt, first 30 us")
    whole.set_title("Start-up at tt, whole run")
    early.legend(fontsize=8)
    for axes in (early, whole):
        axes.grid(True, alpha=0.3)
    save(figure, out / "startup.png", "startup_1.txt to startup_3.txt of the startup bench at tt")
    plt.close(figure)


def plot_hd3(plt, model, out):
    swing, swing_dbc = read_curve(model / "hd3_swing.txt", "vpp hd3_dbc")
    frequency, frequency_dbc = read_curve(model / "hd3_frequency.txt", "frequency hd3_dbc")
    transistor_dbc = read_transistor_hd3(model)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.6), sharey=True, layout="constrained")
    left.plot(swing, swing_dbc, color="black", marker=".", label="model, 50 kHz")
    left.plot(HD3_SWING_VPP, transistor_dbc, "o", color="tab:red", label="transistors")
    left.set_xlabel("Output swing (Vpp)")
    left.set_ylabel("HD3 (dBc)")
    right.semilogx(frequency, frequency_dbc, color="black", marker=".", label="model, 0.8 Vpp")
    right.plot(HD3_FREQUENCY_HZ, transistor_dbc, "o", color="tab:red", label="transistors")
    right.set_xlabel("Frequency (Hz)")
    for axes in (left, right):
        axes.axhline(HD3_LIMIT_DBC, color="tab:red", linestyle="--", linewidth=1, label="limit")
        axes.axhline(HD3_STRETCH_DBC, color="tab:orange", linestyle=":", linewidth=1, label="stretch goal")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    left.set_title("HD3 against swing at 50 kHz, tt")
    right.set_title("HD3 against frequency at 0.8 Vpp, tt")
    save(figure, out / "hd3.png", "hd3_swing.txt, hd3_frequency.txt and the transistor HD3 of the model bench")
    plt.close(figure)


def plot_rejection(plt, roots, out):
    psrr = {corner: read_rejection(run_folder(roots, "psrr", corner)) for corner in CORNERS}
    samples = [read_rejection(folder) for folder in sample_folders(roots, "cmrr", "tt")]
    worst, typical = worst_and_typical(samples)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.6), sharey=True, layout="constrained")
    for corner, (frequency, rejection) in psrr.items():
        left.semilogx(frequency, rejection, color=COLOURS[corner], label=corner)
    left.axhline(PSRR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1, label="limit at 100 kHz")
    left.axvline(PSRR_FREQUENCY_HZ, color="grey", linestyle=":", linewidth=1)
    left.set_title("Supply rejection, extracted")
    left.set_ylabel("Input-referred rejection (dB)")

    for index, (frequency, rejection) in enumerate(samples):
        if index not in (worst, typical):
            right.semilogx(frequency, rejection, color="lightgrey", linewidth=0.6)
    right.semilogx(*samples[typical], color="tab:blue", label="median sample at 10 Hz")
    right.semilogx(*samples[worst], color="black", label="worst sample at 10 Hz")
    right.axhline(CMRR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1, label="limit at DC")
    right.set_title(f"Common-mode rejection, {len(samples)} mismatch samples at tt, extracted", fontsize=10)
    for axes in (left, right):
        axes.set_xlabel("Frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    save(figure, out / "rejection.png", "rejection.txt of the psrr bench at tt, ss_cold and ff_hot and of the cmrr bench's samples at tt")
    plt.close(figure)


def plot_enable(plt, roots, out):
    wakeup = read_wakeup(run_folder(roots, "enable", "tt"), "wakeup.txt")
    toggle_folder = run_folder(roots, "toggle", "tt")
    toggles = [read_wakeup(toggle_folder, file_name) for file_name in TOGGLE_FILES]

    figure, axes = plt.subplots(2, 2, figsize=(9.6, 5.6), sharex=True, layout="constrained")
    (wake_out, toggle_out), (wake_core, toggle_core) = axes
    time, out_v, target, core_ua = wakeup
    wake_out.plot(time * 1e6, out_v, color="black", label="OUT")
    wake_out.plot(time * 1e6, target, color="grey", linestyle="--", linewidth=1, label="VREF + 20 vd")
    wake_core.plot(time * 1e6, core_ua, color="black")
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")
    for (time, out_v, _, core_ua), name, colour in zip(toggles, TOGGLES, colours):
        toggle_out.plot(time * 1e6, out_v, color=colour, label=name)
        toggle_core.plot(time * 1e6, core_ua, color=colour)
    for panel in axes.flat:
        panel.set_xlim(-5, 15)
        panel.grid(True, alpha=0.3)
    wake_out.set_title("Wake-up after 50 us disabled, tt")
    toggle_out.set_title("Mode changes, tt")
    wake_out.set_ylabel("OUT (V)")
    wake_core.set_ylabel("Core current (uA)")
    for panel in (wake_core, toggle_core):
        panel.set_xlabel("Time from the end of EN's last rising edge (us)")
    wake_out.legend(fontsize=8)
    toggle_out.legend(fontsize=7)
    save(figure, out / "enable.png", "wakeup.txt of the enable bench and toggle_1.txt to toggle_6.txt of the toggle bench at tt")
    plt.close(figure)


def plot_chop(plt, roots, out):
    found = bench_roots(roots, "chop_mismatch")
    curves = {}
    for name, folder_name in CHOP_FOLDERS.items():
        holding = [root for root in found if (root / "spec" / "chop_mismatch" / folder_name).is_dir()]
        if not holding:
            raise BadRun(f"No run folder {folder_name} of the chop_mismatch bench, which make plot-chop writes.")
        folder = one_root(holding, "chop_mismatch", folder_name) / "spec" / "chop_mismatch" / folder_name
        time, input_uv, out_v, vref = vectors(folder, "chop.txt", "time", "input_uv", "out", "vref")
        rising(folder, "chop.txt", "time", time)
        shown = time >= time[-1] - CHOP_SHOWN_S
        curves[name] = ((time[shown] - time[-1]) * 1e6, input_uv[shown], (out_v[shown] - vref[shown]) * 1e3)

    figure, (inputs, output) = plt.subplots(2, 1, figsize=(7.2, 5.0), sharex=True, layout="constrained")
    for (name, (time_us, input_uv, out_mv)), colour in zip(curves.items(), ("grey", "black")):
        inputs.plot(time_us, input_uv, color=colour, label=name)
        output.plot(time_us, out_mv, color=colour, label=name)
    inputs.set_ylabel("P - N (uV)")
    output.set_ylabel("OUT - VREF (mV)")
    output.set_xlabel("Time from the end of the run (us)")
    inputs.set_title("One mismatch sample at tt, zero shunt voltage, CLK at 2 MHz")
    for panel in (inputs, output):
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=8)
    save(figure, out / "chop.png", "chop.txt of the chop_mismatch bench, sample 1 at tt, with CHOP low and high")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="*", type=Path, default=[DEFAULT_ROOT],
                        help="output folders of signoff run or signoff sim, each holding spec/BENCH/CORNER, "
                             "and a bench's corners may come from separate folders "
                             f"(default {DEFAULT_ROOT.relative_to(ROOT)})")
    parser.add_argument("--model", type=Path, help="the model bench's run folder (default spec/model/tt under the roots)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS, help="these plots alone")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    roots, out = arguments.roots, arguments.out
    try:
        model = None
        if {"noise", "hd3"} & set(arguments.only):
            model = arguments.model or run_folder(roots, "model", "tt")
        out.mkdir(parents=True, exist_ok=True)
        if "gain" in arguments.only:
            plot_gain(plt, roots, out)
        if "noise" in arguments.only:
            plot_noise(plt, roots, model, out)
        if "loop" in arguments.only:
            plot_loop(plt, roots, out)
        if "startup" in arguments.only:
            plot_startup(plt, roots, out)
        if "hd3" in arguments.only:
            plot_hd3(plt, model, out)
        if "rejection" in arguments.only:
            plot_rejection(plt, roots, out)
        if "enable" in arguments.only:
            plot_enable(plt, roots, out)
        if "chop" in arguments.only:
            plot_chop(plt, roots, out)
    except BadRun as reason:
        print(f"plot_datasheet.py: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
