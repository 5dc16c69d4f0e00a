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
    """The kit's Magic start-up file under $PDK_ROOT. SeacdacError if PDK_ROOT is unset or lacks it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SeacdacError("PDK_ROOT is not set, so Magic's start-up file for sky130A cannot be found "
                           "(set PDK_ROOT to the folder that holds sky130A)")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise SeacdacError(f"no Magic start-up file for sky130A at {path} "
                           "(set PDK_ROOT to the folder that holds sky130A)")
    return path


def drc_count(text, log):
    """The count of the one SEACDAC DRC line that the script prints. SeacdacError if there is none or it is garbled."""
    found = re.findall(r"^SEACDAC DRC (.*)$", text, re.M)
    if not found:
        raise SeacdacError(f"Magic printed no DRC count, so the layout is unchecked; see {log}")
    if len(found) > 1 or not re.fullmatch(r"\d+", found[0].strip()):
        raise SeacdacError(f"Magic printed a DRC count that is not one whole number ({'; '.join(found)}); see {log}")
    return int(found[0])


def run(magic, script, log, folder, outputs):
    """Run script in batch in folder; return (DRC count, [DRC lines], seconds).

    SeacdacError if Magic fails, leaves one of the outputs missing or empty, or prints no DRC count.
    """
    argv = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(Path(script).resolve())]
    start = time.monotonic()
    try:
        done = subprocess.run(argv, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                              stdin=subprocess.DEVNULL)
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
    for kind, path in outputs.items():
        if not path.is_file() or path.stat().st_size == 0:
            raise SeacdacError(f"Magic wrote no {kind} to {path}; see {log}")
    why = re.findall(r"^SEACDAC DRCWHY (.*)$", done.stdout, re.M)
    return drc_count(done.stdout, log), why, time.monotonic() - start
