"""Sizing of the CDAC unit, the comparator input pair and the CDAC's switches from measurements.

`seacdac size` reads the fits of `seacdac match`, the switches' on-resistance of `seacdac switch`,
and the weights and the input pair's offset target of `seacdac plan`. It takes the smallest MIM unit
whose mismatch keeps the plan free of missing codes and whose kT/C noise stays small against the
quantization noise, the input pair's polarity and W for the target, and the widths of the switches
per unit of weight from their budgets. It writes the design file that the templates and the
layout read.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seacdac import design as design_file
from seacdac import files, planner
from seacdac import matching as matching_file
from seacdac import switch as switch_file
from seacdac.cdac import SWITCH
from seacdac.comparator import DEVICES, IBIAS_UA
from seacdac.errors import SeacdacError

GENERATOR = "seacdac size"
UNIT_MODEL = design_file.UNIT_MODEL
PAIR_MODELS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
PAIR_L_UM = 1.0
VDD = 3.3

# Grid of a finger's width, in um.
FINGER_GRID_UM = 0.5

UNIT_STEP_UM = 0.5

# Least yield, per thousand draws.
YIELD_PER_MILLE = 999

# Largest kT/C share of the quantization noise.
NOISE_SHARE = 0.25

# Judge kT/C noise at the ss_3v0_125c corner, where the temperature is highest and the LSB smallest.
# The pair's headroom takes its supply too.
CORNER_VDD = 3.0
CORNER_TEMPERATURE_C = 125.0

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS_K = 273.15

# Least tail headroom of the input pair. It is the tail's saturation voltage with about 0.1 V of
# margin, a design choice and not a figure of the kit.
TAIL_HEADROOM_V = 0.3

# Headroom and unit sizes are sums of decimal figures, so compare them with this allowance.
ROUNDING = 1e-9

# Settling of the top plate through the drivers after a switching, in ns
CLOCK_AFTER_SWITCHING_NS = 280.0
COMPARATOR_NS = 100.0
DELAY_AND_LOGIC_NS = 20.0
SETTLED_LSB = 0.1

# Tracking of a full-scale sine at the Nyquist frequency through the input gates
SAMPLE_RATE_HZ = 200e3
SAMPLED_ERROR_LSB = 0.5

SWITCH_MARGIN = 3.0
SWITCH_GRID_UM = 0.005


@dataclass(frozen=True)
class PairFit:
    model: str
    avt_mv_um: float
    vgs_v: float


@dataclass(frozen=True)
class UnitFit:
    minimum_um: float
    largest_um: float
    ratio_pct_um: float
    area_ff_per_um2: float
    perimeter_ff_per_um: float
    corner_ff: float


@dataclass(frozen=True)
class Matching:
    pairs: dict
    unit: UnitFit


@dataclass(frozen=True)
class Plan:
    bits: int
    steps: tuple
    draws: int
    seed: int
    grid: float
    offset_target_mv: float


@dataclass(frozen=True)
class UnitTrial:
    size_um: float
    sigma: float
    passing: int
    draws: int
    capacitance_ff: float
    array_pf: float
    noise_uv: float
    passes: bool


@dataclass(frozen=True)
class SwitchFit:
    section: str
    temperature_c: float
    vdd_v: float
    l_um: float
    nfet_ohm_um: float
    pfet_ohm_um: float
    input_ohm_um: float
    input_worst_v: float


@dataclass(frozen=True)
class SwitchBudget:
    ohm_um: float
    budget_ns: float
    aim_ns: float
    unit_w_um: float
    obtained_ns: float


@dataclass(frozen=True)
class Switches:
    window_ns: float
    step_lsb: int
    time_constants: float
    up: SwitchBudget
    down: SwitchBudget
    input: SwitchBudget
    capacitance_ff: float
    former_um: tuple
    sized_um: tuple


@dataclass(frozen=True)
class PairOption:
    model: str
    avt_mv_um: float
    width_um: float
    area_um2: float
    headroom_v: float
    qualifies: bool


# Matching data

def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (positive and value <= 0):
        raise SeacdacError(f"{where} is {value!r}, not a {'positive ' if positive else ''}number")
    return float(value)


def _table(parent, key, where):
    value = parent.get(key) if isinstance(parent, dict) else None
    if not isinstance(value, dict):
        raise SeacdacError(f"{where}: no {key}")
    return value


def _points(entry, where):
    points = entry.get("points")
    if not isinstance(points, list) or not points:
        raise SeacdacError(f"{where}: no measured points")
    for position, point in enumerate(points, start=1):
        if not isinstance(point, dict):
            raise SeacdacError(f"{where}: point {position} is {point!r}, not a table")
        for key in ("w_um", "l_um"):
            _number(point.get(key), f"{where}: {key} of point {position}")
    return points


def _pair_fit(devices, model, path):
    where = f"{path}: {model}"
    entry = _table(devices, model, f"{path}: devices")
    avt = _number(entry.get("pair_avt_mv_um"), f"{where}: pair_avt_mv_um")
    points = [point for point in _points(entry, where) if abs(point["l_um"] - PAIR_L_UM) < ROUNDING]
    if not points:
        raise SeacdacError(f"{where}: no point at L = {PAIR_L_UM:g} um, so no Vgs for the pair's headroom")
    widest = max(points, key=lambda point: point["w_um"])
    vgs = _number(widest.get("vgs_v"), f"{where}: vgs_v at W = {widest['w_um']:g} um")
    return PairFit(model, avt, vgs)


def _unit_fit(capacitors, path):
    where = f"{path}: {UNIT_MODEL}"
    entry = _table(capacitors, UNIT_MODEL, f"{path}: capacitors")
    values = {key: _number(entry.get(key), f"{where}: {key}", positive)
              for key, positive in (("generator_minimum_um", True), ("ratio_ac_pct_um", True),
                                    ("area_ff_per_um2", True), ("perimeter_ff_per_um", False),
                                    ("corner_ff", False))}

    # Take the side of the largest measured area, so that the fit is never used past it.
    largest = math.sqrt(max(point["w_um"] * point["l_um"] for point in _points(entry, where)))
    return UnitFit(values["generator_minimum_um"], largest, values["ratio_ac_pct_um"], values["area_ff_per_um2"],
                   values["perimeter_ff_per_um"], values["corner_ff"])


def read_matching(path):
    """The pair fits of both polarities and the MIM unit's fit, from `seacdac match`."""
    path = Path(path)
    table = matching_file.read_table(path)
    devices = _table(table, "devices", str(path))
    pairs = {model: _pair_fit(devices, model, path) for model in PAIR_MODELS}
    return Matching(pairs, _unit_fit(_table(table, "capacitors", str(path)), path))


