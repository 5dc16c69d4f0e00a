"""Weights of sar_core with the bench's time step and window against the finer ones it had before.

The bench read each level over the last 1 ns of a word with steps of at most 0.5 ns until commit
ddbe1f4, which took 2 ns for both. For each corner and mismatch draw the script runs the bench both
ways on the same netlist and header, and prints the largest difference of a weight and each run's
seconds.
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


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def measure(netlist, header, folder, step_ns, window_ns):
    weights.STEP_NS, weights.WINDOW_NS = step_ns, window_ns
    try:
        start = time.monotonic()
        result = weights.measure(netlist, "sar_core", header, folder)
        labels = {step.bit: step.label for step in result.steps}
        return result.weights, time.monotonic() - start, [labels[bit] for bit in range(len(labels))]
    finally:
        weights.STEP_NS, weights.WINDOW_NS = COARSE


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

    runner = load(ROOT / "tests/ngspice_run.py")
    lines = [f"{'case':<14}  {'largest difference LSB':>22}  {'of':>4}  {'fine s':>6}  {'coarse s':>8}"]
    try:
        for name, header in cases(runner, folder):
            fine, fine_s, labels = measure(arguments.netlist, header, folder / "fine", *FINE)
            coarse, coarse_s, _ = measure(arguments.netlist, header, folder / "coarse", *COARSE)
            difference = coarse - fine
            worst = int(abs(difference).argmax())
            lines.append(f"{name:<14}  {difference[worst]:+22.5f}  {labels[worst]:>4}  {fine_s:6.1f}  {coarse_s:8.1f}")
    except SeacdacError as error:
        print(f"weights_step: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
