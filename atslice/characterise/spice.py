"""Corners, model headers and ngspice runs for our own simulations."""

import os
import re
import subprocess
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


def run(deck, folder, expected):
    """Run one deck in its own folder and return {name: value} for every expected name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise SimulationError("ngspice not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder}: ngspice took over {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited {result.returncode}")
    failure = FAILED.search(output)
    if failure:
        raise SimulationError(f"{folder}: {failure.group(0).strip()}")
    values = {}
    for name, number in MEASURE.findall(output):
        if name in expected:
            values[name] = float(number)
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError(f"{folder}: {len(missing)} measurements missing, first {missing[0]}")
    return values
