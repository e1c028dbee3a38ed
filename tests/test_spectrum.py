"""Known-answer tests of the coherent sine test."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from kusan import spectrum

ROOT = pathlib.Path(__file__).resolve().parents[1]
POINTS = 4096
SAMPLE = np.arange(POINTS)


def tone(amplitude, cycles, phase=0.0):
    return amplitude * np.sin(2.0 * np.pi * cycles * SAMPLE / POINTS + phase)


def quantise(levels):
    return np.clip(np.round(levels), 0, 1023).astype(int)


def test_noise_of_known_power():
    amplitude = 300.0
    noise = np.random.default_rng(20).normal(0.0, 2.0, POINTS)
    result = spectrum.analyse(spectrum.coherent_sine(amplitude, 512.0) + noise)

    # SNR of the noise actually drawn; it differs from 4 LSB^2 by about 2% at this length
    expected = 10.0 * math.log10(amplitude ** 2 / 2.0 / np.mean(noise ** 2))
    assert result.sndr_db == pytest.approx(expected, abs=0.05)
    assert result.enob_bits == pytest.approx((expected - 1.76) / 6.02, abs=0.01)
    assert result.amplitude_lsb == pytest.approx(amplitude, abs=0.2)
    assert result.signal_power == pytest.approx(amplitude ** 2 / 2.0, rel=0.002)
    assert result.offset_lsb == pytest.approx(512.0, abs=0.1)
    assert result.fundamental_bin == 5


def test_ideal_quantiser_is_ten_bits():
    codes = quantise(spectrum.coherent_sine(511.4, 511.5, phase=0.3))
    result = spectrum.analyse(codes)
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76, abs=0.5)
    assert result.enob_bits == pytest.approx(10.0, abs=0.1)
    assert result.amplitude_dbfs == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("spur, power", [
    (3.0 * np.sin(2.0 * np.pi * 15 * SAMPLE / POINTS + 0.7), 4.5),
    (3.0 * (-1.0) ** SAMPLE, 9.0),
])
def test_known_spur(spur, power):
    result = spectrum.analyse(spectrum.coherent_sine(300.0, 512.0) + spur)
    assert result.sndr_db == pytest.approx(10.0 * math.log10(45000.0 / power), abs=0.1)
    assert result.noise_distortion_power == pytest.approx(power, rel=1e-6)


@pytest.mark.parametrize("second, third, spur_bin", [(3.0, 1.0, 10), (1.0, 3.0, 15)])
def test_largest_spur_in_either_order(second, third, spur_bin):
    record = spectrum.coherent_sine(300.0, 512.0) + tone(second, 10) + tone(third, 15)
    result = spectrum.analyse(record)
    assert result.largest_spur_bin == spur_bin
    assert result.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert result.sndr_db == pytest.approx(10.0 * math.log10(300.0 ** 2 / 10.0), abs=0.01)


@pytest.mark.parametrize("cycles", [5.3, 4.7, 5.01])
def test_non_coherent_record_is_rejected(cycles):
    codes = quantise(512.0 + tone(500.0, cycles))
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.analyse(codes)


def test_wrong_plan_is_rejected():
    codes = quantise(512.0 + tone(500.0, 5))
    with pytest.raises(spectrum.SpectrumError, match="share a factor"):
        spectrum.analyse(codes, cycles=8)
    with pytest.raises(spectrum.SpectrumError, match="expected 4096"):
        spectrum.analyse(codes[:4000])
    with pytest.raises(spectrum.SpectrumError, match="share a factor"):
        spectrum.coherent_sine(500.0, 512.0, cycles=4)
    with pytest.raises(spectrum.SpectrumError, match="largest bin"):
        spectrum.analyse(quantise(512.0 + tone(500.0, 7)))


@pytest.mark.parametrize("bad", [-1.0, 1024.0, math.nan])
def test_samples_out_of_range_are_rejected(bad):
    codes = quantise(512.0 + tone(500.0, 5)).astype(float)
    codes[100] = bad
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(codes)


def test_record_file_round_trip(tmp_path):
    codes = quantise(spectrum.coherent_sine(511.4, 511.5, phase=0.3))
    path = tmp_path / "record.txt"
    spectrum.write_codes(path, codes, comment="ideal quantiser\n5 cycles in 4096")
    assert path.read_text(encoding="ascii").startswith("# ideal quantiser\n# 5 cycles")
    assert np.array_equal(spectrum.read_codes(path), codes)


def test_truncated_or_missing_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    spectrum.write_codes(path, quantise(512.0 + tone(500.0, 5))[:4000])
    with pytest.raises(spectrum.SpectrumError, match="4000 codes, expected 4096"):
        spectrum.read_codes(path)
    with pytest.raises(spectrum.SpectrumError, match="cannot read"):
        spectrum.read_codes(tmp_path / "none.txt")


@pytest.mark.parametrize("line, message", [
    ("512.0", "not an integer"),
    ("abc", "not an integer"),
    ("", "not an integer"),
    ("12 13", "not an integer"),
    ("-1", "outside 0..1023"),
    ("1024", "outside 0..1023"),
])
def test_garbled_line_fails(tmp_path, line, message):
    lines = [str(code) for code in quantise(512.0 + tone(500.0, 5))]
    lines[2000] = line
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    with pytest.raises(spectrum.SpectrumError, match=f"record.txt:2001: .*{message}"):
        spectrum.read_codes(path)


def test_command_line(tmp_path, capsys):
    good = tmp_path / "good.txt"
    spectrum.write_codes(good, quantise(spectrum.coherent_sine(511.4, 511.5, phase=0.3)))
    assert spectrum.main(["spectrum", str(good)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(61.96, abs=0.5)
    assert float(printed["enob_bits"]) == pytest.approx(10.0, abs=0.1)
    assert float(printed["amplitude_lsb"]) == pytest.approx(511.4, abs=0.1)

    bad = tmp_path / "bad.txt"
    spectrum.write_codes(bad, quantise(512.0 + tone(500.0, 5.3)))
    run = subprocess.run([sys.executable, "-m", "kusan.spectrum", str(bad)],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 1
    assert "not coherent" in run.stderr and "sndr_db" not in run.stdout
