"""Running Magic in batch on a generated script."""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from seacdac.errors import SeacdacError

TIMEOUT = 600  # s


def executable(given=None):
    """Magic's path: given, else $SEACDAC_MAGIC, else magic on the PATH. SeacdacError if there is none."""
    name = given or os.environ.get("SEACDAC_MAGIC") or "magic"
    found = shutil.which(name)
    if not found:
        raise SeacdacError(f"cannot run Magic: no executable {name!r} (install magic, or set SEACDAC_MAGIC to its path)")
    return found


def rcfile():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise SeacdacError(f"no Magic start-up file for sky130A at {path} (set PDK_ROOT to the kit's root)")
    return path


def run(magic, script, log, gds):
    """Run script in batch; return (DRC count, [DRC lines]). SeacdacError if Magic fails or writes no GDS."""
    gds.unlink(missing_ok=True)
    argv = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(script)]
    start = time.monotonic()
    try:
        done = subprocess.run(argv, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SeacdacError(f"Magic ran over {TIMEOUT} s on {script}") from None
    except OSError as error:
        raise SeacdacError(f"cannot run Magic ({magic}): {error.strerror}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines() if re.match(r"(Error|.*error:)", line, re.I)]
    if done.returncode != 0 or "SEACDAC DONE" not in done.stdout:
        tail = "; ".join((errors or text.strip().splitlines() or ["no output"])[-3:])
        raise SeacdacError(f"Magic failed on {script} (exit {done.returncode}): {tail}; see {log}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SeacdacError(f"Magic wrote no GDS to {gds}; see {log}")
    count = re.search(r"^SEACDAC DRC (\d+)", done.stdout, re.M)
    why = re.findall(r"^SEACDAC DRCWHY (.*)$", done.stdout, re.M)
    return (int(count[1]) if count else None), why, time.monotonic() - start
