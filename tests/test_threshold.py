"""Known-answer tests of the threshold search, the sweep's reversals and the threshold spread."""

import os

import numpy as np
import pytest

from kusan import threshold

LSB = 0.4 / 1024
CASES = os.path.join(os.path.dirname(__file__), "cases", "threshold")
START = threshold.NOMINAL_LEVEL_V
STEP = threshold.SWEEP_STEP_V


def fake_strobe(thresholds, runs=None):
    """Three cells whose top-node difference follows the level, 25 mV from the start, deciding high above."""
    def strobe(folder, deck, levels, name):
        if runs is not None:
            runs.append(name)
        tops = [level - start - 25e-3 for level, start in zip(levels, START)]
        return [(top > value, top) for top, value in zip(tops, thresholds)]
    return strobe


# search

@pytest.mark.parametrize("thresholds", [(-1.2e-3, 0.3e-3, 2.5e-3), (2.5e-3, 0.3e-3, -1.2e-3)])
def test_search_finds_each_cell_to_the_model_resolution(monkeypatch, thresholds):
    monkeypatch.setattr(threshold, "strobe", fake_strobe(thresholds))
    found = threshold.thresholds("unused", "unused", START)
    assert found == pytest.approx(thresholds, abs=threshold.RESOLUTION_V)


def test_search_steps_out_from_where_the_tops_meet(monkeypatch):
    runs = []
    monkeypatch.setattr(threshold, "strobe", fake_strobe((-0.4e-3, 0.1e-3, 0.6e-3), runs))
    brackets, count = threshold.search("unused", "unused", START)
    assert count == len(runs) <= 9
    for bracket, start, value in zip(brackets, START, (-0.4e-3, 0.1e-3, 0.6e-3)):
        assert bracket.centre_v == pytest.approx(start + 25e-3)
        assert bracket.below[1] < value < bracket.above[1]
        assert bracket.above[0] - bracket.below[0] <= threshold.RESOLUTION_V


@pytest.mark.parametrize("outside", [30e-3, -30e-3])
def test_threshold_outside_the_span_fails(monkeypatch, outside):
    monkeypatch.setattr(threshold, "strobe", fake_strobe((0.0, outside, 0.0)))
    with pytest.raises(threshold.ThresholdError):
        threshold.thresholds("unused", "unused", START)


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
    assert deck.count(threshold.LEVEL_LINE) == 1
    assert threshold.DECK_RELTOL.findall(deck) == ["1e-5"]
