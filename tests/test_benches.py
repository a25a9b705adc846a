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


# the headroom bench's copies of amplifier devices, by copy and original
AMP_COPIES = {"xtail": "xtail", "xpair": "xpair_p", "xsink": "xsink_p3", "xcascode": "xcascode_n", "xload": "xload_n"}


def amp_devices():
    return instances((ROOT / "spice/pv_amp.spice").read_text().splitlines())


def amp_copies():
    """The headroom bench's copies of amplifier devices: each original's model and size on nodes of their own."""
    lines = (ROOT / "tb/headroom.sp").read_text().splitlines()
    found = instances(lines)
    originals = amp_devices()
    return {copy: found.get(copy, [])[:4] + originals[original][4:] for copy, original in AMP_COPIES.items()}


def followed(lines):
    """Return {output node: controlling node} of the E lines that follow one node with gain 1."""
    found = {}
    for line in lines:
        fields = line.split("$")[0].lower().split()
        if len(fields) == 6 and fields[0].startswith("e") and fields[2] == fields[4] == "0" and fields[5] == "1":
            found[fields[1]] = fields[3]
    return found


@pytest.mark.parametrize("deck", DECKS)
def test_deck_wires_blocks_as_top_cell(deck):
    print(f"checking tb/{deck}.sp against the top cell")
    expected = top_cell()
    expected.update(BROKEN.get(deck, {}))
    if deck == "headroom":
        expected.update(m12_copy())
        expected.update(amp_copies())
    found = instances((ROOT / f"tb/{deck}.sp").read_text().splitlines())
    assert found == expected


def test_headroom_copies_follow_their_originals():
    print("checking that each amplifier copy in tb/headroom.sp sees its original's terminal voltages")
    lines = (ROOT / "tb/headroom.sp").read_text().splitlines()
    found = instances(lines)
    sources = followed(lines)
    amp = found["xamp"]
    ports = dict(zip(["vdd", "vss", "inp", "inn", "out", "pg"], amp[:6]))
    originals = amp_devices()
    for copy, original in AMP_COPIES.items():
        for terminal, node in zip(found[copy][:4], originals[original][:4]):
            net = ports.get(node, f"xamp.{node}")
            print(f"  {copy} {terminal}: {net}")
            if net == "0":
                assert terminal == "0"
            else:
                assert sources[terminal] == net


def test_top_cell_has_four_blocks():
    assert sorted(top_cell()) == ["xamp", "xcore", "xselect", "xstart"]
