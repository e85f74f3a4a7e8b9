"""ngspice runs on the SG13G2 kit, inside or outside a signoff bench."""

import os
import re
import resource
import subprocess
import time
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
    """Path of a level file above the leaf cells (vco, afl, altinject)."""
    path = ROOT / "levels" / f"{name}.spice"
    if not path.exists():
        raise SimulationError(f"missing level file {path}")
    return path


# CPU seconds of every ngspice run of this process, by run name
RUNS = {}


def reap(process, key, block=True):
    """Wait for a child and book its CPU seconds under key; False while it still runs."""
    pid, status, usage = os.wait4(process.pid, 0 if block else os.WNOHANG)
    if pid == 0:
        return False
    process.returncode = os.waitstatus_to_exitcode(status)
    RUNS[key] = usage.ru_utime + usage.ru_stime
    return True


def run(deck, workdir, name="deck", timeout=None):
    """Run one deck in batch mode; any error or failed measure raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    out_path, err_path = workdir / f"{name}.stdout", workdir / f"{name}.stderr"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=out, stderr=err)
        begun = time.time()
        key = f"{workdir.name}/{name}"
        while not reap(process, key, block=timeout is None):
            if time.time() - begun > timeout:
                process.kill()
                reap(process, key)
                raise SimulationError(f"{name}: ngspice timed out after {timeout} s")
            time.sleep(0.2)
    log = out_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    log_path.write_text(log)
    problems = check_log(log)
    if process.returncode != 0:
        problems.insert(0, f"ngspice exit {process.returncode}")
    if problems:
        raise SimulationError(f"{name}: " + "; ".join(problems[:5]) + f" (log {log_path})")
    return log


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


# PAUSED RUNS

# Lines that a pause at a breakpoint writes, which are no error here
PAUSE_LINES = re.compile(r"simulation interrupted|pause requested|condition met", re.I)


class Session:
    """One deck in ngspice driven through a pipe, paused at chosen times so the caller can read
    what has been simulated so far and decide whether to go on.

    Each pause writes the saved vectors to a raw file and then renames it, so a file that exists
    is complete. poll is the wait between looks for that file, in seconds."""

    def __init__(self, deck, workdir, stop, name="deck", poll=0.2):
        # ngspice runs a deck's control section before it reads the pipe, whole
        if re.search(r"^\s*\.control", deck, re.I | re.M):
            raise SimulationError(f"{name}: a paused run's deck must have no control section")
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
        (self.workdir / f"{name}.sp").write_text(deck)
        self.name = name
        self.key = f"{self.workdir.name}/{name}"
        self.stop = stop
        self.poll = poll
        self.log_path = self.workdir / f"{name}.log"
        self.pauses = 0
        self.started = False
        for old in [*self.workdir.glob("pause*.raw"), *self.workdir.glob("pause*.failed")]:
            old.unlink()
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", f"{name}.sp"], cwd=self.workdir, stdin=subprocess.PIPE,
            stdout=self.log, stderr=subprocess.STDOUT, text=True)
        self.send("set filetype=binary")

    def send(self, *commands):
        try:
            self.process.stdin.write("".join(command + "\n" for command in commands))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SimulationError(f"{self.name}: ngspice closed its input ({error})") from error

    def advance(self, until):
        """Run on to the first time point past until (or to the deck's stop time) and return the
        whole record so far as {vector: array}."""
        self.pauses += 1
        part = f"part{self.pauses}.raw"
        done = self.workdir / f"pause{self.pauses}.raw"
        failed = done.with_suffix(".failed")
        self.send("delete all", f"stop when time > {until:.9e}", "resume" if self.started else "run",
                  f"write {part}", f"shell mv {part} {done.name} || touch {failed.name}")
        self.started = True
        while not done.exists():
            if self.process.returncode is not None or reap(self.process, self.key, block=False) or failed.exists():
                self.close()
                raise SimulationError(f"{self.name}: ngspice ended before time {until:.4e} s "
                                      f"(exit {self.process.returncode}, log {self.log_path})")
            time.sleep(self.poll)
        problems = self.problems()
        if problems:
            self.close()
            raise SimulationError(f"{self.name}: " + "; ".join(problems[:5]) + f" (log {self.log_path})")
        data = raw.read(done)
        done.unlink()
        reached = data["time"][-1] if len(data.get("time", [])) else -1.0
        if reached < min(until, self.stop) * (1 - 1e-9):
            self.close()
            raise SimulationError(f"{self.name}: the run stopped at {reached:.4e} s, short of "
                                  f"{min(until, self.stop):.4e} s (log {self.log_path})")
        return data

    def problems(self):
        if not self.log.closed:
            self.log.flush()
        text = self.log_path.read_text(errors="replace")
        return [line for line in check_log(text) if not PAUSE_LINES.search(line)]

    def close(self):
        """Quit ngspice and check its log once more."""
        if self.process.returncode is None and not reap(self.process, self.key, block=False):
            try:
                self.send("quit")
                self.process.stdin.close()
            except SimulationError:
                pass
            reap(self.process, self.key)
        self.log.close()
        problems = self.problems()
        if problems:
            raise SimulationError(f"{self.name}: " + "; ".join(problems[:5]) + f" (log {self.log_path})")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            try:
                self.close()
            except SimulationError:
                pass
