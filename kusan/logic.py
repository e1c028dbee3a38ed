"""Self-checking bench and reset test of sar_control in Icarus, on the RTL and the mapped netlist."""

import os
import re
import sys

from kusan.column_run import RunError, run_tool

VIEWS = {
    "rtl": ("rtl/sar_control.sv",),
    "mapped": ("build/logic/sar_control_mapped.v", "build/logic/cells_sim.v"),
}
# bench: (source, result line, count of checks, marker of each reported miss)
BENCHES = {
    "check": ("bench/sar_control_check.sv", "failures", "checks", "FAIL"),
    "reset": ("bench/sar_control_reset.sv", "unknown_outputs", "reset_checks", "UNKNOWN"),
}
SHOWN_MISSES = 5


class LogicError(RuntimeError):
    pass


def read_count(text, name, source):
    """The one non-negative integer that a log prints as 'name = N'."""
    values = []
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if not words or words[0] != name:
            continue
        match = re.fullmatch(rf"{name}\s*=\s*(\d+)", line.strip())
        if not match:
            raise LogicError(f"{source}: unreadable result line '{line.strip()}'")
        values.append(int(match.group(1)))
    if not values:
        raise LogicError(f"{source}: no '{name} = N' line, so the bench did not finish")
    if len(values) > 1:
        raise LogicError(f"{source}: {len(values)} '{name}' lines, expected one")
    return values[0]


def read_bench_log(text, bench, source):
    """The bench's result from its log, checked against its own count of checks and misses."""
    _, result_name, checks_name, marker = BENCHES[bench]
    result = read_count(text, result_name, source)
    checks = read_count(text, checks_name, source)
    if checks == 0:
        raise LogicError(f"{source}: the bench ran no checks")
    misses = [line for line in text.splitlines() if line.startswith(marker)]
    if result == 0 and misses:
        raise LogicError(f"{source}: {result_name} is 0 but the log reports {len(misses)} misses")
    if result > 0 and not misses:
        raise LogicError(f"{source}: {result_name} is {result} but the log reports no miss")
    return {"result": result, "checks": checks, "misses": misses}


def simulate(root, folder, bench, view):
    root = os.path.abspath(root)
    sources = [os.path.join(root, BENCHES[bench][0])]
    sources += [os.path.join(root, path) for path in VIEWS[view]]
    for path in sources:
        if not os.path.isfile(path):
            raise LogicError(f"{path} is missing: run make first")
    name = f"{bench}_{view}"
    run_tool(["iverilog", "-g2012", "-o", f"{name}.vvp"] + sources, folder, f"{name}_compile.log")
    text = run_tool(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")
    return read_bench_log(text, bench, os.path.join(folder, f"{name}.log"))


def summarise(runs):
    """Figures to print from {(bench, view): result of read_bench_log}."""
    figures = {}
    for bench, total_name in (("check", "failures"), ("reset", "unknown_outputs")):
        for view in VIEWS:
            figures[f"{total_name}_{view}"] = runs[bench, view]["result"]
        figures[total_name] = sum(runs[bench, view]["result"] for view in VIEWS)
    for view in VIEWS:
        figures[f"checks_{view}"] = runs["check", view]["checks"]
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("logic: SIGNOFF_DIR is unset or not a folder, so this is not a signoff run", file=sys.stderr)
        return 1
    root = os.getcwd()
    runs = {}
    try:
        for bench in BENCHES:
            for view in VIEWS:
                runs[bench, view] = simulate(root, folder, bench, view)
    except (LogicError, RunError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print("views: rtl/sar_control.sv, and build/logic/sar_control_mapped.v on the cell models in "
          "build/logic/cells_sim.v")
    for (bench, view), run in runs.items():
        for line in run["misses"][:SHOWN_MISSES]:
            print(f"{bench} {view}: {line}")
    for name, value in summarise(runs).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
