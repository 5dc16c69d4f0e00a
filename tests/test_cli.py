"""The command line's help, version and Ctrl-C, and a copy of the package outside the project."""

import argparse
import importlib
import os
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from seacdac import cli, netlist
from seacdac.errors import SeacdacError

ROOT = Path(__file__).resolve().parents[1]


def subcommands():
    found = next(action for action in cli.parser()._actions if isinstance(action, argparse._SubParsersAction))
    return found.choices


# Help

def test_the_top_help_says_that_paths_are_relative_to_the_project_root():
    text = " ".join(cli.parser().format_help().split())
    assert "Run it from the project's root" in text
    assert "relative to the folder where it runs" in text


def test_the_top_help_sends_the_reader_to_each_command_for_the_defaults():
    text = " ".join(cli.parser().format_help().split())
    assert "seacdac COMMAND -h lists the options of a command with their defaults" in text
    assert "--version" in text


def test_every_subcommand_has_a_help_text():
    listed = {action.dest: action.help for action in next(
        action for action in cli.parser()._actions if isinstance(action, argparse._SubParsersAction))._choices_actions}
    assert set(listed) == set(subcommands())
    assert all(listed.values())


@pytest.mark.parametrize("name", ["match", "switch", "plan", "size", "netlist", "layout", "symmetry", "map", "model",
                                  "traverse", "weights", "codes", "settling"])
def test_every_option_has_a_help_text_with_its_default(name):
    command = subcommands()[name]
    text = " ".join(command.format_help().split())
    for action in command._actions:
        if isinstance(action, argparse._HelpAction):
            continue
        assert action.help, f"{name} {action.dest} has no help text"
        if action.default is not None:
            assert f"(default: {action.default})" in text, f"{name} {action.dest} shows no default"
        elif action.nargs == "*":
            assert "(default: every cell)" in action.help


def test_an_option_without_a_default_shows_none():
    assert "(default: None)" not in " ".join(subcommands()["layout"].format_help().split())


def test_a_garbled_option_is_refused(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.parser().parse_args(["match", "--jobs", "two"])
    assert caught.value.code == 2
    assert "invalid int value: 'two'" in capsys.readouterr().err


# Templates

def test_a_missing_templates_folder_names_the_project_root_it_expects(tmp_path):
    with pytest.raises(SeacdacError, match=f"no templates at {tmp_path}/templates: seacdac expects the project's "
                                           f"root at {tmp_path}, .* `pip install -e .`"):
        netlist.environment(tmp_path / "templates")


def test_the_templates_of_the_source_tree_are_found():
    assert netlist.TEMPLATES == ROOT / "templates"
    assert netlist.environment().get_template("comparator.spice.j2")


@pytest.mark.parametrize("command", [
    ["netlist", "--out", "written/netlists"],
    ["match", "--work", "written/match", "--out", "written/matching.json"],
    ["layout", "--out", "written"],
    ["symmetry", "written/extracted.spice"],
])
def test_a_copy_of_the_package_outside_the_project_refuses_before_writing(tmp_path, command):
    # A copy of the package in a site-packages folder, as `pip install .` leaves it.
    site = tmp_path / "lib" / "python3" / "site-packages"
    shutil.copytree(ROOT / "src" / "seacdac", site / "seacdac", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "design", tmp_path / "design")
    environment = dict(os.environ, PYTHONPATH=str(site))
    done = subprocess.run([sys.executable, "-m", "seacdac", *command], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stderr.startswith(f"seacdac {command[0]}: no templates at {site.parent / 'templates'}: "
                                  f"seacdac expects the project's root at {site.parent}")
    assert not (tmp_path / "written").exists()


# Version

def test_version_is_the_installed_package_version(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["--version"])
    assert caught.value.code == 0
    expected = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]
    assert capsys.readouterr().out == f"seacdac {expected}\n"


def test_version_without_installed_metadata_fails_in_one_line(monkeypatch, capsys):
    def not_installed(name):
        raise cli.PackageNotFoundError(name)

    monkeypatch.setattr(cli, "version", not_installed)
    with pytest.raises(SystemExit) as caught:
        cli.main(["--version"])
    assert caught.value.code == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "seacdac: the package is not installed, so it has no version; run make setup\n"


def test_a_command_still_runs_without_installed_metadata(tmp_path, monkeypatch, capsys):
    def not_installed(name):
        raise cli.PackageNotFoundError(name)

    monkeypatch.setattr(cli, "version", not_installed)
    assert cli.main(["plan", "--weights", "1,2,4,4,8", "--plot", str(tmp_path / "plan.png")]) == 0
    assert "plot written to" in capsys.readouterr().out


# Ctrl-C

@pytest.mark.parametrize("module, function, command", [
    ("weights", "main", ["weights", "build/netlists/sar_core.spice"]),
    ("weights", "codes_main", ["codes", "build/netlists/sar_core.spice"]),
    ("sizing", "write", ["size"]),
])
def test_ctrl_c_prints_one_line_and_exits_130(monkeypatch, capsys, module, function, command):
    def stopped(*arguments):
        raise KeyboardInterrupt

    monkeypatch.setattr(importlib.import_module(f"seacdac.{module}"), function, stopped)
    assert cli.main(command) == 130
    captured = capsys.readouterr()
    assert (captured.out, captured.err) == ("", "seacdac: stopped by Ctrl-C\n")


def test_a_command_without_ctrl_c_still_exits_0_or_2(monkeypatch, capsys):
    from seacdac import weights

    def failed(arguments):
        raise SeacdacError("no netlist")

    monkeypatch.setattr(weights, "main", failed)
    assert cli.main(["weights", "missing.spice"]) == 2
    assert capsys.readouterr().err == "seacdac weights: no netlist\n"


def reading_standard_input(pid):
    """Whether the process waits in read(2) on file descriptor 0."""
    return Path(f"/proc/{pid}/syscall").read_text().startswith("0 0x0 ")


def test_sigint_to_a_running_command_prints_one_line_and_exits_130():
    # seacdac map - waits on its standard input, so the signal surely comes while the command runs.
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    process = subprocess.Popen([sys.executable, "-m", "seacdac", "map", "-"], cwd=ROOT, env=environment,
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        deadline = time.monotonic() + 60
        while not reading_standard_input(process.pid):
            assert process.poll() is None, f"seacdac map ended before the signal: {process.stderr.read()}"
            assert time.monotonic() < deadline, "seacdac map never waited on its standard input"
            time.sleep(0.01)
        process.send_signal(signal.SIGINT)
        out, err = process.communicate(timeout=60)
    finally:
        process.kill()
        process.wait()
    assert (process.returncode, out, err) == (130, "", "seacdac: stopped by Ctrl-C\n")
