"""Power and leakage of sar_control's gates from OpenSTA, with activity from a gate simulation."""

import os
import re

from kusan.column_run import RunError, run_tool

LIBERTY_FOLDER = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
# view: (file, the Liberty's own supply in volts)
LIBERTY = {
    "typical": ("sg13g2_stdcell_typ_1p20V_25C.lib", 1.20),
    "slow_125c": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.08),
}
MAPPED_NETLIST = os.path.join("build", "logic", "sar_control_mapped.v")
ROUTED_NETLIST = os.path.join("build", "flow", "sar_control_filled.v")
# each logic output drives an inverter inside an analog leaf
OUTPUT_LOAD_PF = 0.005
TOTAL_ROW = re.compile(r"^Total\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)")


def liberty_path(view):
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIBERTY_FOLDER, LIBERTY[view][0])


def liberty_volts(view):
    return LIBERTY[view][1]


def simulate(root, folder, arguments, netlist_file):
    netlist = os.path.join(root, netlist_file)
    cells = os.path.join(root, "build", "logic", "cells_sim.v")
    for path in (netlist, cells):
        if not os.path.isfile(path):
            raise RunError(f"{path} is missing: run make first")
    bench = os.path.join(root, "bench", "sar_control_activity.sv")
    run_tool(["iverilog", "-g2012", "-o", "activity.vvp", bench, netlist, cells], folder, "iverilog.log")
    text = run_tool(["vvp", "-n", "activity.vvp", "+vcd=activity.vcd"] + arguments, folder, "vvp.log")
    if "activity:" in text or "FATAL" in text:
        raise RunError(f"the gate simulation failed, see {os.path.join(folder, 'vvp.log')}")
    return os.path.join(folder, "activity.vcd")


def report_power(root, folder, view, vcd, netlist_file):
    netlist = os.path.join(root, netlist_file)
    script = os.path.join(folder, "power.tcl")
    with open(script, "w", encoding="ascii") as handle:
        handle.write("\n".join([
            f"read_liberty {liberty_path(view)}",
            f"read_verilog {netlist}",
            "link_design sar_control",
            "create_clock -name clk -period 625 [get_ports clk]",
            f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
            f"read_vcd -scope sar_control_activity/control {vcd}",
            "report_activity_annotation",
            "report_power",
            "exit",
            "",
        ]))
    text = run_tool(["sta", "-no_init", "-exit", script], folder, "sta.log")
    match = re.search(r"^unannotated\s+(\d+)", text, re.MULTILINE)
    if not match:
        raise RunError("OpenSTA printed no annotation report")
    if int(match.group(1)) != 0:
        raise RunError(f"{match.group(1)} pins have no activity from the simulation")
    for line in text.splitlines():
        row = TOTAL_ROW.match(line.strip())
        if row:
            internal, switching, leakage, total = (float(value) for value in row.groups())
            return {"total_w": total, "leakage_w": leakage}
    raise RunError("OpenSTA printed no Total row")


def frame_power(root, folder, codes):
    """Logic power at typical over four frames that end on the given codes."""
    if len(codes) != 4:
        raise RunError(f"four frame codes needed, got {len(codes)}")
    arguments = [f"+code{index}={int(code)}" for index, code in enumerate(codes)]
    vcd = simulate(root, folder, arguments, MAPPED_NETLIST)
    return report_power(root, folder, "typical", vcd, MAPPED_NETLIST)


def standby_leakage(root, folder, view):
    """Leakage of the routed and filled netlist in power-down with the clock stopped."""
    arguments = ["+standby"] + [f"+code{index}=0" for index in range(4)]
    vcd = simulate(root, folder, arguments, ROUTED_NETLIST)
    return report_power(root, folder, view, vcd, ROUTED_NETLIST)
