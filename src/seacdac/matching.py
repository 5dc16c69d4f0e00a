"""Mismatch of device pairs and MIM units, measured on the kit's models.

One ngspice run per size holds many pairs of instances. The kit draws a mismatch for every
instance, so the spread of the pair differences of one run gives sigma at that size, and a fit
over the sizes gives the Pelgrom coefficient. Transistor pairs give the gate-voltage and the
threshold difference at the preamplifier's current density, MIM units their capacitance ratio.
"""

import json
import math
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from seacdac import files, netlist
from seacdac.errors import SeacdacError

KIT = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
GENERATORS = "libs.tech/magic/sky130A.tcl"
SECTION = "tt_mm"
TEMPERATURE_C = 27

# Transistor sizes as (W, L) in um, from 0.5 um2 to the input pair's 80 um2.
MODELS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
POINTS = ((1.0, 0.5), (2.0, 1.0), (8.0, 1.0), (16.0, 2.0), (80.0, 1.0))
PAIRS = 500
SEEDS = {"nfet_g5v0d10v5": 1001, "pfet_g5v0d10v5": 1101}

# Square MIM units above the kit generator's minimum, which is always the first size.
CAPACITORS = ("cap_mim_m3_1",)
CAPACITOR_SIZES = (3.0, 4.0, 5.0, 7.0, 10.0)
CAPACITOR_SEEDS = {"cap_mim_m3_1": 1201}
FREQUENCY_HZ = 1e6

# Every size runs at the preamplifier's current per square, 5 uA in 80 um / 1 um.
CURRENT_PER_SQUARE_UA = 5.0 / 80.0

# Hold each drain fixed, as the cascode does in the preamplifier, because a diode connection lets
# DIBL read the gate difference up to 5 % low at L = 0.5 um. A gain of 100 leaves 1 % of the
# difference on the drain and converges twice as fast as 1000. The pfet runs below ground.
DRAIN_V = 1.0
GAIN = 100

# A run whose pair differences all lie within this share of the mean drew no mismatch.
AGREE_V = 1e-6
AGREE_RELATIVE = 1e-9

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURE = re.compile(r"^\s*(error|fatal)\b|interrupted|aborted|iteration limit|no simulations run|"
                     r"could not find a valid modelname|unknown (subckt|model)|undefined parameter|"
                     r"expression err|cannot compute", re.IGNORECASE)


@dataclass(frozen=True)
class Run:
    kind: str
    model: str
    w: float
    l: float
    seed: int
    folder: Path

    @property
    def where(self):
        return f"{self.model} W = {self.w:g} um, L = {self.l:g} um"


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


def library_name(library):
    """The library's path under PDK_ROOT, or as given when it lies elsewhere."""
    root = os.environ.get("PDK_ROOT")
    try:
        return str(Path(library).resolve().relative_to(Path(root).resolve())) if root else str(library)
    except ValueError:
        return str(library)


def _section(library, section):
    text = _read(library, "model library")
    body = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text)
    if not body:
        raise SeacdacError(f"{library}: no section {section}")
    return body.group(1)


def section_lines(library, section=SECTION):
    """The lines of one section of a library, with each include made absolute.

    ngspice reads every section of a library that .lib names, which takes some 6 s on the kit's
    combined library, where the includes of one section take under 1 s. The models are the same.
    """
    library = Path(library)
    lines = []
    for line in _section(library, section).splitlines():
        include = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?\s*$', line.strip())
        if include:
            line = f'.include "{(library.parent / include.group(1)).resolve()}"'
        elif re.match(r"(?i)^\s*\.lib\b", line):
            raise SeacdacError(f"{library}: section {section} names another section ({line.strip()}), which "
                               "the benches do not follow")
        lines.append(line)
    return "\n".join(line for line in lines if line.strip() and not line.lstrip().startswith("*"))


def kit_devices(library, section=SECTION):
    """Names of the subcircuits that a section of a library defines, through every include."""
    library = Path(library)
    names = set()
    seen = set()
    pending = [(library.parent, _section(library, section))]
    while pending:
        folder, text = pending.pop()
        names.update(name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text))
        for include in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
            path = (folder / include).resolve()
            if path not in seen:
                seen.add(path)
                pending.append((path.parent, _read(path, "kit file")))
    return names


