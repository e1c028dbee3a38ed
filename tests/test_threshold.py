"""Known-answer tests of the threshold search, the sweep's reversals and the threshold spread."""

import os

import numpy as np
import pytest

from kusan import column_run, threshold

LSB = 0.4 / 1024
CASES = os.path.join(os.path.dirname(__file__), "cases", "threshold")
# levels near each code's balance with the pedestal at 24
START = (0.0165, 0.2016, 0.3868)
STEP = 0.05e-3


def sar_rows(value, search, drift=0.0):
    """The deck's search as the deck runs it: from zero, the first step halving, against each decision."""
    first_step, strobes = search
    rows, difference = [], 0.0
    for strobe in range(strobes):
        high = difference > value
        rows.append((difference, high))
        difference += (-1 if high else 1) * first_step / 2**strobe + drift
    return rows


def fake_run(values, runs=None, drift=0.0):
    def run(folder, deck, code, level, search, sweep_strobes, name):
        if runs is not None:
            runs.append((name, search, sweep_strobes))
        return sar_rows(values[threshold.CODES.index(code)], search, drift)
    return run


# search

@pytest.mark.parametrize("values", [(-1.2e-3, 0.3e-3, 1.9e-3), (1.9e-3, 0.3e-3, -1.2e-3)])
def test_narrow_search_finds_each_code_in_one_run(monkeypatch, values):
    runs = []
    monkeypatch.setattr(threshold, "run", fake_run(values, runs))
    found, sweeps = threshold.thresholds("unused", "unused", START)
    assert found == pytest.approx(values, abs=threshold.RESOLUTION_V / 2)
    assert sweeps == [[], [], []]
    assert runs == [(f"threshold_search_code{code}", threshold.NARROW, 0) for code in threshold.CODES]


@pytest.mark.parametrize("values", [(-2.5e-3, 0.3e-3, 1.9e-3), (-15e-3, 0.0, 15e-3)])
def test_offset_beyond_the_narrow_search_takes_the_wide_one(monkeypatch, values):
    runs = []
    monkeypatch.setattr(threshold, "run", fake_run(values, runs))
    found, _ = threshold.thresholds("unused", "unused", START)
    assert found == pytest.approx(values, abs=threshold.RESOLUTION_V / 2)
    wanted = []
    for value in values:
        wanted += [threshold.NARROW, threshold.WIDE] if abs(value) > 2e-3 else [threshold.NARROW]
    assert [search for _, search, _ in runs] == wanted


@pytest.mark.parametrize("search, width", [(threshold.NARROW, 7.8125e-6), (threshold.WIDE, 7.8125e-6)])
def test_search_brackets_to_eight_microvolts(search, width):
    below, above = threshold.bracket(sar_rows(0.4e-3, search))
    assert below < 0.4e-3 < above
    assert above - below == pytest.approx(width)


@pytest.mark.parametrize("outside", [17e-3, -17e-3])
def test_threshold_outside_the_span_fails(monkeypatch, outside):
    monkeypatch.setattr(threshold, "run", fake_run((0.0, outside, 0.0)))
    with pytest.raises(threshold.ThresholdError):
        threshold.thresholds("unused", "unused", START)


def test_search_that_drifts_open_fails(monkeypatch):
    monkeypatch.setattr(threshold, "run", fake_run((0.3e-3, 0.3e-3, 0.3e-3), drift=20e-6))
    with pytest.raises(threshold.ThresholdError):
        threshold.thresholds("unused", "unused", START)


def test_sweep_follows_the_search_in_the_same_run(monkeypatch):
    def run(folder, deck, code, level, search, sweep_strobes, name):
        sweep = [(0.3e-3 + (step - 7.5) * STEP, step > 7) for step in range(sweep_strobes)]
        return sar_rows(0.3e-3, search) + sweep
    monkeypatch.setattr(threshold, "run", run)
    found, sweeps, attempts = threshold.search("unused", "unused", START, 16, "threshold")
    assert attempts == [threshold.NARROW] * 3
    assert found == pytest.approx((0.3e-3,) * 3, abs=threshold.RESOLUTION_V / 2)
    assert [len(sweep) for sweep in sweeps] == [16, 16, 16]
    assert threshold.reversals(*zip(*[(level, int(high)) for level, high in sweeps[0]])) == 0


# report of the threshold rows

def sweep_rows(value, decisions):
    return [(value + (step - 7.5) * STEP, bool(high)) for step, high in enumerate(decisions)]


CLEAN = [0] * 8 + [1] * 8
TWICE_BACK = [0] * 6 + [1, 0, 1, 0] + [1] * 6


