"""Comparator threshold on the column's own loads at codes 64, 512 and 960, and its monotonicity.

Run by signoff as the command bench threshold; kusan.model takes its thresholds from the same search.
"""

import dataclasses
import os
import re
import resource
import sys

import numpy as np

from kusan import column_run

FULL_SCALE_V = 0.40
LSB_V = FULL_SCALE_V / 1024

BENCH = "benches/threshold.spice"
CODES = (64, 512, 960)
CELLS = tuple(f"code{code}" for code in CODES)

# levels near each code's balance with the pedestal at 24, as the deck is written
NOMINAL_LEVEL_V = (0.0165, 0.2016, 0.3868)
LEVEL_LINE = (".param " + " ".join(f"level_{cell}={level:g}" for cell, level in zip(CELLS, NOMINAL_LEVEL_V))
              + " max_step=2n")

# A run that loses its timestep at a gate edge is repeated at the next maximum step; only the last
# failure counts.
RETRY_STEPS = ("2n", "1.5n", "3n", "1n")

# search ladder about the level at which the top nodes meet, then bisection
FIRST_STEP_V = 1e-3
SEARCH_SPAN_V = 16e-3
RESOLUTION_V = 16e-6
MAXIMUM_RUNS = 30

DECK_RELTOL = re.compile(r"^\.options?\s+reltol=(\S+)\s*$", re.MULTILINE)
RELTOL_IN_FORCE = re.compile(r"^reltol\s+\(current\)\s*=\s*(\S+)", re.MULTILINE)

# sweep
SWEEP_STEP_V = 0.05e-3
SWEEP_STEPS = 16


class ThresholdError(RuntimeError):
    pass


def bench_deck(root, header, netlist):
    """The bench with signoff's header and cells after its title line."""
    try:
        deck = column_run.bench_deck(root, BENCH, header, netlist)
    except column_run.RunError as error:
        raise ThresholdError(str(error)) from None
    if deck.count(LEVEL_LINE) != 1:
        raise ThresholdError(f"{BENCH} has no single line '{LEVEL_LINE}'")
    return deck


def check_reltol(deck, log_text):
    """The deck's own reltol must be the one in force, over the sign-off's [spice] options."""
    wanted = DECK_RELTOL.findall(deck)
    shown = RELTOL_IN_FORCE.findall(log_text)
    if len(wanted) != 1:
        raise ThresholdError(f"{BENCH} must set reltol once in a .option line")
    if not shown or float(shown[-1]) != float(wanted[0]):
        raise ThresholdError(f"the run shows reltol {shown[-1] if shown else 'nowhere'}, "
                             f"not the deck's {wanted[0]}")


def strobe(folder, deck, levels, name):
    """One run of the three cells; returns each cell's decision and top-node difference."""
    if deck.count(LEVEL_LINE) != 1:
        raise ThresholdError(f"{BENCH} has no single line '{LEVEL_LINE}'")
    line = ".param " + " ".join(f"level_{cell}={level:.9g}" for cell, level in zip(CELLS, levels))
    failure = None
    for max_step in RETRY_STEPS:
        text = deck.replace(LEVEL_LINE, f"{line} max_step={max_step}")
        try:
            figures = column_run.run_ngspice(folder, f"{name}.sp", text)
            values = column_run.require(figures, [f"{kind}_{cell}" for cell in CELLS
                                                  for kind in ("high", "top_v")], BENCH)
        except column_run.RunError as error:
            failure = error
            continue
        with open(os.path.join(folder, f"{name}.log"), encoding="ascii", errors="replace") as handle:
            check_reltol(text, handle.read())
        return [(bool(values[2 * index]), values[2 * index + 1]) for index in range(len(CELLS))]
    raise ThresholdError(f"{BENCH}: every maximum step failed, the last with: {failure}")


@dataclasses.dataclass
class Bracket:
    """One cell's search: the highest level decided low and the lowest decided high, each with its top."""
    centre_v: float
    below: tuple = None
    above: tuple = None

    def record(self, level, high, top):
        if high and (self.above is None or level < self.above[0]):
            self.above = (level, top)
        if not high and (self.below is None or level > self.below[0]):
            self.below = (level, top)

    def closed(self):
        if self.below is None or self.above is None:
            return False
        return self.above[0] - self.below[0] <= RESOLUTION_V

    def rungs(self):
        """The centre and levels stepping out from it, doubling from the first step to the span."""
        offsets = [0.0]
        while offsets[-1] < SEARCH_SPAN_V:
            offsets.append(max(FIRST_STEP_V, 2 * offsets[-1]))
        return sorted(self.centre_v + sign * offset for offset in offsets for sign in (-1, 1))

    def next_level(self):
        """The rung inside the bracket nearest the centre, or the bracket's midpoint once none is left.

        A side not decided yet is open, so the first rungs step out from the centre until the
        decision changes."""
        low = self.below[0] if self.below is not None else -np.inf
        high = self.above[0] if self.above is not None else np.inf
        inside = [level for level in self.rungs() if low < level < high]
        if inside:
            return min(inside, key=lambda level: abs(level - self.centre_v))
        if self.below is None or self.above is None:
            raise ThresholdError("a comparator threshold lies outside the search's span")
        return (low + high) / 2

    def threshold(self):
        return (self.below[1] + self.above[1]) / 2

    def level(self):
        return (self.below[0] + self.above[0]) / 2


