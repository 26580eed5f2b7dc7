"""Figures of the Jarlin benches, from the files that each deck writes in its run folder."""

import sys

# Besides the benches, we import the names that tests/test_measure.py reaches through this module.
from quiescent import chop, offset, supply
from reading import BadRun, read_vectors, run_folder  # noqa: F401
from rejection import REJECTION_CURVE, REJECTION_FREQUENCIES_HZ, cmrr, headroom, psrr  # noqa: F401
from response import HD3_PERIODS, THD_HARMONICS, ac, harmonic_amplitudes, hd3, loop, noise  # noqa: F401
from settling import enable, enable_mismatch, flat_step_ends, startup, startup_mismatch, toggle, transfer  # noqa: F401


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