def generator_minimum(capacitor, library):
    """Smallest W and L in um that the kit's Magic generator draws for a capacitor."""
    path = Path(library).parent.parent / Path(GENERATORS).relative_to("libs.tech")
    text = _read(path, "kit's Magic generators")
    body = re.search(rf"(?ms)^proc sky130::sky130_fd_pr__{re.escape(capacitor)}_defaults \{{\}} \{{(.*?)^\}}", text)
    if not body:
        raise SeacdacError(f"{path}: no defaults of the generator of sky130_fd_pr__{capacitor}")
    sizes = {}
    for key in ("wmin", "lmin"):
        value = re.search(rf"\b{key}\s+([0-9.]+)\b", body.group(1))
        if not value:
            raise SeacdacError(f"{path}: the generator of sky130_fd_pr__{capacitor} gives no {key}")
        sizes[key] = float(value.group(1))
    if sizes["wmin"] != sizes["lmin"] or not sizes["wmin"] > 0:
        raise SeacdacError(f"{path}: the generator of sky130_fd_pr__{capacitor} has wmin {sizes['wmin']:g} "
                           f"and lmin {sizes['lmin']:g}, not one positive square minimum")
    return sizes["wmin"]


def polarity(model):
    """+1 for an n-channel model, -1 for a p-channel one, by the kit's naming."""
    if model.startswith("nfet"):
        return 1
    if model.startswith("pfet"):
        return -1
    raise SeacdacError(f"{model}: not a transistor model of the kit, whose names begin with nfet or pfet")


def threshold_vector(model, side, index):
    return f"@m.x{side}{index}.msky130_fd_pr__{model}[vth]".lower()


def render(model, width, length, current_ua, seed, library, section=SECTION, pairs=PAIRS):
    template = netlist.environment().get_template("match_pair.spice.j2")
    sign = polarity(model)
    return template.render(
        model=model, w=f"{width:g}", l=f"{length:g}", current=f"{current_ua:.6g}",
        seed=seed, models=section_lines(library, section), temperature=TEMPERATURE_C, pairs=pairs,
        drain=f"{sign * DRAIN_V:g}", gain=f"{GAIN:g}", channel="n" if sign > 0 else "p",
        thresholds=[threshold_vector(model, side, index) for index in range(pairs) for side in ("a", "b")],
    )


