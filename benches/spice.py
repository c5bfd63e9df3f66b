import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the levels above the listed cells; the RF core is a cell, drawn and extracted
LEVELS = ("tia_main", "tia_aux", "summer", "ftnc_rx")

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
# ngspice reports a measure it could not take on its own line, and keeps
# the old value of the vector, so these lines must fail the run
FAILURES = (
    re.compile(r"^\s*Error\b", re.I),
    re.compile(r"\bmeas\w*\b.*\bfailed", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"is not available", re.I),
    re.compile(r"Timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    # an operating point that neither Newton nor gmin stepping found is no
    # operating point, and the transient that stands in for it can leave a
    # latch or an oscillating loop anywhere
    re.compile(r"Transient op started", re.I),
)


class SimulationError(RuntimeError):
    pass


def environment():
    """Paths that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + " ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    workdir = Path(os.environ["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing file {path}")
    workdir.mkdir(parents=True, exist_ok=True)
    return header, netlist, workdir


def cell_copy(cell, name, ports=(), edit=None):
    """A copy of a listed cell's subcircuit, from the netlist that signoff hands
    over, renamed, with inner nets brought out as extra ports and its body
    passed through edit(lines). Returns the file's path."""
    _, netlist, workdir = environment()
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise SimulationError(f"{len(starts)} subcircuits {cell} in {netlist}")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise SimulationError(f"{cell} has no .ends")
    body = lines[start + 1:end]
    for net in ports:
        if not any(net in line.split()[1:] for line in body):
            raise SimulationError(f"{cell} has no net {net}")
    if edit:
        body = edit(body)
    head = lines[start].split()
    path = workdir / f"{name}.spice"
    path.write_text("\n".join([" ".join([".subckt", name, *head[2:], *ports]), *body, f".ends {name}", ""]))
    return path


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SimulationError("SIGNOFF_VDD is not set")
    return float(value)


def deck(title, body, levels=LEVELS, extra=(), replace=None):
    """A deck with the corner, the cells and the levels, where `replace` maps a
    level to another file (a bench's own copy)."""
    header, netlist, _ = environment()
    replace = replace or {}
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {replace.get(name, ROOT / 'netlist' / (name + '.spice'))}" for name in levels]
    lines += [f".include {ROOT / path}" for path in extra]
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, number = match.groups()
        try:
            values[name] = float(number)
        except ValueError:
            continue
    return values


def check_log(text):
    for line in text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                raise SimulationError(line.strip())


def check_deck_log(path):
    """Fail a plain deck's run from its log, for a bench's post script."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing log {path}")
    check_log(path.read_text())


def run(name, text, expect=(), workdir=None):
    """Run one deck in the bench folder and return its printed values."""
    if workdir is None:
        workdir = environment()[2]
    workdir = Path(workdir)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    check_log(log)
    values = parse_values(result.stdout)
    for key in expect:
        if key not in values:
            raise SimulationError(f"{name}: no value for {key}, see {log_path}")
        if not math.isfinite(values[key]):
            raise SimulationError(f"{name}: {key} is {values[key]}")
    return values


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    import numpy

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing data file {path}")
    with path.open() as handle:
        heading = handle.readline().split()
    if not heading or heading[0] != "time":
        raise SimulationError(f"{path}: no heading with time first")
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(heading):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(heading)} names")
    columns = {}
    for name in ("time",) + tuple(names):
        if name not in heading:
            raise SimulationError(f"{path}: no column {name}")
        columns[name] = data[:, heading.index(name)]
    return columns


def emit(name, value, digits=5):
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    print(f"{name} = {value:.{digits}g}", flush=True)


def main(name, body, errors=()):
    """Run a command bench's body; any failure prints one line and exits 1."""
    import sys

    try:
        body()
    except (SimulationError, ValueError, KeyError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