def search(folder, deck, start_v, name="threshold_search"):
    """Brackets every cell's threshold to 16 uV; returns the brackets and the runs made.

    Every run strobes the three cells once, each at its own level. A first strobe at the start
    levels reads how far each cell's top nodes still are from each other. Since the top-node
    difference follows the level one for one, the search is centred where they meet and steps out
    from there until the decision changes."""
    first = strobe(folder, deck, start_v, f"{name}_00")
    brackets = [Bracket(level - top) for level, (_, top) in zip(start_v, first)]
    for bracket, level, (high, top) in zip(brackets, start_v, first):
        bracket.record(level, high, top)
    runs = 1
    while not all(bracket.closed() for bracket in brackets):
        if runs >= MAXIMUM_RUNS:
            raise ThresholdError(f"the search did not close within {MAXIMUM_RUNS} runs")
        levels = [bracket.next_level() for bracket in brackets]
        results = strobe(folder, deck, levels, f"{name}_{runs:02d}")
        for bracket, level, (high, top) in zip(brackets, levels, results):
            bracket.record(level, high, top)
        runs += 1
    return brackets, runs


def thresholds(folder, deck, start_v, name="threshold_search"):
    """Each cell's threshold as a top-node difference, in volts."""
    brackets, _ = search(folder, deck, start_v, name)
    return tuple(bracket.threshold() for bracket in brackets)


def sweep_levels(centre_v):
    return centre_v + (np.arange(SWEEP_STEPS) - (SWEEP_STEPS - 1) / 2) * SWEEP_STEP_V


def reversals(levels, decisions):
    """Decision changes along rising levels beyond the first change from low to high."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or len(decisions) != len(levels):
        raise ThresholdError(f"a sweep needs two or more levels with one decision each, got "
                             f"{len(levels)} levels and {len(decisions)} decisions")
    if not np.all(np.isfinite(levels)):
        raise ThresholdError("a sweep level is not a number")
    if any(decision not in (0, 1) for decision in decisions):
        raise ThresholdError(f"a decision is neither low nor high: {list(decisions)}")
    order = np.argsort(levels)
    if np.any(np.diff(levels[order]) <= 0):
        raise ThresholdError("two sweep steps share a level")
    ordered = np.asarray(decisions, dtype=int)[order]
    if ordered.min() == ordered.max():
        raise ThresholdError("every decision of the sweep is the same, so it missed the threshold")
    steps = np.diff(ordered)
    return int(np.count_nonzero(steps)) - int(np.any(steps > 0))


def spread_lsb(values_v):
    values_v = np.asarray(values_v, dtype=float)
    if values_v.size < 2 or not np.all(np.isfinite(values_v)):
        raise ThresholdError(f"a spread needs two or more thresholds, got {list(values_v)}")
    return float(np.ptp(values_v)) / LSB_V


def main():
    root = os.getcwd()
    try:
        env = column_run.start(root)
        folder = env["SIGNOFF_DIR"]
        deck = bench_deck(root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        brackets, runs = search(folder, deck, NOMINAL_LEVEL_V)

        # sweep across each threshold, the three cells in every run
        centres = [sweep_levels(bracket.level()) for bracket in brackets]
        sweeps = [[] for _ in CELLS]
        for step in range(SWEEP_STEPS):
            levels = [centre[step] for centre in centres]
            results = strobe(folder, deck, levels, f"threshold_sweep_{step:02d}")
            for sweep, level, (high, top) in zip(sweeps, levels, results):
                sweep.append((level, high, top))
        runs += SWEEP_STEPS

        found = [bracket.threshold() for bracket in brackets]
        counts = [reversals([row[0] for row in sweep], [int(row[1]) for row in sweep]) for sweep in sweeps]
        spread = spread_lsb(found)
    except (ThresholdError, column_run.RunError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = cpu.ru_utime + cpu.ru_stime
    print(f"strobe runs: {runs}, {seconds:.0f} CPU seconds, {seconds / runs:.1f} a run")
    for cell, sweep in zip(CELLS, sweeps):
        print(f"sweep {cell}: level_mv decision top_mv")
        for level, high, top in sweep:
            print(f"  {level * 1e3:9.4f} {'high' if high else 'low '} {top * 1e3:+9.4f}")
    for code, value in zip(CODES, found):
        print(f"threshold_uv_code{code} = {value * 1e6:.6g}")
    print(f"threshold_spread_lsb = {spread:.6g}")
    for code, count in zip(CODES, counts):
        print(f"reversals_code{code} = {count}")
    print(f"threshold_reversals = {sum(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
