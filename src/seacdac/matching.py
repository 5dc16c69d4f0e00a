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
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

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


def _check_values(path, data):
    """Refuse an ASCII raw file whose variables or values are not as many as its header says.

    spicelib 1.6.4 loops forever when anything but a blank line follows the last value that it
    expects in an ASCII plot, and it expects one for each variable listed, whatever the count in
    the header. So we count both before it reads the file. A binary file is left to it.
    """
    header, mark, values = data.decode("latin-1").partition("\nValues:\n")
    if not mark:
        return
    variables = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", header)
    listed = header.partition("\nVariables:\n")[2]
    if not variables or not points or not listed:
        raise SeacdacError(f"{path}: not an operating-point raw file of one point")

    count = int(variables.group(1))
    names = sum(1 for line in listed.splitlines() if line.strip())
    if names != count:
        raise SeacdacError(f"{path}: {names} variables, where the header names {count}")
    expected = count * int(points.group(1))
    found = sum(1 for line in values.splitlines() if line.strip())
    if found != expected:
        raise SeacdacError(f"{path}: {found} value lines, where the header names {expected}")


def read_raw(path, pairs):
    """Gate voltages of sides a and b of every pair from an operating-point raw file of ngspice."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SeacdacError(f"{path}: cannot read the ngspice results ({error.strerror})") from None
    _check_values(path, data)

    # spicelib raises many kinds of exception on a garbled file, so any of them is a failed read.
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "no reason given"
        raise SeacdacError(f"{path}: spicelib cannot read the ngspice results "
                           f"({type(error).__name__}: {reason})") from None
    if raw.get_nr_plots() != 1 or raw.get_plot_name() != "Operating Point" or raw.nPoints != 1:
        raise SeacdacError(f"{path}: not an operating-point raw file of one point")
    names = {name.lower(): name for name in raw.get_trace_names()}
    if len(names) != raw.nVariables:
        raise SeacdacError(f"{path}: {len(names)} variables, where the header names {raw.nVariables}")

    voltages = []
    for side in ("a", "b"):
        wanted = [f"v(g{side}{index})" for index in range(pairs)]
        missing = [name for name in wanted if name not in names]
        if missing:
            raise SeacdacError(f"{path}: no gate voltage {missing[0]}")
        voltages.append(np.array([raw.get_wave(names[name])[0] for name in wanted], dtype=float))
    a, b = voltages
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise SeacdacError(f"{path}: a gate voltage is not a finite number")
    return a, b


def _read_log(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise SeacdacError(f"{path}: ngspice left no log ({error.strerror})") from None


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

    # Run in a subclass of its own, since spicelib keeps the executable and the compatibility
    # mode on the class. Its mode stays unset, so that the .spiceinit in the run folder sets it,
    # together with the one thread a run.
    simulator = type("Ngspice", (NGspiceSimulator,), {})
    simulator.create_from(ngspice)
    simulator.set_compatibility_mode(None)

    # Give the deck by its absolute path, since spicelib puts the console log beside the path
    # as given, relative to our folder and not to the run folder.
    status = simulator.run(folder.resolve() / "deck.spice", cwd=folder, exe_log=True)

    log = _read_log(folder / "deck.log") + _read_log(folder / "deck.exe.log")
    problems = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if status or problems:
        reason = problems[0] if problems else f"exit status {status}"
        raise SeacdacError(f"ngspice failed on {model} W = {width:g} um, L = {length:g} um: {reason} "
                           f"(log in {folder / 'deck.log'})")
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


def _pelgrom(inverse_root, avt):
    return avt * inverse_root


def fit(points):
    """Pelgrom coefficient of sigma = avt / sqrt(W L) over the points, with its errors and residuals.

    The standard error of each sigma is the fitted sigma over sqrt(2 (pairs - 1)). Weighting
    by the fitted rather than the measured sigma keeps a low point from pulling the fit down,
    and makes avt the count-weighted mean of sigma * sqrt(W L). The count error is what the
    counts alone allow, and the fit error is scaled by the scatter of the points about the
    fit. Residuals are relative to the fit.
    """
    if len(points) < 2:
        raise SeacdacError(f"{len(points)} points are too few for a fit with a residual")
    for point in points:
        if not point["sigma_mv"] > 0 or point["pairs"] < 2:
            raise SeacdacError(f"the point W = {point['w_um']:g} um, L = {point['l_um']:g} um "
                               f"has sigma {point['sigma_mv']!r} mV of {point['pairs']} pairs")
    weights = np.array([point["pairs"] - 1 for point in points], dtype=float)
    roots = np.array([np.sqrt(point["w_um"] * point["l_um"]) for point in points])
    sigmas = np.array([point["sigma_mv"] for point in points], dtype=float)

    guess = float(sigmas[0] * roots[0])
    (avt,), covariance = curve_fit(_pelgrom, 1 / roots, sigmas, p0=[guess],
                                   sigma=1 / (roots * np.sqrt(weights)), absolute_sigma=False)
    avt = float(avt)
    if not (np.isfinite(avt) and avt > 0 and np.isfinite(covariance[0, 0])):
        raise SeacdacError(f"the fit over {len(points)} points gave avt {avt!r} mV um")

    residuals = sigmas * roots / avt - 1
    largest = int(np.argmax(np.abs(residuals)))
    return {
        "avt_mv_um": avt,
        "count_error_mv_um": avt / float(np.sqrt(2 * np.sum(weights))),
        "fit_error_mv_um": float(np.sqrt(covariance[0, 0])),
        "residuals": [float(value) for value in residuals],
        "residual_rms": float(np.sqrt(np.mean(residuals ** 2))),
        "residual_largest": float(residuals[largest]),
    }


def _significant(value, digits=5):
    return float(f"{value:.{digits}g}")


def _timed_point(*arguments):
    start = time.monotonic()
    differences = run_point(*arguments)
    return differences, time.monotonic() - start


def _progress(run, future, pairs):
    model, width, length, seed, folder = run
    where = f"{model} W = {width:g} um, L = {length:g} um"
    if future.exception():
        return f"{where}: failed"
    differences, seconds = future.result()
    sigma = np.std(differences, ddof=1) * 1e3 if differences.size > 1 else float("nan")
    return f"{where}: {pairs} pairs, sigma {sigma:.4f} mV, {seconds:.1f} s"


def measure(models=MODELS, work="build/match", jobs=0, library=None, section=SECTION, points=POINTS, pairs=PAIRS,
            report=None):
    """The matching table for every model, or SeacdacError if any run failed.

    report, if given, takes a line for each ngspice run as it finishes.
    """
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
        futures = [pool.submit(_timed_point, model, width, length, seed, folder, library, section, pairs)
                   for model, width, length, seed, folder in runs]
        run_of = dict(zip(futures, runs))
        for future in as_completed(futures):
            if report:
                report(_progress(run_of[future], future, pairs))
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
            mean, sigma = spread(future.result()[0], f"{model} W = {width:g} um, L = {length:g} um")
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
            "pair_avt_fit_error_mv_um": _significant(result["fit_error_mv_um"], 3),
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
    table = write(arguments.out, arguments.work, arguments.jobs, report=lambda line: print(line, flush=True))
    for model, device in table["devices"].items():
        print(f"{model}: {'W um':>6} {'L um':>5} {'pairs':>5} {'sigma mV':>9} {'fit mV':>7} {'residual':>8}")
        for point in device["points"]:
            print(f"{'':{len(model) + 1}} {point['w_um']:6g} {point['l_um']:5g} {point['pairs']:5d} "
                  f"{point['sigma_mv']:9.4f} {point['fit_mv']:7.4f} {point['residual']:+8.3f}")
        print(f"{model}: pair Avt {device['pair_avt_mv_um']:.3f} mV um "
              f"(count error {device['pair_avt_count_error_mv_um']:.3f}, fit error {device['pair_avt_fit_error_mv_um']:.3f}), "
              f"residual rms {device['residual_rms']:.3f}, largest {device['residual_largest']:+.3f}")
    print(f"{arguments.out} written in {time.monotonic() - start:.1f} s")
