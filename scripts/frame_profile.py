#!/usr/bin/env python3
"""Time points of a transfer run by phase of the frame, from the frame.txt that the deck writes.

Usage: frame_profile.py FRAME_TXT
A whole-column frame costs about the same for every time point, since most of the time goes into
evaluating the devices, so the share of points is the share of the cost.
"""

import sys

import numpy as np

CLOCK_S = 625e-9
FIRST_FRAME_S = CLOCK_S / 2 + 8 * CLOCK_S
FRAME_S = 16 * CLOCK_S
EDGE_WINDOW_S = 10e-9
PHASES = (("reset, clock 0", 0, 1), ("sampling, clocks 1 to 4", 1, 5), ("trials, clocks 5 to 14", 5, 15),
          ("output, clock 15", 15, 16))


def profile(time_s):
    time_s = np.asarray(time_s)
    if time_s.size < 2 or np.any(np.diff(time_s) < 0):
        raise ValueError("the time column is empty or not rising")
    framed = time_s[time_s >= FIRST_FRAME_S] - FIRST_FRAME_S
    frames = int(np.ceil(framed.max() / FRAME_S - 0.01)) if framed.size else 0
    if frames == 0:
        raise ValueError("the run ends before its first frame")
    clock = (framed % FRAME_S) // CLOCK_S
    within = framed % CLOCK_S
    rows = {"before the first frame": int(np.sum(time_s < FIRST_FRAME_S))}
    for name, first, last in PHASES:
        rows[name] = int(np.sum((clock >= first) & (clock < last)))
    rows["10 ns after a rising edge (logic bridges, plate moves)"] = int(np.sum(within < EDGE_WINDOW_S))
    strobe = (within >= CLOCK_S / 2) & (within < CLOCK_S / 2 + EDGE_WINDOW_S)
    rows["10 ns after a falling edge (strobe, decision)"] = int(np.sum(strobe))
    return frames, rows


def main(argv):
    if len(argv) != 2:
        print("usage: frame_profile.py FRAME_TXT", file=sys.stderr)
        return 2
    try:
        time_s = np.loadtxt(argv[1], skiprows=1, usecols=(0,), ndmin=1)
        frames, rows = profile(time_s)
    except (OSError, ValueError) as error:
        print(f"frame_profile: {error}", file=sys.stderr)
        return 1
    total = len(time_s)
    print(f"{total} time points, {frames} frames, {total / frames:.0f} a frame")
    for name, count in rows.items():
        print(f"{name:<58} {count:>8} {100 * count / total:5.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
