"""The macro's xschem symbol against its subcircuit."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
PIN = re.compile(r"^B 5 (?:-?[0-9.]+ ){4}\{name=(?P<name>\w+) dir=(?P<dir>in|out|inout)\b")


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path}: no .subckt {name}")


def symbol_pins(path):
    return [(match["name"], match["dir"]) for match in map(PIN.match, path.read_text().splitlines()) if match]


def test_symbol_pins_are_the_subckt_ports_in_order():
    ports = subckt_ports(ROOT / "spice/powvane.spice", "powvane")
    pins = symbol_pins(ROOT / "xschem/powvane.sym")
    print(f"subckt ports {ports}, symbol pins {[name for name, _ in pins]}")
    assert [name for name, _ in pins] == ports


def test_symbol_pin_directions():
    pins = dict(symbol_pins(ROOT / "xschem/powvane.sym"))
    print(f"symbol pin directions {pins}")
    assert pins == {"VDD": "inout", "VSS": "inout", "EN": "in", "RSEL": "in", "TRIM1": "in", "TRIM0": "in",
                    "VREF": "out"}


def test_symbol_is_a_subcircuit_of_its_own_name():
    text = (ROOT / "xschem/powvane.sym").read_text()
    assert "type=subcircuit" in text and 'format="@name @pinlist @symname"' in text
