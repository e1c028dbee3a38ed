"""Reading the router's violations and OpenSTA's slack for the flow bench."""

import hashlib
from pathlib import Path

import pytest

from kusan import flow

# Excerpts of this flow's own logs. The three-violation report comes from a detailed route stopped
# after one iteration, and its log is the clean one with the last count edited to match.
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# routing violations

def test_clean_route_reads_zero():
    assert flow.route_violations(case("route_clean.log"), "") == 0


def test_last_iteration_counts():
    assert flow.route_violations(case("route_three_left.log"), case("route_three_left.rpt")) == 3


def test_log_and_report_must_agree():
    with pytest.raises(flow.FlowError, match="report lists 3"):
        flow.route_violations(case("route_clean.log"), case("route_three_left.rpt"))


def test_unfinished_route_fails():
    text = case("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(flow.FlowError, match="completed"):
        flow.route_log_violations(text)


def test_route_log_without_count_fails():
    text = "\n".join(line for line in case("route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_log_violations(text)


def test_garbled_count_fails():
    text = case("route_three_left.log").replace("Number of violations = 3.", "Number of violations = 3x.")
    with pytest.raises(flow.FlowError):
        flow.route_log_violations(text)


def test_garbled_report_fails():
    text = case("route_three_left.rpt").replace("on Layer Metal3", "on Metal3")
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.route_report_violations(text)


def test_cut_report_fails():
    text = "\n".join(case("route_three_left.rpt").splitlines()[:-1])
    with pytest.raises(flow.FlowError, match="three for each"):
        flow.route_report_violations(text)


# slack

def test_slack_of_a_good_log():
    slack = flow.read_timing(case("timing_slow.log"))
    assert slack == {"setup": 61.8009, "hold": 0.4638}
    assert flow.worst(slack) == 0.4638


@pytest.mark.parametrize("setup, hold, expected", [
    ("-0.2500", "0.4638", -0.25),
    ("61.8009", "-0.1200", -0.12),
    ("0.3000", "0.4638", 0.3),
])
def test_worst_of_setup_and_hold_in_both_orders(setup, hold, expected):
    text = case("timing_slow.log").replace("max 61.8009", f"max {setup}").replace("min 0.4638", f"min {hold}")
    assert flow.worst(flow.read_timing(text)) == expected


def test_missing_slack_section_fails():
    text = case("timing_slow.log").split("== slack")[0]
    with pytest.raises(flow.FlowError, match="no section 'slack'"):
        flow.read_timing(text)


def test_missing_hold_slack_fails():
    text = case("timing_slow.log").replace("worst slack min 0.4638\n", "")
    with pytest.raises(flow.FlowError, match="no worst slack for min"):
        flow.read_timing(text)


@pytest.mark.parametrize("value", ["0.46.38", "INF", "nan"])
def test_garbled_or_unconstrained_slack_fails(value):
    text = case("timing_slow.log").replace("min 0.4638", f"min {value}")
    with pytest.raises(flow.FlowError):
        flow.read_timing(text)


def test_picoseconds_fail():
    text = case("timing_slow.log").replace(" time 1ns", " time 1ps")
    with pytest.raises(flow.FlowError, match="not 1ns"):
        flow.read_timing(text)


def test_unannotated_net_fails():
    text = case("timing_slow.log").replace("floating clkload1/X\n", "")
    with pytest.raises(flow.FlowError, match="clkload1/X"):
        flow.read_timing(text)


def test_unclean_check_setup_fails():
    text = case("timing_slow.log").replace("== check_setup\n",
                                           "== check_setup\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(flow.FlowError, match="unconstrained endpoint"):
        flow.read_timing(text)


def test_warning_while_reading_fails():
    text = "Warning: constraint.sdc line 12, clock 'nosuchclock' not found.\n" + case("timing_slow.log")
    with pytest.raises(flow.FlowError, match="nosuchclock"):
        flow.read_timing(text)


# sources the flow was run on

def listing(folder, text):
    (folder / "rtl").mkdir()
    (folder / "flow").mkdir()
    lines = []
    for path in flow.NEEDED_SOURCES:
        (folder / path).write_text(text)
        lines.append(f"{hashlib.sha256(text.encode()).hexdigest()}  {path}")
    return "\n".join(lines) + "\n"


def test_unchanged_sources_pass(tmp_path):
    flow.check_sources(listing(tmp_path, "module sar_control;\n"), tmp_path)


def test_changed_source_fails(tmp_path):
    text = listing(tmp_path, "module sar_control;\n")
    (tmp_path / "flow" / "constraint.sdc").write_text("create_clock -period 600\n")
    with pytest.raises(flow.FlowError, match="constraint.sdc changed"):
        flow.check_sources(text, tmp_path)


def test_garbled_source_list_fails(tmp_path):
    text = listing(tmp_path, "module sar_control;\n").replace("  rtl/", " rtl/")
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.check_sources(text, tmp_path)


def test_missing_build_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert flow.main() == 1
    assert "run make first" in capsys.readouterr().err
