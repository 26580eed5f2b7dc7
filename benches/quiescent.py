"""Offset, supply current, and the chopped input stage's residual, offset and ripple."""

import numpy as np

from reading import (CHOPPER_PERIOD_S, GAIN, MISMATCH_OUT_ERROR_MAX_MV, BadRun, check_alive, read_vectors,
                     require_increasing, window_mean)

SUPPLY_WINDOW_S = 10e-6

# The chop deck settles for 4 us and then runs whole periods, 20 for the residual and 10 for the
# offset samples
CHOP_SETTLE_S = 4e-6
CHOP_MIN_PERIODS = 10
RIPPLE_PERIODS = 10


def offset(folder):
    out_error_mv = check_alive(folder, MISMATCH_OUT_ERROR_MAX_MV)
    if len(out_error_mv) != 1:
        raise BadRun(f"alive.txt has {len(out_error_mv)} rows, and the offset needs exactly one.")
    return {"vos_mv": out_error_mv[0] / GAIN}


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
