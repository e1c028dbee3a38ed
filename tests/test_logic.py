"""Tests of the logic bench's log reading, and one run of its testbenches on the RTL."""

import shutil
from pathlib import Path

import pytest

from kusan import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"


def read_case(name, bench):
    path = CASES / name
    return logic.read_bench_log(path.read_text(encoding="ascii"), bench, str(path))


def test_clean_logs_read_zero():
    assert read_case("check_clean.log", "check")["result"] == 0
    assert read_case("check_clean.log", "check")["checks"] == 74563
    assert read_case("reset_clean.log", "reset")["result"] == 0


def test_failures_and_unknown_bits_are_counted():
    failed = read_case("check_failures.log", "check")
    assert failed["result"] == 3
    assert len(failed["misses"]) == 3
    assert read_case("reset_unknown.log", "reset")["result"] == 2


@pytest.mark.parametrize("name, bench", [
    ("check_no_result.log", "check"),
    ("check_garbled.log", "check"),
    ("check_twice.log", "check"),
    ("check_no_checks.log", "check"),
    ("check_silent_miss.log", "check"),
    ("reset_garbled.log", "reset"),
    ("check_clean.log", "reset"),
])
def test_bad_logs_fail(name, bench):
    with pytest.raises(logic.LogicError):
        read_case(name, bench)


def test_views_are_summed_and_kept_apart():
    clean_check = read_case("check_clean.log", "check")
    failed_check = read_case("check_failures.log", "check")
    clean_reset = read_case("reset_clean.log", "reset")
    unknown_reset = read_case("reset_unknown.log", "reset")
    forward = logic.summarise({
        ("check", "rtl"): failed_check, ("check", "mapped"): clean_check,
        ("reset", "rtl"): clean_reset, ("reset", "mapped"): unknown_reset,
    })
    backward = logic.summarise({
        ("check", "rtl"): clean_check, ("check", "mapped"): failed_check,
        ("reset", "rtl"): unknown_reset, ("reset", "mapped"): clean_reset,
    })
    assert forward["failures"] == backward["failures"] == 3
    assert forward["unknown_outputs"] == backward["unknown_outputs"] == 2
    assert (forward["failures_rtl"], forward["failures_mapped"]) == (3, 0)
    assert (backward["failures_rtl"], backward["failures_mapped"]) == (0, 3)
    assert (forward["unknown_outputs_rtl"], forward["unknown_outputs_mapped"]) == (0, 2)


def test_rtl_passes_both_benches(tmp_path):
    assert logic.simulate(str(ROOT), str(tmp_path), "check", "rtl")["result"] == 0
    assert logic.simulate(str(ROOT), str(tmp_path), "reset", "rtl")["result"] == 0


def test_missing_mapped_netlist_fails(tmp_path):
    copy = tmp_path / "project"
    for path in ("bench/sar_control_check.sv", "rtl/sar_control.sv"):
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, copy / path)
    with pytest.raises(logic.LogicError, match="missing"):
        logic.simulate(str(copy), str(tmp_path), "check", "mapped")


def test_unset_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
