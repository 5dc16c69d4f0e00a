"""Charge drawn by the comparator's inn pin over a top-plate swing, against its small-signal capacitance at vcm."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/netlists/comparator.spice"
WORK = ROOT / "build/review/input_charge"

VDD = 3.3
VCM = VDD / 2
SWING = 1.62
SWEEP = 1.63
STEP = 0.01
IBIAS = 2.5e-6
TOP_PLATE = 9.9e-12
UNITS = 1040
LSB_CHARGE = TOP_PLATE / UNITS * VDD

# Weights raised alone from vcm, down to the largest residual of a measurement near vcm.
WEIGHTS = (512, 256, 128, 64, 32, 16)

DECK = """\
* inn pin of the comparator from vcm up by {sweep} V (sweep) and {swing} V (ramp) at tt, 3.3 V, 27 C
.lib {library} tt
.include {netlist}
.temp 27
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias {ibias}
vclk clk 0 0
vinp inp 0 {vcm}
vinn inn 0 dc {vcm} ac 1 pwl(0 {vcm} 1u {vcm} 11u {top})
xcomparator vdd vss inp inn ibias clk outp outn comparator
.control
set noaskquit
let index = 0
while index < {count}
  let volts = {vcm} + {step} * index
  alter vinn dc = $&volts
  ac lin 1 1e6 1e6
  let farads = -imag(i(vinn)) / (2 * pi * 1e6)
  echo capacitance $&volts $&farads
  destroy all
  let index = index + 1
end
alter vinn dc = {vcm}
tran 2n 11u
let charge = integ(-i(vinn))
meas tran start find charge at=1u
meas tran stop find charge at=11u
let drawn = stop - start
echo transient_charge $&drawn
.endc
.end
"""


class ReviewError(Exception):
    pass


def deck(library, netlist):
    count = int(round(SWEEP / STEP)) + 1
    return DECK.format(sweep=SWEEP, swing=SWING, library=library, netlist=netlist, vdd=VDD, ibias=IBIAS,
                       vcm=VCM, top=VCM + SWING, step=STEP, count=count)


def parse(text):
    """Read the capacitance sweep and the transient charge out of ngspice's output."""
    count = int(round(SWEEP / STEP)) + 1
    volts, farads, transient = [], [], None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "capacitance":
                volts.append(float(words[1]))
                farads.append(float(words[2]))
            elif words[0] == "transient_charge":
                transient = float(words[1])
        except (IndexError, ValueError):
            raise ReviewError(f"unparsed ngspice line: {line.strip()!r}") from None
    if len(volts) != count:
        raise ReviewError(f"expected {count} capacitance points from ngspice, found {len(volts)}")
    if transient is None:
        raise ReviewError("ngspice printed no transient_charge line")
    volts, farads = np.array(volts), np.array(farads)
    if not np.all(np.isfinite(farads)) or np.any(farads <= 0):
        raise ReviewError("ngspice gave a capacitance that is not positive")
    return volts, farads, transient


def charge_error(volts, farads, swing):
    """Charge above the small-signal estimate for a step of swing volts up from the first point, in LSB."""
    if swing > volts[-1] - volts[0] + 1e-9:
        raise ReviewError(f"a step of {swing} V lies beyond the sweep")
    stop = volts[0] + swing
    inside = volts <= stop + 1e-9
    grid = np.append(volts[inside], stop) if volts[inside][-1] < stop - 1e-9 else volts[inside]
    values = np.interp(grid, volts, farads)
    charge = np.trapezoid(values, grid)
    return charge, (charge - farads[0] * swing) / LSB_CHARGE


def run():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ReviewError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise ReviewError(f"no model library at {library}")
    if not NETLIST.is_file():
        raise ReviewError(f"no {NETLIST.relative_to(ROOT)}, run make netlists first")
    if shutil.which("ngspice") is None:
        raise ReviewError("ngspice is not on PATH")

    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / "input_charge.sp"
    path.write_text(deck(library, NETLIST))
    command = ["ngspice", "-b", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck", "-D", "num_threads=1", path.name]
    result = subprocess.run(command, cwd=WORK, capture_output=True, text=True, timeout=600)
    (WORK / "input_charge.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReviewError(f"ngspice exited with {result.returncode}, see {WORK / 'input_charge.log'}")
    return parse(result.stdout)


def main():
    try:
        volts, farads, transient = run()
    except ReviewError as error:
        print(f"input_charge: {error}", file=sys.stderr)
        return 1

    charge, error = charge_error(volts, farads, SWING)
    top = np.interp(VCM + SWING, volts, farads)
    print(f"capacitance at vcm {farads[0] * 1e15:.1f} fF, lowest {farads.min() * 1e15:.1f} fF, "
          f"at vcm + {SWING} V {top * 1e15:.1f} fF")
    print(f"charge over {SWING} V: {charge * 1e15:.1f} fC from the sweep, {transient * 1e15:.1f} fC from the ramp, "
          f"{farads[0] * SWING * 1e15:.1f} fC small-signal, "
          f"excess {error:+.2f} LSB")
    print(f"one LSB of charge {LSB_CHARGE * 1e15:.2f} fC")
    print("weight alone  top-plate step (V)  excess charge (LSB)")
    for weight in WEIGHTS:
        step = weight / UNITS * VDD
        print(f"{weight:12d}  {step:18.3f}  {charge_error(volts, farads, step)[1]:+.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