# Switch data

def read_switch(path, length_um=SWITCH["l"]):
    """The on-resistance of the drivers and of the input gate, from `seacdac switch`."""
    path = Path(path)
    table = switch_file.read_table(path)
    drivers = _table(table, "drivers", str(path))
    gate = _table(table, "input_gate", str(path))
    section = table.get("section")
    if not isinstance(section, str) or not section:
        raise SeacdacError(f"{path}: section is {section!r}, not the name of a section of the kit's library")
    fit = SwitchFit(
        section,
        _number(table.get("temperature_c"), f"{path}: temperature_c", positive=False),
        _number(table.get("vdd_v"), f"{path}: vdd_v"),
        _number(table.get("l_um"), f"{path}: l_um"),
        _number(_table(drivers, switch_file.NFET, f"{path}: drivers").get("ohm_um"),
                f"{path}: {switch_file.NFET} driver ohm_um"),
        _number(_table(drivers, switch_file.PFET, f"{path}: drivers").get("ohm_um"),
                f"{path}: {switch_file.PFET} driver ohm_um"),
        _number(gate.get("ohm_um"), f"{path}: input_gate ohm_um"),
        _number(gate.get("worst_input_v"), f"{path}: input_gate worst_input_v", positive=False),
    )
    if not 0 <= fit.input_worst_v <= fit.vdd_v:
        raise SeacdacError(f"{path}: the input gate's worst input of {fit.input_worst_v:g} V lies outside 0 V "
                           f"to vdd, {fit.vdd_v:g} V")
    if abs(fit.l_um - length_um) > ROUNDING:
        raise SeacdacError(f"{path}: measured at L = {fit.l_um:g} um, where the switches have L = {length_um:g} um")
    return fit


