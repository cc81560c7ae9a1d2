"""Shared test fixtures."""

import klayout.db as db
import pytest

from gadmo.sizing import bgr500 as sizing


@pytest.fixture(scope="session")
def design():
    """Size bgr500 once for the session, as the build does."""
    print("sizing bgr500 for N = 8 and 2 uA")
    return sizing.bgr500(n=8, iq=2e-6)


def top_labels(gds, cell):
    """Return the label texts on metal 2 and metal 3 in a GDS's top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    labels = set()
    for layer in (69, 70):
        for purpose in (5, 16):
            index = layout.find_layer(layer, purpose)
            if index is not None:
                labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    return labels
