import os
from pathlib import Path

import pytest

from ngspice_run import run
from seacdac import design, netlist

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def root():
    return ROOT


def pytest_collection_modifyitems(items):
    # Under pytest -n, start the kit's simulations and then Magic first, so that no worker is
    # left running a long test alone at the end. Every worker sorts alike, as xdist requires.
    if os.environ.get("PYTEST_XDIST_WORKER"):
        items.sort(key=lambda item: 0 if item.get_closest_marker("slow") else 1 if item.get_closest_marker("magic") else 2)


@pytest.fixture(scope="session")
def committed_comparator():
    return netlist.render("comparator", design.load(ROOT / "design" / "sar10.toml"))


# The first of the two searches is the same run as the bench's single search, so the tests of the
# repeated search and of the NAND order share this run. Mark each user xdist_group("schematic_offset")
# so that pytest -n runs them on one worker, which runs it once.
@pytest.fixture(scope="session")
def schematic_offset(tmp_path_factory, committed_comparator):
    """Figures of the offset bench searching twice on the committed comparator at tt, seed 1, with mismatch."""
    deck = (ROOT / "benches" / "offset.sp").read_text().replace("set searches = 1", "set searches = 2")
    return run(deck, committed_comparator, tmp_path_factory.mktemp("schematic_offset"), corner_name="tt", seed=1,
               mismatch=True)