def render_capacitors(model, width, length, seed, library, section=SECTION, pairs=PAIRS):
    template = netlist.environment().get_template("match_capacitor.spice.j2")
    return template.render(
        model=model, w=f"{width:g}", l=f"{length:g}", seed=seed, models=section_lines(library, section),
        temperature=TEMPERATURE_C, pairs=pairs, frequency=f"{FREQUENCY_HZ:g}",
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
        raise SeacdacError(f"{path}: not a raw file of one point")

    count = int(variables.group(1))
    names = sum(1 for line in listed.splitlines() if line.strip())
    if names != count:
        raise SeacdacError(f"{path}: {names} variables, where the header names {count}")
    expected = count * int(points.group(1))
    found = sum(1 for line in values.splitlines() if line.strip())
    if found != expected:
        raise SeacdacError(f"{path}: {found} value lines, where the header names {expected}")


def read_vectors(path, groups, plot="Operating Point"):
    """One array per group of vector names, from a raw file of ngspice of one point.

    An AC plot gives complex values, an operating point real ones.
    """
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
    if raw.get_nr_plots() != 1 or raw.get_plot_name() != plot or raw.nPoints != 1:
        raise SeacdacError(f"{path}: not a raw file of one point of the plot {plot}")
    names = {name.lower(): name for name in raw.get_trace_names()}
    if len(names) != raw.nVariables:
        raise SeacdacError(f"{path}: {len(names)} variables, where the header names {raw.nVariables}")

    arrays = []
    for group in groups:
        missing = [name for name in group if name.lower() not in names]
        if missing:
            raise SeacdacError(f"{path}: no vector {missing[0]}")
        values = np.array([raw.get_wave(names[name.lower()])[0] for name in group])
        if not np.all(np.isfinite(values)):
            raise SeacdacError(f"{path}: a value of {group[0]} to {group[-1]} is not a finite number")
        arrays.append(values)
    return arrays


def read_raw(path, pairs):
    """Gate voltages of sides a and b of every pair from an operating-point raw file of ngspice."""
    a, b = read_vectors(path, [[f"v(g{side}{index})" for index in range(pairs)] for side in ("a", "b")])
    return a.real.astype(float), b.real.astype(float)


def _read_log(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise SeacdacError(f"{path}: ngspice left no log ({error.strerror})") from None


def _simulate(deck, folder, where):
    """Run one deck in its own folder, and fail on any error that ngspice logs."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SeacdacError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(deck)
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
        raise SeacdacError(f"ngspice failed on {where}: {reason} (log in {folder / 'deck.log'})")


def run_pairs(model, width, length, seed, folder, library, section=SECTION, pairs=PAIRS):
    """Gate-voltage and threshold differences in V of the pairs of one run, and the mean |Vgs|."""
    current = CURRENT_PER_SQUARE_UA * width / length
    _simulate(render(model, width, length, current, seed, library, section, pairs), folder,
              f"{model} W = {width:g} um, L = {length:g} um")
    groups = [[f"v(g{side}{index})" for index in range(pairs)] for side in ("a", "b")]
    # ngspice writes a saved device parameter into the raw file as a voltage, v(@...).
    groups += [[f"v({threshold_vector(model, side, index)})" for index in range(pairs)] for side in ("a", "b")]
    gate_a, gate_b, threshold_a, threshold_b = (values.real.astype(float)
                                                for values in read_vectors(Path(folder) / "pairs.raw", groups))
    vgs = float(np.mean(np.abs(np.concatenate([gate_a, gate_b]))))
    return gate_a - gate_b, threshold_a - threshold_b, vgs


def run_point(model, width, length, seed, folder, library, section=SECTION, pairs=PAIRS):
    """Gate-voltage differences in V of the pairs of one run."""
    return run_pairs(model, width, length, seed, folder, library, section, pairs)[0]


def run_capacitors(model, width, length, seed, folder, library, section=SECTION, pairs=PAIRS):
    """Capacitances in fF of sides a and b of every pair of units of one run."""
    _simulate(render_capacitors(model, width, length, seed, library, section, pairs), folder,
              f"{model} W = {width:g} um, L = {length:g} um")
    groups = [[f"i(v{side}{index})" for index in range(pairs)] for side in ("a", "b")]
    currents = read_vectors(Path(folder) / "units.raw", groups, plot="AC Analysis")

    # One volt of AC drives each unit, so its current is j 2 pi f C.
    a, b = (np.imag(values) / (2 * math.pi * FREQUENCY_HZ) * 1e15 for values in currents)
    if np.any(a <= 0) or np.any(b <= 0):
        raise SeacdacError(f"{folder}: a unit of {model} W = {width:g} um, L = {length:g} um reads no capacitance")
    return a, b


def spread(differences, where="run", scale=None):
    """Mean and sigma of the pair differences, refusing a run that drew no mismatch.

    Differences agree when they all lie within 1 uV, or within 1e-9 of scale where given.
    """
    differences = np.asarray(differences, dtype=float)
    if differences.size < 2:
        raise SeacdacError(f"{where}: {differences.size} pairs are too few for a sigma")
    if scale is None and np.ptp(differences) < AGREE_V:
        raise SeacdacError(f"{where}: all {differences.size} pairs agree within {AGREE_V * 1e6:g} uV, "
                           "so the models drew no mismatch")
    if scale is not None and np.ptp(differences) < AGREE_RELATIVE * scale:
        raise SeacdacError(f"{where}: all {differences.size} pairs agree within {AGREE_RELATIVE:g} of "
                           f"{scale:g}, so the models drew no mismatch")
    return float(differences.mean()), float(differences.std(ddof=1))


def _pelgrom(inverse_root, coefficient):
    return coefficient * inverse_root


def fit(points, key="sigma_mv", unit="mV"):
    """Pelgrom coefficient of sigma = A / sqrt(W L) over the points, with its errors and residuals.

    The standard error of each sigma is the fitted sigma over sqrt(2 (pairs - 1)). Weighting
    by the fitted rather than the measured sigma keeps a low point from pulling the fit down,
    and makes A the count-weighted mean of sigma * sqrt(W L). The count error is what the
    counts alone allow, and the fit error is scaled by the scatter of the points about the
    fit. Residuals are relative to the fit.
    """
    if len(points) < 2:
        raise SeacdacError(f"{len(points)} points are too few for a fit with a residual")
    for point in points:
        if not point[key] > 0 or point["pairs"] < 2:
            raise SeacdacError(f"the point W = {point['w_um']:g} um, L = {point['l_um']:g} um "
                               f"has sigma {point[key]!r} {unit} of {point['pairs']} pairs")
    weights = np.array([point["pairs"] - 1 for point in points], dtype=float)
    roots = np.array([np.sqrt(point["w_um"] * point["l_um"]) for point in points])
    sigmas = np.array([point[key] for point in points], dtype=float)

    guess = float(sigmas[0] * roots[0])
    (coefficient,), covariance = curve_fit(_pelgrom, 1 / roots, sigmas, p0=[guess],
                                           sigma=1 / (roots * np.sqrt(weights)), absolute_sigma=False)
    coefficient = float(coefficient)
    if not (np.isfinite(coefficient) and coefficient > 0 and np.isfinite(covariance[0, 0])):
        raise SeacdacError(f"the fit over {len(points)} points gave a coefficient of {coefficient!r} {unit} um")

    residuals = sigmas * roots / coefficient - 1
    largest = int(np.argmax(np.abs(residuals)))
    return {
        "coefficient": coefficient,
        "count_error": coefficient / float(np.sqrt(2 * np.sum(weights))),
        "fit_error": float(np.sqrt(covariance[0, 0])),
        "residuals": [float(value) for value in residuals],
        "residual_rms": float(np.sqrt(np.mean(residuals ** 2))),
        "residual_largest": float(residuals[largest]),
    }


def fit_capacitance(points):
    """C = area W L + perimeter 2 (W + L) + corner, by least squares over the mean capacitances."""
    if len(points) < 4:
        raise SeacdacError(f"{len(points)} sizes are too few for a fit of three terms with a residual")
    terms = np.array([[point["w_um"] * point["l_um"], 2 * (point["w_um"] + point["l_um"]), 1.0] for point in points])
    means = np.array([point["mean_ff"] for point in points], dtype=float)
    (area, perimeter, corner), _, rank, _ = np.linalg.lstsq(terms, means, rcond=None)
    if rank < 3:
        raise SeacdacError("the sizes do not separate the area, perimeter and corner terms")
    residuals = means - terms @ np.array([area, perimeter, corner])
    largest = int(np.argmax(np.abs(residuals)))
    return {"area_ff_per_um2": float(area), "perimeter_ff_per_um": float(perimeter), "corner_ff": float(corner),
            "residual_largest_ff": float(residuals[largest])}


def _significant(value, digits=5):
    return float(f"{value:.{digits}g}")


def _timed(run, library, section, pairs):
    start = time.monotonic()
    if run.kind == "pair":
        result = run_pairs(run.model, run.w, run.l, run.seed, run.folder, library, section, pairs)
    else:
        result = run_capacitors(run.model, run.w, run.l, run.seed, run.folder, library, section, pairs)
    return result, time.monotonic() - start


def _progress(run, future, pairs):
    if future.exception():
        return f"{run.where}: failed"
    result, seconds = future.result()
    if run.kind == "pair":
        values = result[0] * 1e3
        figure = f"sigma {np.std(values, ddof=1):.4f} mV" if values.size > 1 else "no sigma"
    else:
        ratio = result[0] / result[1] - 1
        figure = f"ratio sigma {np.std(ratio, ddof=1) * 100:.4f} %" if ratio.size > 1 else "no sigma"
    return f"{run.where}: {pairs} pairs, {figure}, {seconds:.1f} s"


def plan_runs(work, models, capacitors, points, capacitor_sizes):
    runs = []
    for model in models:
        polarity(model)
        for index, (width, length) in enumerate(points):
            runs.append(Run("pair", model, width, length, SEEDS.get(model, 1001) + index,
                            Path(work) / f"{model}_w{width:g}_l{length:g}"))
    for capacitor in capacitors:
        for index, size in enumerate(capacitor_sizes[capacitor]):
            runs.append(Run("capacitor", capacitor, size, size, CAPACITOR_SEEDS.get(capacitor, 1201) + index,
                            Path(work) / f"{capacitor}_w{size:g}_l{size:g}"))
    return runs


def _fit_fields(result, name, unit, prefix=""):
    """The fields of a Pelgrom fit in the matching table, its coefficient named name_unit."""
    return {
        f"{name}_{unit}": _significant(result["coefficient"]),
        f"{name}_count_error_{unit}": _significant(result["count_error"], 3),
        f"{name}_fit_error_{unit}": _significant(result["fit_error"], 3),
        f"{prefix}residual_rms": _significant(result["residual_rms"], 3),
        f"{prefix}residual_largest": _significant(result["residual_largest"], 3),
    }


def _pair_table(model, runs, results, pairs):
    entries = []
    for run, (gate, threshold, vgs) in zip(runs, results):
        mean, sigma = spread(gate, f"{run.where}, gate voltage")
        _, threshold_sigma = spread(threshold, f"{run.where}, threshold")
        entries.append({
            "w_um": run.w, "l_um": run.l, "area_um2": run.w * run.l,
            "current_ua": _significant(CURRENT_PER_SQUARE_UA * run.w / run.l),
            "seed": run.seed, "pairs": pairs, "vgs_v": _significant(vgs),
            "mean_mv": _significant(mean * 1e3), "sigma_mv": _significant(sigma * 1e3),
            "sigma_count_error_mv": _significant(sigma * 1e3 / np.sqrt(2 * (pairs - 1))),
            "vth_sigma_mv": _significant(threshold_sigma * 1e3),
        })
    gate_fit = fit(entries)
    threshold_fit = fit(entries, "vth_sigma_mv")
    for entry, residual, threshold_residual in zip(entries, gate_fit["residuals"], threshold_fit["residuals"]):
        entry["fit_mv"] = _significant(gate_fit["coefficient"] / np.sqrt(entry["area_um2"]))
        entry["residual"] = _significant(residual, 3)
        entry["vth_fit_mv"] = _significant(threshold_fit["coefficient"] / np.sqrt(entry["area_um2"]))
        entry["vth_residual"] = _significant(threshold_residual, 3)
    sign = polarity(model)
    return {
        "polarity": "n" if sign > 0 else "p",
        "bench": "pairs at equal drain current and drain voltage, source and bulk at ground"
                 + ("" if sign > 0 else ", drain and gate below ground"),
        "drain_v": sign * DRAIN_V,
        "current_ua_per_square": CURRENT_PER_SQUARE_UA,
        "law": "sigma(Vgs difference of a pair) = pair_avt_mv_um / sqrt(W L)",
        **_fit_fields(gate_fit, "pair_avt", "mv_um"),
        "vth_law": "sigma(Vth difference of a pair) = vth_pair_avt_mv_um / sqrt(W L)",
        **_fit_fields(threshold_fit, "vth_pair_avt", "mv_um", "vth_"),
        "points": entries,
    }


def _capacitor_table(runs, results, pairs, minimum):
    entries = []
    for run, (a, b) in zip(runs, results):
        units = np.concatenate([a, b])
        _, sigma = spread(a / b - 1, f"{run.where}, capacitance ratio", scale=1.0)
        entries.append({
            "w_um": run.w, "l_um": run.l, "area_um2": run.w * run.l, "seed": run.seed, "pairs": pairs,
            "mean_ff": _significant(float(units.mean()), 6),
            "ratio_sigma_pct": _significant(sigma * 100),
            "sigma_count_error_pct": _significant(sigma * 100 / np.sqrt(2 * (pairs - 1))),
        })
    ratio_fit = fit(entries, "ratio_sigma_pct", "%")
    capacitance = fit_capacitance(entries)
    for entry, residual in zip(entries, ratio_fit["residuals"]):
        entry["fit_pct"] = _significant(ratio_fit["coefficient"] / np.sqrt(entry["area_um2"]))
        entry["residual"] = _significant(residual, 3)
    return {
        "bench": f"pairs of units, each driven by 1 V of AC at {FREQUENCY_HZ / 1e6:g} MHz, capacitance from its current",
        "generator_minimum_um": minimum,
        "law": "sigma(Ca / Cb - 1 of a pair of units) = ratio_ac_pct_um / sqrt(W L)",
        **_fit_fields(ratio_fit, "ratio_ac", "pct_um"),
        "capacitance_law": "C = area_ff_per_um2 W L + perimeter_ff_per_um 2 (W + L) + corner_ff",
        "area_ff_per_um2": _significant(capacitance["area_ff_per_um2"], 6),
        "perimeter_ff_per_um": _significant(capacitance["perimeter_ff_per_um"], 6),
        "corner_ff": _significant(capacitance["corner_ff"], 4),
        "capacitance_residual_largest_ff": _significant(capacitance["residual_largest_ff"], 3),
        "points": entries,
    }


def measure(models=MODELS, work="build/match", jobs=0, library=None, section=SECTION, points=POINTS, pairs=PAIRS,
            report=None, capacitors=CAPACITORS, capacitor_sizes=CAPACITOR_SIZES, minimums=None):
    """The matching table for every model, or SeacdacError if any run failed.

    The sizes of each capacitor begin at its generator's minimum, read from the kit unless
    minimums gives it. report, if given, takes a line for each ngspice run as it finishes.
    """
    if jobs < 0:
        raise SeacdacError(f"--jobs must be 0 or more, not {jobs}")
    library = Path(library) if library else kit_library()
    devices = kit_devices(library, section)
    for model in (*models, *capacitors):
        if f"sky130_fd_pr__{model}".lower() not in devices:
            raise SeacdacError(f"the kit's section {section} of {library} has no device sky130_fd_pr__{model}")
    minimums = dict(minimums or {})
    for capacitor in capacitors:
        if capacitor not in minimums:
            minimums[capacitor] = generator_minimum(capacitor, library)
    sizes = {capacitor: (minimums[capacitor], *[size for size in capacitor_sizes if size > minimums[capacitor]])
             for capacitor in capacitors}

    runs = plan_runs(work, models, capacitors, points, sizes)
    with ThreadPoolExecutor(max_workers=min(jobs or os.cpu_count() or 1, len(runs))) as pool:
        futures = [pool.submit(_timed, run, library, section, pairs) for run in runs]
        run_of = dict(zip(futures, runs))
        for future in as_completed(futures):
            if report:
                report(_progress(run_of[future], future, pairs))
        errors = [future.exception() for future in futures]
    for error in errors:
        if error:
            raise error
    results = [future.result()[0] for future in futures]

    table = {
        "generator": "seacdac match",
        "library": library_name(library),
        "section": section,
        "temperature_c": TEMPERATURE_C,
        "devices": {},
        "capacitors": {},
    }
    for model in models:
        chosen = [(run, result) for run, result in zip(runs, results) if run.kind == "pair" and run.model == model]
        table["devices"][model] = _pair_table(model, *zip(*chosen), pairs)
    for capacitor in capacitors:
        chosen = [(run, result) for run, result in zip(runs, results)
                  if run.kind == "capacitor" and run.model == capacitor]
        table["capacitors"][capacitor] = _capacitor_table(*zip(*chosen), pairs, minimums[capacitor])
    return table


def write(out, work="build/match", jobs=0, **options):
    """Measure, then write the table in one step, so that a failure writes nothing."""
    table = measure(work=work, jobs=jobs, **options)
    files.replace(out, json.dumps(table, indent=2) + "\n", "matching data")
    return table


def summary(table):
    """The printed report of a matching table."""
    lines = []
    for model, device in table["devices"].items():
        lines.append(f"{model}: {'W um':>6} {'L um':>5} {'pairs':>5} {'|Vgs| V':>8} {'sigma mV':>9} "
                     f"{'fit mV':>7} {'residual':>8} {'Vth mV':>7}")
        for point in device["points"]:
            lines.append(f"{'':{len(model) + 1}} {point['w_um']:6g} {point['l_um']:5g} {point['pairs']:5d} "
                         f"{point['vgs_v']:8.4f} {point['sigma_mv']:9.4f} {point['fit_mv']:7.4f} "
                         f"{point['residual']:+8.3f} {point['vth_sigma_mv']:7.4f}")
        lines.append(f"{model}: pair Avt {device['pair_avt_mv_um']:.3f} mV um of the gate voltage "
                     f"(count error {device['pair_avt_count_error_mv_um']:.3f}, fit error "
                     f"{device['pair_avt_fit_error_mv_um']:.3f}), residual rms {device['residual_rms']:.3f}, "
                     f"largest {device['residual_largest']:+.3f}; {device['vth_pair_avt_mv_um']:.3f} mV um "
                     f"of the threshold")
    for capacitor, unit in table.get("capacitors", {}).items():
        lines.append(f"{capacitor}: {'W um':>6} {'L um':>5} {'pairs':>5} {'C fF':>8} {'sigma %':>8} "
                     f"{'fit %':>7} {'residual':>8}")
        for point in unit["points"]:
            lines.append(f"{'':{len(capacitor) + 1}} {point['w_um']:6g} {point['l_um']:5g} {point['pairs']:5d} "
                         f"{point['mean_ff']:8.4f} {point['ratio_sigma_pct']:8.4f} {point['fit_pct']:7.4f} "
                         f"{point['residual']:+8.3f}")
        lines.append(f"{capacitor}: ratio Ac {unit['ratio_ac_pct_um']:.4f} % um (count error "
                     f"{unit['ratio_ac_count_error_pct_um']:.4f}, fit error {unit['ratio_ac_fit_error_pct_um']:.4f}), "
                     f"residual rms {unit['residual_rms']:.3f}, largest {unit['residual_largest']:+.3f}; "
                     f"C = {unit['area_ff_per_um2']:.4f} fF/um2 W L + {unit['perimeter_ff_per_um']:.4f} fF/um "
                     f"2 (W + L) + {unit['corner_ff']:.4f} fF")
    return lines


def _curves(entries, path, coefficient_key, sigma_key, error_key):
    curves = {}
    for name, entry in entries.items():
        where = f"{path}: {name}"
        try:
            coefficient = files.number(entry[coefficient_key], f"{where} {coefficient_key}")
            count_error = files.number(entry[coefficient_key.replace("_mv_um", "_count_error_mv_um").replace(
                "_pct_um", "_count_error_pct_um")], f"{where} count error")
            points = [(files.number(point["area_um2"], f"{where} area_um2"),
                       files.number(point[sigma_key], f"{where} {sigma_key}"),
                       files.number(point[error_key], f"{where} {error_key}"))
                      for point in entry["points"]]
        except (KeyError, TypeError) as error:
            raise SeacdacError(f"{where}: no entry {error}") from None
        if len(points) < 2 or any(area <= 0 or sigma <= 0 for area, sigma, _ in points):
            raise SeacdacError(f"{where}: needs two points or more, each of positive area and sigma")
        curves[name] = {"avt": coefficient, "count_error": count_error, "points": np.array(points)}
    return curves


def read_table(path):
    """The matching table that seacdac match wrote, as a dict."""
    return files.read_generated(path, "matching data", "seacdac match")


def read_fits(path):
    """The Pelgrom fits of a matching table with their points, as (area, sigma, count error) rows."""
    table = read_table(path)
    devices = table.get("devices")
    if not devices or not isinstance(devices, dict):
        raise SeacdacError(f"{path}: no devices")
    capacitors = table.get("capacitors")
    if not capacitors or not isinstance(capacitors, dict):
        raise SeacdacError(f"{path}: no capacitors")

    curves = _curves(devices, path, "pair_avt_mv_um", "sigma_mv", "sigma_count_error_mv")
    units = _curves(capacitors, path, "ratio_ac_pct_um", "ratio_sigma_pct", "sigma_count_error_pct")
    try:
        return {"section": table["section"], "temperature_c": table["temperature_c"], "devices": curves,
                "capacitors": units}
    except KeyError as error:
        raise SeacdacError(f"{path}: no entry {error}") from None


def main(arguments):
    start = time.monotonic()
    table = write(arguments.out, arguments.work, arguments.jobs, report=lambda line: print(line, flush=True))
    print("\n".join(summary(table)))
    print(f"{arguments.out} written in {time.monotonic() - start:.1f} s")
