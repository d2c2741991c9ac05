"""run_deck, which the rule-change tests use to run the kit's deck with a changed copy of its rules."""

import pytest

from kit_deck import DeckError, run_deck


def test_deck_on_a_missing_layout_fails(tmp_path):
    with pytest.raises(DeckError):
        run_deck(tmp_path / "none.gds", "zgs_none", tmp_path / "run")


def test_deck_on_a_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(DeckError):
        run_deck(gds, "zgs_none", tmp_path / "run")
