# ----------------------------------------------------------------------------
# test_decks.py  rules every bench deck keeps
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

DECKS = sorted((Path(__file__).resolve().parent.parent / "benches").glob("*.sp"))
SUPPLY = re.compile(r"^\s*\.param\b.*\bvdd\s*=", re.IGNORECASE | re.MULTILINE)


def supply_definitions(text):
    return SUPPLY.findall(text)


def test_decks_are_found():
    assert len(DECKS) >= 5


# ngspice keeps the last .param of a name, and signoff writes the corner's
# supply at the top of the deck, so a deck's own vdd would win at every corner.
@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_deck_leaves_the_supply_to_the_corner(deck):
    assert supply_definitions(deck.read_text()) == []


def test_supply_definition_is_seen():
    assert len(supply_definitions("* deck\n.param vdd=1.8\n")) == 1
    assert len(supply_definitions(".param T=50n vdd=1.8 edge=2n\n")) == 1
    assert supply_definitions(".param vdd_v=1\n* .param vdd=1.8\nVavdd a 0 {vdd}\n") == []