@pytest.mark.parametrize("order", [1, -1])
def test_report_prints_the_spread_and_each_codes_reversals(order):
    found = (0.1e-3, -0.2e-3, 0.4e-3)[::order]
    decisions = (CLEAN, TWICE_BACK, CLEAN)[::order]
    lines = threshold.report(found, [sweep_rows(value, steps) for value, steps in zip(found, decisions)])
    printed = column_run.parse_figures("\n".join(lines))
    assert printed["threshold_spread_lsb"] == pytest.approx(0.6e-3 / LSB)
    assert printed["reversals_code512"] == 4
    assert printed["reversals_code64"] + printed["reversals_code960"] == 0
    assert printed["threshold_reversals"] == 4


@pytest.mark.parametrize("sweeps", [
    [sweep_rows(0.0, CLEAN)] * 2,
    [sweep_rows(0.0, CLEAN), sweep_rows(0.0, CLEAN), []],
    [sweep_rows(0.0, CLEAN), sweep_rows(0.0, CLEAN), sweep_rows(0.0, [0] * 16)],
])
def test_report_with_a_missing_or_flat_sweep_fails(sweeps):
    with pytest.raises(threshold.ThresholdError):
        threshold.report((0.0, 0.0, 0.0), sweeps)


# strobes read from a run

def figures(name):
    return column_run.parse_figures(read_case(name))


def test_strobes_read_in_order():
    rows = threshold.read_strobes(figures("strobes.log"), 3)
    assert rows == [(0.0, False), (pytest.approx(8e-3), True), (pytest.approx(4e-3), False)]


@pytest.mark.parametrize("name, strobes", [
    ("strobes.log", 4),
    ("strobes_missing.log", 3),
    ("strobes_stopped.log", 3),
    ("strobes_garbled.log", 3),
])
def test_missing_stopped_or_garbled_strobes_fail(name, strobes):
    with pytest.raises(threshold.ThresholdError):
        threshold.read_strobes(figures(name), strobes)


# reversals

def sweep(decisions):
    levels = 0.2 + np.arange(len(decisions)) * STEP
    return levels, decisions


@pytest.mark.parametrize("decisions, count", [
    ([0] * 7 + [1] * 9, 0),
    ([0, 0, 0, 1, 0, 1, 1, 1], 2),
    ([0, 1, 0, 1, 0, 1, 1, 1], 4),
    ([1, 1, 0, 0], 1),
    ([1, 0, 1, 1], 1),
])
def test_reversals_in_rising_and_falling_order(decisions, count):
    levels, decisions = sweep(decisions)
    assert threshold.reversals(levels, decisions) == count
    assert threshold.reversals(levels[::-1], decisions[::-1]) == count


@pytest.mark.parametrize("levels, decisions", [
    ([0.1, 0.2, float("nan")], [0, 1, 1]),
    ([0.1, 0.2, 0.2], [0, 1, 1]),
    ([0.1, 0.2, 0.3], [0, 2, 1]),
    ([0.1, 0.2, 0.3], [0, "high", 1]),
    ([0.1, 0.2, 0.3], [0, 1]),
    ([0.1, 0.2, 0.3], [1, 1, 1]),
    ([0.1], [1]),
])
def test_garbled_or_missed_sweep_fails(levels, decisions):
    with pytest.raises(threshold.ThresholdError):
        threshold.reversals(levels, decisions)


# spread

@pytest.mark.parametrize("values", [(-0.2e-3, 0.1e-3, 0.0), (0.0, 0.1e-3, -0.2e-3)])
def test_spread_is_largest_minus_smallest_in_lsb(values):
    assert threshold.spread_lsb(values) == pytest.approx(0.3e-3 / LSB)
    assert threshold.spread_lsb(values) == pytest.approx(0.768, abs=1e-3)


@pytest.mark.parametrize("values", [(0.1e-3, float("nan"), 0.0), (0.1e-3,), ()])
def test_garbled_spread_fails(values):
    with pytest.raises(threshold.ThresholdError):
        threshold.spread_lsb(values)


# tolerance in force

DECK = "Title\n.option reltol=1e-5\nvdd vdd 0 {vdd}\n"


def read_case(name):
    with open(os.path.join(CASES, name), encoding="ascii") as handle:
        return handle.read()


def test_deck_reltol_in_force_passes():
    threshold.check_reltol(DECK, read_case("deck_reltol.log"))


@pytest.mark.parametrize("name", ["signoff_reltol.log", "no_reltol.log"])
def test_signoff_reltol_or_none_shown_fails(name):
    with pytest.raises(threshold.ThresholdError):
        threshold.check_reltol(DECK, read_case(name))


def test_deck_without_its_own_reltol_fails():
    with pytest.raises(threshold.ThresholdError):
        threshold.check_reltol("Title\nvdd vdd 0 {vdd}\n", read_case("deck_reltol.log"))


def test_bench_deck_carries_the_level_line_and_its_reltol():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    deck = threshold.bench_deck(root, "header.spice", "cells.spice")
    assert deck.count(threshold.PARAMETER_LINE) == 1
    assert threshold.DECK_RELTOL.findall(deck) == ["1e-5"]
