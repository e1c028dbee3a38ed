"""Transfer error of the 16-level bench after a one-line offset and gain fit.

Usage: python3 -m kusan.transfer [CODES_FILE RANGE_FILE]
Each file holds one line a frame, "slot level_v code valid"; with no argument they are
$SIGNOFF_DIR/codes.txt and $SIGNOFF_DIR/range.txt. Prints error_lsb, offset_lsb, gain_error_pct,
function_faults, and code_zero and code_full from the two range frames outside the fit.
"""

import os
import sys

import numpy as np

FULL_SCALE_V = 0.40
CODES = 1024
LEVEL_COUNT = 16


class CodesError(ValueError):
    pass


def read_frames(path, count=LEVEL_COUNT):
    frames = []
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            fields = text.split()
            if len(fields) != 4:
                raise CodesError(f"{path}:{number}: expected 4 fields, got {len(fields)}")
            try:
                slot = int(float(fields[0]))
                level = float(fields[1])
                code = int(round(float(fields[2])))
                valid = float(fields[3])
            except ValueError as error:
                raise CodesError(f"{path}:{number}: {error}") from None
            if valid not in (0.0, 1.0) or not 0 <= code < CODES:
                raise CodesError(f"{path}:{number}: code {code} or valid {valid} out of range")
            frames.append((slot, level, code, int(valid)))
    if len(frames) != count:
        raise CodesError(f"{path}: expected {count} frames, found {len(frames)}")
    return frames


def range_codes(frames, path="range frames"):
    """Codes of the zero and the full-scale difference; each frame must be valid."""
    codes = {}
    for name, target in (("code_zero", 0.0), ("code_full", FULL_SCALE_V)):
        matches = [frame for frame in frames if abs(frame[1] - target) < 1e-6]
        if len(matches) != 1:
            raise CodesError(f"{path}: expected one frame at {target} V, found {len(matches)}")
        if not matches[0][3]:
            raise CodesError(f"{path}: the frame at {target} V gave no valid code")
        codes[name] = matches[0][2]
    return codes


def ideal_code(level_v):
    return np.asarray(level_v) * CODES / FULL_SCALE_V


def fit(levels_v, codes):
    """Least-squares line code = offset + gain * ideal; returns offset, gain and residuals."""
    ideal = ideal_code(levels_v)
    codes = np.asarray(codes, dtype=float)
    gain, offset = np.polyfit(ideal, codes, 1)
    residual = codes - (offset + gain * ideal)
    return offset, gain, residual


def function_faults(frames):
    """Frames with no valid code, plus adjacent levels whose codes do not rise."""
    faults = sum(1 for frame in frames if not frame[3])
    ordered = sorted(frames, key=lambda frame: frame[1])
    for lower, upper in zip(ordered, ordered[1:]):
        if lower[3] and upper[3] and upper[2] <= lower[2]:
            faults += 1
    return faults


def measure(frames):
    valid = [frame for frame in frames if frame[3]]
    figures = {"function_faults": function_faults(frames)}
    if len(valid) < 3:
        raise CodesError(f"only {len(valid)} valid frames, too few to fit")
    offset, gain, residual = fit([frame[1] for frame in valid], [frame[2] for frame in valid])
    figures["error_lsb"] = float(np.max(np.abs(residual)))
    figures["offset_lsb"] = float(offset)
    figures["gain_error_pct"] = float((gain - 1.0) * 100.0)
    return figures


def main(argv):
    if len(argv) == 3:
        codes_path, range_path = argv[1:]
    elif len(argv) == 1:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("no codes files given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        codes_path = os.path.join(folder, "codes.txt")
        range_path = os.path.join(folder, "range.txt")
    else:
        print("usage: python3 -m kusan.transfer [CODES_FILE RANGE_FILE]", file=sys.stderr)
        return 2
    try:
        figures = measure(read_frames(codes_path))
        figures.update(range_codes(read_frames(range_path, count=2), range_path))
    except (OSError, CodesError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    for name in ("error_lsb", "offset_lsb", "gain_error_pct", "function_faults", "code_zero", "code_full"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
