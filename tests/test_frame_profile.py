"""Time points of a transfer run counted by phase."""

import os
import subprocess
import sys

import numpy as np

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "frame_profile.py")
CLOCK = 625e-9
FIRST = CLOCK / 2 + 8 * CLOCK


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True, check=False)


def write_times(path, times):
    with open(path, "w", encoding="ascii") as handle:
        handle.write("time v(clk)\n")
        for time in times:
            handle.write(f"{time:.12e} 0\n")
    return path


def test_points_fall_in_their_phase(tmp_path):
    # two frames: one point in clock 0, three in a trial clock's strobe window, one in clock 15
    times = [0.0, 1e-6]
    for frame in range(2):
        start = FIRST + frame * 16 * CLOCK
        times += [start + 100e-9, start + 7 * CLOCK + CLOCK / 2 + 1e-9, start + 7 * CLOCK + CLOCK / 2 + 2e-9,
                  start + 7 * CLOCK + CLOCK / 2 + 3e-9, start + 15 * CLOCK + 200e-9]
    result = run(write_times(tmp_path / "frame.txt", times))
    assert result.returncode == 0, result.stderr
    lines = {line[:58].strip(): int(line[58:67]) for line in result.stdout.splitlines()[1:]}
    assert result.stdout.startswith("12 time points, 2 frames")
    assert lines["before the first frame"] == 2
    assert lines["reset, clock 0"] == 2
    assert lines["trials, clocks 5 to 14"] == 6
    assert lines["output, clock 15"] == 2
    assert lines["10 ns after a falling edge (strobe, decision)"] == 6


def test_missing_or_garbled_file_fails(tmp_path):
    assert run(tmp_path / "none.txt").returncode == 1
    garbled = tmp_path / "frame.txt"
    garbled.write_text("time v(clk)\n1e-9 0\nabc 0\n", encoding="ascii")
    assert run(garbled).returncode == 1


def test_falling_time_fails(tmp_path):
    assert run(write_times(tmp_path / "frame.txt", np.array([FIRST + 2e-9, FIRST + 1e-9]))).returncode == 1
