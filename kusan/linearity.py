"""DNL and INL from a code-density test on a slow, uniform ramp."""

import dataclasses

import numpy as np

BITS = 10


class LinearityError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Linearity:
    first_code: int
    last_code: int
    mean_count: float
    counts: np.ndarray = dataclasses.field(repr=False)
    dnl: np.ndarray = dataclasses.field(repr=False)
    inl: np.ndarray = dataclasses.field(repr=False)
    worst_dnl_lsb: float
    worst_dnl_code: int
    worst_inl_lsb: float
    worst_inl_code: int
    missing_codes: tuple


def worst(values):
    """The signed value of largest magnitude, and its index, in an array padded with NaN."""
    index = int(np.nanargmax(np.abs(values)))
    return float(values[index]), index


def dnl_inl_from_histogram(codes, bits=BITS, excluded=None):
    """DNL and INL in LSB of every code strictly between the two excluded ones.

    The ramp overdrives both ends, so the codes at and beyond `excluded` = (first, last)
    collect the overrange and are left out. dnl and inl are indexed by code and hold NaN
    outside the measured range, and inl[k] is the error of the upper edge of code k.
    """
    top = 2 ** bits - 1
    first, last = excluded if excluded is not None else (0, top)
    if not 0 <= first < last - 1 or last > top:
        raise LinearityError(f"excluded codes ({first}, {last}) leave no code to measure within 0..{top}")

    record = np.asarray(codes)
    if record.ndim != 1 or record.size == 0:
        raise LinearityError("the ramp record is empty")
    if not np.issubdtype(record.dtype, np.integer):
        whole = np.issubdtype(record.dtype, np.floating) and np.all(np.isfinite(record))
        if not whole or not np.all(record == np.round(record)):
            raise LinearityError("the ramp record holds a value that is not a whole code")
        record = record.astype(np.int64)
    if record.min() < 0 or record.max() > top:
        raise LinearityError(f"the ramp record runs from {record.min()} to {record.max()}, outside 0..{top}")

    counts = np.bincount(record, minlength=top + 1)
    inside = slice(first + 1, last)
    mean_count = float(counts[inside].mean())
    if mean_count == 0.0:
        raise LinearityError(f"no code between {first} and {last} was hit")

    dnl = np.full(top + 1, np.nan)
    inl = np.full(top + 1, np.nan)
    dnl[inside] = counts[inside] / mean_count - 1.0

    # The mean count over the measured codes is the end-point gain, so the running sum
    # already ends at zero on the upper edge of the last code.
    inl[inside] = np.cumsum(dnl[inside])

    worst_dnl_lsb, worst_dnl_code = worst(dnl)
    worst_inl_lsb, worst_inl_code = worst(inl)
    missing = tuple(int(code) for code in np.flatnonzero(counts[inside] == 0) + first + 1)
    return Linearity(
        first_code=first,
        last_code=last,
        mean_count=mean_count,
        counts=counts,
        dnl=dnl,
        inl=inl,
        worst_dnl_lsb=worst_dnl_lsb,
        worst_dnl_code=worst_dnl_code,
        worst_inl_lsb=worst_inl_lsb,
        worst_inl_code=worst_inl_code,
        missing_codes=missing,
    )
