"""Supply and common-mode rejection, and the devices' headroom."""

import numpy as np

from reading import (GAIN, MISMATCH_OUT_ERROR_MAX_MV, OUT_ERROR_MAX_MV, BadRun, at_frequency, check_alive, is_number,
                     read_vectors, require_complex, require_increasing)

# Rejection benches: the ends of the specification's supply and input ranges, and the curve that each writes
SUPPLY_ENDS_V = (1.71, 1.98)
COMMON_MODE_ENDS_V = (20e-3, 65e-3)
END_TOLERANCE_V = 1e-6
REJECTION_FREQUENCIES_HZ = {"rejection_10_db": 10.0, "rejection_100k_db": 100e3}
REJECTION_CURVE = "rejection.txt"
# The differential run must read the closed-loop gain at the sweep's start, which a swapped run does not
DIFFERENTIAL_GAIN_TOLERANCE = 0.05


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
