#!/usr/bin/env python3
"""Write doc/crossings.rst from the logs that `make crossings` keeps of each signoff sim run."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")

# why each crossing is run, in the order of the tables
CROSSINGS = {
    "slow_cold": "slow and cold, the sign-off's own corner",
    "fast_hot_low": "fast and hot at the low supply",
    "slow_cold_bcs": "slow transistors where their drive and thresholds are worst, smallest passives",
    "fast_hot_wcs": "fast transistors where leakage and injection are largest, largest passives",
}

BENCHES = ["comparator", "comparator_noise", "sample_switch", "dac_switches", "column_load", "dac_cap",
           "dac_weights"]


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    bound: str
    limit: float
    source: str
    row: str = ""


# Figures judged by a row take signoff's verdict. The others are held to the plan's budgets here.
FIGURES = [
    Figure("comparator", "decision_ns", "max", 250, "row", "comparator_decision"),
    Figure("comparator", "decision_floating_ns", "max", 250, "row", "comparator_decision_floating"),
    Figure("comparator", "wrong_decisions", "max", 0, "plan, a decision at 0.2 LSB within the half clock"),
    Figure("comparator", "cin_ff_cm050", "max", 25, "plan, input capacitance per side"),
    Figure("comparator", "cin_ff_cm060", "max", 25, "plan, input capacitance per side"),
    Figure("comparator", "cin_change_ff", "max", 0.6, "row", "comparator_cin_change"),
    Figure("comparator", "cin_end_change_ff", "max", 0.6, "row", "comparator_cin_change_evaluating"),
    Figure("comparator_noise", "noise_uv", "max", 120, "plan, set at slow_hot"),
    Figure("sample_switch", "ron_kohm", "max", 20, "plan"),
    Figure("sample_switch", "droop_lsb", "max", 0.25, "plan, over 8 us"),
    Figure("sample_switch", "injection_spread_lsb", "max", 1, "plan"),
    Figure("dac_switches", "settle_ns", "max", 150, "plan, to 0.1 LSB"),
    Figure("dac_switches", "interlock_ns", "min", 0, "plan, no plate moves before its gate is off"),
    Figure("column_load", "settle_us", "max", 3, "plan, to 1% after release"),
    Figure("column_load", "rout_mohm", "min", 50, "plan"),
    Figure("column_load", "load_off_na", "max", 5, "plan, load and ibias pin in power-down"),
    Figure("dac_cap", "sampled_pf", "min", 0.5, "row", "sampled_cap"),
    Figure("dac_weights", "b5_excess_lsb", "magnitude", 0.25, "plan, extracted array"),
    Figure("dac_weights", "b9_excess_lsb", "magnitude", 0.5, "plan, extracted array"),
]

BOUND_WORDS = {"max": "at most", "min": "at least", "magnitude": "within +/-"}


class ResultError(Exception):
    pass


@dataclass
class Run:
    corner: str
    folder: Path = None
    netlists: str = ""
    figures: dict = field(default_factory=dict)
    failed: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)


def corners_of(path, seen=None):
    """Every [[corner]] of a configuration and of the files it includes."""
    seen = seen or set()
    if path in seen:
        return {}
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultError(f"can't read {path}: {error}") from None
    found = {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        found |= corners_of(Path(included), seen)
    for corner in data.get("corner", []):
        found[corner["name"]] = corner
    return found


def parse_figures(text):
    """Figures of a bench line, or None where the line is a failure message."""
    more = re.search(r" and (\d+) more$", text)
    if more:
        text = text[: more.start()]
    figures = {}
    for item in text.split(", "):
        match = re.fullmatch(r"([A-Za-z_]\w*)=(\S+)", item)
        if not match:
            return None
        # a measure that a bench lists in may_fail prints none where it found no crossing
        if match[2] == "none":
            continue
        try:
            values = [float(part) for part in match[2].split("..")]
        except ValueError:
            return None
        figures[match[1]] = values
    return figures, bool(more)


def run_log_values(path):
    values = {}
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ResultError(f"can't read {path}: {error}") from None
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                pass
    return values


def read_run(folder, corner):
    log = folder / f"{corner}.log"
    status = folder / f"{corner}.status"
    try:
        lines = log.read_text(errors="replace").splitlines()
        exit_code = int(status.read_text().strip())
    except (OSError, ValueError) as error:
        raise ResultError(f"no usable result of the {corner} run: {error}") from None

    run = Run(corner)
    elided = set()
    for line in lines:
        summary = re.match(r"Not a sign-off\. (.*); runs in (\S+)$", line)
        if summary:
            run.netlists, run.folder = summary[1], Path(summary[2])
            continue
        row = re.match(r"row (\w+), (met|missed|not measured)(?: on [^:]*)?: (.*)$", line)
        if row:
            run.rows[row[1]] = (row[2], row[3])
            continue
        bench = re.match(r"(\w+) (\w+): (.*)$", line)
        if bench and bench[1] in BENCHES and bench[2] == corner:
            parsed = parse_figures(bench[3])
            if parsed is None:
                run.failed[bench[1]] = bench[3]
            else:
                run.figures[bench[1]], more = parsed
                if more:
                    elided.add(bench[1])

    if run.folder is None:
        raise ResultError(f"{log} has no closing line from signoff sim (exit {exit_code}), so the run did not finish")
    for name in BENCHES:
        if name not in run.figures and name not in run.failed:
            raise ResultError(f"{log} has no line for bench {name} at {corner}")
    # signoff sim exits with 1 where a row is missed, so only an exit that nothing explains is an error
    missed = [name for name, (verdict, _) in run.rows.items() if verdict != "met"]
    if exit_code != 0 and not run.failed and not missed:
        raise ResultError(f"signoff sim exited with {exit_code} at {corner} but {log} names no failed run or missed row")

    # signoff sim shows a bench's first figures only, and its run log holds the rest
    for name in elided:
        logged = run_log_values(run.folder / name / corner / "run.log")
        for figure, values in logged.items():
            shown = run.figures[name].get(figure)
            if shown is None:
                run.figures[name][figure] = values
            elif len(shown) == 1 and len(values) == 1 and abs(shown[0] - values[0]) > 1e-3 * abs(values[0]) + 1e-12:
                raise ResultError(f"{figure} of {name} at {corner} reads {shown[0]} in {log} and {values[0]} in its run log")
    return run


def judge(figure, value, run):
    """'met', 'missed' or 'not measured', with signoff's verdict for a row."""
    if figure.source == "row":
        if figure.row not in run.rows:
            raise ResultError(f"signoff sim printed no verdict for row {figure.row} at {run.corner}")
        return run.rows[figure.row][0]
    if figure.bound == "max":
        return "met" if value <= figure.limit else "missed"
    if figure.bound == "min":
        return "met" if value >= figure.limit else "missed"
    return "met" if abs(value) <= figure.limit else "missed"


