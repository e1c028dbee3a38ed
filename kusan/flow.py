"""Routing violations and slack of the routed sar_control, read from the flow's output in build/flow."""

import hashlib
import math
import os
import re
import sys
import tempfile

from kusan.column_run import RunError, run_tool

FLOW = os.path.join("build", "flow")
RESULTS = os.path.join(FLOW, "results", "ihp-sg13g2", "sar_control", "base")
ROUTE_LOG = os.path.join(FLOW, "logs", "ihp-sg13g2", "sar_control", "base", "5_2_route.log")
ROUTE_REPORT = os.path.join(FLOW, "reports", "ihp-sg13g2", "sar_control", "base", "5_route_drc.rpt")
NETLIST = os.path.join(RESULTS, "6_final.v")
SPEF = os.path.join(RESULTS, "6_final.spef")
SDC = os.path.join("flow", "constraint.sdc")
SOURCES = os.path.join(FLOW, "sources.sha256")
NEEDED_SOURCES = ("rtl/sar_control.sv", "flow/config.mk", "flow/constraint.sdc")

LIBERTY_FOLDER = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

VIOLATION_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
REPORT_TYPE = re.compile(r"^violation type: \S.*$")
REPORT_SOURCES = re.compile(r"^\tsrcs:( \S+)*$")
REPORT_BOX = re.compile(r"^\tbbox = \(-?[0-9.]+, -?[0-9.]+\) - \(-?[0-9.]+, -?[0-9.]+\) on Layer \S+$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


class FlowError(RuntimeError):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing: run make first")
    with open(path, encoding="ascii", errors="replace") as handle:
        return handle.read()


def whole_number(text, source):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{source}: '{text}' is not a count")
    return int(text)


def route_log_violations(text):
    """Violations left by the detailed router's last iteration, from its log."""
    lines = text.splitlines()
    if ROUTE_DONE not in (line.strip() for line in lines):
        raise FlowError("the detailed router's log does not say that routing completed")
    counts = []
    for line in lines:
        match = VIOLATION_COUNT.match(line.strip())
        if match:
            counts.append(whole_number(match.group(1), "the detailed router's log"))
        elif "Number of violations" in line:
            raise FlowError(f"unparsed line in the detailed router's log: {line.strip()}")
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    return counts[-1]


def route_report_violations(text):
    """Entries of the detailed router's DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"the DRC report has {len(lines)} lines, not three for each violation")
    for start in range(0, len(lines), 3):
        entry = lines[start:start + 3]
        for line, pattern in zip(entry, (REPORT_TYPE, REPORT_SOURCES, REPORT_BOX)):
            if not pattern.match(line):
                raise FlowError(f"unparsed line in the DRC report: {line.strip()}")
    return len(lines) // 3


def route_violations(log_text, report_text):
    from_log = route_log_violations(log_text)
    from_report = route_report_violations(report_text)
    if from_log != from_report:
        raise FlowError(f"the router's log counts {from_log} violations and its report lists {from_report}")
    return from_log


def timing_script(liberty, netlist, spef, sdc):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design sar_control",
        f"read_sdc {sdc}",
        f"set_timing_derate -early {DERATE_EARLY}",
        f"set_timing_derate -late {DERATE_LATE}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {spef}",
        "report_units",
        "report_parasitic_annotation -report_unannotated",
        "puts \"== floating outputs\"",
        "foreach pin [get_pins -hierarchical * -filter \"direction==output\"] {",
        "  set net [get_nets -quiet -of_objects $pin]",
        "  if {$net eq \"\" || $net eq \"NULL\"} { puts \"floating [get_full_name $pin]\" }",
        "}",
        "puts \"== check_setup\"",
        "check_setup -verbose",
        "puts \"== paths\"",
        "report_checks -path_delay max -format full_clock_expanded -digits 4",
        "report_checks -path_delay min -format full_clock_expanded -digits 4",
        "puts \"== slack\"",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "",
    ])


def section(text, name):
    """Lines after the script's marker for name, up to the next marker."""
    lines = text.splitlines()
    marker = f"== {name}"
    if marker not in lines:
        raise FlowError(f"OpenSTA's log has no section '{name}'")
    found = []
    for line in lines[lines.index(marker) + 1:]:
        if line.startswith("== "):
            break
        found.append(line)
    return "\n".join(found)


def read_timing(text):
    """Setup and hold slack in ns, after checking units, parasitics and constraints."""
    complaint = re.search(r"^(Error|Warning).*$", text, re.MULTILINE)
    if complaint:
        raise FlowError(f"OpenSTA complained: {complaint.group(0)}")

    units = re.search(r"^\s*time 1(\S+)$", text, re.MULTILINE)
    if not units:
        raise FlowError("OpenSTA printed no time unit")
    if units.group(1) != "ns":
        raise FlowError(f"OpenSTA's time unit is 1{units.group(1)}, not 1ns")

    floating = {line.split(None, 1)[1].strip() for line in section(text, "floating outputs").splitlines()
                if line.startswith("floating ")}
    annotation = text.split("== floating outputs", 1)[0]
    counts = {}
    unannotated = []
    listing = None
    for line in annotation.splitlines():
        match = UNANNOTATED.match(line.strip())
        if match:
            counts[match.group(2)] = int(match.group(1))
            listing = match.group(2)
        elif listing == "unannotated" and line.startswith(" ") and line.strip():
            unannotated.append(line.strip())
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise FlowError("OpenSTA printed no parasitic annotation report")
    if counts["partially unannotated"]:
        raise FlowError(f"{counts['partially unannotated']} drivers are partly without parasitics")
    if len(unannotated) != counts["unannotated"]:
        raise FlowError("OpenSTA's list of drivers without parasitics does not match its count")
    wired = [pin for pin in unannotated if pin not in floating]
    if wired:
        raise FlowError("drivers without parasitics on a net: " + ", ".join(wired[:5]))

    warnings = [line for line in section(text, "check_setup").splitlines() if line.strip()]
    if warnings:
        raise FlowError("check_setup is not clean: " + warnings[0].strip())

    slack = {}
    for line in section(text, "slack").splitlines():
        match = WORST.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"unparsed slack: {line.strip()}") from None
            if not math.isfinite(value):
                raise FlowError(f"no constrained path: {line.strip()}")
            slack[match.group(1)] = value
        elif line.strip():
            raise FlowError(f"unparsed line among the slacks: {line.strip()}")
    missing = [kind for kind in ("max", "min") if kind not in slack]
    if missing:
        raise FlowError("OpenSTA printed no worst slack for " + " and ".join(missing))
    return {"setup": slack["max"], "hold": slack["min"]}


