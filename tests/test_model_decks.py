"""Tests of the model bench's deck reading."""

from pathlib import Path

import pytest

from model import bench

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "model_deck.spice"
FIELDS = {"header": "/corner/header.spice", "fd_reset": 0.7219, "pixels": "xp0 a\nxp1 b"}

FILLED = """* model: test deck
.include "/corner/header.spice"

* reset level and pixels
vfd fd 0 0.7219
xp0 a
xp1 b

.control
op
echo "fd = $&v(fd)"
.endc
.end
"""


def test_known_fill():
    assert bench.fill(DECK, FIELDS) == FILLED


def test_missing_deck_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="none.spice"):
        bench.fill(tmp_path / "none.spice", FIELDS)


def test_unfilled_field_fails():
    fields = dict(FIELDS)
    del fields["fd_reset"]
    with pytest.raises(bench.BenchError, match="no value for %fd_reset"):
        bench.fill(DECK, fields)


def test_value_without_a_field_fails():
    with pytest.raises(bench.BenchError, match="no field for %frequency"):
        bench.fill(DECK, FIELDS | {"frequency": 1e4})


def test_stray_field_sign_fails():
    with pytest.raises(bench.BenchError, match="line 4"):
        bench.fill(CASES / "model_deck_garbled.spice", FIELDS)


def test_run_without_its_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "DECKS", tmp_path)
    context = {"folder": str(tmp_path), "files": {"header": "h.spice", "cells": "c.spice"}}
    with pytest.raises(bench.BenchError, match="transfer.spice"):
        bench.run_transfer(context)
    assert not (tmp_path / "transfer.sp").exists()


@pytest.mark.parametrize("name, fields", [
    ("transfer", set()),
    ("capacitance", {"mims", "mim_lines", "fd_reset", "ga", "gb", "frequency"}),
    ("ota", {"shift", "c_load"}),
    ("noise", {"fd_reset", "root"}),
    ("mismatch", {"pixels", "pgas", "holds", "reset_lines", "signal_lines", "c1_lines", "c2_lines",
                  "fd_reset", "fd_signal", "frequency"}),
    ("chain", {"root", "gain0_pin", "gain1_pin"}),
])
def test_model_deck_has_a_title_and_its_fields(name, fields):
    text = (bench.DECKS / f"{name}.spice").read_text()
    assert text.startswith("* model: ")
    assert set(bench.Deck(text).get_identifiers()) == fields | {"header", "cells"}