def value_of(figure, run):
    values = run.figures[figure.bench].get(figure.name)
    if values is None:
        raise ResultError(f"bench {figure.bench} printed no {figure.name} at {run.corner}")
    if len(values) != 1:
        raise ResultError(f"bench {figure.bench} printed {figure.name} {len(values)} times at {run.corner}")
    return values[0]


def number(value):
    return f"{value:.4g}"


def limit_text(figure):
    source = f"row {figure.row}" if figure.source == "row" else figure.source
    return f"{BOUND_WORDS[figure.bound]} {figure.limit:g} ({source})"


def table(bench, runs, misses):
    lines = [f".. list-table:: signoff sim crossings/crossings.toml {bench}", "   :header-rows: 1", "",
             "   * - Figure", "     - Limit"]
    lines += [f"     - {run.corner}" for run in runs]
    for figure in (one for one in FIGURES if one.bench == bench):
        lines += [f"   * - ``{figure.name}``", f"     - {limit_text(figure)}"]
        for run in runs:
            if bench in run.failed:
                lines.append("     - failed")
                continue
            value = value_of(figure, run)
            verdict = judge(figure, value, run)
            if verdict == "met":
                lines.append(f"     - {number(value)}")
            else:
                lines.append(f"     - **{number(value)}** ({verdict})")
                misses.append((figure, run.corner, value, verdict))
    return lines