# Plan

def read_plan(path):
    """The plan's steps, the draws, seed and grid of its yield, and the input pair's offset target."""
    plan, comparator, bits, steps = planner.read_plan_file(path)
    draws, seed = plan["draws"], plan["seed"]
    if isinstance(draws, bool) or not isinstance(draws, int) or draws < 1:
        raise SeacdacError(f"{path}: [plan] draws is {draws!r}, not a whole number of 1 or more")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise SeacdacError(f"{path}: [plan] seed is {seed!r}, not a whole number of 0 or more")
    grid = _number(plan["grid_lsb"], f"{path}: [plan] grid_lsb")
    target = _number(comparator["pair_offset_target_mv"], f"{path}: [comparator] pair_offset_target_mv")
    return Plan(bits, steps, draws, seed, grid, target)


# Unit

def unit_sizes(fit):
    """Square sides from the generator's minimum to the largest measured one, in steps of UNIT_STEP_UM."""
    count = math.floor((fit.largest_um - fit.minimum_um) / UNIT_STEP_UM + ROUNDING) + 1
    if count < 1:
        raise SeacdacError(f"the largest measured {UNIT_MODEL} unit, {fit.largest_um:g} um, is under the "
                           f"generator's minimum of {fit.minimum_um:g} um")
    return [round(fit.minimum_um + index * UNIT_STEP_UM, 6) for index in range(count)]


def unit_sigma(ratio_pct_um, size_um):
    """Relative sigma of one unit, the fit's sigma of a ratio of two units over sqrt(2)."""
    return ratio_pct_um / size_um / math.sqrt(2) / 100


def unit_capacitance(fit, size_um):
    return fit.area_ff_per_um2 * size_um ** 2 + fit.perimeter_ff_per_um * 4 * size_um + fit.corner_ff


def array_units(steps):
    """Units on the top plate, the plan's weights and the terminating unit."""
    return sum(step.weight for step in steps) + 1


def noise(capacitance_pf, temperature_c=CORNER_TEMPERATURE_C):
    """kT/C noise in uV rms."""
    return math.sqrt(BOLTZMANN * (temperature_c + ZERO_CELSIUS_K) / (capacitance_pf * 1e-12)) * 1e6


def noise_limit(bits, vdd=CORNER_VDD):
    """NOISE_SHARE of the quantization noise LSB / sqrt(12), in uV."""
    return NOISE_SHARE * vdd / (1 << bits) / math.sqrt(12) * 1e6


def yield_met(passing, draws):
    """Whether passing draws of draws reach YIELD_PER_MILLE, compared in whole counts."""
    return 1000 * passing >= YIELD_PER_MILLE * draws


def try_unit(fit, plan, size_um):
    capacitance = unit_capacitance(fit, size_um)
    if capacitance <= 0:
        raise SeacdacError(f"the capacitance fit gives {capacitance:g} fF for a {size_um:g} um unit")
    array = array_units(plan.steps) * capacitance / 1000
    rms = noise(array)

    sigma = unit_sigma(fit.ratio_pct_um, size_um)
    _, missing = planner.mismatch_yield(plan.steps, plan.bits, planner.nominal(plan.steps), sigma, plan.draws,
                                        plan.seed, plan.grid)
    passing = int(np.count_nonzero(missing == 0))
    return UnitTrial(size_um, sigma, passing, plan.draws, capacitance, array, rms,
                     yield_met(passing, plan.draws) and rms < noise_limit(plan.bits))


