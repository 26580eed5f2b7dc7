"""Figures of the Jarlin benches, from the files that each deck writes in its run folder."""

import os
import re
import sys
from pathlib import Path

import numpy as np

# Alive window, half to twice the reference's nominal 5 uA core current
IREF_MIN_UA = 2.5
IREF_MAX_UA = 10.0
OUT_ERROR_MAX_MV = 15.0

# Benches that run with mismatch allow the offset of a healthy sample, which can reach
# tens of mV at OUT, and still catch an amplifier that is off or stuck at a rail.
MISMATCH_OUT_ERROR_MAX_MV = 200.0

# What ngspice-45 writes when an operating point fails and it falls back to a transient one
FALLBACK_MESSAGES = (
    "Transient op started",
    "Transient op finished",
    "Transient op failed",
    "The operating point could not be simulated",
)
ERROR_LINE = re.compile(r"(?im)^\s*error\b.*$")

GAIN = 20.0

# Transfer staircase
FLAT_TOLERANCE_V = 1e-6
FLAT_TIME_S = 20e-6

# Start-up, one file a supply ramp: 10 us, 1 ms and a step at t = 0
STARTUP_FILES = ("startup_1.txt", "startup_2.txt", "startup_3.txt")
SETTLE_ERROR_V = 5e-3
STARTUP_CURRENT_FRACTION = 0.01

# HD3
HD3_FREQUENCY_HZ = 50e3
HD3_PERIODS = 4
HD3_FUNDAMENTAL_V = 0.4
HD3_FUNDAMENTAL_TOLERANCE = 0.01
# THD sums the second to the ninth harmonic
THD_HARMONICS = 9

SUPPLY_WINDOW_S = 10e-6

# Chopper: CLK at 2 MHz in every bench, so the chopper's period is 1 us. The chop deck settles
# for 4 us and then runs whole periods, 20 for the residual and 10 for the offset samples.
CHOPPER_PERIOD_S = 1e-6
CHOP_SETTLE_S = 4e-6
CHOP_MIN_PERIODS = 10
RIPPLE_PERIODS = 10
# The transfer reads OUT over the last whole chopper periods of each step, which with CHOP low is
# the settled level
TRANSFER_PERIODS = 2

# Disabled state: the supply current is averaged over the last 20 us of at least 50 us with EN low
DISABLED_SPAN_S = 50e-6
DISABLED_WINDOW_S = 20e-6
# EN's mode changes, one rig a case
TOGGLE_FILES = tuple(f"toggle_{case}.txt" for case in range(1, 7))

# Loop probe consistency, against the 9 digits that wrdata prints
PROBE_TOLERANCE = 1e-6

# Rejection benches: the ends of the specification's supply and input ranges, and the curve that each writes
SUPPLY_ENDS_V = (1.71, 1.98)
COMMON_MODE_ENDS_V = (20e-3, 65e-3)
END_TOLERANCE_V = 1e-6
REJECTION_FREQUENCIES_HZ = {"rejection_10_db": 10.0, "rejection_100k_db": 100e3}
REJECTION_CURVE = "rejection.txt"
# The differential run must read the closed-loop gain at the sweep's start, which a swapped run does not
DIFFERENTIAL_GAIN_TOLERANCE = 0.05


