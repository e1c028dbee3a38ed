"""Missing and wide codes in half-LSB steps across the major carry, located at each corner first.

Run by signoff as the command bench carry, it converts two frames either side of the expected carry,
interpolates where the code crosses 511.5, and sweeps half-LSB steps centred there. Prints
carry_centre_mv, first_pass_code_low, first_pass_code_high, carry_missing_codes and carry_widest_lsb.
Usage: python3 -m kusan.carry [SWEEP_FILE] measures a sweep already written ("slot level_v code valid").
"""

import os
import resource
import shutil
import sys

import numpy as np

from kusan import column_run
from kusan.transfer import FULL_SCALE_V, CODES, CodesError, read_frames

LSB_V = FULL_SCALE_V / CODES
CARRY_CODE = 512
CROSSING_CODE = CARRY_CODE - 0.5
STEP_COUNT = 12

# The typical transfer fit puts the carry at 202.4 mV, and the corners move it from about 199.4 to
# 203.7 mV, so the first pass reaches 6 mV either side to keep a few mV of margin everywhere.
EXPECTED_CARRY_V = 0.2024
FIRST_PASS_OFFSET_V = 6e-3

CARRY_DECK = "benches/carry.spice"
FRAMES_LINE = ".param frames = 12"
LEVELS_LINE = "compose differences values "


def first_pass_levels():
    return np.array([EXPECTED_CARRY_V - FIRST_PASS_OFFSET_V, EXPECTED_CARRY_V + FIRST_PASS_OFFSET_V])


def crossing(frames):
    """Level where the code crosses 511.5, interpolated between the first pass's two frames."""
    if len(frames) != 2:
        raise CodesError(f"the first pass needs two frames, got {len(frames)}")
    if not all(frame[3] for frame in frames):
        raise CodesError("a frame of the first pass gave no valid code")
    (low_level, low_code), (high_level, high_code) = sorted((frame[1], frame[2]) for frame in frames)
    if not high_level > low_level:
        raise CodesError("the first pass's two levels are the same")
    if not low_code < CROSSING_CODE < high_code:
        raise CodesError(f"the first pass read {low_code} at {low_level * 1e3:.3f} mV and {high_code} at "
                         f"{high_level * 1e3:.3f} mV, which do not straddle {CROSSING_CODE}")
    return low_level + (CROSSING_CODE - low_code) * (high_level - low_level) / (high_code - low_code)


def sweep_levels(centre):
    return centre + (np.arange(STEP_COUNT) - (STEP_COUNT - 1) / 2) * LSB_V / 2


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


def carry_deck(root, header, netlist, levels):
    """The carry deck with its frame count and levels rewritten."""
    deck = column_run.bench_deck(root, CARRY_DECK, header, netlist)
    lines = deck.split("\n")
    frames_at = [index for index, line in enumerate(lines) if line.strip() == FRAMES_LINE]
    levels_at = [index for index, line in enumerate(lines) if line.startswith(LEVELS_LINE)]
    if len(frames_at) != 1 or len(levels_at) != 1:
        raise column_run.RunError(f"{CARRY_DECK} needs one line '{FRAMES_LINE}' and one starting "
                                  f"'{LEVELS_LINE}' to set its frames")
    lines[frames_at[0]] = f".param frames = {len(levels)}"
    lines[levels_at[0]] = LEVELS_LINE + " ".join(f"{level:.9f}" for level in levels)
    return "\n".join(lines)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def convert(root, env, name, levels):
    """Runs the deck at the given levels; returns its frames and the CPU seconds it took."""
    folder = env["SIGNOFF_DIR"]
    started = child_cpu_seconds()
    column_run.run_ngspice(folder, f"{name}.sp", carry_deck(root, env["SIGNOFF_HEADER"],
                                                             env["SIGNOFF_NETLIST"], levels))
    seconds = child_cpu_seconds() - started
    path = os.path.join(folder, f"{name}.txt")
    shutil.move(os.path.join(folder, "carry.txt"), path)
    return read_frames(path, count=len(levels)), seconds


def run_bench():
    root = os.getcwd()
    try:
        env = column_run.start(root)

        first_frames, first_seconds = convert(root, env, "carry_first_pass", first_pass_levels())
        print(f"first pass took {first_seconds:.1f} CPU s")
        codes = [frame[2] for frame in sorted(first_frames, key=lambda frame: frame[1])]
        centre = crossing(first_frames)

        sweep_frames, sweep_seconds = convert(root, env, "carry_sweep", sweep_levels(centre))
        print(f"sweep took {sweep_seconds:.1f} CPU s")
        figures = measure(sweep_frames)
    except (OSError, CodesError, column_run.RunError) as error:
        print(f"carry: {error}", file=sys.stderr)
        return 1

    print("slot level_mv code")
    for frame in sorted(sweep_frames, key=lambda frame: frame[1]):
        print(f"  {frame[0]:2d} {frame[1] * 1e3:.4f} {frame[2]:4d}")
    print(f"carry_centre_mv = {centre * 1e3:.6g}")
    print(f"first_pass_code_low = {codes[0]}")
    print(f"first_pass_code_high = {codes[1]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def measure_file(path):
    try:
        figures = measure(read_frames(path, count=STEP_COUNT))
    except (OSError, CodesError) as error:
        print(f"carry: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m kusan.carry [SWEEP_FILE]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        return measure_file(argv[1])
    return run_bench()


if __name__ == "__main__":
    sys.exit(main(sys.argv))
