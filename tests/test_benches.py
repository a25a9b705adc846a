"""Bench decks wire the blocks exactly as the top cell does."""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PORTS = {"vdd": "vdd", "vss": "0", "en": "en", "rsel": "rsel", "vref": "vref"}
DECKS = ["vref", "tc", "line", "settle", "loop", "headroom", "enable", "dip"]

# the loop bench opens PG at the amplifier output on purpose
BROKEN = {"loop": {"xamp": ["vdd", "0", "vbt", "vat", "out", "pg", "pv_amp"]}}


def instances(lines):
    """Return {name: [nodes and subcircuit]} of the X lines, lower case, comments dropped."""
    found = {}
    for line in lines:
        text = line.split("$")[0].strip().lower()
        if text.startswith("x"):
            fields = text.split()
            found[fields[0]] = fields[1:]
    return found


def top_cell():
    text = (ROOT / "spice/powvane.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(text) if line.lower().startswith(".subckt powvane"))
    end = next(i for i, line in enumerate(text) if i > start and line.lower().startswith(".ends"))
    blocks = instances(text[start + 1:end])
    return {name: [PORTS.get(node, node) for node in nodes] for name, nodes in blocks.items()}


def m12_copy():
    """The headroom bench's copy of M12: M12's size, gate and source, with its own drain."""
    nodes = instances((ROOT / "spice/pv_core.spice").read_text().splitlines())["xm12"]
    return {"xcopy": ["drain", "pg", "vdd", "vdd", *nodes[4:]]}


@pytest.mark.parametrize("deck", DECKS)
def test_deck_wires_blocks_as_top_cell(deck):
    print(f"checking tb/{deck}.sp against the top cell")
    expected = top_cell()
    expected.update(BROKEN.get(deck, {}))
    if deck == "headroom":
        expected.update(m12_copy())
    found = instances((ROOT / f"tb/{deck}.sp").read_text().splitlines())
    assert found == expected


def test_top_cell_has_four_blocks():
    assert sorted(top_cell()) == ["xamp", "xcore", "xselect", "xstart"]
