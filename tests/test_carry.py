"""Known-answer tests of the carry sweep's missing and wide codes and of its first pass."""

from pathlib import Path

import numpy as np
import pytest

from kusan import carry, column_run

ROOT = Path(__file__).resolve().parent.parent

LSB = 0.4 / 1024
LEVELS = 0.2 + (np.arange(16) - 7.5) * LSB / 2


def write_sweep(path, codes, levels=LEVELS, valid=None):
    valid = valid if valid is not None else [1] * len(codes)
    with open(path, "w", encoding="ascii") as handle:
        handle.write("* slot level_v code valid\n")
        for slot, (level, code, flag) in enumerate(zip(levels, codes, valid)):
            handle.write(f"{slot} {level:.9e} {code} {flag}\n")
    return path


def ideal_codes(first=508):
    return [first + slot // 2 for slot in range(16)]


def figures_of(tmp_path, codes, **keywords):
    return carry.measure(carry.read_frames(write_sweep(tmp_path / "c.txt", codes, **keywords), count=16))


def test_ideal_sweep_has_one_lsb_codes(tmp_path):
    figures = figures_of(tmp_path, ideal_codes())
    assert figures["carry_missing_codes"] == 0
    assert figures["carry_widest_lsb"] == pytest.approx(1.0, abs=0.01)


def test_wide_code_is_counted_in_half_steps(tmp_path):
    codes = [509, 509, 510, 510] + [511] * 7 + [512, 513, 513, 514, 514]
    figures = figures_of(tmp_path, codes)
    assert figures["carry_widest_lsb"] == pytest.approx(3.5, abs=0.01)
    assert figures["carry_missing_codes"] == 0


def test_missing_codes_below_and_above_the_carry(tmp_path):
    for gap in (510, 513):
        codes = [code + (code >= gap) for code in ideal_codes()]
        figures = figures_of(tmp_path, codes)
        assert figures["carry_missing_codes"] == 1


def test_frames_in_either_order_give_the_same_figures(tmp_path):
    codes = [509, 509, 510, 511, 511, 511, 511, 512, 512, 513, 513, 514, 514, 515, 515, 516]
    forward = figures_of(tmp_path, codes)
    backward = figures_of(tmp_path, codes[::-1], levels=LEVELS[::-1])
    assert forward == backward
    assert forward["carry_widest_lsb"] == pytest.approx(2.0, abs=0.01)


def test_sweep_that_misses_the_carry_fails(tmp_path):
    with pytest.raises(carry.CodesError):
        figures_of(tmp_path, [code - 20 for code in ideal_codes()])


def test_missing_valid_fails(tmp_path):
    valid = [1] * 16
    valid[4] = 0
    with pytest.raises(carry.CodesError):
        figures_of(tmp_path, ideal_codes(), valid=valid)


def test_uneven_levels_fail(tmp_path):
    levels = LEVELS.copy()
    levels[9] += LSB / 8
    with pytest.raises(carry.CodesError):
        figures_of(tmp_path, ideal_codes(), levels=levels)


def test_missing_and_truncated_files_fail(tmp_path):
    assert carry.main(["carry", str(tmp_path / "none.txt")]) == 1
    steps = carry.STEP_COUNT
    path = write_sweep(tmp_path / "short.txt", ideal_codes()[:steps - 1], levels=LEVELS[:steps - 1])
    assert carry.main(["carry", str(path)]) == 1
    path = write_sweep(tmp_path / "full.txt", ideal_codes()[:steps], levels=LEVELS[:steps])
    assert carry.main(["carry", str(path)]) == 0


def test_widest_is_found_whichever_code_is_wider(tmp_path):
    low_wide = [509, 510, 510, 510, 510, 510, 510, 511, 511, 511, 512, 512, 512, 513, 514, 515]
    high_wide = [509, 510, 510, 510, 511, 511, 511, 512, 512, 512, 512, 512, 512, 513, 514, 515]
    assert figures_of(tmp_path, low_wide)["carry_widest_lsb"] == pytest.approx(3.0, abs=0.01)
    assert figures_of(tmp_path, high_wide)["carry_widest_lsb"] == pytest.approx(3.0, abs=0.01)
    assert figures_of(tmp_path, low_wide[:6] + [511] * 4 + low_wide[10:])["carry_widest_lsb"] \
        == pytest.approx(2.5, abs=0.01)


# first pass

def pass_frames(codes, levels=(0.1984, 0.2064), valid=(1, 1)):
    return [(slot, level, code, flag) for slot, (level, code, flag) in enumerate(zip(levels, codes, valid))]


def test_first_pass_interpolates_the_crossing():
    assert carry.crossing(pass_frames((491, 532))) == pytest.approx(0.2024, abs=1e-7)
    assert carry.crossing(pass_frames((501, 532))) == pytest.approx(0.1984 + 0.008 * 10.5 / 31, abs=1e-7)
    assert carry.crossing(pass_frames((511, 512))) == pytest.approx(0.2024, abs=1e-7)


def test_first_pass_in_either_order():
    forward = carry.crossing(pass_frames((495, 530)))
    backward = carry.crossing(pass_frames((530, 495), levels=(0.2064, 0.1984)))
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward == pytest.approx(0.1984 + 0.008 * 16.5 / 35, abs=1e-7)


@pytest.mark.parametrize("codes", [(513, 540), (480, 511), (511, 511), (530, 495)])
def test_first_pass_that_misses_the_carry_fails(codes):
    with pytest.raises(carry.CodesError, match="straddle"):
        carry.crossing(pass_frames(codes))


def test_first_pass_needs_two_valid_frames_at_two_levels():
    with pytest.raises(carry.CodesError):
        carry.crossing(pass_frames((491, 532), valid=(1, 0)))
    with pytest.raises(carry.CodesError):
        carry.crossing(pass_frames((491, 532), levels=(0.2, 0.2)))
    with pytest.raises(carry.CodesError):
        carry.crossing(pass_frames((491, 532))[:1])


def test_sweep_is_centred_in_half_lsb_steps():
    levels = carry.sweep_levels(0.2031)
    assert len(levels) == carry.STEP_COUNT >= 12
    assert np.diff(levels) == pytest.approx(np.full(len(levels) - 1, 0.4 / 2048), rel=1e-9)
    assert np.mean(levels) == pytest.approx(0.2031, abs=1e-12)
    assert carry.first_pass_levels()[0] < carry.EXPECTED_CARRY_V < carry.first_pass_levels()[1]


def test_deck_gets_its_frames_and_levels():
    deck = carry.carry_deck(str(ROOT), "header.spice", "cells.spice", [0.2, 0.21])
    assert ".param frames = 2\n" in deck
    assert "compose differences values 0.200000000 0.210000000\n" in deck
    assert ".include header.spice" in deck and "$ROOT" not in deck


def test_deck_without_its_levels_line_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    text = (ROOT / carry.CARRY_DECK).read_text(encoding="ascii")
    (tmp_path / carry.CARRY_DECK).write_text(text.replace(carry.LEVELS_LINE, "let differences = "),
                                             encoding="ascii")
    with pytest.raises(column_run.RunError):
        carry.carry_deck(str(tmp_path), "header.spice", "cells.spice", [0.2, 0.21])


def test_bench_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert carry.main(["carry"]) == 1
