"""make setup and the targets that need its virtual environment, with a stand-in Python."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# A stand-in Python: it answers the Makefile's question with its own name, logs every other
# command, and for -m venv copies itself to FOLDER/bin/python.
FAKE = """#!/bin/sh
if [ "$1" = -c ]; then echo "/fake NAME"; exit 0; fi
echo "$0 $*" >> "$LOG"
if [ "$1 $2" = "-m venv" ]; then
    for word; do folder=$word; done
    mkdir -p "$folder/bin" && cp "$0" "$folder/bin/python"
fi
"""


@pytest.fixture
def project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for name in ("one", "two"):
        path = tmp_path / "pythons" / name
        path.parent.mkdir(exist_ok=True)
        path.write_text(FAKE.replace("NAME", name))
        path.chmod(0o755)
    return tmp_path


def make(project, *words, cores=None):
    """make's result and the commands that the stand-in logged; cores, if given, are those that make may use."""
    environment = {"PATH": "/usr/bin:/bin", "LOG": str(project / "log")}
    bind = (lambda: os.sched_setaffinity(0, cores)) if cores else None
    done = subprocess.run(["make", "-s", *words], cwd=project, env=environment, capture_output=True, text=True,
                          timeout=60, preexec_fn=bind)
    log = (project / "log").read_text().splitlines() if (project / "log").exists() else []
    (project / "log").unlink(missing_ok=True)
    return done, [line.replace(str(project) + "/", "") for line in log]


PIP = ".venv/bin/python -m pip install --quiet -e .[test]"


def test_setup_makes_the_environment_with_the_python_given(project):
    done, log = make(project, "setup", "PYTHON=pythons/one")
    assert done.returncode == 0, done.stderr
    assert log == ["pythons/one -m venv --clear .venv", PIP]


def test_setup_keeps_an_environment_of_the_same_python(project):
    make(project, "setup", "PYTHON=pythons/one")
    done, log = make(project, "setup", "PYTHON=pythons/one")
    assert done.returncode == 0, done.stderr
    assert log == [PIP]


@pytest.mark.parametrize("first, then", [("one", "two"), ("two", "one")])
def test_setup_makes_the_environment_anew_for_another_python(project, first, then):
    make(project, "setup", f"PYTHON=pythons/{first}")
    done, log = make(project, "setup", f"PYTHON=pythons/{then}")
    assert done.returncode == 0, done.stderr
    assert log == [f"pythons/{then} -m venv --clear .venv", PIP]


def test_setup_with_a_missing_python_fails_and_makes_nothing(project):
    done, log = make(project, "setup", "PYTHON=pythons/none")
    assert done.returncode != 0
    assert "cannot run PYTHON=pythons/none" in done.stderr
    assert log == [] and not (project / ".venv").exists()


@pytest.mark.parametrize("target", ["match", "switch", "plan", "size", "netlists", "layout", "test"])
def test_a_target_before_setup_says_to_run_setup(project, target):
    done, log = make(project, target)
    assert done.returncode != 0
    assert f"no .venv in {project}: run make setup first" in done.stderr
    assert log == []


def test_the_targets_run_the_python_of_the_environment(project):
    make(project, "setup", "PYTHON=pythons/one")
    done, log = make(project, "netlists", "size")
    assert done.returncode == 0, done.stderr
    assert log == [".venv/bin/python -m seacdac netlist --design design/sar10.toml comparator cdac sar_core",
                   ".venv/bin/python -m seacdac size --plan design/sar10.plan.toml --design design/sar10.toml"]


def test_all_runs_match_switch_plan_size_netlist_and_layout_in_that_order(project):
    make(project, "setup", "PYTHON=pythons/one")
    done, log = make(project, "all", "JOBS=3")
    assert done.returncode == 0, done.stderr
    assert log == [".venv/bin/python -m seacdac match --jobs 3",
                   ".venv/bin/python -m seacdac switch",
                   ".venv/bin/python -m seacdac plan --unit-sigma 0.005 --offset-target-mv 1.3 "
                   "--out design/sar10.plan.toml",
                   ".venv/bin/python -m seacdac size --plan design/sar10.plan.toml --design design/sar10.toml",
                   ".venv/bin/python -m seacdac netlist --design design/sar10.toml comparator cdac sar_core",
                   ".venv/bin/python -m seacdac layout --design design/sar10.toml comparator"]


# JOBS

@pytest.mark.parametrize("jobs", ["1", "3", "12"])
def test_jobs_given_go_to_match_and_pytest(project, jobs):
    make(project, "setup", "PYTHON=pythons/one")
    done, log = make(project, "match", "test", f"JOBS={jobs}")
    assert done.returncode == 0, done.stderr
    assert log == [f".venv/bin/python -m seacdac match --jobs {jobs}", f".venv/bin/python -m pytest -q -n {jobs}"]


def test_jobs_default_to_the_cores_that_make_may_use(project):
    make(project, "setup", "PYTHON=pythons/one")
    allowed = os.sched_getaffinity(0)
    for cores in ({min(allowed)}, allowed):
        done, log = make(project, "match", "test", cores=cores)
        assert done.returncode == 0, done.stderr
        assert log == [f".venv/bin/python -m seacdac match --jobs {len(cores)}",
                       f".venv/bin/python -m pytest -q -n {len(cores)}"]


@pytest.mark.parametrize("target", ["match", "test"])
@pytest.mark.parametrize("jobs", ["0", "", "two", "-1", "2.5"])
def test_jobs_that_are_no_number_of_cores_fail_and_run_nothing(project, target, jobs):
    make(project, "setup", "PYTHON=pythons/one")
    done, log = make(project, target, f"JOBS={jobs}")
    assert done.returncode != 0
    assert f"JOBS={jobs} is not a number of cores (1 or more)" in done.stderr
    assert log == []
