"""Plots of the tool's results, each written to one PNG file.

The plots draw the plain data they are given and import no module that computes, so the command
line asks the other modules for the data and hands it over.
"""

import math
import os
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from scipy import stats

from seacdac import files
from seacdac.errors import SeacdacError


def _save(figure, path):
    """Write the figure beside path, then move it over path."""
    path = Path(path)
    files.check_target(path, "plot")
    partial = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(partial, format="png", dpi=120)
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise SeacdacError(f"{path}: cannot write the plot ({error.strerror})") from None


# Matching and offset

def _pelgrom_panel(top, bottom, curves, unit, coefficient_unit):
    largest = 0.0
    handles = []
    for name, curve in curves.items():
        area, sigma, error = curve["points"].T
        inverse_root = 1 / np.sqrt(area)
        largest = max(largest, float(inverse_root.max()))
        points = top.errorbar(inverse_root, sigma, yerr=error, fmt="o", capsize=4,
                              label=f"{name} in ngspice, bars of one count error")
        line = np.linspace(0, 1.1 * inverse_root.max(), 50)
        fitted_line, = top.plot(line, curve["avt"] * line, color=points[0].get_color(), linestyle="--",
                                label=f"fit σ = {curve['avt']:.4g} {coefficient_unit} / √(W L), "
                                      f"count error {curve['count_error']:.2g}")
        handles += [points, fitted_line]
        # Label the areas once a panel, since the curves share them.
        if len(handles) == 2:
            for x, y, size in zip(inverse_root, sigma, area):
                top.annotate(f"{size:g} µm²", (x, y), textcoords="offset points", xytext=(8, -12), fontsize=8)

        fitted = curve["avt"] * inverse_root
        bottom.errorbar(inverse_root, 100 * (sigma / fitted - 1), yerr=100 * error / fitted, fmt="o", capsize=4,
                        color=points[0].get_color())

    top.set_xlim(0, 1.1 * largest)
    top.set_ylim(bottom=0)
    top.grid(True, alpha=0.3)
    top.legend(handles=handles, loc="upper left", fontsize=8)
    bottom.axhline(0, color="gray", linewidth=1)
    bottom.set_xlabel("1 / √(W L) (1/µm)")
    bottom.set_ylabel("residual of σ (%)")
    bottom.grid(True, alpha=0.3)


def pelgrom(matching, out, source="data/matching.json"):
    """sigma against 1 / sqrt(W L) with the count errors and the fitted line, for the pairs and the MIM unit."""
    figure = Figure(figsize=(13, 6.5), layout="constrained")
    (pair_top, unit_top), (pair_bottom, unit_bottom) = figure.subplots(2, 2, sharex="col", height_ratios=[3, 1])

    _pelgrom_panel(pair_top, pair_bottom, matching["devices"], "mV", "mV·µm")
    pair_top.set_ylabel("σ of the pair's ΔVgs (mV)")
    pair_top.set_title("Transistor pairs at the preamplifier's current density")
    _pelgrom_panel(unit_top, unit_bottom, matching["capacitors"], "%", "%·µm")
    unit_top.set_ylabel("σ of the ratio of two units (%)")
    unit_top.set_title("MIM units, W = L")

    figure.suptitle(f"Pelgrom fits of mismatch, {matching['section']}, {matching['temperature_c']} °C")
    figure.text(0.99, 0.005, f"from {source}", ha="right", va="bottom", fontsize=7, color="gray")
    _save(figure, out)


def offset_histogram(offset, out, source="a signoff run"):
    samples = offset["samples"]
    sigma = offset["sigma_mv"]
    mean = float(samples.mean())
    count = samples.size

    width = 0.5
    low = math.floor(min(samples.min(), mean - 3 * sigma) / width) * width
    high = math.ceil(max(samples.max(), mean + 3 * sigma) / width) * width
    bins = np.arange(low, high + width / 2, width)

    figure = Figure(figsize=(7.5, 5), layout="constrained")
    axes = figure.subplots()
    axes.hist(samples, bins=bins, color="tab:blue", alpha=0.6, edgecolor="white",
              label=f"{count} samples, {offset['netlist']} netlist")
    curve = np.linspace(low, high, 200)
    axes.plot(curve, count * width * stats.norm.pdf(curve, mean, sigma), color="tab:red",
              label=f"normal, mean {mean:.2f} mV, σ {sigma:.3f} mV")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel(f"samples per {width:g} mV bin")
    axes.set_title(f"Comparator offset at {offset['corner']}: σ = {sigma:.3f} mV over {count} samples")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    figure.text(0.99, 0.005, f"from {source}", ha="right", va="bottom", fontsize=7, color="gray")
    _save(figure, out)


