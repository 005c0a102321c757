"""ngspice runs"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

# ngspice lines that void a run, whatever its exit status
FATAL = re.compile(
    r"^\s*error|error:|timestep too small|simulation\(s\) aborted|no such vector"
    r"|is not a vector|singular matrix|doAnalyses|could not find|unknown subckt",
    re.IGNORECASE | re.MULTILINE,
)

# The same for decks whose operating points come from optran: the gmin and
# source stepping tried first fail there with singular-matrix warnings before
# the transient operating point takes over, and a failure of that is an error
OPTRAN_FATAL = re.compile(
    r"^\s*error|error:|timestep too small|simulation\(s\) aborted|no such vector"
    r"|is not a vector|doAnalyses|could not find|unknown subckt",
    re.IGNORECASE | re.MULTILINE,
)

# Value lines written by print value_NAME
VALUE = re.compile(r"^value_(\w+) = (\S+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no result."""


def kit_spiceinit():
    """The kit's ngspice start-up file, with one thread."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    source = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SimulationError(f"no ngspice start-up file at {source}")
    return source.read_text() + "\nset num_threads=1\nset numdgt=12\n"


def _check_log(name, log, log_path, returncode, fatal_lines=FATAL):
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {returncode}, see {log_path}")
    fatal = fatal_lines.search(log)
    if fatal:
        raise SimulationError(f"{name}: ngspice reported '{fatal.group(0).strip()}', see {log_path}")


def run(deck, folder, name, timeout=600):
    """Run one deck in folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit_spiceinit())
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"

    # Run in the deck's folder, where .spiceinit and the data files are
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    print(f"model: ngspice {deck_path}", flush=True)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)

    # Refuse a run that failed
    _check_log(name, log, log_path, result.returncode)
    return log


def run_together(decks, folder, fatal_lines=FATAL, init=()):
    """Run decks (name to text) in folder as concurrent ngspice processes of one thread each.

    init holds more lines for the start-up file. Returns each deck's log
    and CPU seconds by name, once every run has ended, and refuses the lot
    if any run failed or printed one of fatal_lines.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit_spiceinit() + "".join(f"{line}\n" for line in init))
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    # Read the start-up file in folder, also under signoff, whose own one
    # SPICE_USERINIT_DIR would otherwise name
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.pop("SPICE_USERINIT_DIR", None)
    environment.setdefault("PDK_ROOT", "/opt/pdk")

    # Start every run
    running = {}
    for name, deck in decks.items():
        deck_path = folder / f"{name}.sp"
        deck_path.write_text(deck)
        log_path = folder / f"{name}.log"
        print(f"model: ngspice {deck_path}", flush=True)
        with open(log_path, "w") as log_file:
            process = subprocess.Popen(
                ["ngspice", "-b", deck_path.name], cwd=folder, env=environment, stdout=log_file, stderr=subprocess.STDOUT
            )
        running[name] = (process, log_path)

    # Wait for each run and take its own CPU time
    results = {}
    failures = []
    for name, (process, log_path) in running.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log = log_path.read_text()
        try:
            _check_log(name, log, log_path, process.returncode, fatal_lines)
        except SimulationError as error:
            failures.append(str(error))
        results[name] = (log, usage.ru_utime + usage.ru_stime)
    if failures:
        raise SimulationError("; ".join(failures))
    return results


def values(log, names, source="run"):
    """Named numbers echoed by a deck, every one of them present and finite."""
    found = {}
    for name, text in VALUE.findall(log):
        try:
            number = float(text)
        except ValueError as error:
            raise SimulationError(f"{source}: value {name} is not a number: {text!r}") from error
        if not math.isfinite(number):
            raise SimulationError(f"{source}: value {name} is not finite: {text!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def table(path, columns, rows=None):
    """Columns of a wrdata file (scale and value pairs), checked for size."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a numeric table: {error}") from error
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    if rows is not None and data.shape[0] != rows:
        raise SimulationError(f"{path} has {data.shape[0]} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    return data


def subcircuit(netlist_text, name):
    """Instance lines of one subcircuit in a netlist."""
    lines = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            lines.append(line)
            continue
        if inside:
            lines.append(line)
            if head == ".ends":
                return lines
    raise SimulationError(f"the netlist holds no subcircuit {name}")


def device(netlist_text, cell, instance):
    """Nets and parameters of one instance of a cell."""
    for line in subcircuit(netlist_text, cell)[1:-1]:
        words = line.split()
        if words[0] != instance:
            continue
        parameters = {}
        nets = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
            else:
                nets.append(word)
        return {"nets": nets[:-1], "model": nets[-1], "parameters": parameters}
    raise SimulationError(f"{cell} has no instance {instance}")
