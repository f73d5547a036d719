"""Run ngspice decks on the project's cells at one corner.

Under signoff the header and netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it (make targets, design runs) the same two files
are written from the locked corner table and spice/*.sp, with M devices
renamed to N as the OSDI models require.
"""

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sauqpll.limits.toml"
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
MODEL = "$PDK_ROOT/asap7/models/ngspice/7nm_{process}.pm"

# leaf blocks in netlist order; the levels above are included by the decks
CELLS = ["bias", "mro_cell", "clkbuf", "clkload", "cntload", "div23", "divider", "prescaler",
         "pfd", "cp", "loopfilter"]
LEVELS = ["mro", "sauqpll"]


class SimulationError(RuntimeError):
    pass


class Corner:
    def __init__(self, name, process, vdd, temp, params):
        self.name = name
        self.process = process
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.params = {k: float(v) for k, v in params.items()}

    def __repr__(self):
        return f"Corner({self.name}, {self.process}, {self.vdd} V, {self.temp} C)"


def report_cpu():
    """Print the CPU seconds of this bench and its simulations on stderr, for
    the CPU budget of the sign-off run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"bench cpu: {seconds:.0f} s", file=sys.stderr)


def locked_corners():
    table = tomllib.loads(LIMITS.read_text())
    return {c["name"]: Corner(c["name"], c["process"], c["vdd"], c["temp"],
                              c.get("params", {})) for c in table["corner"]}


def current_corner(name=None):
    """The corner that signoff set, or a named one from the locked table."""
    if name is None and os.environ.get("SIGNOFF_CORNER"):
        params = {}
        for key in ("rscale", "cscale", "wscale"):
            value = os.environ.get("SIGNOFF_" + key.upper())
            if value is None:
                raise SimulationError(f"SIGNOFF_{key.upper()} is not set")
            params[key] = value
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                      os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"], params)
    corners = locked_corners()
    name = name or "tt"
    if name not in corners:
        raise SimulationError(f"unknown corner {name!r}; the corners are {', '.join(corners)}")
    return corners[name]


def expand(path):
    text = os.path.expandvars(path)
    if "$" in text:
        raise SimulationError(f"unset variable in {path}")
    return text


def write_header(folder, corner, overrides=None):
    params = dict(corner.params)
    params.update(overrides or {})
    lines = [f"* {corner.name}",
             ".include " + expand(MODEL.format(process=corner.process.upper())),
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in params.items()]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def rename_devices(text):
    return re.sub(r"(?im)^m", "NM", text)


def write_netlist(folder, cells=None):
    parts = []
    for cell in cells or CELLS:
        source = ROOT / "spice" / f"{cell}.sp"
        if not source.exists():
            raise SimulationError(f"missing cell netlist {source}")
        parts.append(rename_devices(source.read_text()))
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def prepare(folder, corner=None, cells=None, overrides=None):
    """Make the run folder; return (header, netlist) paths for .include."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"osdi {expand(OSDI)}\nset num_threads=1\n")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist and not overrides:
        return Path(header), Path(netlist)
    corner = corner or current_corner()
    header = write_header(folder, corner, overrides)
    if netlist:
        return header, Path(netlist)
    return header, write_netlist(folder, cells)


def upper_level(folder, level):
    """Copy spice/LEVEL.sp into the run folder with devices renamed."""
    source = ROOT / "spice" / f"{level}.sp"
    if not source.exists():
        raise SimulationError(f"missing netlist {source}")
    path = Path(folder) / f"{level}.spice"
    path.write_text(rename_devices(source.read_text()))
    return path


FATAL = re.compile(r"(?i)(^\s*error\b|timestep too small|simulation\(s\) aborted|"
                   r"cannot open|unknown (subckt|model|device)|could not find|"
                   r"incorrect model type|simulation interrupted)")


def run(deck_text, folder, name="run", timeout=None, raw=True):
    """Run one deck in batch mode; return the raw file path and the log text.

    The deck's control block writes NAME.raw itself (write NAME.raw ...).
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    wanted = raw
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        try:
            # line-buffered, so that ngspice's own errors fall in order
            # between the lines that the deck echoes
            result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name],
                                    cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{deck} timed out after {timeout} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"deck {name}: {seconds:.1f} cpu s", file=sys.stderr)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or text.splitlines()[-10:])
        raise SimulationError(f"{deck} failed (exit {result.returncode}):\n{tail}")
    if wanted and (not raw.exists() or raw.stat().st_size == 0):
        raise SimulationError(f"{deck} wrote no raw file")
    return raw, text
