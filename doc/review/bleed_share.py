"""Input-referred offset of a one-sigma gate shift on one bleed device, at the tt operating point."""

import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/netlists/comparator.spice"
AVT_PAIR_MV_UM = 11.6
BLEED_LINE = "Xbleed_p drain_p ibias vss vss "


def library():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set; it names the folder that holds sky130A")
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


def shifted(cell, shift_mv):
    """The comparator with a source of shift_mv in series with the gate of Xbleed_p."""
    if cell.count(BLEED_LINE) != 1:
        raise SystemExit(f"{NETLIST}: no single line starting {BLEED_LINE.strip()!r}")
    cell = cell.replace(BLEED_LINE, "Xbleed_p drain_p ibias_shifted vss vss ")
    header = ".subckt comparator vdd vss inp inn ibias clk outp outn\n"
    if header not in cell:
        raise SystemExit(f"{NETLIST}: no comparator subcircuit")
    return cell.replace(header, f"{header}Vshift ibias_shifted ibias dc {shift_mv}m\n")


DECK = """\
* bleed share of the offset at tt, 3.3 V, 27 C
.lib {library} tt
.include cell.spice
.temp 27
Vdd vdd 0 3.3
Vss vss 0 0
Ibias vdd ibias 2.5u
Vp inp 0 1.65
Vn inn 0 1.65
Vclk clk 0 0
X1 vdd vss inp inn ibias clk outp outn comparator
.control
let shifted = 0
let raised = 0
let plain = 0
op
let shifted = v(x1.pre_n) - v(x1.pre_p)
alter Vp dc = 1.6505
op
let raised = v(x1.pre_n) - v(x1.pre_p)
alter Vp dc = 1.65
alter v.x1.vshift dc = 0
op
let plain = v(x1.pre_n) - v(x1.pre_p)
let gain = (raised - shifted)/0.5m
let share_mv = 1000*(shifted - plain)/gain
echo gain = $&gain
echo share_mv = $&share_mv
.endc
.end
"""


def main():
    table = (ROOT / "design/sar10.toml").read_text()
    bleed = {}
    section = None
    for line in table.splitlines():
        if line.startswith("["):
            section = line.strip("[]")
        elif section == "device.bleed" and "=" in line:
            key, value = (part.strip() for part in line.split("=", 1))
            bleed[key] = value
    shift_mv = AVT_PAIR_MV_UM / (float(bleed["w"]) * float(bleed["l"])) ** 0.5
    folder = Path(tempfile.mkdtemp(prefix="bleed-", dir=ROOT / "build"))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "cell.spice").write_text(shifted(NETLIST.read_text(), f"{shift_mv:.4f}"))
    (folder / "run.sp").write_text(DECK.format(library=library()))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith(("gain =", "share_mv =")))
    if done.returncode != 0 or len(figures) != 2:
        raise SystemExit(f"ngspice failed in {folder}")
    print(f"bleed {bleed['w']} um / {bleed['l']} um, pair sigma of the gate {shift_mv:.2f} mV")
    print(f"gain {abs(float(figures['gain'])):.2f}, input-referred share {float(figures['share_mv']):.3f} mV")


if __name__ == "__main__":
    main()