# Plan

def coverage(bits, labels, redundancy, inputs, codes, missing, out, share=None, source="seacdac plan"):
    """The search's transfer of input to code with the missing codes marked, and r_k of each step.

    inputs and codes are where the code steps, from planner.transfer. The upper right panel
    widens the neighbourhood of the first missing code, or of the MSB's step when none is missing.
    """
    full = 1 << bits
    edges = np.append(inputs, full)
    levels = np.append(codes, codes[-1])

    figure = Figure(figsize=(11, 8), layout="constrained")
    grid = figure.add_gridspec(2, 2, height_ratios=[3, 2])
    whole = figure.add_subplot(grid[0, 0])
    near = figure.add_subplot(grid[0, 1])
    bars = figure.add_subplot(grid[1, :])

    centre = float(missing[0]) if len(missing) else full / 2
    low, high = max(0.0, centre - 12), min(float(full), centre + 12)

    for axes, span in ((whole, (0, full)), (near, (low, high))):
        axes.step(edges, levels, where="post", color="tab:blue", linewidth=1, label="code of the search")
        axes.plot(span, span, color="gray", linewidth=0.8, linestyle=":", label="ideal code")
        shown = [code for code in missing if span[0] <= code <= span[1]]
        if shown:
            axes.plot(shown, shown, "x", color="tab:red", markersize=6 if axes is near else 4,
                      label=f"missing code ({len(missing)} in all)")
        axes.set_xlim(*span)
        axes.set_ylim(span[0] - 0.5, min(span[1], full - 1) + 0.5)
        axes.set_xlabel("input (LSB)")
        axes.set_ylabel("output code")
        axes.grid(True, alpha=0.3)
    whole.set_title(f"{bits}-bit transfer, {full - len(missing)} of {full} codes reached")
    near.set_title(f"input {low:g} to {high:g} LSB")
    near.legend(loc="upper left", fontsize=8)

    positions = np.arange(len(labels))
    colours = ["tab:red" if value < 0 else "tab:blue" for value in redundancy]
    bars.bar(positions, redundancy, color=colours)
    for position, value in zip(positions, redundancy):
        bars.annotate(f"{value:.3g}", (position, value), textcoords="offset points",
                      xytext=(0, 3 if value >= 0 else -11), ha="center", fontsize=8)
    bars.axhline(0, color="gray", linewidth=1)
    bars.set_xticks(positions, labels)
    bars.set_xlabel("step in search order (weight label)")
    bars.set_ylabel("r_k (LSB)")
    title = "r_k = 1 + (later weights) - w_k of each step"
    if share is not None:
        title += f"; yield over mismatch draws {share:.1%}"
    bars.set_title(title)
    bars.grid(True, axis="y", alpha=0.3)
    bars.margins(y=0.15)
    figure.text(0.99, 0.005, f"from {source}", ha="right", va="bottom", fontsize=7, color="gray")
    _save(figure, out)


# Model

def _model_source(figure, source):
    """The command under the figure, in a strip kept free of the axes."""
    figure.get_layout_engine().set(rect=(0, 0.025, 1, 0.975))
    figure.text(0.99, 0.005, f"from {source}", ha="right", va="bottom", fontsize=7, color="gray")


def _model_title(data):
    return f"{data.bits}-bit model, offset {data.offset:+g} LSB, noise {data.noise:g} LSB rms"