def choose_unit(fit, plan):
    """(chosen trial, every trial) walking the sizes upward to the first that meets both limits."""
    trials = []
    for size in unit_sizes(fit):
        trials.append(try_unit(fit, plan, size))
        if trials[-1].passes:
            return trials[-1], trials

    best = max(trials, key=lambda trial: trial.passing)
    quietest = min(trials, key=lambda trial: trial.noise_uv)
    raise SeacdacError(f"no {UNIT_MODEL} unit from {trials[0].size_um:g} um to {trials[-1].size_um:g} um meets "
                       f"both limits. The best yield is {best.passing} of {best.draws} draws at {best.size_um:g} um, "
                       f"where {YIELD_PER_MILLE / 10:g} % is needed, and the least kT/C noise is "
                       f"{quietest.noise_uv:.1f} uV at {quietest.size_um:g} um, against "
                       f"{noise_limit(plan.bits):.1f} uV")


# Input pair

def pair_offset(avt_mv_um, width_um, length_um):
    return avt_mv_um / math.sqrt(width_um * length_um)


def pair_width(avt_mv_um, target_mv, length_um=PAIR_L_UM, fingers=DEVICES["input"]["nf"]):
    """Width of one side of the pair, split into two halves of `fingers` fingers each."""
    if length_um < PAIR_L_UM:
        raise SeacdacError(f"input pair L of {length_um:g} um is under the {PAIR_L_UM:g} um floor")
    area = (avt_mv_um / target_mv) ** 2
    finger = area / length_um / (2 * fingers)

    # Allow for rounding of the division, so a width exactly on the grid stays there.
    finger = math.ceil(finger / FINGER_GRID_UM * (1 - 1e-12)) * FINGER_GRID_UM
    width = finger * 2 * fingers
    if pair_offset(avt_mv_um, width, length_um) > target_mv * (1 + 1e-9):
        raise SeacdacError(f"input pair W of {width:g} um misses the {target_mv:g} mV target")
    return width


def headroom(fit, vdd=CORNER_VDD):
    """Voltage left for the tail with the gates at vcm = vdd / 2."""
    common = vdd / 2
    if fit.model.startswith("nfet"):
        return common - fit.vgs_v
    return vdd - common - fit.vgs_v


def pair_option(fit, target_mv):
    width = pair_width(fit.avt_mv_um, target_mv)
    room = headroom(fit)
    return PairOption(fit.model, fit.avt_mv_um, width, width * PAIR_L_UM, room,
                      room >= TAIL_HEADROOM_V - ROUNDING)


def choose_pair(options):
    """The qualifying option with the smaller gate area, the first on a tie."""
    qualifying = [option for option in options if option.qualifies]
    if not qualifying:
        found = ", ".join(f"{option.model} {option.headroom_v:.3g} V" for option in options)
        raise SeacdacError(f"no input pair has {TAIL_HEADROOM_V:g} V of tail headroom at vdd {CORNER_VDD:g} V "
                           f"({found})")
    chosen = min(qualifying, key=lambda option: option.area_um2)
    template = DEVICES["input"]["model"]
    if chosen.model != template:
        raise SeacdacError(f"the {chosen.model} pair has the smaller gate area, but the comparator template's "
                           f"preamplifier is an NMOS pair in {template} and cannot build it")
    return chosen


# Switches

def loop_time_constant(ohm_um, capacitance_ff, unit_w_um):
    """r C_unit / w in ns, the time constant of every bit whose switches scale with its weight."""
    return ohm_um / unit_w_um * capacitance_ff * 1e-6


def unit_width(ohm_um, capacitance_ff, aim_ns):
    """The narrowest width per unit on the grid whose time constant is at most aim_ns."""
    exact = loop_time_constant(ohm_um, capacitance_ff, 1.0) / aim_ns

    # Allow for rounding of the division, so a width exactly on the grid stays there.
    return round(math.ceil(exact / SWITCH_GRID_UM * (1 - 1e-12)) * SWITCH_GRID_UM, 6)


def switch_budget(budget_ns, ohm_um, capacitance_ff):
    aim = budget_ns / SWITCH_MARGIN
    width = unit_width(ohm_um, capacitance_ff, aim)
    return SwitchBudget(ohm_um, budget_ns, aim, width, loop_time_constant(ohm_um, capacitance_ff, width))


