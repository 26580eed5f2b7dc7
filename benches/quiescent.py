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


def whole_periods(file_name, time, period):
    """The start of the whole chopper periods that end with the run, after the settling time, and their count."""
    stop = time[-1]
    periods = int(np.floor((stop - time[0] - CHOP_SETTLE_S) / period + 1e-6))
    if periods < CHOP_MIN_PERIODS:
        raise BadRun(f"{file_name} holds {max(periods, 0)} chopper periods after settling, and the figures need {CHOP_MIN_PERIODS}.")
    return stop - periods * period, periods


def chop(folder):
    """P - N and OUT against VREF over the whole chopper periods after the settling time with CHOP
    high, the ripple on OUT over the last periods and the supply current.

    The load's positions come with them: o1 - dg, and the mirror drain that feeds o1's cascode less
    the one that feeds dg's, which is la - lb while LOAD1_N is low and lb - la while it is high.
    Where the deck ran a second CLK, its residual comes from chop_second.txt.

    Every sample is checked with the mismatch bench's alive window, since OUT carries a square
    wave of 21 times the amplifier's own offset.
    """
    check_alive(folder, MISMATCH_OUT_ERROR_MAX_MV)
    time, input_uv, out, vref, idd_ua, o1_dg_mv, la_lb_mv, load1_n, second_fclk = read_vectors(
        folder, "chop.txt", "time", "input_uv", "out", "vref", "idd_ua", "o1_dg_mv", "la_lb_mv", "load1_n", "second_fclk")
    require_increasing("chop.txt", "time", time)
    start, periods = whole_periods("chop.txt", time, CHOPPER_PERIOD_S)
    stop = time[-1]
    o1_side = np.where(load1_n < 0.5, 1.0, -1.0)

    last = time >= stop - RIPPLE_PERIODS * CHOPPER_PERIOD_S
    figures = {
        "periods": periods,
        "residual_uv": window_mean(time, input_uv, start, stop),
        "offset_mv": window_mean(time, out - vref, start, stop) * 1e3 / GAIN,
        "ripple_mv": np.ptp(out[last]) * 1e3,
        "idd_ua": window_mean(time, idd_ua, start, stop),
        "o1_dg_mv": window_mean(time, o1_dg_mv, start, stop),
        "mirror_drains_mv": window_mean(time, o1_side * la_lb_mv, start, stop),
    }

    if second_fclk[0] > 0:
        second_time, second_uv, fclk = read_vectors(folder, "chop_second.txt", "time", "input_uv", "fclk")
        require_increasing("chop_second.txt", "time", second_time)
        if np.ptp(fclk) > 0 or fclk[0] != second_fclk[0]:
            raise BadRun("chop_second.txt does not hold one run at the second CLK that chop.txt names.")
        second_start, _ = whole_periods("chop_second.txt", second_time, 2 / fclk[0])
        figures["second_fclk_mhz"] = fclk[0] / 1e6
        figures["residual_second_uv"] = window_mean(second_time, second_uv, second_start, second_time[-1])
    return figures
