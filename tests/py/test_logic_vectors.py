"""The vector lists of the P blocks in signoff/zgs.toml keep each cell's rule of use and walk every path."""

import itertools
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

import views  # noqa: E402

CONFIG = ROOT / "signoff" / "zgs.toml"
FOOTLESS = ("zgs_ezmodl_gg4_1", "zgs_ezmodl_gp4_1")
P_BLOCKS = ("zgs_zmodl_gg4_1", "zgs_zmodl_gp4_1") + FOOTLESS


class VectorError(Exception):
    pass


def states(vectors, inputs):
    """Input levels after each vector; every input starts at 0, as in signoff's logic check."""
    state = dict.fromkeys(inputs, 0)
    found = []
    for number, vector in enumerate(vectors, start=1):
        for word in vector.replace("?", " ").split():
            name, equals, level = word.partition("=")
            if name not in state or not equals or level not in ("0", "1"):
                raise VectorError(f"vector {number}: cannot read '{word}'")
            state[name] = int(level)
        found.append(dict(state))
    return found


def footless_breaks(vectors, cell):
    """Numbers of the vectors after which CKB is high while an input is low."""
    inputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]
    data = [name for name in inputs if name != cell["clock"]]
    return [number for number, state in enumerate(states(vectors, inputs), start=1)
            if state[cell["clock"]] and not all(state[name] for name in data)]


def evaluated_vectors(vectors, cell):
    """Data-input vectors that were held while CKB is low."""
    inputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]
    data = [name for name in inputs if name != cell["clock"]]
    return {tuple(state[name] for name in data) for state in states(vectors, inputs) if not state[cell["clock"]]}


@pytest.fixture(scope="module")
def configured():
    table = tomllib.loads(CONFIG.read_text())
    return {entry["name"]: entry for entry in table["cell"]}


@pytest.fixture(scope="module")
def described():
    return views.read_description(ROOT / "char" / "cells.toml")


@pytest.mark.parametrize("name", FOOTLESS)
def test_footless_cells_see_ckb_high_only_with_every_input_high(configured, described, name):
    assert footless_breaks(configured[name]["vectors"], described[name]) == []


@pytest.mark.parametrize("name", P_BLOCKS)
def test_every_input_vector_is_evaluated(configured, described, name):
    cell = described[name]
    data = [pin["name"] for pin in cell["pins"] if pin["direction"] == "input" and pin["name"] != cell["clock"]]
    assert evaluated_vectors(configured[name]["vectors"], cell) == set(itertools.product((0, 1), repeat=len(data)))


def test_a_vector_that_breaks_the_rule_is_found(described):
    cell = described["zgs_ezmodl_gp4_1"]
    vectors = ["CKB=1 EP3_N=1 EP1_N=1", "CKB=0", "EP3_N=0", "CKB=1", "EP3_N=1"]
    assert footless_breaks(vectors, cell) == [4]
    assert footless_breaks(vectors[:3] + ["CKB=1 EP3_N=1"], cell) == []


def test_inputs_start_low(described):
    # the first vector leaves EP1_N at 0 while CKB is high
    assert footless_breaks(["CKB=1 EP3_N=1"], described["zgs_ezmodl_gp4_1"]) == [1]


@pytest.mark.parametrize("word", ["CKB=2", "CKB", "NOPIN=1", "CKB=x"])
def test_garbled_vector_fails(described, word):
    with pytest.raises(VectorError):
        footless_breaks([word], described["zgs_ezmodl_gp4_1"])
