"""Transfer error at the 16 levels after a one-line offset and gain fit, the range frames, and the
model against the transistors at the same levels.

Run by signoff as the command bench transfer: it runs benches/transfer.spice in $SIGNOFF_DIR, and at
a corner without mismatch the model's block benches and the model at the same 16 levels. The model's
threshold search there goes on through a sweep about each threshold, which gives the threshold rows.
"python3 -m kusan.transfer --reset 0.70" converts 16 levels spread evenly over the whole input range,
0 to 0.40 V, from that reset level, with no range frames and no model. With two files, "python3 -m kusan.transfer CODES_FILE RANGE_FILE", it
only fits codes that a run wrote. Each file holds one line a frame, "slot level_v code valid [reset_v]".
"""

import os
import sys

import numpy as np

from kusan import column_run, model, threshold

FULL_SCALE_V = 0.40
CODES = 1024
LEVEL_COUNT = 16
RANGE_COUNT = 3
RESET_LEVEL_V = 0.65
HIGH_RESET_V = 0.70
DECK = "benches/transfer.spice"
DECK_FIGURES = ("guard_", "code_level")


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
            if len(fields) not in (4, 5):
                raise CodesError(f"{path}:{number}: expected 4 or 5 fields, got {len(fields)}")
            try:
                slot = int(float(fields[0]))
                level = float(fields[1])
                code = int(round(float(fields[2])))
                valid = float(fields[3])
                reset = float(fields[4]) if len(fields) == 5 else RESET_LEVEL_V
            except ValueError as error:
                raise CodesError(f"{path}:{number}: {error}") from None
            if valid not in (0.0, 1.0) or not 0 <= code < CODES:
                raise CodesError(f"{path}:{number}: code {code} or valid {valid} out of range")
            frames.append((slot, level, code, int(valid), reset))
    if len(frames) != count:
        raise CodesError(f"{path}: expected {count} frames, found {len(frames)}")
    return frames


def range_codes(frames, path="range frames"):
    """Codes of the zero difference from both reset levels and of the full-scale difference.

    code_zero is the lower of the two zero codes; each frame must be valid."""
    codes = {}
    cases = (("code_zero_reset065", 0.0, RESET_LEVEL_V), ("code_zero_reset070", 0.0, HIGH_RESET_V),
             ("code_full", FULL_SCALE_V, RESET_LEVEL_V))
    for name, target, reset in cases:
        matches = [frame for frame in frames if abs(frame[1] - target) < 1e-6 and abs(frame[4] - reset) < 1e-6]
        if len(matches) != 1:
            raise CodesError(f"{path}: expected one frame at {target} V from {reset} V, found {len(matches)}")
        if not matches[0][3]:
            raise CodesError(f"{path}: the frame at {target} V from {reset} V gave no valid code")
        codes[name] = matches[0][2]
    codes["code_zero"] = min(codes["code_zero_reset065"], codes["code_zero_reset070"])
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


def compare(model_codes, transistor_codes):
    """RMS and largest difference, model minus transistor, in LSB."""
    model_codes = np.asarray(model_codes, dtype=float)
    transistor_codes = np.asarray(transistor_codes, dtype=float)
    if model_codes.shape != transistor_codes.shape or model_codes.size == 0:
        raise CodesError(f"{model_codes.size} model codes against {transistor_codes.size} transistor codes")
    difference = model_codes - transistor_codes
    worst = int(np.argmax(np.abs(difference)))
    return float(np.sqrt(np.mean(difference ** 2))), float(difference[worst]), difference


def figures_from_files(codes_path, range_path):
    frames = read_frames(codes_path)
    figures = measure(frames)
    figures.update(range_codes(read_frames(range_path, count=RANGE_COUNT), range_path))
    return frames, figures


def print_figures(figures):
    for name in ("error_lsb", "offset_lsb", "gain_error_pct", "function_faults", "code_zero",
                 "code_zero_reset065", "code_zero_reset070", "code_full"):
        print(f"{name} = {figures[name]:.6g}")


