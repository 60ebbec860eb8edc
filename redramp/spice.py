"""ngspice runs for the command benches and the model's block runs."""

import os
import pathlib
import re
import subprocess

from . import raw

# the same start-up lines that the sign-off decks get
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# log lines that void a run even when ngspice exits with 0
FAILURE = re.compile(r"^\s*(error|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|"
                     r".*singular matrix|.*could not find a valid modelname)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that the sign-off command hands to a command bench."""
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder


def corner_value(name):
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set to a number") from None


def run(body, name, folder=None, root=None):
    """Runs one deck (title, header and cells are added here) and returns the path of its log.

    The body names its raw files itself with `write`; they land in the run folder.
    """
    header, netlist, default_folder = environment()
    folder = pathlib.Path(folder or default_folder)
    root = pathlib.Path(root or os.getcwd()).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"redramp {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURE.match(line)]
    if result.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {detail} (see {log})")
    return log


def load(folder, filename):
    path = pathlib.Path(folder) / filename
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    return raw.read(path)
