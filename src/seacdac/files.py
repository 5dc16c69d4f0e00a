"""Reading an input file and writing a generated file in one step."""

import json
import math
import os
from pathlib import Path

from seacdac.errors import SeacdacError


def check_target(path, what):
    """Refuse to replace anything at path but a regular file, such as /dev/null or a pipe."""
    path = Path(path)
    if (path.exists() or path.is_symlink()) and not path.is_file() and not path.is_dir():
        raise SeacdacError(f"{path}: not a regular file, so the {what} does not replace it")


def replace(path, text, what):
    """Write text beside path, then move it over path, so that a failure leaves the old file or none."""
    path = Path(path)
    check_target(path, what)
    partial = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        os.replace(partial, path)
    except OSError as error:
        try:
            partial.unlink(missing_ok=True)
        except OSError:
            pass
        raise SeacdacError(f"{path}: cannot write the {what} ({error.strerror})") from None


def read_text(path, what, kind, hint=""):
    """The text of path, or SeacdacError naming the what for a read failure and the kind for bytes that are not text."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise SeacdacError(f"{path}: cannot read the {what} ({error.strerror}){hint}") from None
    except UnicodeDecodeError:
        raise SeacdacError(f"{path}: not {kind} (not a text file)") from None


def read_generated(path, what, generator):
    """The JSON table that generator wrote at path, or SeacdacError for a file that it did not write."""
    text = read_text(path, what, "a JSON file")
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise SeacdacError(f"{path}: not a JSON file ({error.msg} at line {error.lineno})") from None
    if not isinstance(table, dict) or table.get("generator") != generator:
        raise SeacdacError(f"{path}: not written by {generator}")
    return table


def number(text, what):
    """The finite number that a text read from a file holds, or SeacdacError naming the what."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SeacdacError(f"{what}: unparsed value {text!r}") from None
    if not math.isfinite(value):
        raise SeacdacError(f"{what}: {text!r} is not a finite number")
    return value
