"""The command line's help, and a copy of the package outside the project."""

import argparse
import os
import shutil
import subprocess
import sys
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


def test_every_subcommand_has_a_help_text():
    listed = {action.dest: action.help for action in next(
        action for action in cli.parser()._actions if isinstance(action, argparse._SubParsersAction))._choices_actions}
    assert set(listed) == set(subcommands())
    assert all(listed.values())


@pytest.mark.parametrize("name", ["match", "plan", "size", "netlist", "layout", "symmetry", "map", "model", "traverse",
                                  "weights", "codes", "settling"])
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
