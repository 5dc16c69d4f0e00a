"""Whether ngspice's reset, alone or after alterparam, draws the kit's mismatch anew within one run."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build/review/reset_draw"
DEVICES = 8

DECK = """\
* gate voltages of {count} nfet_g5v0d10v5 at 1 uA, before and after reset, seed {seed}
.lib {library} tt_mm
.option seed={seed}
.param dummy=1
{devices}
.control
op
{prints}
reset
op
{prints}
alterparam dummy=2
reset
op
{prints}
.endc
.end
"""


def run(seed):
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set; it names the folder that holds sky130A")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    devices = "\n".join(f"i{k} 0 g{k} 1u\nx{k} g{k} g{k} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5" for k in range(DEVICES))
    prints = "\n".join(f"echo gate {k} $&v(g{k})" for k in range(DEVICES))
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / f"seed{seed}.sp"
    deck.write_text(DECK.format(count=DEVICES, seed=seed, library=library, devices=devices, prints=prints))
    done = subprocess.run(["ngspice", "-b", "-D", "num_threads=1", str(deck)], capture_output=True, text=True, cwd=WORK)
    values = [float(v) for v in re.findall(r"^gate \d+ (\S+)", done.stdout, re.M)]
    if done.returncode != 0 or len(values) != 3 * DEVICES:
        sys.exit(f"ngspice failed on {deck} (exit {done.returncode}, {len(values)} values)")
    return [values[k * DEVICES:(k + 1) * DEVICES] for k in range(3)]


def main():
    if not shutil.which("ngspice"):
        sys.exit("ngspice is not on the PATH")
    first, after_reset, after_alterparam = run(1)
    other_seed = run(2)[0]
    spread = max(first) - min(first)
    print(f"seed 1, spread of the gate voltages over {DEVICES} devices: {1000 * spread:.3f} mV")
    print(f"largest change after reset:             {1000 * max(abs(a - b) for a, b in zip(first, after_reset)):.6f} mV")
    print(f"largest change after alterparam, reset: {1000 * max(abs(a - b) for a, b in zip(first, after_alterparam)):.6f} mV")
    print(f"largest change with seed 2 instead:     {1000 * max(abs(a - b) for a, b in zip(first, other_seed)):.3f} mV")
    if spread == 0:
        sys.exit("the devices all agree, so mismatch was not drawn")


if __name__ == "__main__":
    main()
