"""Edges of codes 511 and 512 across the major carry, found by bisection after a two-frame first pass.

Run by signoff as the command bench carry. Usage: python3 -m kusan.carry [RECORD_FILE] replays a
record that a run wrote ("slot level_v code valid", one line a frame) and prints its figures.
"""

import os
import resource
import shutil
import sys

import numpy as np

from kusan import column_run
from kusan.transfer import FULL_SCALE_V, CODES, CodesError, read_frames

LSB_V = FULL_SCALE_V / CODES
RESOLUTION_V = LSB_V / 16
CROSSING_CODE = 511.5

# edge j is the lowest level that reads code j or above
EDGES = (511, 512, 513)
LOWEST_CODE = EDGES[0] - 1
HIGHEST_CODE = EDGES[-1]
STEP_ORDER = (1, 0, 2)
WINDOW_V = 2 * LSB_V
FIRST_PASS_FRAMES = 2
SEARCH_FRAMES = 24
FRAMES = FIRST_PASS_FRAMES + SEARCH_FRAMES

# Levels closer than TIE_V count as equal, so the deck and this replay agree to the last bit. The
# deck's echo keeps six digits, so a recorded level is checked to 1 uV (1/400 LSB), well inside the
# 12 uV of the finest step.
TIE_V = 1e-12
LEVEL_MATCH_V = 1e-6

# The typical transfer fit puts the carry at 202.4 mV, and the corners move it from about 199.4 to
# 203.7 mV, so the first pass reaches 6 mV either side to keep a few mV of margin everywhere.
EXPECTED_CARRY_V = 0.2024
FIRST_PASS_OFFSET_V = 6e-3

CARRY_DECK = "benches/carry.spice"
FRAMES_LINE = ".param frames = "
LEVELS_LINE = "compose first_pass values "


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


def edge_name(index):
    return f"{EDGES[index] - 1}|{EDGES[index]}"


class Search:
    """Three edges bisected in turn from 2-LSB windows around the first pass's crossing.

    Every frame narrows every edge it tells about, not only the one it steps. A window end counts
    once a frame has been read there; an edge found beyond an end that no frame has read moves that
    end out by a window. The deck's control section makes the same choices in the same arithmetic,
    and replay() checks that it did."""

    def __init__(self, centre):
        self.low = [centre + (index - 2) * LSB_V for index in range(len(EDGES))]
        self.high = [centre + index * LSB_V for index in range(len(EDGES))]
        self.low_read = [False] * len(EDGES)
        self.high_read = [False] * len(EDGES)
        self.turn = 0
        self.codes_read = set()
        self.steps = 0

    def is_open(self, index):
        return self.high[index] - self.low[index] > RESOLUTION_V * 1.001

    def next_step(self):
        """The edge to step next and its level, or None once every edge is closed."""
        for index in range(len(EDGES)):
            if not self.is_open(index):
                if not self.low_read[index]:
                    self.low[index] -= WINDOW_V
                if not self.high_read[index]:
                    self.high[index] += WINDOW_V
        for offset in range(len(STEP_ORDER)):
            index = STEP_ORDER[(self.turn + offset) % len(STEP_ORDER)]
            if self.is_open(index):
                self.turn = (self.turn + offset + 1) % len(STEP_ORDER)
                return index, (self.low[index] + self.high[index]) / 2
        return None

    def record(self, level, code, valid):
        where = f"{level * 1e3:.4f} mV"
        if not valid:
            raise CodesError(f"the frame at {where} gave no valid code")
        if not LOWEST_CODE <= code <= HIGHEST_CODE:
            raise CodesError(f"the frame at {where} read {code}, outside {LOWEST_CODE} to {HIGHEST_CODE}")
        self.steps += 1
        self.codes_read.add(code)
        for index, edge in enumerate(EDGES):
            if code >= edge:
                if level <= self.low[index] + TIE_V:
                    if self.low_read[index]:
                        raise CodesError(self.contradiction(index, where, code, self.low[index]))
                    self.low[index] = level - WINDOW_V
                    self.high[index] = level
                    self.high_read[index] = True
                elif level <= self.high[index] + TIE_V:
                    self.high[index] = level
                    self.high_read[index] = True
            else:
                if level >= self.high[index] - TIE_V:
                    if self.high_read[index]:
                        raise CodesError(self.contradiction(index, where, code, self.high[index]))
                    self.high[index] = level + WINDOW_V
                    self.low[index] = level
                    self.low_read[index] = True
                elif level >= self.low[index] - TIE_V:
                    self.low[index] = level
                    self.low_read[index] = True

    @staticmethod
    def contradiction(index, where, code, bound):
        return (f"code {code} at {where} contradicts the frame at {bound * 1e3:.4f} mV on edge "
                f"{edge_name(index)}: the code does not rise with the level")

    def edges(self):
        return [(low + high) / 2 for low, high in zip(self.low, self.high)]


