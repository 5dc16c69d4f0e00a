"""Benchmark of the planner, not a test: the 10-bit coverage walk over 1,000 mismatch draws.

Run it as .venv/bin/python tests/bench_planner.py from the project's root; it prints the time of each run.
"""

import argparse
import time

from seacdac import planner


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=1000, help="mismatch draws a run")
    parser.add_argument("--runs", type=int, default=3, help="runs, each timed on its own")
    parser.add_argument("--unit-sigma", type=float, default=0.005, help="sigma of one unit capacitor")
    arguments = parser.parse_args()

    bits, steps = planner.propose(10, 16)
    weights = planner.nominal(steps)
    for run in range(1, arguments.runs + 1):
        start = time.perf_counter()
        share, lost = planner.mismatch_yield(steps, bits, weights, arguments.unit_sigma, arguments.draws)
        seconds = time.perf_counter() - start
        print(f"run {run}: {arguments.draws} draws at a unit sigma of {arguments.unit_sigma:g}, "
              f"yield {share:.1%}, {seconds:.2f} s")


if __name__ == "__main__":
    main()
