"""make names a missing kit or tool in one line and builds nothing."""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_make(goal, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("MAKE")}
    environment.update(settings)
    return subprocess.run(["make", "--no-print-directory", "-C", ROOT, goal], env=environment,
                          capture_output=True, text=True, timeout=60, check=False)


@pytest.mark.parametrize("goal", ["all", "convert"])
def test_empty_kit_folder_stops_make_at_once(tmp_path, goal):
    result = run_make(goal, PDK_ROOT=str(tmp_path))
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert "holds no ihp-sg13g2" in lines[0] and str(tmp_path) in lines[0]
    assert result.stdout == ""


def test_kit_without_its_xschem_setup_is_named(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
    result = run_make("all", PDK_ROOT=str(tmp_path))
    assert result.returncode != 0
    assert "xschemrc is missing" in result.stderr


def test_missing_tool_is_named(tmp_path):
    # a PATH with make and the shell's own tools, but none of the design tools
    for tool in ("make", "sh", "bash", "env"):
        os.symlink(shutil.which(tool), tmp_path / tool)
    result = run_make("all", PATH=str(tmp_path))
    assert result.returncode != 0
    assert "xschem is not on the PATH" in result.stderr
