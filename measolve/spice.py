import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

# The same start-up as the sign-off runs on sky130, so a table predicts what sign-off measures.
# hsa is the kit's own setting (nf against W), and skywaterpdk loads the models faster.
INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set skywaterpdk",
        "set wr_singlescale", "set wr_vecnames"]
LIBRARY = "libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERRORS = re.compile(r"^\s*(error|fatal)\b|\berror:|failed!|out of interval|"
                    r"timestep too small|singular matrix|could not find|no such|is not available",
                    re.I)


class SpiceError(RuntimeError):
    pass


@dataclass
class Run:
    folder: Path
    figures: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    log: str = ""

    def figure(self, name):
        if name not in self.figures:
            raise SpiceError(f"{self.folder}: no figure {name} in run.log")
        return self.figures[name]


def kit_library(pdk_root=None, pdk=None):
    root = os.environ.get("PDK_ROOT", "") if pdk_root is None else str(pdk_root)
    pdk = pdk or os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / LIBRARY
    if not root or not path.is_file():
        raise SpiceError(f"no ngspice library of kit {pdk} under PDK_ROOT '{root}' (looked for {path})")
    return path


def deck_text(body, title, corner="tt", seed=1, temp=27, mismatch=False, pdk_root=None, pdk=None):
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r} (one of {', '.join(CORNERS)})")
    section = f"{corner}_mm" if mismatch else corner
    lines = [f"* {title}", f".lib {kit_library(pdk_root, pdk)} {section}",
             f".option seed={int(seed)}", f".temp {temp}", body.rstrip(), ".end"]
    return "\n".join(lines) + "\n"


def run(body, folder, title="measolve run", corner="tt", seed=1, temp=27, mismatch=False,
        tables=(), pdk_root=None, pdk=None):
    """Run one deck in its own folder and return its figures and wrdata tables."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in tables:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / "run.sp").write_text(deck_text(body, title, corner, seed, temp, mismatch, pdk_root, pdk))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpiceError(f"{folder}: ngspice is not installed") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {result.returncode}, see run.log")
    return Run(folder, parse_figures(log, folder), {name: read_table(folder / name) for name in tables}, log)


# PARSING

def parse_figures(log, folder="."):
    figures = {}
    for line in log.splitlines():
        if ERRORS.search(line):
            raise SpiceError(f"{folder}: ngspice reported '{line.strip()}'")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise SpiceError(f"{folder}: cannot read the figure line '{line.strip()}'")
        figures[name] = float(value)
    return figures


def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames: one header, then numbers."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path.parent}: no table {path.name} was written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path}: no rows")
    header, rows = lines[0], lines[1:]
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header) or not all(NUMBER.match(item) for item in row):
            raise SpiceError(f"{path}: cannot read line {number} '{' '.join(row)}'")
        values.append([float(item) for item in row])
    return pd.DataFrame(values, columns=header)
