"""Comparator threshold on the column's own loads at codes 64, 512 and 960, and its monotonicity.

kusan.model takes its thresholds from this search, and the transfer bench prints the spread and the
sweeps' reversals from the same runs.
"""

import os
import re
import sys

import numpy as np

from kusan import column_run

FULL_SCALE_V = 0.40
LSB_V = FULL_SCALE_V / 1024

BENCH = "benches/threshold.spice"
CODES = (64, 512, 960)
CELLS = tuple(f"code{code}" for code in CODES)

# The deck's binary search starts where the top nodes meet and steps against each decision, by
# first_step and then by half the last step, so it reaches 2 * first_step either side and closes
# on 4 * first_step / 2**strobes. The narrow search does for the column's own kick; a comparator
# offset of a mismatch sample needs the wide one, which is run when the narrow one does not close.
NARROW = (1e-3, 9)
WIDE = (8e-3, 12)
# 16 steps of 0.05 mV about the search's end, in the deck's mixed order
SWEEP_STROBES = 16
RESOLUTION_V = 16e-6

PARAMETER_LINE = ".param cell_code=512 cell_level=0.2016 max_step=2n\n+ first_step=1m search_strobes=9 sweep_strobes=16"

# A run that loses its timestep at a gate edge is repeated at the next maximum step; only the last
# failure counts.
RETRY_STEPS = ("2n", "1.5n", "3n", "1n")

DECK_RELTOL = re.compile(r"^\.options?\s+reltol=(\S+)\s*$", re.MULTILINE)
RELTOL_IN_FORCE = re.compile(r"^reltol\s+\(current\)\s*=\s*(\S+)", re.MULTILINE)


class ThresholdError(RuntimeError):
    pass


def bench_deck(root, header, netlist):
    """The bench with signoff's header and cells after its title line."""
    try:
        deck = column_run.bench_deck(root, BENCH, header, netlist)
    except column_run.RunError as error:
        raise ThresholdError(str(error)) from None
    if deck.count(PARAMETER_LINE) != 1:
        raise ThresholdError(f"{BENCH} has no single line '{PARAMETER_LINE}'")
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


def read_strobes(figures, strobes):
    """A run's strobes, as (input difference, decided high) in strobe order."""
    names = ["strobes", "stop_time", "reached_time"]
    names += [f"{kind}_s{strobe}" for strobe in range(strobes) for kind in ("input_v", "high")]
    try:
        values = dict(zip(names, column_run.require(figures, names, BENCH)))
    except column_run.RunError as error:
        raise ThresholdError(str(error)) from None
    if abs(values["strobes"] - strobes) > 0.01:
        raise ThresholdError(f"{BENCH} strobed {values['strobes']:g} times, not {strobes}")
    if not values["reached_time"] >= values["stop_time"] * (1 - 1e-9):
        raise ThresholdError(f"{BENCH} stopped at {values['reached_time']:g} s, "
                             f"before its last strobe was read at {values['stop_time']:g} s")
    rows = []
    for strobe in range(strobes):
        difference = values[f"input_v_s{strobe}"]
        high = values[f"high_s{strobe}"]
        if high not in (0, 1) or not np.isfinite(difference):
            raise ThresholdError(f"strobe {strobe} reads {difference} V and decision {high}")
        rows.append((difference, bool(high)))
    return rows


def run(folder, deck, code, level, search, sweep_strobes, name):
    """One run of the cell at one code: the search's strobes, then the sweep's."""
    if deck.count(PARAMETER_LINE) != 1:
        raise ThresholdError(f"{BENCH} has no single line '{PARAMETER_LINE}'")
    first_step, search_strobes = search
    strobes = search_strobes + sweep_strobes
    line = (f".param cell_code={code} cell_level={level:.9g}"
            f" first_step={first_step:g} search_strobes={search_strobes} sweep_strobes={sweep_strobes}")
    failure = None
    for max_step in RETRY_STEPS:
        text = deck.replace(PARAMETER_LINE, f"{line} max_step={max_step}")
        attempt = f"{name}_{max_step}"
        try:
            figures = column_run.run_ngspice(folder, f"{attempt}.sp", text)
        except column_run.RunError as error:
            print(f"threshold: {attempt} failed, {error}", file=sys.stderr)
            failure = error
            continue
        with open(os.path.join(folder, f"{attempt}.log"), encoding="ascii", errors="replace") as handle:
            check_reltol(text, handle.read())
        return read_strobes(figures, strobes)
    raise ThresholdError(f"{BENCH}: every maximum step failed, the last with: {failure}")


def bracket(rows):
    """The highest input difference decided low and the lowest decided high."""
    lows = [difference for difference, high in rows if not high]
    highs = [difference for difference, high in rows if high]
    if not lows or not highs:
        raise ThresholdError("every search decision is the same, so the threshold lies outside the "
                             "search's span")
    below, above = max(lows), min(highs)
    if above - below > RESOLUTION_V:
        raise ThresholdError(f"the search closed only to {(above - below) * 1e6:.1f} uV, "
                             f"not {RESOLUTION_V * 1e6:.0f} uV")
    return below, above


def threshold_of(rows):
    below, above = bracket(rows)
    return (below + above) / 2


def search(folder, deck, start_v, sweep_strobes, name):
    """Each code's threshold and sweep from one run, or from a wide run where the narrow one did not close.

    Every code has runs of its own, on the one cell of the deck. Returns the thresholds in volts of
    comparator-input difference, each code's sweep rows and the searches run."""
    found, sweeps, attempts = [], [], []
    for code, level in zip(CODES, start_v):
        for search_range, suffix in ((NARROW, ""), (WIDE, "_wide")):
            rows = run(folder, deck, code, level, search_range, sweep_strobes, f"{name}_code{code}{suffix}")
            attempts.append(search_range)
            try:
                value = threshold_of(rows[:search_range[1]])
            except ThresholdError as error:
                failure = error
                continue
            found.append(value)
            sweeps.append(rows[search_range[1]:])
            break
        else:
            raise ThresholdError(f"code {code}: the wide search failed too: {failure}")
    return tuple(found), sweeps, attempts


def thresholds(folder, deck, start_v, sweep_strobes=0, name="threshold_search"):
    """Each code's threshold as a comparator-input difference in volts, and each code's sweep rows."""
    found, sweeps, _ = search(folder, deck, start_v, sweep_strobes, name)
    return found, sweeps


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


def report(found, sweeps):
    """Lines of the sweeps about each threshold and the figures of the threshold rows."""
    if len(found) != len(CODES) or len(sweeps) != len(CODES):
        raise ThresholdError(f"{len(found)} thresholds and {len(sweeps)} sweeps for {len(CODES)} codes")
    counts = [reversals([row[0] for row in sweep], [int(row[1]) for row in sweep]) for sweep in sweeps]
    spread = spread_lsb(found)

    lines = []
    for cell, sweep, value in zip(CELLS, sweeps, found):
        lines.append(f"sweep {cell}: input_mv from_threshold_uv decision")
        for difference, high in sorted(sweep):
            lines.append(f"  {difference * 1e3:+9.4f} {(difference - value) * 1e6:+8.1f} {'high' if high else 'low'}")
    lines.append(f"threshold_spread_lsb = {spread:.6g}")
    for code, count in zip(CODES, counts):
        lines.append(f"reversals_code{code} = {count}")
    lines.append(f"threshold_reversals = {sum(counts)}")
    return lines