def corner_table(corners, runs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Crossing", "     - Process", "     - Supply", "     - Temperature",
             "     - Resistors and capacitors", "     - Why"]
    for run in runs:
        corner = corners.get(run.corner)
        if corner is None:
            raise ResultError(f"{CONFIG} has no corner {run.corner}")
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        passives = res if res == cap else f"res {res}, cap {cap}"
        lines += [f"   * - {run.corner}", f"     - {corner['process']}", f"     - {corner['vdd']:g} V",
                  f"     - {corner['temp']:g} C", f"     - {passives}", f"     - {CROSSINGS[run.corner]}"]
    return lines


def document(runs, corners):
    misses = []
    netlists = sorted({run.netlists for run in runs})
    out = [
        ".. Generated by scripts/write_crossings.py from the logs of `make crossings`. Do not edit.",
        "",
        "Crossing corners",
        "================",
        "",
        "The sign-off corners move the supply and the passives with the transistors. Slow transistors",
        "run at 1.08 V with worst-case resistors and capacitors, and fast ones at 1.32 V with best-case",
        "ones. Before the corners count as closed, each block's shortest bench is run once at the",
        "crossings that the specification's ranges allow, outside CI, by ``make crossings``. Every figure",
        "below comes from one ``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0``",
        "run, on the netlists that signoff sim named (" + "; ".join(netlists) + ").",
        "",
    ]
    out += corner_table(corners, runs)
    out += [
        "",
        "A bold figure misses its limit. A row's verdict is the one that signoff sim printed, and the",
        "other figures are held to the plan's budgets, several of which the plan sets at one corner only.",
        "",
    ]
    for bench in BENCHES:
        out += [bench, "-" * len(bench), ""]
        out += table(bench, runs, misses)
        out.append("")

    out += ["Misses", "------", ""]
    grouped = {}
    for figure, corner, value, verdict in misses:
        grouped.setdefault(figure, []).append(f"{number(value)} at {corner}")
    out += [f"- ``{figure.bench}.{figure.name}``, {limit_text(figure)}: {', '.join(found)}"
            for figure, found in grouped.items()] or ["None."]
    out.append("")
    failures = [(run.corner, bench, text) for run in runs for bench, text in run.failed.items()]
    out += ["Failed runs", "-----------", ""]
    out += [f"- {bench} at {corner}: {text}" for corner, bench, text in failures] or ["None."]
    out += [
        "",
        "Not run at the crossings: the whole-column benches (transfer, levels, wake, power, standby) and",
        "mismatch samples. The bias mirror has no bench of its own and is covered by column_load.",
        "",
    ]
    return "\n".join(out), misses, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="where make crossings keeps CORNER.log and CORNER.status")
    parser.add_argument("output", type=Path)
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        unknown = [corner for corner in arguments.corners if corner not in CROSSINGS]
        if unknown:
            raise ResultError(f"no crossing named {', '.join(unknown)}")
        corners = corners_of(CONFIG)
        runs = [read_run(arguments.folder, corner) for corner in arguments.corners]
        text, misses, failures = document(runs, corners)
    except ResultError as error:
        print(f"write_crossings: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    for figure, corner, value, verdict in misses:
        print(f"{verdict}: {figure.bench}.{figure.name} = {number(value)} at {corner}, {limit_text(figure)}")
    for corner, bench, _ in failures:
        print(f"failed: {bench} at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