def model_transfer(data, out, source="seacdac model"):
    """The model's transfer from the ramp's code counts, near its worst DNL, and each code's start less k.

    data is a seacdac.model.PlotData.
    """
    codes = 1 << data.bits
    starts = data.transitions
    edges = np.concatenate([[data.ramp_start], starts, [data.ramp_stop]])
    levels = np.arange(codes)
    centre = data.worst_dnl_code
    low, high = max(data.ramp_start, centre - 12.0), min(data.ramp_stop, centre + 12.0)

    figure = Figure(figsize=(11, 8), layout="constrained")
    grid = figure.add_gridspec(2, 2, height_ratios=[3, 2])
    whole = figure.add_subplot(grid[0, 0])
    near = figure.add_subplot(grid[0, 1])
    error = figure.add_subplot(grid[1, :])

    missing = data.missing
    for axes, span in ((whole, (data.ramp_start, data.ramp_stop)), (near, (low, high))):
        axes.stairs(levels, edges, color="tab:blue", linewidth=1, baseline=None, label="code of the model")
        axes.plot(span, np.asarray(span) - 0.5, color="gray", linewidth=0.8, linestyle=":",
                  label="ideal, code k from k to k + 1 LSB")
        shown = [code for code in missing if span[0] - 1 <= code <= span[1]]
        if shown:
            axes.plot(np.asarray(shown) + 0.5, shown, "x", color="tab:red", markersize=6 if axes is near else 4,
                      label=f"missing code ({len(missing)} in all)")
        axes.set_xlim(*span)
        axes.set_ylim(max(-0.5, span[0] - 1), min(span[1], codes - 1) + 0.5)
        axes.set_xlabel("input (LSB)")
        axes.set_ylabel("output code")
        axes.grid(True, alpha=0.3)
    whole.set_title(f"transfer from {data.ramp_samples} ramp samples, {codes - len(missing)} of {codes} codes")
    near.set_title(f"input {low:g} to {high:g} LSB, around the worst DNL at code {centre}")
    near.legend(loc="upper left", fontsize=8)

    error.plot(np.arange(1, codes), starts - np.arange(1, codes), color="tab:blue", linewidth=0.8)
    error.axhline(0, color="gray", linewidth=1)
    error.set_xlim(0, codes)
    error.set_xlabel("code")
    error.set_ylabel("start less k (LSB)")
    error.set_title("input at which each code k begins, less k")
    error.grid(True, alpha=0.3)
    figure.suptitle(_model_title(data))
    _model_source(figure, source)
    _save(figure, out)


def model_linearity(data, out, source="seacdac model"):
    """DNL and INL of the model's ramp, with the missing codes marked."""
    codes = 1 << data.bits
    figure = Figure(figsize=(11, 7), layout="constrained")
    top, bottom = figure.subplots(2, 1, sharex=True)

    inner = np.arange(1, codes - 1)
    top.plot(inner, data.dnl, color="tab:blue", linewidth=0.8, label="DNL")
    missing = [code for code in data.missing if 1 <= code <= codes - 2]
    if missing:
        top.plot(missing, data.dnl[np.asarray(missing) - 1], "x", color="tab:red", markersize=6,
                 label=f"missing code ({len(missing)} between the end codes)")
    low, low_code, high, high_code = data.dnl_extremes
    top.axhline(0, color="gray", linewidth=1)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"DNL of codes 1 to {codes - 2}: {low:+.3f} LSB at {low_code} to {high:+.3f} LSB at {high_code}")
    top.grid(True, alpha=0.3)
    top.legend(loc="upper right", fontsize=8)
    top.margins(y=0.15)

    low, low_code, high, high_code = data.inl_extremes
    bottom.plot(np.arange(1, codes), data.inl, color="tab:green", linewidth=0.8)
    bottom.axhline(0, color="gray", linewidth=1)
    bottom.set_xlim(0, codes)
    bottom.set_xlabel("code")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_title(f"INL at the start of each code, end-point fit: {low:+.3f} LSB at {low_code} to "
                     f"{high:+.3f} LSB at {high_code}")
    bottom.grid(True, alpha=0.3)
    bottom.margins(y=0.15)
    figure.suptitle(_model_title(data))
    _model_source(figure, source)
    _save(figure, out)


