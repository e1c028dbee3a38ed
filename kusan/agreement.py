"""Model against transistors: the 16 transfer levels on both, with no fit.

Run by signoff as the command bench agreement. The transistor codes come from the transfer deck,
run here with frames = 16, which leaves out its two range frames. Devices are silent in a
transient, so the model converts without its noise.
"""

import os
import sys

import numpy as np

from kusan import column_run, model, transfer

TRANSFER_DECK = "benches/transfer.spice"
FRAMES_LINE = ".param frames = 18"


def transfer_deck(root, header, netlist):
    deck = model.bench_deck(root, TRANSFER_DECK, header, netlist)
    if deck.count(FRAMES_LINE) != 1:
        raise model.ModelError(f"{TRANSFER_DECK} has no single line '{FRAMES_LINE}' to set the frame count")
    deck = deck.replace(FRAMES_LINE, f".param frames = {transfer.LEVEL_COUNT}")
    return deck.replace("$ROOT", root)


def compare(model_codes, transistor_codes):
    """RMS and largest difference, model minus transistor, in LSB."""
    model_codes = np.asarray(model_codes, dtype=float)
    transistor_codes = np.asarray(transistor_codes, dtype=float)
    if model_codes.shape != transistor_codes.shape or model_codes.size == 0:
        raise model.ModelError(f"{model_codes.size} model codes against {transistor_codes.size} transistor codes")
    difference = model_codes - transistor_codes
    worst = int(np.argmax(np.abs(difference)))
    return float(np.sqrt(np.mean(difference ** 2))), float(difference[worst]), difference


def main():
    root = os.getcwd()
    try:
        env = column_run.environment()
        parameters = model.measure(root, env)
        folder = env["SIGNOFF_DIR"]
        deck = transfer_deck(root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        column_run.run_ngspice(folder, "transfer.sp", deck)
        frames = transfer.read_frames(os.path.join(folder, "codes.txt"))
        invalid = [frame[0] for frame in frames if not frame[3]]
        if invalid:
            raise model.ModelError(f"the transistor column gave no valid code in slots {invalid}")

        levels = np.array([frame[1] for frame in frames])
        reset = np.full(len(frames), model.RESET_LEVEL_V)
        model_codes = model.Column(parameters, noise=False).convert(reset, reset - levels)
        rms, worst, difference = compare(model_codes, [frame[2] for frame in frames])
    except (model.ModelError, column_run.RunError, transfer.CodesError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print("slot level_v transistor model")
    for frame, code in zip(frames, model_codes):
        print(f"  {frame[0]:2d} {frame[1]:.4f} {frame[2]:4d} {int(code):4d}")
    for name, value in parameters.figures().items():
        print(f"{name} = {value:.6g}")
    for rank, index in enumerate(np.argsort(levels)):
        print(f"difference_level{rank} = {difference[index]:.6g}")
    print(f"worst_difference_lsb = {worst:.6g}")
    print(f"rms_lsb = {rms:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