def worst(slacks):
    return min(slacks["setup"], slacks["hold"])


def run_timing(corner, folder):
    liberty = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY_FOLDER, CORNERS[corner])
    for path in (liberty, NETLIST, SPEF, SDC):
        if not os.path.isfile(path):
            raise FlowError(f"{path} is missing: run make first")
    script = os.path.join(folder, f"timing_{corner}.tcl")
    with open(script, "w", encoding="ascii") as handle:
        handle.write(timing_script(liberty, os.path.abspath(NETLIST), os.path.abspath(SPEF), os.path.abspath(SDC)))
    log_name = f"timing_{corner}.log"
    try:
        text = run_tool(["sta", "-no_init", "-exit", os.path.abspath(script)], folder, log_name)
    except RunError as error:
        raise FlowError(str(error)) from None
    try:
        return read_timing(text)
    except FlowError as error:
        raise FlowError(f"{corner} corner: {error}, see {os.path.join(folder, log_name)}") from None


def check_sources(text, root="."):
    """The RTL and flow files must be those that the flow was run on."""
    listed = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([0-9a-f]{64})  (\S+)", line)
        if not match:
            raise FlowError(f"unparsed line in {SOURCES}: {line}")
        listed[match.group(2)] = match.group(1)
    missing = [path for path in NEEDED_SOURCES if path not in listed]
    if missing:
        raise FlowError(f"{SOURCES} does not list " + ", ".join(missing))
    for path, digest in listed.items():
        try:
            with open(os.path.join(root, path), "rb") as handle:
                now = hashlib.sha256(handle.read()).hexdigest()
        except OSError:
            raise FlowError(f"{path} is gone since the flow ran: run make") from None
        if now != digest:
            raise FlowError(f"{path} changed since the flow ran: run make")


def main():
    try:
        violations = route_violations(read(ROUTE_LOG), read(ROUTE_REPORT))
        check_sources(read(SOURCES))
        folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_timing_")
        slacks = {corner: run_timing(corner, folder) for corner in CORNERS}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("routed sar_control from build/flow, OpenSTA on 6_final.v with the flow's SPEF, "
          f"derate {DERATE_EARLY} early and {DERATE_LATE} late, one Liberty corner at a time")
    print(f"route_violations = {violations}")
    for corner, slack in slacks.items():
        print(f"setup_slack_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold']:.4f}")
        print(f"worst_slack_{corner}_ns = {worst(slack):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
