"""The run folder's files, the alive checks and the helpers that the bench families share."""

import os
import re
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

# Chopper: CLK at 2 MHz in every bench, so the chopper's period is 1 us
CHOPPER_PERIOD_S = 1e-6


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


def at_frequency(file_name, frequency, values, wanted):
    """values at the frequency wanted, interpolated on log frequency."""
    require_increasing(file_name, "frequency", frequency)
    if frequency[0] <= 0 or not frequency[0] <= wanted <= frequency[-1]:
        raise BadRun(f"{file_name} sweeps {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, which leaves out {wanted:.4g} Hz.")
    return np.interp(np.log(wanted), np.log(frequency), values)


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop, since ngspice's steps are not uniform."""
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.trapezoid(window_values, window_time) / (stop - start)
