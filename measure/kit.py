"""ngspice runs on the SG13G2 kit, inside or outside a signoff bench."""

import os
import re
import resource
import subprocess
from pathlib import Path

from . import raw

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# Same corner settings as the locked limits file, for runs outside signoff
CORNERS = {
    "typ": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=100, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""


class SimulationError(RuntimeError):
    pass


class Setup:
    """Corner, supply and file locations of one bench run."""

    def __init__(self, bench, corner=None, workdir=None):
        inside = "SIGNOFF_HEADER" in os.environ
        if inside:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.process = os.environ.get("SIGNOFF_PROCESS", "tt")
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.seed = os.environ.get("SIGNOFF_SEED") or ""
        else:
            self.corner = corner or os.environ.get("ALTINJECT_CORNER", "typ")
            if self.corner not in CORNERS:
                raise SimulationError(f"unknown corner {self.corner!r}")
            values = CORNERS[self.corner]
            self.vdd = values["vdd"]
            self.temp = values["temp"]
            self.process = values["process"]
            self.workdir = Path(workdir or ROOT / "build" / "dev" / bench / self.corner)
            self.workdir.mkdir(parents=True, exist_ok=True)
            self.header = self.workdir / "header.spice"
            self.header.write_text(corner_header(self.corner))
            self.netlist = self.workdir / "cells.spice"
            self.netlist.write_text(leaf_cells())
            self.seed = ""
        self.inside_signoff = inside
        self.workdir.mkdir(parents=True, exist_ok=True)

    def source(self):
        """Bench deck lines that load the models and the cells."""
        return f".include {self.header}\n.include {self.netlist}\n"


def corner_header(name):
    values = CORNERS[name]
    mos = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}[values["process"]]
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_{values['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{values['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{values['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def leaf_cells():
    return "".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))


def level(name):
    """Path of a level file above the leaf cells (vco, altinject)."""
    path = ROOT / "levels" / f"{name}.spice"
    if not path.exists():
        raise SimulationError(f"missing level file {path}")
    return path


def run(deck, workdir, name="deck", timeout=None):
    """Run one deck in batch mode; any error or failed measure raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=workdir, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    problems = check_log(log)
    if result.returncode != 0:
        problems.insert(0, f"ngspice exit {result.returncode}")
    if problems:
        raise SimulationError(f"{name}: " + "; ".join(problems[:5]) + f" (log {log_path})")
    return log


PRESET = re.compile(r"v\(([^(),\s]+)\)=(\S+)", re.I)


def preset_switches(deck):
    """The deck with each .ic preset applied through a 1 ohm switch that opens between 1 and 2 ps.
    ngspice applies a deck's .ic again at every resume, and at fast (-40 C) a resumed run with
    .ic lines stopped on a time step too small where the same run with its presets on switches
    went on (failure notes, fast's resume)."""
    lines, presets = [], []
    for line in deck.splitlines():
        if line.lower().startswith(".ic ") or (line.startswith("+") and lines and lines[-1] is None):
            words = line.split()[1:] if not line.startswith("+") else line[1:].split()
            for word in words:
                match = PRESET.fullmatch(word)
                if match is None:
                    raise SimulationError(f"cannot read the preset {word!r}")
                presets.append(match.groups())
            lines.append(None)
        else:
            lines.append(line)
    if not presets:
        return deck
    body = [line for line in lines if line is not None]
    added = ["vpreset_on preset_on 0 pwl(0 1 1p 1 2p 0)",
             ".model preset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)"]
    for index, (node, value) in enumerate(presets, 1):
        added += [f"vpreset{index} preset{index} 0 {value}",
                  f"spreset{index} preset{index} {node} preset_on 0 preset_switch"]
    return "\n".join(body[:1] + added + body[1:]) + "\n"


class PausedRun:
    """One transient driven through ngspice's pipe mode and paused at chosen times, so a bench can
    read the record so far and decide whether to go on.

    The deck must hold its .tran line and no control section. Each pause writes only the named
    vectors: in pipe mode a bare write saves every node whatever the deck's .save says.

    A pause falls on the first accepted time point past its time, read from a clock source whose
    voltage is the time, not on `stop when time > t`: that form lays a breakpoint at t, and a run
    resumed right after a breakpoint at fast (-40 C) stopped on a time step too small in about one
    resume of three (failure notes, fast's resume). Callers keep pause times off their sources'
    corners for the same reason. The deck's .ic presets go through preset_switches."""

    CLOCK = "pause_clock"

    def __init__(self, deck, workdir, name, vectors):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
        self.name = name
        self.vectors = list(vectors)
        self.pauses = 0
        self.commands = 0
        self.log = []
        self.closed = False
        title, _, rest = preset_switches(deck).partition("\n")
        clock = f"v{self.CLOCK} {self.CLOCK} 0 pwl(0 0 1 1)  ; volts equal to seconds"
        (self.workdir / f"{name}.sp").write_text(f"{title}\n{clock}\n{rest}")
        self.process = subprocess.Popen(
            ["ngspice", "-p", f"{name}.sp"], cwd=self.workdir, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self._send("set filetype=binary")

    def _send(self, *commands):
        self.process.stdin.write("".join(command + "\n" for command in commands))
        self.process.stdin.flush()

    def _wait(self, tag):
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"{self.name}: ngspice ended before {tag!r} (log {self.log_path})")
            self.log.append(line)
            if line.strip() == tag:
                return

    @property
    def log_path(self):
        return self.workdir / f"{self.name}.log"

    def advance(self, until):
        """Run on to simulated time until (or to the end of the .tran) and return the record."""
        self.pauses += 1
        path = f"{self.name}_pause.raw"
        return self._written(["delete all", f"stop when v({self.CLOCK}) > {until:.9e}",
                              "run" if self.pauses == 1 else "resume", f"write {path} {' '.join(self.vectors)}"],
                             path, "simulation interrupted")

    def write(self, vectors, name):
        """The record so far of vectors that the deck saves but the pauses do not write."""
        path = f"{self.name}_{name}.raw"
        return self._written([f"write {path} {' '.join(vectors)}"], path)

    def _written(self, commands, path, expected=None):
        """Send commands that end in a write to path and read it; a problem in their log, other
        than the expected line, stops the run."""
        self.commands += 1
        tag = f"DONE {self.commands}"
        start = len(self.log)
        self._send(*commands, f"echo {tag}")
        self._wait(tag)
        problems = [line for line in check_log("".join(self.log[start:]))
                    if expected is None or expected not in line.lower()]
        if problems:
            self.close()
            raise SimulationError(f"{self.name}: " + "; ".join(problems[:5]) + f" (log {self.log_path})")
        return raw.read(self.workdir / path)

    def alter(self, source, value):
        """Set an independent source's DC value, taking effect when the run goes on."""
        self._send(f"alter {source} dc = {value:.9g}")

    def close(self):
        if self.closed:
            return
        self.closed = True
        if self.process.poll() is None:
            try:
                self._send("quit")
            except OSError:
                pass
        rest, _ = self.process.communicate()
        self.log.append(rest or "")
        self.log_path.write_text("".join(self.log))


ERROR_PATTERNS = [
    re.compile(r"^\s*Error", re.I),
    re.compile(r"simulation interrupted", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"meas\w*.*failed", re.I),
    re.compile(r"Too few parameters", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown subckt", re.I),
]


def check_log(log):
    found = []
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            found.append(line.strip())
    return found


def measures(log):
    """Values of 'name = number' lines that a deck's meas or print wrote."""
    values = {}
    pattern = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)")
    for line in log.splitlines():
        match = pattern.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def cpu_seconds():
    """CPU time of this process and of every simulator it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
