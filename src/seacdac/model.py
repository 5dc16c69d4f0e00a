"""Behavioural model of the converter.

The set-and-down search runs on analog weights with a comparator offset and input-referred noise,
and its decisions go through the conversion mapping as raw words. A ramp gives the missing codes,
DNL and INL, and a coherent sine gives the ENOB.
"""

import math
from dataclasses import dataclass

import numpy as np

from seacdac import mapping, planner
from seacdac.errors import SeacdacError

RAMP_SAMPLES = 1 << 20
FFT_LENGTH = 1 << 13
AMPLITUDE_DBFS = -0.2
SEED = 1

LEAST_SAMPLES_A_CODE = 16

# Run the ramp past both ends of the input range by this much, plus the offset and six sigmas of
# the noise, so that the end codes are found whatever the offset.
RAMP_MARGIN_LSB = 4.0
NOISE_SIGMAS = 6.0

# Convert this many samples at once, so that a long ramp needs no more than some tens of megabytes.
BATCH = 1 << 16


@dataclass(frozen=True, eq=False)
class Converter:
    """A converter of an arranged array: weights in bit order, offset and noise sigma in LSB.

    The analog weights set the DAC levels of the search, and the calibrated ones are what the
    mapping credits. A plate stays up when the DAC level with it does not exceed the input plus
    the offset plus a fresh draw of the noise for each comparison.
    """

    bits: int
    steps: tuple
    analog: np.ndarray
    calibrated: np.ndarray
    offset: float = 0.0
    noise: float = 0.0

    def __post_init__(self):
        count = len(self.steps)
        for name in ("analog", "calibrated"):
            weights = np.asarray(getattr(self, name), dtype=float)
            if weights.shape != (count,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
                raise SeacdacError(f"the {name} weights must be {count} positive numbers of LSB")
            object.__setattr__(self, name, weights)
        if not math.isfinite(self.offset):
            raise SeacdacError(f"the offset must be a finite number of LSB, not {self.offset!r}")
        if not (math.isfinite(self.noise) and self.noise >= 0):
            raise SeacdacError(f"the noise must be a sigma of 0 LSB or more, not {self.noise!r}")

    @property
    def search_weights(self):
        return self.analog[[step.bit for step in self.steps]]

    def convert(self, inputs, generator=None):
        """(raw words in bit order, codes, over-range flags) of inputs in LSB, one conversion each."""
        decisions = decide(self.search_weights, inputs, self.offset, self.noise, generator)
        words = decisions[:, mapping.by_bit(self.steps)]
        _, codes, over = mapping.convert(words, self.calibrated, self.bits, self.steps)
        return words, codes, over


def converter(bits, steps, analog=None, calibrated=None, offset=0.0, noise=0.0):
    """A Converter whose weights default to the nominal ones, and the calibrated to the analog."""
    analog = mapping.nominal(steps) if analog is None else np.asarray(analog, dtype=float)
    calibrated = analog if calibrated is None else calibrated
    return Converter(bits, tuple(steps), analog, calibrated, float(offset), float(noise))


def decide(weights, inputs, offset=0.0, noise=0.0, generator=None):
    """Decisions (inputs, steps) of the set-and-down search on weights in search order.

    planner.search keeps only the credited sum, so we repeat its step here to keep the decisions,
    and a test holds the two equal. The noise needs a generator, and it is drawn for one step of
    every input at a time, in search order.
    """
    inputs = np.asarray(inputs, dtype=float).ravel() + offset
    if noise and generator is None:
        raise SeacdacError("noise needs a random generator")
    total = np.zeros(inputs.size)
    decisions = np.empty((inputs.size, len(weights)), dtype=bool)
    for position, weight in enumerate(weights):
        trial = total + weight
        seen = inputs + noise * generator.standard_normal(inputs.size) if noise else inputs
        np.less_equal(trial, seen, out=decisions[:, position])
        np.copyto(total, trial, where=decisions[:, position])
    return decisions


# Ramp histogram

@dataclass(frozen=True, eq=False)
class Ramp:
    """Code counts of a ramp of evenly spaced inputs, each at the middle of its own step."""

    start: float
    stop: float
    counts: np.ndarray

    @property
    def samples(self):
        return int(self.counts.sum())

    @property
    def step(self):
        return (self.stop - self.start) / self.samples

    @property
    def missing(self):
        return np.flatnonzero(self.counts == 0)

    def transitions(self):
        """Input in LSB where each code from 1 upwards begins, from the counts of the codes below it."""
        return self.start + self.step * np.cumsum(self.counts)[:-1]


def ramp_span(converter):
    margin = RAMP_MARGIN_LSB + abs(converter.offset) + NOISE_SIGMAS * converter.noise
    return -margin, float(1 << converter.bits) + margin


def ramp(converter, samples=RAMP_SAMPLES, generator=None):
    codes = 1 << converter.bits
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < LEAST_SAMPLES_A_CODE * codes:
        raise SeacdacError(f"a ramp needs a whole number of samples of at least {LEAST_SAMPLES_A_CODE} a code, "
                           f"{LEAST_SAMPLES_A_CODE * codes} for {converter.bits} bits, not {samples!r}")
    start, stop = ramp_span(converter)
    step = (stop - start) / samples
    counts = np.zeros(codes, dtype=np.int64)
    for first in range(0, samples, BATCH):
        inputs = start + (np.arange(first, min(first + BATCH, samples)) + 0.5) * step
        _, found, _ = converter.convert(inputs, generator)
        counts += np.bincount(found, minlength=codes)
    return Ramp(start, stop, counts)


def linearity(counts):
    """(DNL of codes 1 to n - 2, INL at the start of codes 1 to n - 1), both in LSB.

    The end codes take the ramp's overdrive, so they are left out. The DNL is each code's count
    over the mean count of codes 1 to n - 2, less one, which leaves out the gain. The INL is the
    sum of the DNL below each code, an end-point fit, 0 at the start of code 1 and of code n - 1.
    """
    counts = np.asarray(counts, dtype=float)
    inner = counts[1:-1]
    if inner.size < 2 or inner.mean() <= 0:
        raise SeacdacError("the ramp put no sample into the codes between the two end codes")
    dnl = inner / inner.mean() - 1
    return dnl, np.concatenate([[0.0], np.cumsum(dnl)])


def extremes(values, first_code):
    """(least, its code, greatest, its code) of values of consecutive codes; the lower code on a tie."""
    values = np.asarray(values, dtype=float)
    low, high = int(np.argmin(values)), int(np.argmax(values))
    return float(values[low]), first_code + low, float(values[high]), first_code + high


def worst(values, first_code):
    """(value, code) of the largest magnitude; the lower code on a tie."""
    values = np.asarray(values, dtype=float)
    position = int(np.argmax(np.abs(values)))
    return float(values[position]), first_code + position


# Spectrum

def default_cycles(length):
    """2 floor(N / 20) + 1, the odd count of cycles near N / 10."""
    return 2 * (length // 20) + 1


def level_lsb(bits, dbfs):
    """Sine amplitude in LSB of a level in dBFS, 0 dBFS spanning the whole input range."""
    if not (math.isfinite(dbfs) and dbfs <= 0):
        raise SeacdacError(f"the sine's level must be 0 dBFS or less, not {dbfs!r}")
    return (1 << (bits - 1)) * 10 ** (dbfs / 20)


def check_sine(bits, length, cycles, amplitude):
    if isinstance(length, bool) or not isinstance(length, int) or length < 64 or length & (length - 1):
        raise SeacdacError(f"the FFT length must be a power of two of 64 or more, not {length!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles % 2 == 0 or not 0 < cycles < length // 2:
        raise SeacdacError(f"the sine must run an odd number of cycles under {length // 2}, so that every "
                           f"sample falls on its own phase, not {cycles!r}")
    full = 1 << (bits - 1)
    if not (math.isfinite(amplitude) and 0 < amplitude <= full):
        raise SeacdacError(f"the amplitude must be above 0 and at most {full} LSB, the full scale, not {amplitude!r}")


def sine(bits, length, cycles, amplitude):
    check_sine(bits, length, cycles, amplitude)
    return (1 << (bits - 1)) + amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)


@dataclass(frozen=True, eq=False)
class Spectrum:
    """Single-sided power of each bin in dBFS, and the figures of the signal at bin cycles."""

    dbfs: np.ndarray
    cycles: int
    amplitude: float
    sinad_db: float
    enob: float
    sfdr_db: float
    spur_bin: int


def spectrum(codes, cycles, bits):
    """The Spectrum of codes of a coherent sine, with no window.

    Noise and distortion are every bin but DC and the signal's. The ENOB refers the SINAD to a
    full-scale sine, (SINAD - 1.76 dB + 20 log10(full scale / amplitude)) / 6.02 dB, with the
    amplitude measured in the signal's bin.
    """
    codes = np.asarray(codes, dtype=float)
    length = codes.size
    check_sine(bits, length, cycles, 1.0)
    full = float(1 << (bits - 1))
    power = np.abs(np.fft.rfft(codes)) ** 2 / length ** 2
    power[1:length // 2] *= 2
    signal = power[cycles]
    others = power.copy()
    others[[0, cycles]] = 0.0
    noise = others.sum()
    amplitude = math.sqrt(2 * signal)
    if amplitude < 1:
        raise SeacdacError(f"the codes hold no sine of 1 LSB or more in bin {cycles}")
    if noise <= 0:
        raise SeacdacError("the codes hold no noise, so there is no SINAD")
    sinad = 10 * math.log10(signal / noise)
    spur = int(np.argmax(others))
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(power / (full ** 2 / 2))
    return Spectrum(dbfs, cycles, amplitude, sinad, (sinad - 1.76 + 20 * math.log10(full / amplitude)) / 6.02,
                    10 * math.log10(signal / others[spur]), spur)


# Run

@dataclass(frozen=True, eq=False)
class Result:
    converter: Converter
    ramp: Ramp
    dnl: np.ndarray
    inl: np.ndarray
    walked: np.ndarray | None
    spectrum: Spectrum


def run(converter, ramp_samples=RAMP_SAMPLES, length=FFT_LENGTH, cycles=None, dbfs=AMPLITUDE_DBFS, seed=SEED):
    """The ramp, then the sine, from one generator of the seed.

    The planner's walk gives the missing codes of the weights when the model computes the same
    thing, with no noise and the mapping crediting the analog weights.
    """
    cycles = default_cycles(length) if cycles is None else cycles
    level = level_lsb(converter.bits, dbfs)
    check_sine(converter.bits, length, cycles, level)
    generator = np.random.default_rng(seed)
    histogram = ramp(converter, ramp_samples, generator)
    dnl, inl = linearity(histogram.counts)
    walked = None
    if converter.noise == 0 and np.array_equal(converter.analog, converter.calibrated):
        walked = planner.missing_codes(converter.search_weights, converter.bits)
    _, codes, _ = converter.convert(sine(converter.bits, length, cycles, level), generator)
    return Result(converter, histogram, dnl, inl, walked, spectrum(codes, cycles, converter.bits))


def report(result, source):
    adc = result.converter
    codes = 1 << adc.bits
    histogram = result.ramp
    figures = result.spectrum
    lines = [f"{adc.bits}-bit converter of {len(adc.steps)} capacitors ({source}), offset {adc.offset:+g} LSB, "
             f"noise {adc.noise:g} LSB rms a comparison",
             f"{'bit':>4}  {'label':>5}  {'analog':>10}  {'calibrated':>10}"]
    for step in adc.steps:
        lines.append(f"{step.bit:4d}  {step.label:>5}  {adc.analog[step.bit]:10.4f}  {adc.calibrated[step.bit]:10.4f}")
    lines.append(f"ramp: {histogram.samples} samples from {histogram.start:g} to {histogram.stop:g} LSB, "
                 f"{1 / histogram.step:.1f} a code")
    missing = histogram.missing
    lines.append(f"missing codes on the ramp ({len(missing)}): {planner.ranges(missing)}" if len(missing)
                 else "missing codes on the ramp: none")
    if result.walked is None:
        lines.append("missing codes by the planner's walk: not walked, as the model has noise or credits other "
                     "weights than the analog ones")
    else:
        lines.append(f"missing codes by the planner's walk ({len(result.walked)}): {planner.ranges(result.walked)}"
                     if len(result.walked) else "missing codes by the planner's walk: none")
        if not np.array_equal(result.walked, missing):
            lines.append(f"the ramp and the walk disagree: a tread shorter than the ramp's step of "
                         f"{histogram.step:.3g} LSB, or a code reached only beyond the input range")
    low, low_code, high, high_code = extremes(result.dnl, 1)
    lines.append(f"DNL of codes 1 to {codes - 2}: from {low:+.3f} LSB at code {low_code} to {high:+.3f} LSB at "
                 f"code {high_code}")
    low, low_code, high, high_code = extremes(result.inl, 1)
    lines.append(f"INL of codes 1 to {codes - 1}, end-point fit: from {low:+.3f} LSB at code {low_code} to "
                 f"{high:+.3f} LSB at code {high_code}")
    length = 2 * (figures.dbfs.size - 1)
    lines.append(f"sine: {length} samples, {figures.cycles} cycles, amplitude {figures.amplitude:.2f} LSB; "
                 f"SINAD {figures.sinad_db:.2f} dB, SFDR {figures.sfdr_db:.2f} dB (spur in bin {figures.spur_bin}), "
                 f"ENOB {figures.enob:.3f} bits")
    return lines


# Plots

@dataclass(frozen=True, eq=False)
class PlotData:
    """What the plots of seacdac model draw, all computed here so that the plots run no model code."""

    bits: int
    offset: float
    noise: float
    ramp_start: float
    ramp_stop: float
    ramp_samples: int
    transitions: np.ndarray
    missing: np.ndarray
    worst_dnl_code: int
    dnl: np.ndarray
    inl: np.ndarray
    dnl_extremes: tuple
    inl_extremes: tuple
    spectrum: Spectrum


def plot_data(result):
    adc, histogram = result.converter, result.ramp
    return PlotData(adc.bits, adc.offset, adc.noise, histogram.start, histogram.stop, histogram.samples,
                    histogram.transitions(), histogram.missing, worst(result.dnl, 1)[1], result.dnl, result.inl,
                    extremes(result.dnl, 1), extremes(result.inl, 1), result.spectrum)


# Command

def compute(arguments):
    """(Result, report lines) of the model that the command line describes."""
    bits, steps = mapping.table(arguments.design)
    analog = mapping.nominal(steps) if arguments.weights is None else mapping.read_weights(arguments.weights, steps)
    calibrated = None
    if arguments.mapping_weights is not None:
        calibrated = mapping.read_weights(arguments.mapping_weights, steps)
    adc = converter(bits, steps, analog, calibrated, arguments.offset, arguments.noise)
    result = run(adc, arguments.ramp_samples, arguments.fft_length, arguments.cycles, arguments.level,
                 arguments.seed)

    source = (f"analog weights {arguments.weights or 'nominal'}, mapping weights "
              f"{arguments.mapping_weights or 'the analog ones'}, seed {arguments.seed}")
    return result, report(result, source)
