"""Gain, noise, distortion and the loop's phase margin."""

import numpy as np

from reading import (MISMATCH_OUT_ERROR_MAX_MV, OUT_ERROR_MAX_MV, BadRun, at_frequency, check_alive, read_vectors,
                     require_complex, require_increasing)

# HD3
HD3_FREQUENCY_HZ = 50e3
HD3_PERIODS = 4
HD3_FUNDAMENTAL_V = 0.4
HD3_FUNDAMENTAL_TOLERANCE = 0.01
# THD sums the second to the ninth harmonic
THD_HARMONICS = 9

# Loop probe consistency, against the 9 digits that wrdata prints
PROBE_TOLERANCE = 1e-6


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
