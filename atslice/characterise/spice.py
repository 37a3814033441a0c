"""Corners, model headers and ngspice runs for our own simulations."""

import os
import re
import signal
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from atslice.tables import ROOT

LIMITS = ROOT / "signoff" / "atslice.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
KIT = "ihp-sg13g2"

# A hung ngspice must fail the run rather than stall CI.
TIMEOUT_S = 1800


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed less than was asked of it."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def load_corners(path=LIMITS):
    """The corners of the specification, as signoff reads them."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: corner file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path.name}: not readable as TOML: {error}") from error
    if data.get("kit") != KIT:
        raise SimulationError(f"{path.name}: kit {data.get('kit')!r} is not {KIT}")
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path.name}: corner {entry.get('name', '?')}: {error}") from error
        corners[corner.name] = corner
    if not corners:
        raise SimulationError(f"{path.name}: no [[corner]]")
    return corners


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SimulationError(f"{kit}: kit not found")
    return kit


def spiceinit():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise SimulationError(f"{osdi / name}: model library not found")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def header(corner):
    """Model and corner lines, the same sections that signoff loads."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    diode = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}.get(corner.process, "dio_tt")
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".lib {models / 'cornerDIO.lib'} {diode}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def netlist(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise SimulationError(f"{path}: no extracted netlist (run signoff extract first)")
    return path


MEASURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
FAILED = re.compile(r"^(Error|.*failed|.*out of interval|.*not found).*$", re.MULTILINE | re.IGNORECASE)


@dataclass
class Usage:
    """CPU and wall seconds of ngspice runs, and how many processes and transients they held."""
    cpu_s: float = 0.0
    wall_s: float = 0.0
    processes: int = 0
    transients: int = 0

    def add(self, other):
        self.cpu_s += other.cpu_s
        self.wall_s += other.wall_s
        self.processes += other.processes
        self.transients += other.transients
        return self


TRANSIENT = re.compile(r"^\s*\.?tran\s", re.MULTILINE | re.IGNORECASE)


def run_counted(deck, folder, expected):
    """Run one deck in its own folder: ({name: value} for every expected name, Usage)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log, errors = folder / "ngspice.out", folder / "ngspice.err"
    start = time.monotonic()
    with open(log, "w") as output, open(errors, "w") as error_output:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                       stdin=subprocess.DEVNULL, stdout=output, stderr=error_output)
        except FileNotFoundError as error:
            raise SimulationError("ngspice not found on PATH") from error
        # Reap the child with wait4 to read its own CPU time, which subprocess does not return.
        timer = threading.Timer(TIMEOUT_S, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    text = log.read_text(errors="replace") + errors.read_text(errors="replace")
    log.write_text(text)
    errors.unlink()
    if process.returncode == -signal.SIGKILL and wall >= TIMEOUT_S:
        raise SimulationError(f"{folder}: ngspice took over {TIMEOUT_S} s")
    if process.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited {process.returncode}")
    failure = FAILED.search(text)
    if failure:
        raise SimulationError(f"{folder}: {failure.group(0).strip()}")
    values = {}
    for name, number in MEASURE.findall(text):
        if name in expected:
            values[name] = float(number)
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError(f"{folder}: {len(missing)} measurements missing, first {missing[0]}")
    return values, Usage(usage.ru_utime + usage.ru_stime, wall, 1, len(TRANSIENT.findall(deck)))


def run(deck, folder, expected):
    """Run one deck in its own folder and return {name: value} for every expected name."""
    return run_counted(deck, folder, expected)[0]
