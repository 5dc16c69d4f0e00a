"""Marks of the tests that wait on a file outside this branch."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The design file replaced switch.unit_w by input_unit_w and driver_unit_w, and the owner of the CDAC
# template changes it to read them. Until then every test that renders the CDAC is a listed miss.
CDAC_TEMPLATE = pytest.mark.xfail(
    "switch.unit_w" in (ROOT / "templates" / "cdac.spice.j2").read_text(), strict=True,
    reason="templates/cdac.spice.j2 still reads switch.unit_w, which the design file replaced by input_unit_w "
           "and driver_unit_w")
