"""The transfer staircase, and the settling after start-up, enable and EN's mode changes."""

import numpy as np

from reading import (CHOPPER_PERIOD_S, GAIN, IREF_MAX_UA, IREF_MIN_UA, MISMATCH_OUT_ERROR_MAX_MV, OUT_ERROR_MAX_MV,
                     BadRun, check_alive, read_vectors, require_increasing, window_mean)

# Transfer staircase
FLAT_TOLERANCE_V = 1e-6
FLAT_TIME_S = 20e-6
# The transfer reads OUT over the last whole chopper periods of each step, which with CHOP low is
# the settled level
TRANSFER_PERIODS = 2

# Start-up, one file a supply ramp: 10 us, 1 ms and a step at t = 0
STARTUP_FILES = ("startup_1.txt", "startup_2.txt", "startup_3.txt")
SETTLE_ERROR_V = 5e-3
STARTUP_CURRENT_FRACTION = 0.01

# Disabled state: the supply current is averaged over the last 20 us of at least 50 us with EN low
DISABLED_SPAN_S = 50e-6
DISABLED_WINDOW_S = 20e-6
# EN's mode changes, one rig a case
TOGGLE_FILES = tuple(f"toggle_{case}.txt" for case in range(1, 7))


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
