"""Threshold mismatch of device pairs, measured on the kit's models.

One ngspice run per size holds many pairs of devices, each fed the same current at the
same drain voltage. The kit draws a threshold shift for every instance, so the spread
of the gate-voltage difference over the pairs of one run gives sigma(dV) at that size,
and a fit over the sizes gives the Pelgrom coefficient of the pair difference.
"""

import json
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from seacdac import files, netlist
from seacdac.errors import SeacdacError

KIT = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
SECTION = "tt_mm"
MODELS = ("nfet_g5v0d10v5",)
TEMPERATURE_C = 27

# Sizes as (W, L) in um, from 0.5 um2 to the input pair's 80 um2.
POINTS = ((1.0, 0.5), (2.0, 1.0), (8.0, 1.0), (16.0, 2.0), (80.0, 1.0))
PAIRS = 500
SEED = 1001

# Every size runs at the preamplifier's current per square, 5 uA in 80 um / 1 um.
CURRENT_PER_SQUARE_UA = 5.0 / 80.0

# Drain voltage of every device, and the gain of the amplifier that holds it there.
# Hold the drain fixed, as the cascode does in the preamplifier, because a diode
# connection lets DIBL read the gate difference up to 5 % low at L = 0.5 um. A gain of
# 100 passes 1 % of the gate difference to the drain, which is harmless, and converges
# twice as fast as 1000.
DRAIN_V = 1.0
GAIN = 100

# A run whose pair differences all lie within this spread drew no mismatch.
AGREE_V = 1e-6

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURE = re.compile(r"^\s*(error|fatal)\b|interrupted|aborted|iteration limit|no simulations run|"
                     r"could not find a valid modelname|unknown (subckt|model)|undefined parameter|"
                     r"expression err|cannot compute", re.IGNORECASE)


def _read(path, what):
    try:
        return Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise SeacdacError(f"{path}: cannot read the {what} ({error.strerror})") from None


def kit_library(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SeacdacError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = Path(root) / KIT / LIBRARY
    if not library.is_file():
        raise SeacdacError(f"{library}: the kit's model library is missing")
    return library


def kit_devices(library, section=SECTION):
    """Names of the subcircuits that a section of a library defines, through every include."""
    library = Path(library)
    text = _read(library, "model library")
    body = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text)
    if not body:
        raise SeacdacError(f"{library}: no section {section}")

    names = set()
    seen = set()
    pending = [(library.parent, body.group(1))]
    while pending:
        folder, text = pending.pop()
        names.update(name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text))
        for include in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
            path = (folder / include).resolve()
            if path not in seen:
                seen.add(path)
                pending.append((path.parent, _read(path, "kit file")))
    return names


def render(model, width, length, current_ua, seed, library, section=SECTION, pairs=PAIRS):
    template = netlist.environment().get_template("match_pair.spice.j2")
    return template.render(
        model=model, w=f"{width:g}", l=f"{length:g}", current=f"{current_ua:.6g}",
        seed=seed, library=str(library), section=section, temperature=TEMPERATURE_C, pairs=pairs,
        drain=f"{DRAIN_V:g}", gain=f"{GAIN:g}",
    )


