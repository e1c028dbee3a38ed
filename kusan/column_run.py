"""Running a whole-column deck from a command bench, inside signoff's run folder."""

import os
import re
import subprocess
import sys

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# The tolerance that every whole-column setting is judged against (design notes, Run time).
TIGHT_RELTOL = "1e-5"
TIMESTEP_LOST = "Timestep too small"
RELTOL_IN_FORCE = re.compile(r"^reltol\s+\(current\)\s*=\s*(\S+)", re.MULTILINE)


class RunError(RuntimeError):
    pass


def environment():
    """The run folder, header and netlist that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def start(root):
    """signoff's environment for a command bench, with the run folder's .spiceinit written."""
    env = environment()
    write_spiceinit(env["SIGNOFF_DIR"], root)
    return env


def write_spiceinit(folder, root):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI_MODELS]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def column_deck(title, body_file, root, header, netlist):
    """Deck text: signoff's header and cells, the logic model, then the bench body."""
    library = os.path.join(root, "build", "logic", "kusan_logic.so")
    if not os.path.isfile(library):
        raise RunError(f"{library} is missing: run make first")
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".model kusan_logic d_cosim simulation=\"{library}\"",
        f".include {os.path.join(root, body_file)}",
        ".end",
        "",
    ])


def bench_deck(root, bench_file, header, netlist):
    """A bench deck with signoff's header and cells after its title line, and $ROOT filled in."""
    path = os.path.join(root, bench_file)
    try:
        with open(path, encoding="ascii") as handle:
            title, body = handle.read().split("\n", 1)
    except (OSError, ValueError) as error:
        raise RunError(f"cannot read {path}: {error}") from None
    return "\n".join([title, f".include {header}", f".include {netlist}", body]).replace("$ROOT", root)


def run_tool(command, folder, log_name):
    """Runs a tool in the run folder with its output in a log; returns the log's text."""
    log_path = os.path.join(folder, log_name)
    try:
        with open(log_path, "w", encoding="ascii") as log:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    except FileNotFoundError as error:
        raise RunError(f"{command[0]} is not installed: {error}") from None
    with open(log_path, encoding="ascii", errors="replace") as log:
        text = log.read()
    if result.returncode != 0:
        last_lines = " | ".join(text.strip().splitlines()[-3:])
        raise RunError(f"{command[0]} exited {result.returncode} ({last_lines}), see {log_path}")
    return text


def run_ngspice(folder, deck_name, deck_text):
    path = os.path.join(folder, deck_name)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(deck_text)
    log_name = os.path.splitext(deck_name)[0] + ".log"
    text = run_tool(["ngspice", "-b", deck_name], folder, log_name)
    for marker in ("Error", "simulation(s) aborted", "Simulation interrupted"):
        if marker in text:
            raise RunError(f"ngspice reported '{marker}', see {os.path.join(folder, log_name)}")
    return parse_figures(text)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{source} printed no " + ", ".join(missing))
    return [figures[name] for name in names]


def tight_deck(deck_text):
    """The deck at the tight reltol, which its control section prints as in force."""
    lines = deck_text.split("\n")
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(controls) != 1 or len(ends) != 1 or ends[0] < controls[0]:
        raise RunError(f"a deck to rerun needs one .control section, found {len(controls)} and {len(ends)} ends")
    # ngspice shows the options in force only once an analysis has run
    lines.insert(ends[0], "option")
    lines.insert(controls[0], f".options reltol={TIGHT_RELTOL}")
    return "\n".join(lines)


def run_column_deck(folder, deck_name, deck_text, outputs=()):
    """A whole-column deck. ngspice now and then loses its timestep while the comparator's latch
    regenerates, so a run that stops so is repeated once at the tight reltol, and says so. The
    files in outputs, which the deck appends to, are removed before the rerun."""
    try:
        return run_ngspice(folder, deck_name, deck_text)
    except RunError as error:
        log_path = os.path.join(folder, os.path.splitext(deck_name)[0] + ".log")
        with open(log_path, encoding="ascii", errors="replace") as log:
            if TIMESTEP_LOST not in log.read():
                raise
        first = error
    tight_name = os.path.splitext(deck_name)[0] + "_tight" + os.path.splitext(deck_name)[1]
    print(f"note: {deck_name} lost its timestep ({first}); rerun as {tight_name} at reltol={TIGHT_RELTOL}",
          file=sys.stderr)
    for name in outputs:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    figures = run_ngspice(folder, tight_name, tight_deck(deck_text))
    with open(os.path.join(folder, os.path.splitext(tight_name)[0] + ".log"), encoding="ascii",
              errors="replace") as log:
        shown = RELTOL_IN_FORCE.findall(log.read())
    if not shown or float(shown[-1]) != float(TIGHT_RELTOL):
        raise RunError(f"{tight_name} shows reltol {shown[-1] if shown else 'nowhere'}, not {TIGHT_RELTOL}")
    return figures
