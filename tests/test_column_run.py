"""The whole-column runner's rerun at the tight reltol, on a stand-in ngspice."""

import os
import stat
import sys

import pytest

from kusan import column_run

DECK = "Deck\n.include header.spice\nv1 a 0 1\n.control\ntran 1n 1u\necho \"code = 3\"\n.endc\n.end\n"

# Stands in for ngspice -b: the deck's reltol line decides what the run prints, as FAKE_MODE says.
FAKE = """#!{python}
import os, sys
deck = open(sys.argv[2]).read()
mode = os.environ["FAKE_MODE"]
tight = ".options reltol=1e-5" in deck
if tight and mode != "both_lost":
    shown = "1e-04" if mode == "tight_not_in_force" else "1e-05"
    print("reltol (current) = " + shown)
    print("code = 7")
elif mode == "other_error":
    print("Error: unknown subckt")
else:
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-20: cause unrecorded.")
    print("tran simulation(s) aborted")
    print("code = 1023")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE.format(python=sys.executable))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_tight_deck_sets_and_prints_the_tolerance():
    lines = column_run.tight_deck(DECK).split("\n")
    assert lines.index(".options reltol=1e-5") + 1 == lines.index(".control")
    assert lines[lines.index(".endc") - 1] == "option"


@pytest.mark.parametrize("deck", ["Deck\nv1 a 0 1\n.end\n", DECK.replace(".endc", ".endc\n.control\n.endc")])
def test_tight_deck_needs_one_control_section(deck):
    with pytest.raises(column_run.RunError):
        column_run.tight_deck(deck)


def test_lost_timestep_is_rerun_at_the_tight_reltol(fake_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", "timestep")
    record = fake_ngspice / "codes.txt"
    record.write_text("partial\n")
    figures = column_run.run_column_deck(str(fake_ngspice), "column.sp", DECK, outputs=["codes.txt"])
    assert figures["code"] == 7
    assert not record.exists()
    assert (fake_ngspice / "column_tight.sp").exists()
    assert "lost its timestep" in capsys.readouterr().err


def test_other_failures_are_not_rerun(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "other_error")
    with pytest.raises(column_run.RunError):
        column_run.run_column_deck(str(fake_ngspice), "column.sp", DECK)
    assert not (fake_ngspice / "column_tight.sp").exists()


@pytest.mark.parametrize("mode", ["both_lost", "tight_not_in_force"])
def test_rerun_that_fails_or_runs_loose_fails(fake_ngspice, monkeypatch, mode):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(column_run.RunError):
        column_run.run_column_deck(str(fake_ngspice), "column.sp", DECK)