def agreement(root, env, frames):
    """The model's block benches at this corner, then the model at the frames' levels, without noise."""
    parameters = model.measure(root, env, sweep_strobes=threshold.SWEEP_STROBES)
    threshold_lines = threshold.report(parameters.threshold_v, parameters.threshold_sweeps)
    levels = np.array([frame[1] for frame in frames])
    reset = np.array([frame[4] for frame in frames])
    model_codes = model.Column(parameters, noise=False).convert(reset, reset - levels)
    rms, worst, difference = compare(model_codes, [frame[2] for frame in frames])

    print("slot level_v transistor model")
    for frame, code in zip(frames, model_codes):
        print(f"  {frame[0]:2d} {frame[1]:.4f} {frame[2]:4d} {int(code):4d}")
    for name, value in parameters.figures().items():
        print(f"{name} = {value:.6g}")
    for rank, index in enumerate(np.argsort(levels)):
        print(f"agreement_level{rank} = {difference[index]:.6g}")
    print(f"agreement_worst_lsb = {worst:.6g}")
    print(f"agreement_rms_lsb = {rms:.6g}")
    for line in threshold_lines:
        print(line)


def run_bench(fit_reset=None):
    """The whole-column deck in signoff's run folder, then the model where the run has no mismatch.

    With fit_reset, 16 levels from 0 to 0.40 V are converted from that reset level and only fitted."""
    root = os.getcwd()
    try:
        env = column_run.start(root)
        folder = env["SIGNOFF_DIR"]
        deck = column_run.bench_deck(root, DECK, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        if fit_reset is None:
            parameters = f"fit_reset = {RESET_LEVEL_V} level_first = 0.015 level_step = 0.0244 range_frames = {RANGE_COUNT}"
        else:
            parameters = f"fit_reset = {fit_reset} level_first = 0 level_step = {FULL_SCALE_V / 15} range_frames = 0"
        title, body = deck.split("\n", 1)
        deck = f"{title}\n.param {parameters}\n{body}"
        printed = column_run.run_column_deck(folder, "transfer.sp", deck)
        for name, value in printed.items():
            if name.startswith(DECK_FIGURES):
                print(f"{name} = {value:.6g}")
        if fit_reset is not None:
            frames = read_frames(os.path.join(folder, "codes.txt"))
            if any(abs(frame[4] - fit_reset) > 1e-6 for frame in frames):
                raise CodesError(f"codes.txt holds frames from another reset level than {fit_reset} V")
            figures = measure(frames)
            for name in ("error_lsb", "offset_lsb", "gain_error_pct", "function_faults"):
                print(f"{name} = {figures[name]:.6g}")
            return 0
        frames, figures = figures_from_files(os.path.join(folder, "codes.txt"), os.path.join(folder, "range.txt"))
        print_figures(figures)

        # No row asks for the agreement on a mismatch sample, so its block benches are not run there.
        sample = os.environ.get("SIGNOFF_SEED", "").strip()
        if sample:
            print(f"agreement: not run in mismatch sample {sample}, no row reads it there")
        else:
            agreement(root, env, frames)
    except (OSError, CodesError, column_run.RunError, model.ModelError, threshold.ThresholdError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    if len(argv) == 1:
        return run_bench()
    if len(argv) == 3 and argv[1] == "--reset":
        try:
            fit_reset = float(argv[2])
        except ValueError:
            fit_reset = None
        if fit_reset is None or not 0.5 <= fit_reset <= 0.8:
            print(f"transfer: reset level {argv[2]} is not a voltage from 0.5 to 0.8 V", file=sys.stderr)
            return 2
        return run_bench(fit_reset)
    if len(argv) != 3:
        print("usage: python3 -m kusan.transfer [--reset VOLTS | CODES_FILE RANGE_FILE]", file=sys.stderr)
        return 2
    try:
        _, figures = figures_from_files(argv[1], argv[2])
    except (OSError, CodesError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