class BadRun(Exception):
    """A run that gives no figure, with the reason as a plain sentence."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BadRun("SIGNOFF_DIR is not set, so there is no run folder to read.")
    return Path(folder)


def read_vectors(folder, file_name, *names):
    """The named vectors of a wrdata file, in the order asked.

    The first column is the plot's scale. A complex vector fills two columns of the same
    name, real then imaginary, and comes back complex.
    """
    path = folder / file_name
    if not path.is_file():
        raise BadRun(f"{file_name} is missing from the run folder.")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BadRun(f"{file_name} is empty.")
    header, rows = [word.lower() for word in lines[0]], lines[1:]
    if any(is_number(word) for word in header):
        raise BadRun(f"{file_name} has no line of vector names.")
    if not rows:
        raise BadRun(f"{file_name} has vector names but no data.")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BadRun(f"{file_name} is garbled: a row has a wrong count of columns or a word that is not a number.") from None
    if table.shape[1] != len(header):
        raise BadRun(f"{file_name} is garbled: its rows do not match its {len(header)} vector names.")
    if not np.all(np.isfinite(table)):
        raise BadRun(f"{file_name} holds a value that is not a finite number.")

    vectors = {header[0]: table[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1

    missing = [name for name in names if name not in vectors]
    if missing:
        raise BadRun(f"{file_name} has no vector {', '.join(missing)}.")
    return [vectors[name] for name in names]


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def require_increasing(file_name, name, values):
    if len(values) < 2 or np.any(np.diff(values) <= 0):
        raise BadRun(f"{file_name} does not have a rising {name} scale of two points or more.")


def require_complex(file_name, **vectors):
    for name, values in vectors.items():
        if not np.iscomplexobj(values):
            raise BadRun(f"{file_name} holds {name} as a real vector, but the measurement needs its phase.")


def check_alive(folder, out_error_max_mv=OUT_ERROR_MAX_MV):
    """Fail unless the log is clean and every alive point has its reference current and output. Returns out_error_mv."""
    log = folder / "run.log"
    if not log.is_file():
        raise BadRun("run.log is missing from the run folder.")
    text = log.read_text(errors="replace")
    if any(message in text for message in FALLBACK_MESSAGES):
        raise BadRun("An operating point failed and ngspice fell back to a transient one, so the bias may be off.")
    error = ERROR_LINE.search(text)
    if error:
        raise BadRun(f"run.log has an error line: {error[0].strip()}")

    iref_ua, out_error_mv = read_vectors(folder, "alive.txt", "iref_ua", "out_error_mv")
    outside = (iref_ua < IREF_MIN_UA) | (iref_ua > IREF_MAX_UA)
    if np.any(outside):
        worst = iref_ua[outside][0]
        raise BadRun(f"The reference current is {worst:.4g} uA, outside {IREF_MIN_UA:g} to {IREF_MAX_UA:g} uA, so the circuit is dead.")
    far = np.abs(out_error_mv) > out_error_max_mv
    if np.any(far):
        worst = out_error_mv[far][0]
        raise BadRun(f"OUT is {worst:.4g} mV away from VREF + 20 vd, beyond {out_error_max_mv:g} mV, so the circuit is dead.")
    return out_error_mv


def flat_step_ends(time, level):
    """The index of the last sample of each step where level stays within FLAT_TOLERANCE_V for FLAT_TIME_S."""
    ends = []
    start = 0
    while start < len(level):
        low = high = level[start]
        stop = start + 1
        while stop < len(level) and max(high, level[stop]) - min(low, level[stop]) <= FLAT_TOLERANCE_V:
            low, high = min(low, level[stop]), max(high, level[stop])
            stop += 1
        if time[stop - 1] - time[start] >= FLAT_TIME_S:
            ends.append(stop - 1)
        start = stop
    return np.array(ends, dtype=int)


def transfer(folder):
    check_alive(folder)
    time, out, vref, vd = read_vectors(folder, "transfer.txt", "time", "out", "vref", "vd")
    require_increasing("transfer.txt", "time", time)

    ends = flat_step_ends(time, vd)
    if len(ends) < 2:
        raise BadRun(f"transfer.txt has {len(ends)} flat steps of vd, and the transfer needs two or more.")
    span = TRANSFER_PERIODS * CHOPPER_PERIOD_S
    error = [window_mean(time, out - vref, time[end] - span, time[end]) - GAIN * vd[end] for end in ends]
    return {"error_mv": np.max(np.abs(error)) * 1e3, "steps": len(ends)}


def settle_time_us(folder, file_name, mismatch=False):
    """Time from the ramp's end until OUT and the start-up current stay settled, or the run's length."""
    time, out, vref, vd, startup_ua, core_ua, ramp_end = read_vectors(
        folder, file_name, "time", "out", "vref", "vd", "i_startup_ua", "i_core_ua", "ramp_end")
    require_increasing(file_name, "time", time)
    if np.ptp(ramp_end) > 0:
        raise BadRun(f"{file_name} has a ramp_end that changes during the run.")
    ramp_end = ramp_end[0]
    if time[-1] < ramp_end:
        raise BadRun(f"{file_name} ends before its supply ramp does.")

    target = vref + GAIN * vd
    if mismatch:
        # A healthy sample's offset moves OUT by tens of mV, so we settle on the final value and
        # hold that value and the core current to the alive windows, which a dead reference misses.
        near = np.abs(out - out[-1]) <= SETTLE_ERROR_V
        near &= abs(out[-1] - target[-1]) <= MISMATCH_OUT_ERROR_MAX_MV * 1e-3
        near &= (core_ua >= IREF_MIN_UA) & (core_ua <= IREF_MAX_UA)
    else:
        near = np.abs(out - target) <= SETTLE_ERROR_V
    settled = near & (startup_ua < STARTUP_CURRENT_FRACTION * core_ua)
    unsettled = np.flatnonzero((time >= ramp_end) & ~settled)
    if len(unsettled) == 0:
        return 0.0
    if unsettled[-1] == len(time) - 1:
        return time[-1] * 1e6
    return (time[unsettled[-1]] - ramp_end) * 1e6


def worst_settle_us(folder, files, what, mismatch=False):
    """The slowest settling of a run that writes one file a case, each file present exactly once."""
    prefix = files[0].rsplit("_", 1)[0]
    found = sorted(path.name for path in folder.glob(f"{prefix}_*.txt"))
    missing = [name for name in files if name not in found]
    extra = [name for name in found if name not in files]
    if missing:
        raise BadRun(f"The run folder lacks {', '.join(missing)}, so a {what} was not run.")
    if extra:
        raise BadRun(f"The run folder holds {', '.join(extra)} beside the {len(files)} cases, so it is not one run.")
    return max(settle_time_us(folder, name, mismatch) for name in files)


def startup(folder, mismatch=False):
    return {"settle_us": worst_settle_us(folder, STARTUP_FILES, "supply ramp", mismatch)}


def startup_mismatch(folder):
    return startup(folder, mismatch=True)


def at_frequency(file_name, frequency, values, wanted):
    """values at the frequency wanted, interpolated on log frequency."""
    require_increasing(file_name, "frequency", frequency)
    if frequency[0] <= 0 or not frequency[0] <= wanted <= frequency[-1]:
        raise BadRun(f"{file_name} sweeps {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, which leaves out {wanted:.4g} Hz.")
    return np.interp(np.log(wanted), np.log(frequency), values)


def ac(folder):
    """Closed-loop gain at 1 kHz, and the peaking of the closed-loop response over it in dB."""
    check_alive(folder, MISMATCH_OUT_ERROR_MAX_MV)
    frequency, out, vd = read_vectors(folder, "ac.txt", "frequency", "out", "vd")
    magnitude = np.abs(out / vd)
    gain = at_frequency("ac.txt", frequency, magnitude, 1e3)
    return {"gain": gain, "peaking_db": 20 * np.log10(np.max(magnitude) / gain)}


def noise(folder):
    check_alive(folder)
    frequency, spectrum = read_vectors(folder, "noise.txt", "frequency", "inoise_spectrum")
    return {"en_10k": at_frequency("noise.txt", frequency, spectrum, 10e3) * 1e9}


def harmonic_amplitudes(time, signal, frequency, periods, harmonics):
    """Peak amplitudes of the harmonics, by a rectangular-window DFT over exactly the last whole periods.

    The grid must be uniform with a whole number of samples a period, so the window is coherent.
    """
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise BadRun("The tone is not on a uniform time grid, so the deck must linearize it.")
    per_period = 1 / (frequency * step)
    if abs(per_period - round(per_period)) > 1e-3:
        raise BadRun(f"The time step of {step:.4g} s does not divide the period of {frequency:.4g} Hz.")
    count = periods * round(per_period)
    if len(signal) < count:
        raise BadRun(f"The tone lasts fewer than {periods} periods of {frequency:.4g} Hz.")

    window = signal[-count:]
    phase = 2j * np.pi * np.arange(count) / count
    return [2 * abs(np.sum(window * np.exp(-phase * harmonic * periods))) / count for harmonic in harmonics]


def hd3(folder):
    check_alive(folder)
    time, out = read_vectors(folder, "hd3.txt", "time", "out")
    amplitudes = harmonic_amplitudes(time, out, HD3_FREQUENCY_HZ, HD3_PERIODS, range(1, THD_HARMONICS + 1))
    fundamental, second, third = amplitudes[:3]

    figures = {"fund_vpk": fundamental}
    # distortion only at the specified swing, since a weak tone reads low
    if abs(fundamental - HD3_FUNDAMENTAL_V) <= HD3_FUNDAMENTAL_TOLERANCE * HD3_FUNDAMENTAL_V:
        figures["hd3_dbc"] = 20 * np.log10(third / fundamental)
        figures["hd2_dbc"] = 20 * np.log10(second / fundamental)
        figures["thd_dbc"] = 10 * np.log10(np.sum(np.square(amplitudes[1:])) / fundamental ** 2)
    return figures


def offset(folder):
    out_error_mv = check_alive(folder, MISMATCH_OUT_ERROR_MAX_MV)
    if len(out_error_mv) != 1:
        raise BadRun(f"alive.txt has {len(out_error_mv)} rows, and the offset needs exactly one.")
    return {"vos_mv": out_error_mv[0] / GAIN}


def tian_loop_gain(v_vi, i_vi, v_ii, i_ii):
    """Loop gain from the two probe runs (Tian, Visvanathan, Hantgan and Kundert,
    "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001).

    v is the voltage of the probe node and i the current of the probe's voltage source,
    in the voltage-injection run (vi) and the current-injection run (ii). With
    D = 2 (i_vi v_ii - v_vi i_ii) + v_vi + i_ii, T = D / (1 - D), which is positive at low
    frequency in a loop with negative feedback.
    """
    d = 2 * (i_vi * v_ii - v_vi * i_ii) + v_vi + i_ii
    return d / (1 - d)


def loop_gain(folder, out_error_max_mv=OUT_ERROR_MAX_MV):
    """Frequency and complex loop gain of the loop deck's two probe runs, once the circuit is alive."""
    check_alive(folder, out_error_max_mv)
    frequency, v_amp_vi, v_out_vi, i_probe_vi, v_amp_ii, v_out_ii, i_probe_ii = read_vectors(
        folder, "loop.txt", "frequency", "v_amp_vi", "v_out_vi", "i_probe_vi", "v_amp_ii", "v_out_ii", "i_probe_ii")
    require_increasing("loop.txt", "frequency", frequency)
    require_complex("loop.txt", v_amp_vi=v_amp_vi, v_out_vi=v_out_vi, i_probe_vi=i_probe_vi,
                    v_amp_ii=v_amp_ii, v_out_ii=v_out_ii, i_probe_ii=i_probe_ii)
    # A reversed or misplaced probe source shows here
    if np.max(np.abs(v_amp_vi - v_out_vi - 1)) > PROBE_TOLERANCE or np.max(np.abs(v_amp_ii - v_out_ii)) > PROBE_TOLERANCE:
        raise BadRun("loop.txt does not show a 1 V probe from amp_out to out and a shorted one in the current run.")
    return frequency, tian_loop_gain(v_amp_vi, i_probe_vi, v_amp_ii, i_probe_ii)


def loop(folder):
    """Phase margin and crossover of the amplifier's loop, broken at its output.

    The deck breaks the loop between the amplifier's output amp_out and the load and
    feedback network on out, injects a voltage in series and then a current into amp_out,
    and writes both runs into one file:

        vprobe amp_out out dc 0 ac 1
        iprobe 0 amp_out dc 0 ac 0
        .control
        ac dec 50 1 1g
        alter @vprobe[acmag] = 0
        alter @iprobe[acmag] = 1
        ac dec 50 1 1g
        let v_amp_vi = ac1.v(amp_out)
        let v_out_vi = ac1.v(out)
        let i_probe_vi = ac1.i(vprobe)
        let v_amp_ii = v(amp_out)
        let v_out_ii = v(out)
        let i_probe_ii = i(vprobe)
        wrdata loop.txt v_amp_vi v_out_vi i_probe_vi v_amp_ii v_out_ii i_probe_ii
        .endc

    Here ac1 must be the run's first ac plot. The sweep must start where the loop gain is
    still flat, so that the phase is unwrapped from near zero.
    """
    frequency, gain = loop_gain(folder)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0:
        raise BadRun("The loop gain is below 1 at the start of the sweep.")
    if abs(phase_deg[0]) >= 90:
        raise BadRun(f"The loop gain starts at {phase_deg[0]:.4g} degrees, so the feedback is not negative there.")

    crossings = np.flatnonzero((magnitude_db[:-1] > 0) != (magnitude_db[1:] > 0))
    if len(crossings) != 1:
        what = "never crosses 1" if len(crossings) == 0 else f"crosses 1 {len(crossings)} times"
        raise BadRun(f"The loop gain {what} in the sweep, so it has no single crossover.")

    below, above = crossings[0], crossings[0] + 1
    share = magnitude_db[below] / (magnitude_db[below] - magnitude_db[above])
    log_crossover = np.log(frequency[below]) + share * (np.log(frequency[above]) - np.log(frequency[below]))
    phase_at_crossover = phase_deg[below] + share * (phase_deg[above] - phase_deg[below])
    return {"pm_deg": 180 + phase_at_crossover, "crossover_mhz": np.exp(log_crossover) / 1e6}


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop, since ngspice's steps are not uniform."""
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.trapezoid(window_values, window_time) / (stop - start)


def supply(folder):
    check_alive(folder)
    time, idd_ua = read_vectors(folder, "supply.txt", "time", "idd_ua")
    require_increasing("supply.txt", "time", time)
    start = time[-1] - SUPPLY_WINDOW_S
    if start < time[0]:
        raise BadRun(f"supply.txt spans less than {SUPPLY_WINDOW_S * 1e6:g} us.")

    return {"idd_ua": window_mean(time, idd_ua, start, time[-1])}


def chop(folder):
    """P - N and OUT against VREF over the whole chopper periods after the settling time with CHOP
    high, the ripple on OUT over the last periods and the supply current.

    Every sample is checked with the mismatch bench's alive window, since OUT carries a square
    wave of 21 times the amplifier's own offset.
    """
    check_alive(folder, MISMATCH_OUT_ERROR_MAX_MV)
    time, input_uv, out, vref, idd_ua = read_vectors(folder, "chop.txt", "time", "input_uv", "out", "vref", "idd_ua")
    require_increasing("chop.txt", "time", time)
    stop = time[-1]
    periods = int(np.floor((stop - time[0] - CHOP_SETTLE_S) / CHOPPER_PERIOD_S + 1e-6))
    if periods < CHOP_MIN_PERIODS:
        raise BadRun(f"chop.txt holds {max(periods, 0)} chopper periods after settling, and the figures need {CHOP_MIN_PERIODS}.")
    start = stop - periods * CHOPPER_PERIOD_S

    last = time >= stop - RIPPLE_PERIODS * CHOPPER_PERIOD_S
    return {
        "periods": periods,
        "residual_uv": window_mean(time, input_uv, start, stop),
        "offset_mv": window_mean(time, out - vref, start, stop) * 1e3 / GAIN,
        "ripple_mv": np.ptp(out[last]) * 1e3,
        "idd_ua": window_mean(time, idd_ua, start, stop),
    }


def enable(folder, mismatch=False):
    """The disabled state after a settled enabled run, and the wake-up from EN's rising edge.

    disabled.txt holds EN's disabled span from the end of its falling edge to the start of its
    rising edge. wakeup.txt is read like a start-up ramp, with the rising edge's end as ramp_end.
    """
    check_alive(folder, MISMATCH_OUT_ERROR_MAX_MV if mismatch else OUT_ERROR_MAX_MV)
    time, out, idd_ua, iref_pin_ua, disable_start, disable_end = read_vectors(
        folder, "disabled.txt", "time", "out", "idd_ua", "iref_pin_ua", "disable_start", "disable_end")
    require_increasing("disabled.txt", "time", time)
    if np.ptp(disable_start) > 0 or np.ptp(disable_end) > 0:
        raise BadRun("disabled.txt has a disabled span that changes during the run.")
    start, stop = disable_start[0], disable_end[0]
    if stop - start < DISABLED_SPAN_S * (1 - 1e-6):
        raise BadRun(f"disabled.txt holds EN low for {(stop - start) * 1e6:.4g} us, short of {DISABLED_SPAN_S * 1e6:g} us.")
    if start - time[0] <= 0 or time[-1] <= stop:
        raise BadRun("disabled.txt does not cover the enabled time before the disabled span and the wake-up after it.")

    window = (time >= stop - DISABLED_WINDOW_S) & (time <= stop)
    figures = {
        "disabled_ua": window_mean(time, idd_ua, stop - DISABLED_WINDOW_S, stop),
        "disabled_out_v": np.max(np.abs(out[window])),
        "vref_pin_enabled_ua": iref_pin_ua[0],
        "vref_pin_disabled_ua": window_mean(time, iref_pin_ua, stop - DISABLED_WINDOW_S, stop),
    }
    idd_op_ua, out_op = read_vectors(folder, "disabled_op.txt", "idd_ua", "out")
    if len(idd_op_ua) != 1:
        raise BadRun(f"disabled_op.txt has {len(idd_op_ua)} rows, and the operating point with EN low is one.")
    figures["disabled_op_ua"] = idd_op_ua[0]
    figures["wakeup_us"] = settle_time_us(folder, "wakeup.txt", mismatch)
    return figures


def enable_mismatch(folder):
    return enable(folder, mismatch=True)


def toggle(folder):
    """The slowest wake-up over the mode changes, and the supply current while EN dwells at VDD/2."""
    figures = {"wakeup_us": worst_settle_us(folder, TOGGLE_FILES, "mode change")}
    time, idd_ua, dwell_start, dwell_end = read_vectors(folder, "dwell.txt", "time", "idd_ua", "dwell_start", "dwell_end")
    require_increasing("dwell.txt", "time", time)
    if np.ptp(dwell_start) > 0 or np.ptp(dwell_end) > 0 or not time[0] < dwell_start[0] < dwell_end[0] < time[-1]:
        raise BadRun("dwell.txt does not hold one dwell inside the run.")
    # the second half of the dwell, after the edge's own charging current
    middle = (dwell_start[0] + dwell_end[0]) / 2
    figures["dwell_supply_ua"] = window_mean(time, idd_ua, middle, dwell_end[0])
    return figures


def input_slope_mv_per_v(folder, file_name, source_name, ends):
    """Input-referred change of OUT per volt of a source, from OUT at the two ends of its range."""
    source, out_error_mv = read_vectors(folder, file_name, source_name, "out_error_mv")
    if len(source) != 2 or np.max(np.abs(np.sort(source) - np.array(ends))) > END_TOLERANCE_V:
        wanted = " and ".join(f"{end:g} V" for end in ends)
        raise BadRun(f"{file_name} does not hold exactly the two points {wanted} of {source_name}.")
    return (out_error_mv[1] - out_error_mv[0]) / GAIN / (source[1] - source[0])


def rejection_db(folder, file_name):
    """Frequency and rejection in dB, the differential gain over the gain from the source, from two runs of 1 V."""
    frequency, out_source, out_diff = read_vectors(folder, file_name, "frequency", "out_source", "out_diff")
    require_increasing(file_name, "frequency", frequency)
    require_complex(file_name, out_source=out_source, out_diff=out_diff)
    if abs(abs(out_diff[0]) / GAIN - 1) > DIFFERENTIAL_GAIN_TOLERANCE:
        raise BadRun(f"{file_name} reads a differential gain of {abs(out_diff[0]):.4g} at {frequency[0]:.4g} Hz, "
                     f"not {GAIN:g}, so its second run is not the differential one.")
    if np.any(out_source == 0):
        raise BadRun(f"{file_name} has OUT at exactly zero from the source, which no circuit gives.")
    return frequency, 20 * np.log10(np.abs(out_diff / out_source))


def write_curve(folder, frequency, rejection):
    rows = "".join(f"{f:.10e} {r:.6f}\n" for f, r in zip(frequency, rejection))
    (folder / REJECTION_CURVE).write_text("frequency rejection_db\n" + rows)


def rejection(folder, ac_file, ends_file, source_name, ends, out_error_max_mv=OUT_ERROR_MAX_MV):
    """Input-referred slope over the source's range in mV/V and the rejection at the datasheet's frequencies.

    alive.txt holds three points: the corner's operating point and the range's two ends.
    """
    out_error_mv = check_alive(folder, out_error_max_mv)
    if len(out_error_mv) != 3:
        raise BadRun(f"alive.txt has {len(out_error_mv)} rows, and the rejection benches check three points.")
    figures = {"dc_mv_per_v": input_slope_mv_per_v(folder, ends_file, source_name, ends)}
    frequency, rejection_curve = rejection_db(folder, ac_file)
    for name, wanted in REJECTION_FREQUENCIES_HZ.items():
        figures[name] = at_frequency(ac_file, frequency, rejection_curve, wanted)
    write_curve(folder, frequency, rejection_curve)
    return figures


def psrr(folder):
    return rejection(folder, "psrr.txt", "supply_ends.txt", "vdd", SUPPLY_ENDS_V)


def cmrr(folder):
    return rejection(folder, "cmrr.txt", "cm_ends.txt", "cm", COMMON_MODE_ENDS_V, MISMATCH_OUT_ERROR_MAX_MV)


def read_margins(folder):
    """Rows of headroom.txt as (case, device, margin in V)."""
    path = folder / "headroom.txt"
    if not path.is_file():
        raise BadRun("headroom.txt is missing.")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["case", "device", "margin_v"]:
        raise BadRun("headroom.txt does not begin with the header 'case device margin_v'.")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or not is_number(words[2]) or not np.isfinite(float(words[2])):
            raise BadRun(f"headroom.txt has a line that is not a case, a device and a margin: '{line}'.")
        rows.append((words[0], words[1], float(words[2])))
    if not rows:
        raise BadRun("headroom.txt has no devices.")
    return rows


def headroom(folder):
    check_alive(folder)
    margins = [margin for _, _, margin in read_margins(folder)]
    return {"headroom_min_mv": min(margins) * 1e3}


BENCHES = {
    "transfer": transfer,
    "startup": startup,
    "startup_mismatch": startup_mismatch,
    "ac": ac,
    "noise": noise,
    "hd3": hd3,
    "offset": offset,
    "loop": loop,
    "supply": supply,
    "headroom": headroom,
    "psrr": psrr,
    "cmrr": cmrr,
    "enable": enable,
    "enable_mismatch": enable_mismatch,
    "toggle": toggle,
    "chop": chop,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"Give one bench name of {', '.join(BENCHES)}.")
        return 2
    try:
        figures = BENCHES[argv[1]](run_folder())
    except BadRun as reason:
        print(reason)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