def settling_budget(bits):
    """(window in ns, largest step in LSB, time constants, budget in ns) of the drivers."""
    window = CLOCK_AFTER_SWITCHING_NS - COMPARATOR_NS - DELAY_AND_LOGIC_NS
    step = 1 << (bits - 1)
    count = math.log(step / SETTLED_LSB)
    return window, step, count, window / count


def tracking_budget(bits, sample_rate_hz=SAMPLE_RATE_HZ):
    """The input gates' largest time constant in ns.

    A full-scale sine of amplitude A at the Nyquist frequency moves at most pi fs A, and one LSB is
    2 A / 2^bits, so a delay tau moves the sample by tau pi fs 2^bits / 2 LSB.
    """
    return SAMPLED_ERROR_LSB * 2 / ((1 << bits) * math.pi * sample_rate_hz) * 1e9


def bank_width(steps, input_unit_w, up_unit_w, down_unit_w):
    """(input gates, drivers) in um of thick-oxide width, each device at least MINIMUM_FINGER_UM wide.

    As the template draws them, every capacitor but the redundant one and the terminating unit have
    an nfet and a pfet input gate, every capacitor has an up and a down driver, and the terminating
    unit a down driver alone.
    """
    def device(unit_w, weight):
        return max(design_file.MINIMUM_FINGER_UM, unit_w * weight)

    gates = sum(2 * device(input_unit_w, step.weight) for step in steps if not step.redundant)
    gates += 2 * device(input_unit_w, 1)
    drivers = sum(device(up_unit_w, step.weight) + device(down_unit_w, step.weight) for step in steps)
    return gates, drivers + device(down_unit_w, 1)


def size_switches(fit, plan, capacitance_ff):
    window, step, count, settling = settling_budget(plan.bits)
    up = switch_budget(settling, fit.pfet_ohm_um, capacitance_ff)
    down = switch_budget(settling, fit.nfet_ohm_um, capacitance_ff)
    tracking = switch_budget(tracking_budget(plan.bits), fit.input_ohm_um, capacitance_ff)
    minimum = design_file.MINIMUM_FINGER_UM
    former = bank_width(plan.steps, minimum, minimum, minimum)
    sized = bank_width(plan.steps, tracking.unit_w_um, up.unit_w_um, down.unit_w_um)
    return Switches(window, step, count, up, down, tracking, capacitance_ff, former, sized)


# Design file

def weights(steps):
    """The design file's weight table, in the plan's search order."""
    return [{"bit": step.bit, "weight": step.weight, "label": step.label} for step in steps]


def design(matching, plan, switch_fit):
    """(design table, unit trials, pair options, chosen unit, chosen pair, switches)."""
    target_mv = plan.offset_target_mv
    unit, trials = choose_unit(matching.unit, plan)
    options = [pair_option(matching.pairs[model], target_mv) for model in PAIR_MODELS]
    pair = choose_pair(options)
    capacitance_ff = round(unit.capacitance_ff, 4)
    switches = size_switches(switch_fit, plan, capacitance_ff)

    devices = {role: dict(size) for role, size in DEVICES.items()}
    devices["input"].update(model=pair.model, w=pair.width_um, l=PAIR_L_UM)
    table = {
        "design": {"name": "sar10", "vdd": VDD, "ibias_ua": IBIAS_UA},
        "sizing": {
            "pair_avt_mv_um": round(pair.avt_mv_um, 4),
            "pair_offset_target_mv": target_mv,
            "pair_offset_mv": round(pair_offset(pair.avt_mv_um, pair.width_um, PAIR_L_UM), 4),
            "pair_model": pair.model,
            "nfet_pair_avt_mv_um": round(matching.pairs["nfet_g5v0d10v5"].avt_mv_um, 4),
            "pfet_pair_avt_mv_um": round(matching.pairs["pfet_g5v0d10v5"].avt_mv_um, 4),
            "unit_ratio_pct_um": round(matching.unit.ratio_pct_um, 6),
            "unit_sigma": float(f"{unit.sigma:.6g}"),
            "unit_yield": unit.passing / unit.draws,
            "array_capacitance_pf": round(unit.array_pf, 4),
            "ktc_noise_uv": round(unit.noise_uv, 2),
            "ktc_limit_uv": round(noise_limit(plan.bits), 2),
        },
        "unit": {"model": UNIT_MODEL, "w": unit.size_um, "l": unit.size_um, "capacitance_ff": capacitance_ff},
        "switch": {**SWITCH, "input_unit_w": switches.input.unit_w_um, "up_unit_w": switches.up.unit_w_um,
                   "down_unit_w": switches.down.unit_w_um},
        "weight": weights(plan.steps),
        "device": devices,
    }
    return design_file.check(table), trials, options, unit, pair, switches


