"""The comparator's input-referred offset: its hand estimate, and the samples of a signoff run.

Each pair adds its coefficient over the square root of one side's gate area. The
loads and the latch input pair reach the input through the preamplifier gain. The
latch's cross-coupled pairs are left out, since they act only once the input
pair has split the latch. A signoff run's values.csv holds only the sigma that
signoff judged, so we read each sample from its run.log and require their sigma
to agree with that one.
"""

import csv
import math
import re
from pathlib import Path

import numpy as np

from seacdac import files
from seacdac.errors import SeacdacError

RUN_COMMAND = "signoff sim signoff/sar_core.toml offset --corner tt --samples 40"
SIGMA_ROW = "offset_sigma"
BENCH = "offset"
COLUMNS = ("row", "where", "value", "unit", "netlist")
WHERE = re.compile(r"^(?P<corner>\w+), sigma of (?P<count>\d+) samples$")
SAMPLE_LINE = re.compile(r"^vos_mv\s*=")
SAMPLE_VALUE = re.compile(r"^vos_mv\s*=\s*(\S+)\s*$")
NETLISTS = {"layout": "extracted", "schematic": "schematic"}

# The run logs print six significant digits, from which signoff takes its sigma as well.
AGREE_RELATIVE = 1e-6


# Hand estimate

def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SeacdacError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def _pair(table, role, coefficient_mv_um):
    try:
        device = table["device"][role]
    except (KeyError, TypeError):
        raise SeacdacError(f"the design has no device {role}") from None
    area = _positive(device.get("w"), f"device.{role}.w") * _positive(device.get("l"), f"device.{role}.l")
    return coefficient_mv_um / math.sqrt(area)


def estimate(table, gain, nfet_pair_mv_um, pfet_pair_mv_um):
    """Sigma of each share and of the whole, in mV, keyed input, load, latch_input and total."""
    gain = _positive(gain, "the preamplifier gain")
    nfet = _positive(nfet_pair_mv_um, "the nfet pair coefficient")
    pfet = _positive(pfet_pair_mv_um, "the pfet pair coefficient")
    shares = {
        "input": _pair(table, "input", nfet),
        "load": _pair(table, "load", pfet) / gain,
        "latch_input": _pair(table, "latch_input", nfet) / gain,
    }
    shares["total"] = math.sqrt(sum(share ** 2 for share in shares.values()))
    return shares


# Signoff run

def _read_run_file(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise SeacdacError(f"{path}: cannot read the {what} ({error.strerror}), which '{RUN_COMMAND}' writes") from None


def read_run(folder, row=SIGMA_ROW, bench=BENCH):
    """Offsets in mV of every sample of one signoff run, checked against its sigma."""
    folder = Path(folder)
    values_path = folder / "values.csv"
    reader = csv.DictReader(_read_run_file(values_path, "signoff values").splitlines())
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise SeacdacError(f"{values_path}: no column {missing[0]}")
    rows = [entry for entry in reader if entry["row"] == row]
    if len(rows) != 1:
        raise SeacdacError(f"{values_path}: {len(rows)} rows {row}, where one was expected")
    entry = rows[0]
    if None in entry.values() or None in entry:
        raise SeacdacError(f"{values_path}: the row {row} has a wrong number of fields")
    where = WHERE.match(entry["where"])
    if not where:
        raise SeacdacError(f"{values_path}: the row {row} is at {entry['where']!r}, not at a corner's sigma of samples")
    if entry["unit"] != "mV":
        raise SeacdacError(f"{values_path}: the row {row} is in {entry['unit']!r}, not in mV")
    if entry["netlist"] not in NETLISTS:
        raise SeacdacError(f"{values_path}: the row {row} is on the netlist {entry['netlist']!r}, "
                           f"not one of {', '.join(NETLISTS)}")
    sigma = files.number(entry["value"], f"{values_path}: {row}")
    corner, count = where["corner"], int(where["count"])
    if count < 2:
        raise SeacdacError(f"{values_path}: {count} samples are too few for a sigma")

    runs = folder / bench
    expected = {f"{corner}_sample_{index}" for index in range(1, count + 1)}
    found = {path.name for path in runs.glob(f"{corner}_sample_*")}
    if found != expected:
        extra = sorted(found - expected)
        lacking = sorted(expected - found, key=lambda name: int(name.rpartition("_")[2]))
        detail = f"no folder {lacking[0]}" if lacking else f"an extra folder {extra[0]}"
        raise SeacdacError(f"{runs}: {len(found)} sample folders for {count} samples, {detail}")

    samples = []
    for index in range(1, count + 1):
        log = runs / f"{corner}_sample_{index}" / "run.log"
        lines = [line for line in _read_run_file(log, "sample log").splitlines() if SAMPLE_LINE.match(line)]
        if len(lines) != 1:
            raise SeacdacError(f"{log}: {len(lines)} lines vos_mv, where one was expected")
        value = SAMPLE_VALUE.match(lines[0])
        samples.append(files.number(value.group(1) if value else lines[0], f"{log}: vos_mv"))
    samples = np.array(samples)

    measured = float(np.std(samples, ddof=1))
    if not math.isclose(measured, sigma, rel_tol=AGREE_RELATIVE):
        raise SeacdacError(f"{folder}: the samples give sigma {measured:.6g} mV, where values.csv has {sigma:.6g} mV")
    return {"samples": samples, "sigma_mv": sigma, "corner": corner, "netlist": NETLISTS[entry["netlist"]]}
