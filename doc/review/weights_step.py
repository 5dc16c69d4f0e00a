"""Weights of sar_core with the bench's time step, window and waits against finer steps and longer waits.

The bench read each level over the last 1 ns of a word with steps of at most 0.5 ns until commit
ddbe1f4, which took 2 ns for both. Its waits after each word grew when seacdac size made the drivers
narrower. For each corner and mismatch draw the script runs the bench three ways on the same netlist
and header, as it is, with the finer step and window, and with waits of 300, 400 and 600 ns, and
prints the largest difference of a weight from each and each run's seconds.
"""

import argparse
import importlib.util
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from seacdac import weights  # noqa: E402
from seacdac.errors import SeacdacError  # noqa: E402

# Corners at their nominal models, then mismatch draws at tt by seed.
CORNERS = ("tt", "ss_3v0_125c", "ff_3v6_m40c")
DRAWS = (1, 2, 3, 4)

# (largest step, window) in ns
FINE = (0.5, 1.0)
COARSE = (weights.STEP_NS, weights.WINDOW_NS)

# waits after a step, a swap and a capacitor raised alone, in ns
BENCH_WAITS = (weights.SETTLE_NS, weights.SWAP_SETTLE_NS, weights.ALONE_SETTLE_NS)
LONG_WAITS = (300.0, 400.0, 600.0)


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def measure(netlist, header, folder, step_ns, window_ns, waits=BENCH_WAITS):
    weights.STEP_NS, weights.WINDOW_NS = step_ns, window_ns
    weights.SETTLE_NS, weights.SWAP_SETTLE_NS, weights.ALONE_SETTLE_NS = waits
    try:
        start = time.monotonic()
        result = weights.measure(netlist, "sar_core", header, folder)
        labels = {step.bit: step.label for step in result.steps}
        return result.weights, time.monotonic() - start, [labels[bit] for bit in range(len(labels))]
    finally:
        weights.STEP_NS, weights.WINDOW_NS = COARSE
        weights.SETTLE_NS, weights.SWAP_SETTLE_NS, weights.ALONE_SETTLE_NS = BENCH_WAITS


def cases(runner, folder):
    """(name, header file) of every corner and draw."""
    found = []
    for name, text in [(corner, runner.header(corner)) for corner in CORNERS] + \
                      [(f"tt, draw {seed}", runner.header("tt", seed=seed, mismatch=True)) for seed in DRAWS]:
        header = folder / f"{name.replace(', ', '_').replace(' ', '_')}.spice"
        header.write_text(text)
        found.append((name, header))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="rendered netlist of sar_core, such as build/netlists/sar_core.spice")
    parser.add_argument("--folder", type=Path, help="run folder (default: a new one under build/review)")
    arguments = parser.parse_args()
    folder = arguments.folder
    if folder is None:
        (ROOT / "build/review").mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="weights-step-", dir=ROOT / "build/review"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    runner = load(ROOT / "tests/ngspice_run.py")
    lines = [f"{'case':<14}  {'from fine LSB':>13}  {'of':>4}  {'from long LSB':>13}  {'of':>4}  {'bench s':>7}  "
             f"{'fine s':>6}  {'long s':>6}"]
    try:
        for name, header in cases(runner, folder):
            fine, fine_s, labels = measure(arguments.netlist, header, folder / "fine", *FINE)
            coarse, coarse_s, _ = measure(arguments.netlist, header, folder / "coarse", *COARSE)
            long, long_s, _ = measure(arguments.netlist, header, folder / "long", *COARSE, LONG_WAITS)
            step = coarse - fine
            wait = coarse - long
            worst_step, worst_wait = int(abs(step).argmax()), int(abs(wait).argmax())
            lines.append(f"{name:<14}  {step[worst_step]:+13.5f}  {labels[worst_step]:>4}  {wait[worst_wait]:+13.5f}  "
                         f"{labels[worst_wait]:>4}  {coarse_s:7.1f}  {fine_s:6.1f}  {long_s:6.1f}")
    except SeacdacError as error:
        print(f"weights_step: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
