"""Shared test fixtures."""

import pytest

from gadmo.sizing import bgr500 as sizing


@pytest.fixture(scope="session")
def design():
    """Size bgr500 once for the session, as the build does."""
    print("sizing bgr500 for N = 8 and 2 uA")
    return sizing.bgr500(n=8, iq=2e-6)