def switch_report(fit, switches, switch_path="data/switch.json"):
    """The reasoning of the switch widths as lines of text."""
    minimum = design_file.MINIMUM_FINGER_UM
    lines = [f"The switches have L = {fit.l_um:g} um. At {fit.section}, {fit.vdd_v:g} V and {fit.temperature_c:g} C, "
             f"{switch_path} gives {fit.nfet_ohm_um:.5g} ohm um for the nfet driver, {fit.pfet_ohm_um:.5g} ohm um "
             f"for the pfet driver, and {fit.input_ohm_um:.5g} ohm um for the input gate at its worst input of "
             f"{fit.input_worst_v:g} V.",
             f"Every switch scales with its weight and the top plate floats. A bit's own switch in series with all "
             f"the others in parallel then drives its capacitor in series with the rest of the array, and the "
             f"time constant is r C_unit / w for every bit, with w the width per unit of weight and C_unit = "
             f"{switches.capacitance_ff:g} fF. We aim at 1/{SWITCH_MARGIN:g} of each budget's time constant and "
             f"round w up to {SWITCH_GRID_UM:g} um. A device that this makes narrower than {minimum:g} um keeps "
             "that minimum, which only shortens its bit's time constant.",
             f"Drivers: the top plate must settle within {SETTLED_LSB:g} LSB "
             f"{CLOCK_AFTER_SWITCHING_NS - COMPARATOR_NS:g} ns after a switching, as the clock comes "
             f"{CLOCK_AFTER_SWITCHING_NS:g} ns after it and the comparator needs the last {COMPARATOR_NS:g} ns. "
             f"The rising bit's delay and the logic take {DELAY_AND_LOGIC_NS:g} ns of that, and the largest step is "
             f"{switches.step_lsb} LSB, half of full scale, so the budget is {switches.window_ns:g} ns over "
             f"ln({switches.step_lsb} / {SETTLED_LSB:g}) = {switches.time_constants:.3f} time constants. Each "
             "driver is sized from its own resistance, so that the up and down drivers of a bit are equally strong. "
             "At the hand-over every plate floats until the drivers engage together, and the ratio of their "
             "strengths then sets how far the array jumps towards a rail.",
             f"Input gates: their resistance changes several-fold with vin, so their time constant is a delay that "
             f"depends on the signal. A full-scale sine at the Nyquist frequency of a {SAMPLE_RATE_HZ / 1e3:g} kS/s converter "
             f"must move the sample by at most {SAMPLED_ERROR_LSB:g} LSB, which allows "
             f"{switches.input.budget_ns:.3f} ns at the worst input.",
             f"{'switch':<22}  {'ohm um':>7}  {'budget ns':>9}  {'aim ns':>7}  {'um/unit':>7}  {'obtained ns':>11}"]
    for name, budget in (("pfet up driver", switches.up), ("nfet down driver", switches.down),
                         ("input gate", switches.input)):
        lines.append(f"{name:<22}  {budget.ohm_um:7.5g}  {budget.budget_ns:9.3f}  {budget.aim_ns:7.3f}  "
                     f"{budget.unit_w_um:7g}  {budget.obtained_ns:11.3f}")

    lines += ["",
              f"Thick-oxide width in um of the bank's input gates and drivers, of both polarities on every "
              f"capacitor and the terminating unit, each device at least {minimum:g} um wide",
              f"{'devices':<12}  {f'{minimum:g} um/unit':>12}  {'sized':>8}"]
    for name, former, sized in (("input gates", switches.former_um[0], switches.sized_um[0]),
                                ("drivers", switches.former_um[1], switches.sized_um[1]),
                                ("total", sum(switches.former_um), sum(switches.sized_um))):
        lines.append(f"{name:<12}  {former:12.2f}  {sized:8.2f}")
    return lines