def model_spectrum(data, out, source="seacdac model"):
    """Single-sided spectrum of the model's codes of a coherent sine, in dBFS."""
    figures = data.spectrum
    bins = np.arange(figures.dbfs.size)
    length = 2 * (figures.dbfs.size - 1)
    frequency = bins / length
    shown = np.where(np.isfinite(figures.dbfs), figures.dbfs, np.nan)

    figure = Figure(figsize=(11, 6), layout="constrained")
    axes = figure.subplots()
    axes.plot(frequency[1:], shown[1:], color="tab:blue", linewidth=0.6)
    axes.plot(frequency[figures.cycles], shown[figures.cycles], "o", color="tab:green", markersize=6,
              label=f"signal, bin {figures.cycles}, {shown[figures.cycles]:.2f} dBFS")
    axes.plot(frequency[figures.spur_bin], shown[figures.spur_bin], "v", color="tab:red", markersize=6,
              label=f"largest spur, bin {figures.spur_bin}, {shown[figures.spur_bin]:.1f} dBFS")
    axes.set_xlim(0, 0.5)
    axes.set_xlabel("frequency (fraction of the sample rate)")
    axes.set_ylabel("power of the bin (dBFS)")
    axes.set_title(f"{_model_title(data)}: {length}-point FFT, SINAD {figures.sinad_db:.2f} dB, "
                   f"SFDR {figures.sfdr_db:.1f} dB, ENOB {figures.enob:.3f} bits")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    _model_source(figure, source)
    _save(figure, out)


# Traversal

def traversal(bits, directions, together, first, out, rule="interval slope", source="seacdac traverse"):
    """The DAC level of every code rising and falling, the codes near the first level missed, and level less code.

    directions, together and first come from seacdac.traversal. The upper right panel shows the codes
    from 16 below to 32 above the first level that either direction misses, or the middle of the
    range when neither misses one.
    """
    full = 1 << bits
    colours = ("tab:blue", "tab:orange")

    figure = Figure(figsize=(11, 8), layout="constrained")
    # Leave a strip at the bottom for the source line, which the layout does not place.
    figure.get_layout_engine().set(rect=(0, 0.02, 1, 0.98))
    grid = figure.add_gridspec(2, 2, height_ratios=[3, 2])
    whole = figure.add_subplot(grid[0, 0])
    near = figure.add_subplot(grid[0, 1])
    error = figure.add_subplot(grid[1, :])

    centre = float(first) if first is not None else full / 2
    low, high = max(0.0, centre - 16), min(float(full - 1), centre + 32)

    for axes, span in ((whole, (0, full - 1)), (near, (low, high))):
        for direction, colour in zip(directions, colours):
            order = np.argsort(direction.codes)
            codes, values = direction.codes[order], direction.levels[order]
            axes.step(codes, values, where="mid", color=colour, linewidth=1,
                      label=f"{direction.name}, {len(direction.missing)} levels not reached")
            shown = [level for level in direction.missing if span[0] <= level <= span[1]]
            if shown:
                axes.plot(shown, shown, "x", color=colour, markersize=6 if axes is near else 3)
            for position in direction.wrong:
                code = direction.codes[position + 1]
                if span[0] <= code <= span[1]:
                    axes.plot(code, direction.levels[position + 1], "o", markerfacecolor="none", color="tab:red",
                              markersize=8 if axes is near else 5)
        axes.plot(span, span, color="gray", linewidth=0.8, linestyle=":", label="level equal to the code")
        axes.set_xlim(span[0] - 0.5, span[1] + 0.5)
        axes.set_ylim(span[0] - 1, span[1] + 8)
        axes.set_xlabel("code")
        axes.set_ylabel("DAC level (LSB)")
        axes.grid(True, alpha=0.3)
    summary = (f"every level from 0 to {full - 1} reached rising and falling together" if not len(together)
               else f"{len(together)} levels not reached rising and falling together")
    figure.suptitle(f"{bits}-bit traversal under the {rule} rule: {summary}", fontsize=11)
    whole.set_title("every code", fontsize=10)
    near.set_title(f"codes {low:g} to {high:g} (x a level not reached, o a wrong-way step)", fontsize=10)
    near.legend(loc="upper left", fontsize=8)

    for direction, colour in zip(directions, colours):
        order = np.argsort(direction.codes)
        error.step(direction.codes[order], direction.levels[order] - direction.codes[order], where="mid",
                   color=colour, linewidth=1, label=direction.name)
    error.axhline(0, color="gray", linewidth=1)
    error.set_xlim(-0.5, full - 0.5)
    error.set_xlabel("code")
    error.set_ylabel("level less code (LSB)")
    error.set_title("DAC level less the code in each direction", fontsize=10)
    error.grid(True, alpha=0.3)
    error.legend(loc="upper left", fontsize=8)
    error.margins(y=0.15)
    figure.text(0.99, 0.005, f"from {source}", ha="right", va="bottom", fontsize=7, color="gray")
    _save(figure, out)
