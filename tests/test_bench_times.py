"""The bench timing table of the CI script."""

import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "bench_times.py")


def make_run(folder, start, seconds):
    os.makedirs(folder)
    for name, stamp in (("run.sp", start), ("run.log", start + seconds)):
        path = os.path.join(folder, name)
        open(path, "w", encoding="ascii").close()
        os.utime(path, (stamp, stamp))


def test_runs_are_summed_per_bench(tmp_path):
    make_run(tmp_path / "spec" / "transfer" / "typical", 1000, 300)
    make_run(tmp_path / "spec" / "transfer" / "fast_hot", 1000, 120)
    make_run(tmp_path / "spec" / "dac_cap" / "typical", 1000, 2)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[1:]}
    assert rows["transfer"] == ["2", "420", "300"]
    assert rows["dac_cap"] == ["1", "2", "2"]


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode == 1
