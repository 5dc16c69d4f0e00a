"""A failed layout run leaves the earlier GDS, LEF, Magic files and script as they were."""

import argparse
import re
import sys
from pathlib import Path

import pytest

from seacdac import cli
from seacdac.errors import SeacdacError
from seacdac.layout import magic, main

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sar10.toml"
EARLIER = {
    "gds/comparator.gds": b"earlier gds",
    "lef/comparator.lef": b"earlier lef",
    "mag/comparator.mag": b"earlier mag",
    "tcl/comparator.tcl": b"earlier script",
    "tcl/comparator.log": b"earlier log",
}

# A stand-in for Magic: it makes the folders that the script makes, enters the folder that the
# script enters, and then runs the case's own lines with gds, lef and mag set to where the script
# writes its GDS and LEF and saves its cells.
PREAMBLE = """\
import re, sys
from pathlib import Path
script = Path(sys.argv[-1]).read_text()
for name in re.search(r"^file mkdir (.*)$", script, re.M)[1].split():
    Path(name).mkdir(parents=True, exist_ok=True)
mag = Path(re.search(r"^cd (\\S+)$", script, re.M)[1])
gds = mag / re.search(r"^gds write [{](.*)[}]$", script, re.M)[1]
lef = mag / re.search(r"^lef write [{](.*)[}]$", script, re.M)[1]
"""


def fake_magic(tmp_path, body):
    path = tmp_path / "bin" / "magic"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f"#!{sys.executable}\n{PREAMBLE}{body}")
    path.chmod(0o755)
    return path