def report(plan, trials, options, unit, pair):
    """The reasoning as lines of text."""
    limit = noise_limit(plan.bits)
    lines = [f"{UNIT_MODEL} unit, {array_units(plan.steps)} of them on the top plate, needing {YIELD_PER_MILLE / 10:g} % of "
             f"{plan.draws} draws (seed {plan.seed}) free of missing codes, and kT/C noise at "
             f"{CORNER_TEMPERATURE_C:g} C under {NOISE_SHARE:g} of the quantization noise at vdd {CORNER_VDD:g} V",
             f"{'size um':>8}  {'sigma %':>8}  {'yield':>11}  {'kT/C uV':>8}  {'limit uV':>8}"]
    for trial in trials:
        lines.append(f"{trial.size_um:8g}  {trial.sigma * 100:8.4f}  {trial.passing:5d}/{trial.draws:<5d}  "
                     f"{trial.noise_uv:8.1f}  {limit:8.1f}")

    lines += ["",
              f"input pair at L = {PAIR_L_UM:g} um for {plan.offset_target_mv:g} mV, needing {TAIL_HEADROOM_V:g} V of tail "
              f"headroom at vdd {CORNER_VDD:g} V and vcm {CORNER_VDD / 2:g} V",
              f"{'model':<15}  {'Avt mV um':>9}  {'W um':>6}  {'area um2':>8}  {'headroom V':>10}  verdict"]
    for option in options:
        verdict = "qualifies" if option.qualifies else "too little headroom"
        lines.append(f"{option.model:<15}  {option.avt_mv_um:9.4g}  {option.width_um:6g}  {option.area_um2:8g}  "
                     f"{option.headroom_v:10.3f}  {verdict}")

    lines += ["",
              f"unit: {unit.size_um:g} um x {unit.size_um:g} um, {unit.capacitance_ff:.4g} fF, the smallest size "
              f"that meets both limits",
              f"input pair: {pair.model} W = {pair.width_um:g} um, L = {PAIR_L_UM:g} um, offset "
              f"{pair_offset(pair.avt_mv_um, pair.width_um, PAIR_L_UM):.3f} mV, the smaller gate area of the pairs "
              f"that qualify"]
    return lines


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def to_toml(table, matching_path="data/matching.json", plan_path="design/sar10.plan.toml",
            switch_path="data/switch.json"):
    lines = [f"# Generated by {GENERATOR} from {matching_path}, {switch_path} and {plan_path}. Change the sizing "
             "code, not this file.", ""]
    for section in ("design", "sizing", "unit", "switch"):
        lines.append(f"[{section}]")
        lines += [f"{key} = {_value(value)}" for key, value in table[section].items()]
        lines.append("")
    for weight in table["weight"]:
        lines.append("[[weight]]")
        lines += [f"{key} = {_value(value)}" for key, value in weight.items()]
        lines.append("")
    for role, device in table["device"].items():
        lines.append(f"[device.{role}]")
        lines += [f"{key} = {_value(value)}" for key, value in device.items()]
        lines.append("")
    return "\n".join(lines)


def write(matching_path, design_path, plan_path="design/sar10.plan.toml", switch_path="data/switch.json"):
    """(design table, report lines). Size the design, then write the file in one step, so that a failure
    writes nothing."""
    matching = read_matching(matching_path)
    switch_fit = read_switch(switch_path)
    plan = read_plan(plan_path)
    table, trials, options, unit, pair, switches = design(matching, plan, switch_fit)
    files.replace(design_path, to_toml(table, matching_path, plan_path, switch_path), "design file")
    return table, report(plan, trials, options, unit, pair) + [""] + switch_report(switch_fit, switches, switch_path)
