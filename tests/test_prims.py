"""Tests that every primitive shares."""

import pytest

from gadmo import magic, prims


@pytest.mark.parametrize("draw, options, promise", [
    (prims.pnp_array, {}, "pnp_guard"),
    (prims.res_array, {"length": 10.0}, "res_dummies"),
    (prims.mirror, {}, "mirror_tie"),
])
def test_promise_is_written_before_drawing(tmp_path, monkeypatch, draw, options, promise):
    def broken(*_arguments, **_options):
        raise magic.MagicError("planted failure of the Magic run")

    monkeypatch.setattr(magic, "run", broken)
    with pytest.raises(magic.MagicError):
        draw(out=tmp_path / "prims", runs=tmp_path / "run", **options)
    written = list((tmp_path / "prims").glob("*.promises.toml"))
    print(f"promise files {written}")
    assert len(written) == 1 and promise in written[0].read_text()
