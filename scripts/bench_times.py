#!/usr/bin/env python3
"""Time taken by each bench of a sign-off run, from its run folders.

Usage: bench_times.py RUN_FOLDER (for example build/signoff/kusan_column)
Each run is one single-threaded simulation, so the time from its first file to its last is its
CPU time when it had a core to itself, and more when the machine was oversubscribed.
"""

import os
import sys


def run_seconds(folder):
    times = [os.stat(os.path.join(folder, name)).st_mtime for name in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, name))]
    if len(times) < 2:
        raise ValueError(f"{folder}: too few files to time the run")
    return max(times) - min(times)


def bench_times(spec_folder):
    table = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if runs:
            table[bench] = [run_seconds(run) for run in runs]
    if not table:
        raise ValueError(f"{spec_folder}: no bench runs found")
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py RUN_FOLDER", file=sys.stderr)
        return 2
    spec_folder = os.path.join(argv[1], "spec")
    try:
        table = bench_times(spec_folder)
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<20} {'runs':>5} {'run seconds':>12} {'longest':>9}")
    for bench, seconds in table.items():
        print(f"{bench:<20} {len(seconds):>5} {sum(seconds):>12.0f} {max(seconds):>9.0f}")
    total = sum(sum(seconds) for seconds in table.values())
    print(f"{'all benches':<20} {sum(len(s) for s in table.values()):>5} {total:>12.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
