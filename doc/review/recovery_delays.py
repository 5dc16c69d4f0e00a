"""Trip-point shift of the extracted comparator at more delays than the recovery bench takes, to find the shortest that holds."""

import argparse
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/recovery.sp"
NETLIST = ROOT / "build/signoff/sar_core/netlists/comparator.spice"
CORNERS = {"tt": ("tt", 3.3, 27), "ss_3v0_125c": ("ss", 3.0, 125), "ff_3v6_m40c": ("ff", 3.6, -40)}
LIMIT_LSB = 0.25
FIGURE = re.compile(r"^(low|high)_(100|75|50)_mv = (\S+)$", re.M)


def library():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set; it names the folder that holds sky130A")
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


def deck(delays, corner):
    """The recovery bench with its three delays replaced, behind the corner's models."""
    process, vdd, temp = CORNERS[corner]
    text = BENCH.read_text()
    for slot, delay in zip((1, 2, 3), delays):
        text, count = re.subn(rf"^let delays\[{slot}\] = \S+$", f"let delays[{slot}] = {delay}n", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{BENCH}: no line for delay {slot}")
    title, body = text.split("\n", 1)
    header = f".lib {library()} {process}\n.include {NETLIST}\n.temp {temp}\n.param vdd={vdd}\n"
    return f"{title}\n{header}{body}"


def run(delays, corner):
    folder = Path(tempfile.mkdtemp(prefix="recovery-", dir=ROOT / "build"))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck(delays, corner))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    found = {(side, delay): float(value) for side, delay, value in FIGURE.findall(done.stdout)}
    if done.returncode != 0 or len(found) != 6:
        raise SystemExit(f"ngspice failed in {folder}: {done.stdout[-500:]}{done.stderr[-500:]}")
    # slots 100, 75 and 50 of the printed names hold the three delays in order
    return {delay: (found[("low", slot)], found[("high", slot)]) for delay, slot in zip(delays, ("100", "75", "50"))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_3v0_125c", choices=sorted(CORNERS))
    parser.add_argument("--delays", type=float, nargs="+", default=[100, 95, 90, 85, 80, 75], help="ns")
    arguments = parser.parse_args()
    if not NETLIST.is_file():
        raise SystemExit(f"no extracted netlist at {NETLIST}; run signoff with --only pex first")
    groups = [arguments.delays[start:start + 3] for start in range(0, len(arguments.delays), 3)]
    groups = [group + [group[-1]] * (3 - len(group)) for group in groups]
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        shifts = {}
        for result in pool.map(lambda group: run(group, arguments.corner), groups):
            shifts.update(result)
    lsb_mv = 1000 * CORNERS[arguments.corner][1] / 1024
    print(f"{arguments.corner}, LSB {lsb_mv:.3f} mV")
    print("delay (ns)  low (mV)  high (mV)  worst (LSB)")
    holding = []
    for delay in sorted(shifts, reverse=True):
        low, high = shifts[delay]
        worst = max(abs(low), abs(high)) / lsb_mv
        print(f"{delay:10.0f}  {low:8.3f}  {high:9.3f}  {worst:11.3f}")
        if worst <= LIMIT_LSB:
            holding.append(delay)
    print(f"shortest delay within {LIMIT_LSB} LSB: {min(holding):.0f} ns" if holding else "no delay holds")


if __name__ == "__main__":
    main()
