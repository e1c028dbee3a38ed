"""Known-answer tests of the carry sweep's missing and wide codes."""

import numpy as np
import pytest

from kusan import carry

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
    path = write_sweep(tmp_path / "short.txt", ideal_codes()[:15], levels=LEVELS[:15])
    assert carry.main(["carry", str(path)]) == 1


def test_widest_is_found_whichever_code_is_wider(tmp_path):
    low_wide = [509, 510, 510, 510, 510, 510, 510, 511, 511, 511, 512, 512, 512, 513, 514, 515]
    high_wide = [509, 510, 510, 510, 511, 511, 511, 512, 512, 512, 512, 512, 512, 513, 514, 515]
    assert figures_of(tmp_path, low_wide)["carry_widest_lsb"] == pytest.approx(3.0, abs=0.01)
    assert figures_of(tmp_path, high_wide)["carry_widest_lsb"] == pytest.approx(3.0, abs=0.01)
    assert figures_of(tmp_path, low_wide[:6] + [511] * 4 + low_wide[10:])["carry_widest_lsb"] \
        == pytest.approx(2.5, abs=0.01)
