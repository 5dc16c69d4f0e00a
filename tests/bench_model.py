"""Benchmark of the behavioural model, not a test: conversions a second over a million samples.

Run it as .venv/bin/python tests/bench_model.py from the project's root; it prints each run's rate.
"""

import argparse
import time

import numpy as np

from seacdac import mapping, model


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=1_000_000, help="conversions a run")
    parser.add_argument("--runs", type=int, default=3, help="runs, each timed on its own")
    parser.add_argument("--offset", type=float, default=0.3, help="comparator offset in LSB")
    parser.add_argument("--noise", type=float, default=0.5, help="comparator noise in LSB rms")
    parser.add_argument("--design", default="design/sar10.toml", help="design file of the weights")
    arguments = parser.parse_args()

    bits, steps = mapping.table(arguments.design)
    for noise in (0.0, arguments.noise):
        converter = model.converter(bits, steps, offset=arguments.offset, noise=noise)
        for run in range(1, arguments.runs + 1):
            start = time.perf_counter()
            histogram = model.ramp(converter, arguments.samples, np.random.default_rng(run))
            seconds = time.perf_counter() - start
            print(f"noise {noise:g} LSB, run {run}: {histogram.samples} conversions in {seconds:.3f} s, "
                  f"{histogram.samples / seconds:,.0f} a second")


if __name__ == "__main__":
    main()
