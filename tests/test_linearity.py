"""Known-answer tests of the code-density DNL and INL."""

import numpy as np
import pytest

from kusan import linearity

HITS = 16


def ramp(changes=None, ends=(40 * HITS, 25 * HITS)):
    """A ramp record with HITS per code, the given counts at some codes, and overrange at both ends."""
    counts = np.full(1024, HITS)
    counts[0], counts[1023] = ends
    for code, count in (changes or {}).items():
        counts[code] = count
    return np.repeat(np.arange(1024), counts)


def test_uniform_ramp_is_linear():
    result = linearity.dnl_inl_from_histogram(ramp())
    assert result.mean_count == HITS
    assert np.allclose(result.dnl[1:1023], 0.0) and np.allclose(result.inl[1:1023], 0.0)
    assert np.isnan(result.dnl[0]) and np.isnan(result.inl[1023])
    assert result.missing_codes == ()


def test_code_hit_twice_as_often():
    result = linearity.dnl_inl_from_histogram(ramp({300: 2 * HITS}))

    # 1022 measured codes share 1023 codes' worth of hits
    assert result.dnl[300] == pytest.approx(2 * 1022 / 1023 - 1)
    assert result.dnl[299] == pytest.approx(-1 / 1023)
    assert result.inl[300] == pytest.approx((1022 - 300) / 1023)
    assert result.inl[299] == pytest.approx(-299 / 1023)
    assert result.inl[1022] == pytest.approx(0.0, abs=1e-12)
    assert (result.worst_dnl_code, result.worst_inl_code) == (300, 300)


def test_missing_code():
    result = linearity.dnl_inl_from_histogram(ramp({700: 0}))
    assert result.dnl[700] == -1.0
    assert result.missing_codes == (700,)
    assert result.worst_dnl_lsb == -1.0 and result.worst_dnl_code == 700
    assert result.inl[700] == pytest.approx(699 / 1021 - 1)


@pytest.mark.parametrize("low, high, code, dnl", [
    (2.5, 0.0, 200, 2.5 * 1022 / 1022.5 - 1),
    (0.0, 2.5, 800, 2.5 * 1022 / 1022.5 - 1),
    (1.5, 0.0, 800, -1.0),
    (0.0, 1.5, 200, -1.0),
])
def test_worst_dnl_in_either_order(low, high, code, dnl):
    record = ramp({200: int(low * HITS), 800: int(high * HITS)})
    result = linearity.dnl_inl_from_histogram(record)
    assert result.worst_dnl_code == code
    assert result.worst_dnl_lsb == pytest.approx(dnl)


# With three times the hits at one code and none at another, the running sum is
# (1022 e - k) / 1023, where e counts the excess widths below the upper edge of code k.
@pytest.mark.parametrize("wide, missing, code, inl", [
    (100, 900, 100, (2044 - 100) / 1023),
    (900, 100, 899, (-1022 - 899) / 1023),
])
def test_worst_inl_in_either_order(wide, missing, code, inl):
    result = linearity.dnl_inl_from_histogram(ramp({wide: 3 * HITS, missing: 0}))
    assert result.worst_inl_code == code
    assert result.worst_inl_lsb == pytest.approx(inl)


def test_excluded_range():
    counts = np.zeros(1024, dtype=int)
    counts[24], counts[990] = 500, 300
    counts[25:990] = HITS
    counts[500] = HITS // 2
    record = np.repeat(np.arange(1024), counts)
    result = linearity.dnl_inl_from_histogram(record, excluded=(24, 990))
    assert result.missing_codes == ()
    assert np.isnan(result.dnl[24]) and np.isnan(result.dnl[990])
    assert result.worst_dnl_code == 500
    assert result.worst_dnl_lsb == pytest.approx(0.5 * 965 / 964.5 - 1)


@pytest.mark.parametrize("record", [
    np.array([], dtype=int),
    np.array([5, 1024, 7]),
    np.array([5, -1, 7]),
    np.array([5.0, 6.5, 7.0]),
    np.array([5.0, np.nan, 7.0]),
    np.array(["5", "6"]),
    np.repeat([0, 1023], 100),
])
def test_bad_record_fails(record):
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl_from_histogram(record)


@pytest.mark.parametrize("excluded", [(500, 501), (600, 400), (-1, 1023), (0, 1024)])
def test_bad_range_fails(excluded):
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl_from_histogram(ramp(), excluded=excluded)