WRITES_ALL = """\
gds.write_bytes(b"new gds")
lef.write_bytes(b"new lef")
(mag / "comparator.mag").write_bytes(b"new mag")
(mag / "sky130_fd_pr__nfet_g5v0d10v5_NEW.mag").write_bytes(b"new device")
"""


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A PDK_ROOT with an empty start-up file, enough for a stand-in Magic."""
    rc = tmp_path / "kit" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.delenv("SEACDAC_MAGIC", raising=False)
    return tmp_path / "kit"


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "build"
    for name, data in EARLIER.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_bytes(data)
    return folder


def tree(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def outside_partial(folder):
    return {name: data for name, data in tree(folder).items() if not name.startswith("partial/")}


def layout(out, executable=None):
    main.main(argparse.Namespace(cells=["comparator"], design=str(DESIGN), out=str(out)), executable=executable)


# Checks before anything is written

def test_unset_pdk_root_fails_before_anything_is_touched(kit, out, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SeacdacError, match="PDK_ROOT is not set"):
        layout(out, executable=fake_magic(tmp_path, WRITES_ALL))
    assert tree(out) == EARLIER


def test_empty_pdk_root_is_taken_as_unset(kit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(SeacdacError, match="PDK_ROOT is not set"):
        magic.rcfile()


def test_pdk_root_on_an_empty_folder_fails_before_anything_is_touched(kit, out, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    rc = empty / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    with pytest.raises(SeacdacError, match=f"no Magic start-up file for sky130A at {re.escape(str(rc))}"):
        layout(out, executable=fake_magic(tmp_path, WRITES_ALL))
    assert tree(out) == EARLIER


def test_magic_named_by_seacdac_magic_but_missing_fails_before_anything_is_touched(kit, out, tmp_path, monkeypatch):
    monkeypatch.setenv("SEACDAC_MAGIC", str(tmp_path / "no" / "magic"))
    with pytest.raises(SeacdacError, match="cannot run Magic: no executable"):
        layout(out)
    assert tree(out) == EARLIER


def test_magic_missing_from_the_path_fails_before_anything_is_touched(kit, out, tmp_path, monkeypatch):
    (tmp_path / "empty_bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty_bin"))
    with pytest.raises(SeacdacError, match="cannot run Magic: no executable 'magic'"):
        layout(out)
    assert tree(out) == EARLIER


def test_the_command_line_reports_an_unset_pdk_root_in_one_line(kit, out, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["layout", "--design", str(DESIGN), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith("seacdac layout: PDK_ROOT is not set")
    assert tree(out) == EARLIER


# Magic runs and fails

FAILURES = {
    "no DRC count": (WRITES_ALL + "print('SEACDAC DONE')\n", "Magic printed no DRC count"),
    "a DRC count that is no number": (WRITES_ALL + "print('SEACDAC DRC many')\nprint('SEACDAC DONE')\n",
                                      "a DRC count that is not one whole number"),
    "two DRC counts": (WRITES_ALL + "print('SEACDAC DRC 0')\nprint('SEACDAC DRC 3')\nprint('SEACDAC DONE')\n",
                       "a DRC count that is not one whole number"),
    "a crash after part of the GDS": ("gds.write_bytes(b'half a gds')\nprint('Error: out of memory')\nsys.exit(1)\n",
                                      r"Magic failed .*\(exit 1\): Error: out of memory"),
    "no DONE after the GDS": ("gds.write_bytes(b'new gds')\nprint('SEACDAC DRC 0')\n", r"Magic failed .*\(exit 0\)"),
    "no LEF": ("gds.write_bytes(b'new gds')\nprint('SEACDAC DRC 0')\nprint('SEACDAC DONE')\n", "Magic wrote no LEF"),
    "an empty GDS": (WRITES_ALL + "gds.write_bytes(b'')\nprint('SEACDAC DRC 0')\nprint('SEACDAC DONE')\n",
                     "Magic wrote no GDS"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_a_failed_magic_run_leaves_the_earlier_outputs_and_its_log(kit, out, tmp_path, case):
    body, message = FAILURES[case]
    with pytest.raises(SeacdacError, match=message) as caught:
        layout(out, executable=fake_magic(tmp_path, body))
    assert outside_partial(out) == EARLIER
    log = out / "partial" / "comparator" / "tcl" / "comparator.log"
    assert f"see {log}" in str(caught.value)
    assert str(caught.value).endswith(f"the earlier outputs in {out} are unchanged")
    assert log.is_file()


# Magic runs and succeeds

@pytest.mark.parametrize("count", [0, 3])
def test_a_good_run_replaces_the_outputs_and_leaves_no_partial_folder(kit, out, tmp_path, capsys, count):
    body = WRITES_ALL + f"print('SEACDAC DRC {count}')\nprint('SEACDAC DONE')\n"
    layout(out, executable=fake_magic(tmp_path, body))
    files = tree(out)
    assert not (out / "partial").exists()
    assert (files["gds/comparator.gds"], files["lef/comparator.lef"], files["mag/comparator.mag"]) == \
           (b"new gds", b"new lef", b"new mag")
    assert files["mag/sky130_fd_pr__nfet_g5v0d10v5_NEW.mag"] == b"new device"
    assert files["tcl/comparator.tcl"].startswith(b"# comparator: written by seacdac layout")
    assert f"SEACDAC DRC {count}".encode() in files["tcl/comparator.log"]
    assert f"Magic DRC {count} errors" in capsys.readouterr().out


def test_a_good_run_clears_the_partial_folder_of_an_earlier_failure(kit, out, tmp_path):
    with pytest.raises(SeacdacError):
        layout(out, executable=fake_magic(tmp_path, "sys.exit(1)\n"))
    assert (out / "partial" / "comparator").is_dir()
    layout(out, executable=fake_magic(tmp_path, WRITES_ALL + "print('SEACDAC DRC 0')\nprint('SEACDAC DONE')\n"))
    assert not (out / "partial").exists()


# With Magic

@pytest.mark.magic
def test_magic_replaces_the_earlier_outputs(out, capsys):
    layout(out)
    assert tree(out)["gds/comparator.gds"] != EARLIER["gds/comparator.gds"]
    assert "MACRO comparator" in (out / "lef" / "comparator.lef").read_text()
    assert not (out / "partial").exists()
    assert "Magic DRC 0 errors" in capsys.readouterr().out


@pytest.mark.magic
def test_magic_failing_after_the_gds_leaves_the_earlier_outputs(out, monkeypatch):
    drawn = main.script

    def failing(cell, table, folder):
        text, drawing = drawn(cell, table, folder)
        return re.sub(r"^(gds write .*)$", r"\1\nerror {planted after the GDS}", text, flags=re.M), drawing

    monkeypatch.setattr(main, "script", failing)
    with pytest.raises(SeacdacError, match="Magic failed .*planted after the GDS"):
        layout(out)
    assert outside_partial(out) == EARLIER
    assert (out / "partial" / "comparator" / "gds" / "comparator.gds").stat().st_size > 0