def measure(search):
    """Widths of codes 511 and 512 from the closed edges; a code is missing if never read or its
    edges cross."""
    edges = search.edges()
    widths = [(edges[index + 1] - edges[index]) / LSB_V for index in range(len(EDGES) - 1)]
    missing = sum(1 for code, width in zip(EDGES[:-1], widths) if width <= 0 or code not in search.codes_read)
    figures = {"carry_missing_codes": missing, "carry_widest_lsb": max(widths),
               "carry_narrowest_lsb": min(widths)}
    for code, width in zip(EDGES[:-1], widths):
        figures[f"code_{code}_lsb"] = width
    for index, edge in enumerate(edges):
        figures[f"edge_{EDGES[index] - 1}_{EDGES[index]}_mv"] = edge * 1e3
    return figures


def replay(frames, first_levels=None):
    """The search and first-pass crossing that a run's frames record, checked step by step."""
    first_levels = first_pass_levels() if first_levels is None else first_levels
    if len(frames) < FIRST_PASS_FRAMES:
        raise CodesError(f"the run recorded {len(frames)} frames, fewer than the first pass's two")
    for number, frame in enumerate(frames):
        if frame[0] != number:
            raise CodesError(f"frame {number} is recorded as slot {frame[0]}")
    first = [(frame[0], level) + tuple(frame[2:]) for frame, level in zip(frames, first_levels)]
    for frame, level in zip(frames, first_levels):
        if abs(frame[1] - level) > LEVEL_MATCH_V:
            raise CodesError(f"first-pass frame {frame[0]} was converted at {frame[1] * 1e3:.6f} mV, "
                             f"not at {level * 1e3:.6f} mV")
    centre = crossing(first)
    search = Search(centre)
    for frame in frames[FIRST_PASS_FRAMES:]:
        step = search.next_step()
        if step is None:
            raise CodesError(f"the run converted frame {frame[0]} after the search had closed")
        index, level = step
        if abs(frame[1] - level) > LEVEL_MATCH_V:
            raise CodesError(f"frame {frame[0]} was converted at {frame[1] * 1e3:.6f} mV, where the search "
                             f"steps edge {edge_name(index)} to {level * 1e3:.6f} mV")
        search.record(level, frame[2], frame[3])
    if search.next_step() is not None:
        raise CodesError(f"the run ended with the search still open after {search.steps} steps")
    return centre, search


def figures_of(frames):
    centre, search = replay(frames)
    first = sorted(frames[:FIRST_PASS_FRAMES], key=lambda frame: frame[1])
    figures = {"carry_centre_mv": centre * 1e3, "first_pass_code_low": first[0][2],
               "first_pass_code_high": first[1][2], "carry_frames": len(frames)}
    figures.update(measure(search))
    return figures


def carry_deck(root, header, netlist, levels):
    """The carry deck with its first-pass levels and frame count written in."""
    deck = column_run.bench_deck(root, CARRY_DECK, header, netlist)
    lines = deck.split("\n")
    frames_at = [index for index, line in enumerate(lines) if line.startswith(FRAMES_LINE)]
    levels_at = [index for index, line in enumerate(lines) if line.startswith(LEVELS_LINE)]
    if len(frames_at) != 1 or len(levels_at) != 1:
        raise column_run.RunError(f"{CARRY_DECK} needs one line starting '{FRAMES_LINE}' and one "
                                  f"starting '{LEVELS_LINE}'")
    lines[frames_at[0]] = f"{FRAMES_LINE}{FRAMES}"
    lines[levels_at[0]] = LEVELS_LINE + " ".join(f"{level:.9f}" for level in levels)
    return "\n".join(lines)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_record(path):
    if not os.path.isfile(path):
        raise CodesError(f"{path} is missing")
    with open(path, encoding="ascii") as handle:
        count = sum(1 for line in handle if line.strip() and not line.lstrip().startswith("*"))
    return read_frames(path, count=count)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_bench():
    root = os.getcwd()
    try:
        env = column_run.start(root)
        folder = env["SIGNOFF_DIR"]
        started = child_cpu_seconds()
        deck = carry_deck(root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], first_pass_levels())
        record = os.path.join(folder, "carry.txt")
        if os.path.exists(record):
            os.remove(record)
        try:
            column_run.run_column_deck(folder, "carry.sp", deck, outputs=[record])
        finally:
            seconds = child_cpu_seconds() - started
            print(f"carry run took {seconds:.1f} CPU s")
        frames = read_record(record)
        print("slot level_mv code")
        for frame in frames:
            print(f"  {frame[0]:2d} {frame[1] * 1e3:.4f} {frame[2]:4d}")
        figures = figures_of(frames)
    except (OSError, CodesError, column_run.RunError) as error:
        print(f"carry: {error}", file=sys.stderr)
        return 1
    figures["carry_cpu_seconds"] = seconds
    print_figures(figures)
    return 0


def replay_file(path):
    try:
        figures = figures_of(read_record(path))
    except (OSError, CodesError) as error:
        print(f"carry: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m kusan.carry [RECORD_FILE]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        return replay_file(argv[1])
    return run_bench()


if __name__ == "__main__":
    sys.exit(main(sys.argv))
