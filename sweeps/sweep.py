# ------------------------------------------------------------------------------
# sweep.py   Run one sweep and keep its table as a record
# ------------------------------------------------------------------------------
import argparse
import csv
import io
import re
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

DRAWN = ("leota_core", "leota_ls")
MODELS = "spirals, pads and top-level wiring as their models"
RUNS_IN = re.compile(r"runs in (\S+)\s*$", re.MULTILINE)
NETLIST_LINE = re.compile(r"Not a sign-off\. (.*?); runs in", re.MULTILINE)


class RecordError(Exception):
    pass


# ==============================================================================
# Tables of the run folders
# ==============================================================================
def run_folders(output, bench):
    """The folders of the bench's runs, from the folder that signoff sim names last."""
    found = RUNS_IN.findall(output)
    if not found:
        raise RecordError("signoff sim named no run folder")
    folder = Path(found[-1]) / bench
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such run folder")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def gather(folders, table):
    """The rows of every folder's table with the folder's name as point; missing tables are listed."""
    columns, rows, missing = None, [], []
    for folder in folders:
        path = folder / table
        if not path.is_file():
            missing.append(folder.name)
            continue
        reader = csv.reader(io.StringIO(path.read_text()))
        header = next(reader, None)
        if not header:
            raise RecordError(f"{path}: empty table")
        if columns is None:
            columns = header
        elif header != columns:
            raise RecordError(f"{path}: columns differ from the first table's")
        for row in reader:
            if len(row) != len(columns):
                raise RecordError(f"{path}: a row has {len(row)} fields, not {len(columns)}")
            rows.append([folder.name] + row)
    return (["point"] + columns if columns else []), rows, missing


# ==============================================================================
# Record
# ==============================================================================
def failure_lines(output, count=6):
    """The lines of a failed run worth keeping: errors first, else the last lines."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if re.search(r"(?i)error|failed|fault|not settled|cannot", line)]
    return (errors or lines)[-count:]


def netlists(output):
    """The netlists of the run, from the line in which signoff sim names the cells it kept as schematics."""
    found = NETLIST_LINE.search(output)
    if not found:
        return "not named by signoff sim"
    schematic = [cell for cell in DRAWN if re.search(rf"\b{cell}\b", found[1])]
    if schematic:
        return f"schematic of {' and '.join(schematic)}, {MODELS}"
    return f"leota_core and both leota_ls extracted by Magic (capacitance only), {MODELS}"


def header_lines(name, generator, command, status, output, cpu_s, wall_s, missing):
    lines = [f"{name}   written by sweeps/sweep.py from the tables of {generator}",
             f"command: {command}",
             f"netlists: {netlists(output)}",
             f"cpu: {cpu_s / 60:.1f} min of CPU, {wall_s / 60:.1f} min of wall time"]
    if status == 0 and not missing:
        lines.append("status: every run passed")
    else:
        lines.append(f"status: FAILED, exit status {status}" + (f", no table from {', '.join(missing)}" if missing else ""))
        lines += [f"failure: {line}" for line in failure_lines(output)]
    return [f"# {line}" for line in lines]


def write_record(path, header, columns, rows):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    if columns:
        writer.writerow(columns)
        writer.writerows(rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header) + "\n" + stream.getvalue())


def bench_of(command):
    """The bench name of a signoff sim command: the word after the configuration."""
    words = [word for word in command if not word.startswith("-")]
    if len(words) < 4 or words[:2] != ["signoff", "sim"]:
        raise RecordError(f"not a signoff sim of one bench: {shlex.join(command)}")
    return words[3]


def main(argv):
    if "--" not in argv:
        raise RecordError("usage: sweep.py RECORD TABLE GENERATOR [--post SCRIPT] -- signoff sim ...")
    split = argv.index("--")
    parser = argparse.ArgumentParser(prog="sweep.py")
    parser.add_argument("record", type=Path)
    parser.add_argument("table")
    parser.add_argument("generator")
    parser.add_argument("--post", help="a script run on each run folder before its table is read")
    arguments = parser.parse_args(argv[:split])
    command = argv[split + 1:]
    bench = bench_of(command)

    start = time.monotonic()
    process = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    status, output = process.returncode, process.stdout
    sys.stdout.write(output)
    try:
        folders = run_folders(output, bench)
        for folder in folders if arguments.post else []:
            post = subprocess.run(shlex.split(arguments.post) + [str(folder)], stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True)
            if post.returncode:
                status, output = status or post.returncode, output + post.stdout
        columns, rows, missing = gather(folders, arguments.table)
    except RecordError as error:
        columns, rows, missing = [], [], []
        status, output = status or 1, output + f"\nsweep.py: {error}"
    wall_s = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = used.ru_utime + used.ru_stime
    if not rows:
        status = status or 1

    record = arguments.record
    write_record(record, header_lines(record.name, arguments.generator, shlex.join(command), status, output, cpu_s,
                                      wall_s, missing), columns, rows)
    print(f"sweep.py: wrote {record} ({len(rows)} rows), {cpu_s / 60:.1f} CPU-min, exit status {status}")
    return 1 if status else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        sys.exit(1)
