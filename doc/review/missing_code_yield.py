"""Yield of mismatch draws of the 10-bit redundant array by the r_k test and by missing codes after rounding."""

import argparse
import sys

import numpy as np

# Unit counts in search order, and the terminating unit that is sampled with the binary units.
UNITS = np.array([512, 256, 128, 64, 32, 16, 16, 8, 4, 2, 1], dtype=float)
TERMINATOR = 1.0
CODES = 1024
GRID = 1 / 64
DRAWS = 4000
SEED = 20240
SIGMAS = (0.001, 0.005, 0.01, 0.02)
REDUNDANCY_DRAWS = 200_000


class ReviewError(Exception):
    pass


def redundancy(weights):
    """r_k = 1 + (sum of the later weights) - w_k for every step in search order."""
    weights = np.asarray(weights, dtype=float)
    later = np.cumsum(weights[::-1])[::-1] - weights
    return 1 + later - weights


def passes_redundancy(weights, codes=CODES):
    """The first design's test: every r_k at 0 or more and the weights adding up to at least codes - 1, row by row."""
    weights = np.asarray(weights, dtype=float)
    rows = np.atleast_2d(weights)
    later = np.cumsum(rows[:, ::-1], axis=1)[:, ::-1] - rows
    passed = np.all(1 + later - rows >= 0, axis=1) & (rows.sum(axis=1) >= codes - 1)
    return bool(passed[0]) if weights.ndim == 1 else passed


def produced_codes(weights, spans, codes=CODES, grid=GRID):
    """For each row of weights, which codes some input in [0, span] gives after the kept weights are added, rounded and clipped."""
    weights = np.atleast_2d(np.asarray(weights, dtype=float))
    spans = np.atleast_1d(np.asarray(spans, dtype=float))
    if weights.ndim != 2 or weights.shape[1] == 0 or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ReviewError("weights must be lists of positive numbers in search order")
    if spans.shape != (weights.shape[0],) or not np.all(np.isfinite(spans)) or np.any(spans <= 0):
        raise ReviewError("there must be one positive input span for each weight list")
    if not 0 < grid < weights.min():
        raise ReviewError(f"the input grid {grid} must be finer than the smallest weight {weights.min()}")

    count = int(np.ceil(spans.max() / grid)) + 1
    inputs = spans[:, None] * np.linspace(0.0, 1.0, count)[None, :]
    total = np.zeros_like(inputs)
    for weight in weights.T:
        step = weight[:, None]
        total += np.where(total + step <= inputs, step, 0.0)

    code = np.clip(np.floor(total + 0.5).astype(np.int64), 0, codes - 1)
    code += codes * np.arange(weights.shape[0])[:, None]
    return np.bincount(code.ravel(), minlength=codes * weights.shape[0]).reshape(-1, codes) > 0


def missing_codes(weights, span, codes=CODES, grid=GRID):
    return np.flatnonzero(~produced_codes(weights, [span], codes, grid)[0])


def draw(sigma, generator):
    """Area law: a weight of n units errs with a sigma of sigma * sqrt(n) units."""
    if not np.isfinite(sigma) or sigma < 0:
        raise ReviewError(f"unit sigma must be zero or more, got {sigma}")
    weights = UNITS + sigma * np.sqrt(UNITS) * generator.standard_normal(UNITS.size)
    terminator = TERMINATOR + sigma * generator.standard_normal()
    return weights, terminator


def span(weights, terminator):
    """Full-scale input in LSB: the binary units and the terminator hold the sample, the 16r does not."""
    return weights.sum() - weights[6] + terminator


def yields(sigma, draws, grid, batch=32):
    generator = np.random.default_rng(SEED)
    samples = [draw(sigma, generator) for _ in range(draws)]
    by_redundancy = sum(passes_redundancy(weights) for weights, _ in samples)
    by_codes = 0
    for first in range(0, draws, batch):
        rows = samples[first:first + batch]
        weights = np.array([weights for weights, _ in rows])
        spans = np.array([span(weights, terminator) for weights, terminator in rows])
        by_codes += int(produced_codes(weights, spans, grid=grid).all(axis=1).sum())
    return by_redundancy, by_codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--grid", type=float, default=GRID, help="input step in LSB")
    parser.add_argument("--sigma", type=float, nargs="*", default=SIGMAS, help="unit sigmas as fractions")
    arguments = parser.parse_args(argv)
    if arguments.draws < 1:
        parser.error("--draws must be 1 or more")

    one = UNITS.copy()
    one[-1] = 1.003
    print(f"1 at 1.003: r_k of the 1 {redundancy(one)[-1]:+.3f}, "
          f"missing codes {len(missing_codes(one, span(one, TERMINATOR), grid=arguments.grid))}")
    generator = np.random.default_rng(SEED)
    errors = generator.standard_normal((REDUNDANCY_DRAWS, UNITS.size)) * np.sqrt(UNITS) * 0.01
    share = passes_redundancy(UNITS + errors).mean()
    print(f"r_k yield over {REDUNDANCY_DRAWS} draws at a unit sigma of 1%: {share * 100:.3f}%")
    print(f"{arguments.draws} draws a sigma, seed {SEED}, input grid {arguments.grid:g} LSB")
    print("unit sigma  r_k yield  no-missing-code yield  draws with missing codes")
    for sigma in arguments.sigma:
        try:
            by_redundancy, by_codes = yields(sigma, arguments.draws, arguments.grid)
        except ReviewError as error:
            print(f"missing_code_yield: {error}", file=sys.stderr)
            return 1
        print(f"{sigma * 100:9.1f}%  {by_redundancy / arguments.draws * 100:8.2f}%  "
              f"{by_codes / arguments.draws * 100:20.1f}%  {arguments.draws - by_codes:24d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
