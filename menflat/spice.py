"""ngspice runs for the benches"""

import os
import re
import subprocess
import tempfile
import threading
import time
import tomllib
from pathlib import Path

from menflat import slots

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "menflat.limits.toml"
NETLIST_DIR = ROOT / "build" / "netlist"
STANDIN_DIR = ROOT / "bench" / "standins"
CELLS = ["vco", "bank", "cmldiv", "fabbuf", "tspc", "fabdrv", "pfd", "cp", "lpf", "ldo", "bias"]
INCLUDES = [ROOT / "spice" / "coil.spice", ROOT / "spice" / "wells.spice"]

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open input file|could not find a valid modelname|"
                   r"too (few|many) parameters for subcircuit|^undefined parameter|"
                   r"IC on non-existent node", re.I | re.M)
EXTRACTED = re.compile(r"^\*\s+(\w+), extracted by ", re.I)
TABLE = re.compile(r"^\s*wrdata\s+(\S+)", re.I | re.M)


# Crossings of the specification's ranges, run by hand outside sign-off
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"coil_q": 10}},
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"coil_q": 12}},
    {"name": "slow_passives_fast", "process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "wcs",
     "params": {"coil_q": 12}},
    {"name": "fast_passives_slow", "process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "bcs",
     "params": {"coil_q": 10}},
]


class SimulationError(RuntimeError):
    pass


def corner(name=None):
    """A corner of the specification's limits or a crossing: signoff's corner, else MENFLAT_CORNER, else typical."""
    name = name or os.environ.get("SIGNOFF_CORNER") or os.environ.get("MENFLAT_CORNER", "typical")
    for entry in tomllib.loads(LIMITS.read_text())["corner"] + CROSSINGS:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner or crossing {name}")


def header_lines(name=None, seed=None):
    """Models, temperature and parameters of one corner, as signoff writes them. A seed draws one mismatch sample."""
    if os.environ.get("SIGNOFF_HEADER"):
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    settings = corner(name)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    process, end = settings["process"], "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{settings['res']}{end}",
                "CAP": f"cap_{settings['cap']}{end}", "HBT": f"hbt_{settings['hbt']}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]
    lines += [f".param {key}={value}" for key, value in settings.get("params", {}).items()]
    lines += [f'.include "{path}"' for path in INCLUDES]
    return lines


def netlist_lines(standins=()):
    """The leaf cells: signoff's netlist where it gives one, else the xschem netlists.

    Cells named in standins take their behavioural stand-ins from bench/standins instead."""
    if os.environ.get("SIGNOFF_NETLIST"):
        if standins:
            raise SimulationError("stand-ins are for benches run by hand, never under signoff")
        return [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    unknown = set(standins) - set(CELLS)
    if unknown:
        raise SimulationError(f"no such cell: {', '.join(sorted(unknown))}")
    files = [STANDIN_DIR / f"{cell}.spice" if cell in standins else NETLIST_DIR / f"{cell}.spice" for cell in CELLS]

    # Take the drawn bank as extracted when the Makefile names it, as sign-off simulates it
    if os.environ.get("MENFLAT_BANK") and "bank" not in standins:
        files[CELLS.index("bank")] = Path(os.environ["MENFLAT_BANK"]).resolve()
    missing = [file for file in files if not file.exists()]
    if missing:
        raise SimulationError(f"no netlist {', '.join(map(str, missing))}; run make netlist")
    return [f'.include "{file}"' for file in files]


def netlist_source():
    """Where the leaf cells come from, for the files a bench writes: the cells that signoff's netlist marks as
    extracted, else the schematics."""
    path = os.environ.get("SIGNOFF_NETLIST") or os.environ.get("MENFLAT_BANK")
    paths = [path] if path else []
    extracted = []
    for path in paths:
        for line in Path(path).read_text().splitlines():
            found = EXTRACTED.match(line)
            if found:
                extracted.append(found.group(1))
    if not extracted:
        return "schematic netlists"
    return f"schematic netlists, {', '.join(extracted)} extracted from the layout"


def spiceinit(folder):
    """A start-up file beside a hand-run deck; signoff writes its own."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    # Write it whole under another name first: runs that share the folder may read it meanwhile.
    text = "\n".join(lines) + "\n"
    target = Path(folder) / ".spiceinit"
    if not target.exists() or target.read_text() != text:
        spare = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
        spare.write_text(text)
        spare.replace(target)
    return str(folder)


def run(body, folder, name, minutes=30, priority=None):
    """Run one deck in folder and return its log. Any ngspice error raises.

    The run waits for a core slot first, so the project never runs more simulators than cores."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"

    # Delete the deck's old tables, so a run that stops early leaves none to be read.
    for table in TABLE.findall(body):
        (folder / table).unlink(missing_ok=True)
    deck.write_text(body if body.endswith("\n") else body + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1",
                       SPICE_USERINIT_DIR=spiceinit(folder))
    with slots.slot(priority):
        returncode, log, cpu = timed_run(["ngspice", "-b", deck.name], folder, environment, minutes * 60)
    if returncode is None:
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes")
    (folder / f"{name}.log").write_text(log + f"{CPU_NOTE} {cpu:.2f}\n")
    bad = ERROR.search(log)
    if returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit code {returncode}"
        raise SimulationError(f"{name}: ngspice failed ({where}); see {folder / name}.log")
    return log


CPU_NOTE = "menflat: CPU seconds of this ngspice run ="


def timed_run(command, folder, environment, seconds):
    """Run a command with its output in a file; return its exit code (None after the time-out, when it is killed),
    its output and its own CPU seconds, read from its rusage when it is reaped."""
    with tempfile.TemporaryFile("w+") as output:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                   text=True)
        deadline = time.monotonic() + seconds
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                return None, "", 0.0
            time.sleep(0.05)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        return process.returncode, output.read(), usage.ru_utime + usage.ru_stime


def deck(title, body, corner_name=None, standins=(), seed=None):
    """A whole deck: title, corner header, leaf cells, then the bench's own lines."""
    return "\n".join([f"* {title}", *header_lines(corner_name, seed), *netlist_lines(standins), body, ".end"])
