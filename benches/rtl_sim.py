"""Building and running the trim logic's SystemVerilog benches, and reading what they print."""

import math
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# The model's clock loop dominates the run time, and Verilator's timing
# library at its default -Os doubles it, so every part is built at -O2 or above.
VERILATOR_FLAGS = [
    "--binary", "--timing", "-O3", "--x-assign", "fast", "--x-initial", "fast",
    "-Wno-fatal", "-Wno-lint", "-Wno-style",
    "-MAKEFLAGS", "OPT_FAST=-O3 OPT_SLOW=-O1 OPT_GLOBAL=-O2",
]
BUILD_JOBS = 2
BUILD_TIMEOUT_S = 900


class SimError(Exception):
    pass


def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise SimError(f"{tool} is not on PATH")
    return path


def run(command, timeout, cwd=None, env=None):
    """Standard output of a command that must exit with 0 within timeout seconds."""
    name = Path(str(command[0])).name
    try:
        result = subprocess.run([str(word) for word in command], cwd=cwd, capture_output=True,
                                text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise SimError(f"{name} ran past {timeout} s") from None
    except OSError as error:
        raise SimError(f"{name} could not start: {error}") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise SimError(f"{name} exited with {result.returncode}:\n{tail}")
    return result.stdout


def verilate(top, sources, folder):
    """Verilator binary of a bench, built in folder."""
    require("verilator")
    for source in sources:
        if not Path(source).is_file():
            raise SimError(f"no {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", *VERILATOR_FLAGS, "-j", str(BUILD_JOBS), "--top-module", top,
               "-Mdir", folder, *sources]
    run(command, BUILD_TIMEOUT_S)
    binary = folder / f"V{top}"
    if not binary.is_file():
        raise SimError(f"Verilator wrote no {binary}")
    return binary


def read_figures(text, names):
    """Values of the lines 'name = number' for each of names, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise SimError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise SimError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise SimError(f"{name} = {word} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError("the bench printed no " + ", ".join(missing))
    return found
