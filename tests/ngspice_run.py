"""Running the benches in ngspice for tests, outside signoff.

A run puts the kit's models for one corner of the locked limits (or none, for stand-in
cells made of ideal elements) in front of a cell netlist and the deck, as a bench
expects, and returns every "name = number" line that it printed.
"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sar_core.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
SPINIT = PDK_ROOT / "sky130A" / "libs.tech" / "ngspice" / "spinit"

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class RunFailed(Exception):
    """ngspice stopped with an error, or exited with a non-zero status."""


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise KeyError(f"no corner {name} in {LIMITS}")


def header(name, seed=1, mismatch=False):
    entry = corner(name)
    process = entry["process"]
    rescap = {"high": ("high", "high"), "low": ("low", "low")}.get(entry.get("res"), ("nom", "nom"))
    table = {"nom": "typical", "high": "high", "low": "low"}
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for part in (f"parameters_fet_{process}", f"parameters_res_{rescap[0]}", f"parameters_cap_{rescap[1]}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {MODELS}/continuous/{part}.spice")
    rc = f"res_{table[rescap[0]]}__cap_{table[rescap[1]]}"
    lines += [
        f".include {MODELS}/corners/{process}.spice",
        f".include {MODELS}/corners/{process}/specialized_cells.spice",
        f".include {MODELS}/rescap/{rc}.spice",
        f".include {MODELS}/rescap/{rc}__lin.spice",
        f".option seed={seed}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def output(deck_text, cell_text, folder, corner_name=None, seed=1, mismatch=False, vdd=3.3, timeout=300):
    """ngspice's standard output, or RunFailed with its error lines."""
    if shutil.which("ngspice") is None:
        raise RunFailed("ngspice is not on PATH")
    title, body = deck_text.split("\n", 1)
    init = ""
    if corner_name is None:
        top = f".param vdd={vdd}\n"
    else:
        if not os.environ.get("PDK_ROOT"):
            raise RunFailed("PDK_ROOT is not set; it names the folder that holds sky130A")
        if not SPINIT.is_file():
            raise RunFailed(f"no kit at {PDK_ROOT}: {SPINIT} is missing")
        top = header(corner_name, seed, mismatch)
        init = SPINIT.read_text()

    # One thread a run: OMP_NUM_THREADS does not bind ngspice, its num_threads does.
    (Path(folder) / ".spiceinit").write_text(init + "set num_threads=1\n")
    deck = Path(folder) / "run.sp"
    deck.write_text(f"{title}\n{top}{cell_text}\n{body}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=environment)
    logged = result.stdout + result.stderr
    errors = [line for line in logged.splitlines() if line.startswith("Error") or "failed!" in line]
    if result.returncode != 0 or errors:
        raise RunFailed("\n".join(errors) or f"ngspice exited with status {result.returncode}")
    return result.stdout


def run(deck_text, cell_text, folder, corner_name=None, seed=1, mismatch=False, vdd=3.3, timeout=300):
    """Figures as a list of (name, value), or RunFailed with ngspice's error lines."""
    printed = output(deck_text, cell_text, folder, corner_name, seed, mismatch, vdd, timeout)
    figures = []
    for line in printed.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise RunFailed(f"unparsed figure line: {line}") from None
    return figures


def values(figures, name):
    return [value for key, value in figures if key == name]
