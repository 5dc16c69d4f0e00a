import os

import pytest
from matplotlib.figure import Figure

from seacdac import files, plots
from seacdac.errors import SeacdacError


def test_replace_writes_the_new_text_and_no_partial(tmp_path):
    path = tmp_path / "sub" / "out.txt"
    files.replace(path, "old", "file")
    files.replace(path, "new", "file")
    assert path.read_text() == "new"
    assert [p.name for p in path.parent.iterdir()] == ["out.txt"]


def test_replace_under_a_file_fails_and_keeps_nothing(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    with pytest.raises(SeacdacError, match="cannot write the design file"):
        files.replace(blocker / "sar10.toml", "text", "design file")
    assert [p.name for p in tmp_path.iterdir()] == ["blocker"]


def test_read_text_names_what_and_kind(tmp_path):
    path = tmp_path / "design.toml"
    with pytest.raises(SeacdacError, match="cannot read the design file .*; run this first"):
        files.read_text(path, "design file", "a TOML file", "; run this first")
    path.write_bytes(b"\xff\xfe")
    with pytest.raises(SeacdacError, match="not a TOML file"):
        files.read_text(path, "design file", "a TOML file")
    path.write_text("[design]\n")
    assert files.read_text(path, "design file", "a TOML file") == "[design]\n"


@pytest.mark.parametrize("writer", ["replace", "plot"])
def test_a_path_that_is_not_a_regular_file_is_not_replaced(tmp_path, writer):
    pipe = tmp_path / "pipe"
    os.mkfifo(pipe)
    with pytest.raises(SeacdacError, match="pipe: not a regular file, so the .* does not replace it"):
        if writer == "replace":
            files.replace(pipe, "text", "report")
        else:
            plots._save(Figure(), pipe)
    assert pipe.is_fifo()
    assert not (tmp_path / "pipe.partial").exists()


@pytest.mark.parametrize("text, value", [("1.5", 1.5), (" -2e-3 ", -0.002), (7, 7.0)])
def test_number_reads_a_finite_number(text, value):
    assert files.number(text, "x") == value


@pytest.mark.parametrize("text, message", [
    (None, "unparsed value None"),
    ("", "unparsed value ''"),
    ("1.5 mV", "unparsed value '1.5 mV'"),
    ("nan", "'nan' is not a finite number"),
    ("-inf", "'-inf' is not a finite number"),
])
def test_number_refuses_a_missing_or_garbled_text(text, message):
    with pytest.raises(SeacdacError, match=f"values.csv: sigma: {message}"):
        files.number(text, "values.csv: sigma")
