"""Missing and wide codes in a sweep of half-LSB steps across the major carry.

Usage: python3 -m kusan.carry [CARRY_FILE]
The file holds one line a frame, "slot level_v code valid", as the transfer bench writes; with no
argument it is $SIGNOFF_DIR/carry.txt. Prints carry_missing_codes and carry_widest_lsb.
"""

import os
import sys

import numpy as np

from kusan.transfer import FULL_SCALE_V, CODES, CodesError, read_frames

LSB_V = FULL_SCALE_V / CODES
STEP_COUNT = 16
CARRY_CODE = 512


def measure(frames):
    """Codes skipped between the lowest and highest code, and the widest code inside them."""
    if not all(frame[3] for frame in frames):
        raise CodesError("a frame of the sweep gave no valid code")
    ordered = sorted(frames, key=lambda frame: frame[1])
    levels = np.array([frame[1] for frame in ordered])
    codes = np.array([frame[2] for frame in ordered])
    steps = np.diff(levels)
    if np.any(steps <= 0) or np.ptp(steps) > 0.01 * np.mean(steps):
        raise CodesError("the sweep's levels are not evenly spaced")
    if not codes.min() < CARRY_CODE <= codes.max():
        raise CodesError(f"the sweep reads {codes.min()} to {codes.max()} and misses the carry")
    step_lsb = float(np.mean(steps)) / LSB_V

    # The first and last codes of the sweep are cut off by its ends, so they have no width.
    inside = range(codes.min() + 1, codes.max())
    counts = [int(np.sum(codes == code)) for code in inside]
    missing = sum(1 for count in counts if count == 0)
    widest = max(counts, default=0) * step_lsb
    return {"carry_missing_codes": missing, "carry_widest_lsb": widest}


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("no carry file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "carry.txt")
    try:
        figures = measure(read_frames(path, count=STEP_COUNT))
    except (OSError, CodesError) as error:
        print(f"carry: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
