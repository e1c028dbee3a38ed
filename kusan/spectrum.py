"""Coherent sine test of the column: SNDR and ENOB from a record of output codes.

Usage: python3 -m kusan.spectrum RECORD
RECORD holds one output code a line, 4096 of them, with optional '#' comment lines.
"""

import dataclasses
import math
import re
import sys

import numpy as np

POINTS = 4096
CYCLES = 5
BITS = 10

# We reject a record when either bin beside the fundamental stands 20 dB above the mean of
# the other bins, since a coherent record leaves only noise there. Anything below -120 dBc is
# rounding in a noiseless float record. The floor is a mean, not a median, because an ideal
# quantiser of a sine centred between two codes leaves every even bin exactly empty.
LEAKAGE_OVER_FLOOR = 100.0
LEAKAGE_NUMERIC_FLOOR = 1e-12

INTEGER = re.compile(r"^-?[0-9]+$")


class SpectrumError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    enob_bits: float
    fundamental_bin: int
    signal_power: float
    noise_distortion_power: float
    amplitude_lsb: float
    amplitude_dbfs: float
    offset_lsb: float
    sfdr_db: float
    largest_spur_bin: int
    leakage_dbc: float
    power: np.ndarray = dataclasses.field(repr=False)


def check_plan(cycles, points):
    if not isinstance(cycles, (int, np.integer)) or not isinstance(points, (int, np.integer)):
        raise SpectrumError(f"cycles ({cycles!r}) and points ({points!r}) must be whole numbers")
    if points < 8 or points % 2:
        raise SpectrumError(f"{points} points: the record needs an even length of at least 8")
    if not 0 < cycles < points // 2:
        raise SpectrumError(f"{cycles} cycles do not fit below Nyquist in {points} points")
    if math.gcd(int(cycles), int(points)) != 1:
        raise SpectrumError(f"{cycles} cycles and {points} points share a factor, so the record "
                            f"repeats and does not sample every phase")


def coherent_sine(amplitude, offset, cycles=CYCLES, points=POINTS, phase=0.0):
    """Ideal input in LSB, exactly `cycles` periods over `points` samples."""
    check_plan(cycles, points)
    n = np.arange(points)
    return offset + amplitude * np.sin(2.0 * np.pi * cycles * n / points + phase)


def read_codes(path, points=POINTS, bits=BITS):
    codes = []
    top = 2 ** bits - 1
    try:
        with open(path, encoding="ascii") as handle:
            for number, line in enumerate(handle, 1):
                text = line.strip()
                if text.startswith("#"):
                    continue
                if not INTEGER.match(text):
                    raise SpectrumError(f"{path}:{number}: not an integer code: {text!r}")
                code = int(text)
                if not 0 <= code <= top:
                    raise SpectrumError(f"{path}:{number}: code {code} is outside 0..{top}")
                codes.append(code)
    except OSError as error:
        raise SpectrumError(f"cannot read record {path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise SpectrumError(f"{path}: not a plain-text record ({error.reason})") from None
    if len(codes) != points:
        raise SpectrumError(f"{path}: {len(codes)} codes, expected {points}")
    return np.array(codes, dtype=np.int64)


def write_codes(path, codes, comment=None):
    with open(path, "w", encoding="ascii") as handle:
        if comment:
            for line in comment.splitlines():
                handle.write(f"# {line}\n")
        for code in codes:
            handle.write(f"{int(code)}\n")


def one_sided_power(samples):
    """Power of each bin from DC to Nyquist, in the samples' unit squared.

    A sine of amplitude A puts A**2 / 2 into its bin, and the bins add up to the mean square
    of the record (Parseval). Every bin but DC and Nyquist has a mirror image above Nyquist,
    so only those two are left undoubled.
    """
    points = len(samples)
    spectrum = np.fft.rfft(samples)
    power = np.abs(spectrum) ** 2 / points ** 2
    power[1:points // 2] *= 2.0
    return power


def check_coherent(power, cycles):
    above_dc = power[1:]
    largest = int(np.argmax(above_dc)) + 1
    if largest != cycles:
        raise SpectrumError(f"record is not coherent: the largest bin is {largest}, not bin {cycles}")

    signal = power[cycles]
    if signal <= 0.0:
        raise SpectrumError("record has no fundamental")
    neighbours = [index for index in (cycles - 1, cycles + 1) if index > 0]
    floor_bins = np.ones(len(power), dtype=bool)
    floor_bins[[0, cycles, *neighbours]] = False
    floor = float(np.mean(power[floor_bins]))
    worst = max(neighbours, key=lambda index: power[index])
    leakage = power[worst]
    if leakage > LEAKAGE_NUMERIC_FLOOR * signal and leakage > LEAKAGE_OVER_FLOOR * floor:
        over = f"{10 * math.log10(leakage / floor):.0f} dB" if floor > 0.0 else "far"
        raise SpectrumError(
            f"record is not coherent: bin {worst} beside the fundamental holds "
            f"{10 * math.log10(leakage / signal):.1f} dBc, {over} over the mean noise bin; "
            f"expected exactly {cycles} cycles in {2 * (len(power) - 1)} samples")
    return 10.0 * math.log10(leakage / signal) if leakage > 0.0 else -math.inf


def analyse(codes, cycles=CYCLES, points=POINTS, bits=BITS):
    """SNDR and ENOB of a coherent record, rectangular window, DC left out.

    Codes may be integers or floats in LSB, between 0 and 2**bits - 1.
    """
    check_plan(cycles, points)
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or len(samples) != points:
        raise SpectrumError(f"record has {samples.size} samples, expected {points}")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds a sample that is not a finite number")
    top = 2 ** bits - 1
    if samples.min() < 0 or samples.max() > top:
        raise SpectrumError(f"record runs from {samples.min():g} to {samples.max():g}, outside 0..{top}")

    power = one_sided_power(samples)
    leakage_dbc = check_coherent(power, cycles)

    signal_power = float(power[cycles])
    others = power.copy()
    others[[0, cycles]] = 0.0
    noise_distortion_power = float(others.sum())
    if noise_distortion_power <= 0.0:
        raise SpectrumError("record has no noise or distortion at all, so SNDR is unbounded")
    sndr_db = 10.0 * math.log10(signal_power / noise_distortion_power)

    spur = int(np.argmax(others))
    amplitude = math.sqrt(2.0 * signal_power)
    return Spectrum(
        sndr_db=sndr_db,
        enob_bits=(sndr_db - 1.76) / 6.02,
        fundamental_bin=cycles,
        signal_power=signal_power,
        noise_distortion_power=noise_distortion_power,
        amplitude_lsb=amplitude,
        amplitude_dbfs=20.0 * math.log10(amplitude / 2 ** (bits - 1)),
        offset_lsb=float(samples.mean()),
        sfdr_db=10.0 * math.log10(signal_power / power[spur]) if power[spur] > 0.0 else math.inf,
        largest_spur_bin=spur,
        leakage_dbc=leakage_dbc,
        power=power,
    )


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        result = analyse(read_codes(argv[1]))
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"enob_bits = {result.enob_bits:.3f}")
    print(f"amplitude_lsb = {result.amplitude_lsb:.2f}")
    print(f"offset_lsb = {result.offset_lsb:.2f}")
    print(f"sfdr_db = {result.sfdr_db:.2f} (bin {result.largest_spur_bin})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
