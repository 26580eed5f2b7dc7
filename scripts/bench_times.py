"""Simulation time of each bench of signoff runs, from the run folders that they leave."""

import argparse
import sys
from pathlib import Path


class BadFolder(Exception):
    """A run folder whose time cannot be read."""


def run_seconds(command):
    """One run's time, from its command file, written as it starts, to its log, written as it ends.

    A deck's run takes one thread, so on a machine with a core for each run this is its CPU time.
    A command bench (command.log.cmd) may start several at once, so its time is a floor.
    """
    log = command.with_suffix("")
    if not log.is_file():
        raise BadFolder(f"{command.parent} has {command.name} but no {log.name}, so its run did not end.")
    return log.stat().st_mtime - command.stat().st_mtime


def bench_of(folder, root):
    """The configuration and bench of a run folder, with the fault's name for a fault's rerun.

    signoff keeps a run as CONFIG/spec/BENCH/RUN, or CONFIG/faults/FAULT/run/spec/BENCH/RUN, and
    signoff sim as spec/BENCH/RUN in the folder that --out names, which then stands for CONFIG.
    """
    parts = folder.relative_to(root).parts
    if parts and parts[0] == "spec":
        parts = (root.name, *parts)
    if len(parts) < 4 or "spec" not in parts:
        raise BadFolder(f"{folder} is not a run folder of a bench.")
    bench = parts[parts.index("spec") + 1]
    if parts[1] == "faults":
        return parts[0], f"fault {parts[2]}"
    return parts[0], bench


def bench_times(root):
    """Runs and seconds for each configuration and bench below root."""
    times = {}
    commands = sorted(root.glob("**/run.log.cmd")) + sorted(root.glob("**/command.log.cmd"))
    for command in commands:
        folder = command.parent
        # a fault's own log, beside the run folders of its rerun
        if folder.parent.name == "faults":
            continue
        key = bench_of(folder, root)
        runs, seconds = times.get(key, (0, 0.0))
        times[key] = (runs + 1, seconds + run_seconds(command))
    return times


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, help="the folder that holds the runs' configurations, build/signoff")
    args = parser.parse_args(argv)
    if not args.root.is_dir():
        print(f"{args.root} is not a folder.")
        return 1
    try:
        times = bench_times(args.root)
    except BadFolder as reason:
        print(reason)
        return 1
    if not times:
        print(f"{args.root} holds no run folder.")
        return 1

    print(f"{'configuration':<16} {'bench':<28} {'runs':>5} {'CPU-minutes':>12}")
    for (config, bench), (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"{config:<16} {bench:<28} {runs:>5} {seconds / 60:>12.1f}")
    total = sum(seconds for _, seconds in times.values())
    print(f"{'all':<16} {'':<28} {sum(runs for runs, _ in times.values()):>5} {total / 60:>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