def read_raw(path, pairs):
    """Gate voltages of sides a and b of every pair from an ASCII operating-point raw file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SeacdacError(f"{path}: cannot read the ngspice results ({error})") from None

    header, values = text.partition("Values:")[::2]
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", header)
    if not values or not count or not points or points.group(1) != "1":
        raise SeacdacError(f"{path}: not an operating-point raw file of one point")
    names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+\s*$", header.partition("Variables:")[2])
    tokens = values.split()
    if len(names) != int(count.group(1)) or len(tokens) != len(names) + 1:
        raise SeacdacError(f"{path}: {len(names)} variables and {len(tokens) - 1} values, "
                           f"where the header names {count.group(1)}")
    try:
        numbers = [float(token) for token in tokens[1:]]
    except ValueError as error:
        raise SeacdacError(f"{path}: unparsed value ({error})") from None
    voltage = {name.lower(): value for (_, name), value in zip(names, numbers)}

    try:
        a = np.array([voltage[f"v(ga{index})"] for index in range(pairs)])
        b = np.array([voltage[f"v(gb{index})"] for index in range(pairs)])
    except KeyError as error:
        raise SeacdacError(f"{path}: no gate voltage {error.args[0]}") from None
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise SeacdacError(f"{path}: a gate voltage is not a finite number")
    return a, b


def run_point(model, width, length, seed, folder, library, section=SECTION, pairs=PAIRS):
    """Gate-voltage differences in V of the pairs of one run."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SeacdacError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    current = CURRENT_PER_SQUARE_UA * width / length
    (folder / "deck.spice").write_text(render(model, width, length, current, seed, library, section, pairs))
    (folder / ".spiceinit").write_text(SPICEINIT)

    # One thread a run, since other jobs share the machine. num_threads in .spiceinit binds
    # ngspice itself, and OMP_NUM_THREADS the libraries it loads.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    log = result.stderr + result.stdout
    (folder / "ngspice.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode or problems:
        reason = problems[0] if problems else f"exit status {result.returncode}"
        raise SeacdacError(f"ngspice failed on {model} W = {width:g} um, L = {length:g} um: {reason} "
                           f"(log in {folder / 'ngspice.log'})")
    a, b = read_raw(folder / "pairs.raw", pairs)
    return a - b


def spread(differences, where="run"):
    """Mean and sigma of the pair differences in V, refusing a run that drew no mismatch."""
    differences = np.asarray(differences, dtype=float)
    if differences.size < 2:
        raise SeacdacError(f"{where}: {differences.size} pairs are too few for a sigma")
    if np.ptp(differences) < AGREE_V:
        raise SeacdacError(f"{where}: all {differences.size} pairs agree within {AGREE_V * 1e6:g} uV, "
                           "so the models drew no mismatch")
    return float(differences.mean()), float(differences.std(ddof=1))


def fit(points):
    """Pelgrom coefficient of sigma = avt / sqrt(W L) over the points, with residuals.

    Every point has the same relative error for the same count, so avt is the
    count-weighted mean of sigma * sqrt(W L), which is the least-squares fit of that
    product to one constant. Residuals are relative to the fit.
    """
    if len(points) < 2:
        raise SeacdacError(f"{len(points)} points are too few for a fit with a residual")
    for point in points:
        if not point["sigma_mv"] > 0 or point["pairs"] < 2:
            raise SeacdacError(f"the point W = {point['w_um']:g} um, L = {point['l_um']:g} um "
                               f"has sigma {point['sigma_mv']!r} mV of {point['pairs']} pairs")
    weights = np.array([point["pairs"] - 1 for point in points], dtype=float)
    roots = np.array([np.sqrt(point["w_um"] * point["l_um"]) for point in points])
    sigmas = np.array([point["sigma_mv"] for point in points])
    avt = float(np.sum(weights * sigmas * roots) / np.sum(weights))
    residuals = sigmas * roots / avt - 1
    largest = int(np.argmax(np.abs(residuals)))
    return {
        "avt_mv_um": avt,
        "count_error_mv_um": avt / float(np.sqrt(2 * np.sum(weights))),
        "residuals": [float(value) for value in residuals],
        "residual_rms": float(np.sqrt(np.mean(residuals ** 2))),
        "residual_largest": float(residuals[largest]),
    }


def _significant(value, digits=5):
    return float(f"{value:.{digits}g}")


def measure(models=MODELS, work="build/match", jobs=0, library=None, section=SECTION, points=POINTS, pairs=PAIRS):
    """The matching table for every model, or SeacdacError if any run failed."""
    if jobs < 0:
        raise SeacdacError(f"--jobs must be 0 or more, not {jobs}")
    library = Path(library) if library else kit_library()
    devices = kit_devices(library, section)
    for model in models:
        if f"sky130_fd_pr__{model}".lower() not in devices:
            raise SeacdacError(f"the kit's section {section} of {library} has no device sky130_fd_pr__{model}")

    runs = []
    for model in models:
        for index, (width, length) in enumerate(points):
            folder = Path(work) / f"{model}_w{width:g}_l{length:g}"
            runs.append((model, width, length, SEED + index, folder))
    with ThreadPoolExecutor(max_workers=min(jobs or os.cpu_count() or 1, len(runs))) as pool:
        futures = [pool.submit(run_point, model, width, length, seed, folder, library, section, pairs)
                   for model, width, length, seed, folder in runs]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error:
            raise error

    root = os.environ.get("PDK_ROOT")
    try:
        shown = str(library.resolve().relative_to(Path(root).resolve())) if root else str(library)
    except ValueError:
        shown = str(library)
    table = {
        "generator": "seacdac match",
        "library": shown,
        "section": section,
        "temperature_c": TEMPERATURE_C,
        "devices": {},
    }
    for model in models:
        entries = []
        for (run_model, width, length, seed, folder), future in zip(runs, futures):
            if run_model != model:
                continue
            mean, sigma = spread(future.result(), f"{model} W = {width:g} um, L = {length:g} um")
            entries.append({
                "w_um": width, "l_um": length, "area_um2": width * length,
                "current_ua": _significant(CURRENT_PER_SQUARE_UA * width / length),
                "seed": seed, "pairs": pairs,
                "mean_mv": _significant(mean * 1e3), "sigma_mv": _significant(sigma * 1e3),
                "sigma_count_error_mv": _significant(sigma * 1e3 / np.sqrt(2 * (pairs - 1))),
            })
        result = fit(entries)
        for entry, residual in zip(entries, result["residuals"]):
            entry["fit_mv"] = _significant(result["avt_mv_um"] / np.sqrt(entry["area_um2"]))
            entry["residual"] = _significant(residual, 3)
        table["devices"][model] = {
            "bench": "pairs at equal drain current and drain voltage, source and bulk at ground",
            "drain_v": DRAIN_V,
            "current_ua_per_square": CURRENT_PER_SQUARE_UA,
            "law": "sigma(Vgs difference of a pair) = pair_avt_mv_um / sqrt(W L)",
            "pair_avt_mv_um": _significant(result["avt_mv_um"]),
            "pair_avt_count_error_mv_um": _significant(result["count_error_mv_um"], 3),
            "residual_rms": _significant(result["residual_rms"], 3),
            "residual_largest": _significant(result["residual_largest"], 3),
            "points": entries,
        }
    return table


def write(out, work="build/match", jobs=0, **options):
    """Measure, then write the table in one step, so that a failure writes nothing."""
    table = measure(work=work, jobs=jobs, **options)
    files.replace(out, json.dumps(table, indent=2) + "\n", "matching data")
    return table


def main(arguments):
    start = time.monotonic()
    table = write(arguments.out, arguments.work, arguments.jobs)
    for model, device in table["devices"].items():
        print(f"{model}: {'W um':>6} {'L um':>5} {'pairs':>5} {'sigma mV':>9} {'fit mV':>7} {'residual':>8}")
        for point in device["points"]:
            print(f"{'':{len(model) + 1}} {point['w_um']:6g} {point['l_um']:5g} {point['pairs']:5d} "
                  f"{point['sigma_mv']:9.4f} {point['fit_mv']:7.4f} {point['residual']:+8.3f}")
        print(f"{model}: pair Avt {device['pair_avt_mv_um']:.3f} mV um "
              f"(count error {device['pair_avt_count_error_mv_um']:.3f}), "
              f"residual rms {device['residual_rms']:.3f}, largest {device['residual_largest']:+.3f}")
    print(f"{arguments.out} written in {time.monotonic() - start:.1f} s")
