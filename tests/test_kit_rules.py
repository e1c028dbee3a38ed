"""Known-answer tests of the kit-rule script on small drawn layouts."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUTS = ROOT / "tests" / "cases" / "kit_rules_layouts.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# The layouts are drawn and measured by a Python with klayout, which the plain python3 may lack.
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


def run(*arguments):
    return subprocess.run([PYTHON, *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    found = run("-c", "import klayout.db")
    if found.returncode != 0:
        pytest.fail(f"{PYTHON} has no klayout module, so the kit-rule tests can't run; set PYTHON_EXE")
    folder = tmp_path_factory.mktemp("kit_rules")
    drawn = run(str(LAYOUTS), str(folder))
    assert drawn.returncode == 0, drawn.stderr
    return folder


def measure(*arguments):
    done = run("-m", "kusan.kit_rules", *(str(argument) for argument in arguments))
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line}"
        figures[match[1]] = int(match[2])
    return figures, done.stderr


def figures_of(cases, name):
    return measure(cases / f"{name}.gds")[0]


# latch-up, LU.b

def test_nplus_19_um_from_a_tie_passes(cases):
    figures = figures_of(cases, "lu_gap_19")
    assert figures["latchup_shapes"] == 1
    assert figures["latchup_violations"] == 0


def test_nplus_21_um_from_a_tie_fails(cases):
    figures = figures_of(cases, "lu_gap_21")
    assert figures["latchup_shapes"] == 1
    assert figures["latchup_violations"] == 1


def test_far_end_of_a_long_area_fails(cases):
    assert figures_of(cases, "lu_long_area")["latchup_violations"] == 1


def test_pplus_in_nwell_is_no_tie(cases):
    assert figures_of(cases, "lu_tie_in_nwell")["latchup_violations"] == 1


def test_each_far_area_counts_once(cases):
    figures = figures_of(cases, "lu_three_areas")
    assert figures["latchup_shapes"] == 3
    assert figures["latchup_violations"] == 2


def test_no_nplus_outside_nwell_is_not_checked(cases):
    figures, notes = measure(cases / "lu_nplus_in_nwell.gds")
    assert figures["latchup_shapes"] == 0
    assert "latchup_violations" not in figures
    assert "LU.b not checked" in notes


# wide-metal spacing

@pytest.mark.parametrize("name, violations", [
    ("m2_gap_023", 1),
    ("m2_gap_025", 0),
    ("m1_gap_021", 1),
    ("m1_gap_023", 0),
    ("m2_run_08", 0),
    ("m2_run_12", 1),
    ("m2_one_shape", 0),
    ("m3_wide_run_12", 1),
    ("m3_wide_run_8", 0),
    ("m3_wide_gap_07", 0),
    ("tm2_gap_4", 1),
    ("tm2_gap_55", 0),
    ("tm2_run_40", 0),
])
def test_spacing_beside_a_wide_line(cases, name, violations):
    figures = figures_of(cases, name)
    assert figures["wide_metal_shapes"] >= 1
    assert figures["wide_metal_violations"] == violations


def test_two_wide_lines_too_close_are_one_violation(cases):
    figures = figures_of(cases, "m2_both_wide")
    assert figures["wide_metal_shapes"] == 2
    assert figures["wide_metal_violations"] == 1


@pytest.mark.parametrize("name", ["m2_narrow_only", "tm2_in_inductor"])
def test_no_wide_line_is_not_checked(cases, name):
    figures, notes = measure(cases / f"{name}.gds")
    assert figures["wide_metal_shapes"] == 0
    assert "wide_metal_violations" not in figures
    assert "wide-metal spacing not checked" in notes


@pytest.mark.parametrize("name, closest", [("order_close_m2", "M2.e"), ("order_close_m3", "M3.e")])
def test_unequal_violations_in_both_orders(cases, name, closest):
    figures, notes = measure(cases / f"{name}.gds")
    assert figures["wide_metal_violations"] == 3
    listed = [line for line in notes.splitlines() if " um where " in line]
    assert len(listed) == 3
    assert listed[0].startswith(f"kit_rules: {closest}: 0.200 um")


# several layouts

def test_two_layouts_add_up_in_both_orders(cases):
    alone = figures_of(cases, "m2_gap_023")
    for names in (("m2_gap_023", "lu_gap_21_logic"), ("lu_gap_21_logic", "m2_gap_023")):
        figures, _ = measure(*(cases / f"{name}.gds" for name in names))
        assert figures["latchup_shapes_TOP"] == 0
        assert figures["latchup_shapes_LOGIC"] == 1
        assert figures["latchup_shapes"] == 1
        assert figures["latchup_violations"] == 1
        assert figures["wide_metal_shapes_LOGIC"] == 0
        assert figures["wide_metal_shapes"] == alone["wide_metal_shapes"]
        assert figures["wide_metal_violations"] == 1


def test_two_layouts_with_one_top_name_fail(cases):
    assert "two layouts" in failure(cases / "m2_gap_023.gds", cases / "lu_gap_21.gds")


def test_top_with_two_layouts_fails(cases):
    assert "single GDS" in failure(cases / "m2_gap_023.gds", cases / "lu_gap_21_logic.gds", "--top", "TOP")


def test_one_missing_layout_of_two_fails(cases, tmp_path):
    assert "no GDS" in failure(cases / "m2_gap_023.gds", tmp_path / "absent.gds")


# bad input

def failure(*arguments):
    done = run("-m", "kusan.kit_rules", *(str(argument) for argument in arguments))
    assert done.returncode != 0
    assert "_violations" not in done.stdout
    return done.stderr


def test_missing_file_fails(tmp_path):
    assert "no GDS" in failure(tmp_path / "absent.gds")


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 20)
    assert "can't be read" in failure(path)


def test_truncated_file_fails(cases, tmp_path):
    whole = (cases / "m2_gap_023.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert "can't be read" in failure(path)


def test_layout_without_shapes_fails(cases):
    assert "no top cell" in failure(cases / "no_shapes.gds")


def test_two_top_cells_need_a_name(cases):
    assert "--top" in failure(cases / "two_tops.gds")
    figures, _ = measure(cases / "two_tops.gds", "--top", "TOP")
    assert figures["wide_metal_violations"] == 1


def test_unknown_top_cell_fails(cases):
    assert "no cell" in failure(cases / "two_tops.gds", "--top", "MISSING")
