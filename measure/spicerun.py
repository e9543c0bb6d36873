# ------------------------------------------------------------------------------
# spicerun.py   Deck composition and ngspice runs for command benches
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

from . import wrdata
from .wrdata import MeasureError

SPICE_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                         r"unable to open|undefined parameter|no such vector|"
                         r"too (few|many) parameters for subcircuit|is not a valid .* line")

RUNNING = set()


# ==============================================================================
# Decks
# ==============================================================================
def corner_files():
    """The corner header and cell netlist that signoff writes for a command bench."""
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return header, netlist


def localize(line, folder):
    """An .include line with its relative path made absolute."""
    match = re.match(r'(?i)(\s*\.include\s+)"?([^"\s]+)"?\s*$', line)
    if not match or Path(match[2]).is_absolute():
        return line
    return f'{match[1]}"{(folder / match[2]).resolve()}"'


def standard_cells():
    """The kit's standard-cell netlist, for the enable buffers, which the listed cells leave out."""
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not root or not path.is_file():
        raise MeasureError(f"no standard-cell netlist at {path}")
    return path


def compose(template, values, header, netlist, keep_ic=True):
    """The template deck behind the corner's header and netlist, with values set ahead of .control."""
    lines = template.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{template}: empty deck")
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{standard_cells()}"']
    in_ic = False
    for line in lines[1:]:
        lowered = line.strip().lower()
        in_ic = lowered.startswith(".ic") or (in_ic and lowered.startswith("+"))
        if in_ic and not keep_ic:
            continue
        if lowered == ".control" and values:
            out.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items()))
        out.append(localize(line, template.parent))
    return "\n".join(out) + "\n"


# ==============================================================================
# Runs
# ==============================================================================
def check_log(text, source):
    """Raise on any line of an ngspice log that voids its results."""
    found = SPICE_ERROR.search(text)
    if found:
        line = text[found.start():].splitlines()[0].strip()
        raise MeasureError(f"{source}: ngspice: {line[:160]}")
    if "No. of Data Rows" not in text:
        raise MeasureError(f"{source}: ngspice ran no transient")


def halve_step(deck_text):
    """The deck with the maximum step of its .tran line halved."""
    def half(match):
        return f"{match[1]}{float(match[2]) / 2:g}p"
    return re.sub(r"(?im)^(\.tran\s+\S+\s+\S+\s+\S+\s+)([0-9.]+)p\s*$", half, deck_text, count=1)


def simulate(folder, deck_text, table_name, retry=True):
    """Run one deck in its own folder and return its table.

    Far above the 1 dB point the solver can stop with "Timestep too small" on
    a supply branch. Such a run is made once more with half the maximum step,
    which passed where the first did not."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    table = folder / table_name
    table.unlink(missing_ok=True)

    # signoff's environment names the start-up file that loads the kit's models on one thread.
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=os.environ.copy())
        RUNNING.add(process)
        try:
            status = process.wait()
        finally:
            RUNNING.discard(process)
    text = (folder / "run.log").read_text(errors="replace")
    finer = halve_step(deck_text)
    if retry and "Timestep too small" in text and finer != deck_text:
        print(f"# {folder.name}: timestep too small, run again with half the maximum step", file=sys.stderr)
        return simulate(folder, finer, table_name, retry=False)
    check_log(text, folder.name)
    if status != 0:
        raise MeasureError(f"{folder.name}: ngspice exit status {status}")
    return wrdata.read(table)


def stop_running():
    """End the ngspice runs this bench started, once a result is already lost."""
    for process in list(RUNNING):
        process.terminate()


def cpu_seconds():
    """User and system CPU of every finished child process."""
    used = os.times()
    return used.children_user + used.children_system
