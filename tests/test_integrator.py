"""Noise shares of the datasheet benches."""

import pathlib

import pytest

import test_benches
from powvane import integrator

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent

# the noise bench adds one lone rppd unit for its known answer
EXTRA = {"noise": {"xunit": ["unit", "0", "0", "rppd", "w=1u", "l=77.6u", "b=0"]}}

# Noise at 1 kHz in V^2/Hz as ngspice writes it, a variable a row. The 0.5 V range holds 2, 5, 2 and
# 1 of 10 pV^2/Hz in the amplifier, the core's PMOS, the extracted rppd unit and the supply resistor,
# the 0.8 V range 5, 12, 2 and 1 of 20 with the schematic's resistor name.
AMP = "onoise_n.xamp.xpair_n.nsg13_lv_pmos"
PMOS = "onoise_n.xcore.x82.nsg13_lv_pmos"
START = "onoise_n.xstart.xsn1.nsg13_hv_nmos"


def noise_rows(resistor, amp, pmos, total):
    return [
        ("frequency", "1.000000000000000e+03"), ("inoise_spectrum", "4.8e-08"),
        (AMP, amp[0]), (f"{AMP}_flicker", amp[1]), (f"{AMP}_flicker", amp[2]), (f"{AMP}_idid", amp[3]),
        (PMOS, pmos), (f"{PMOS}_flicker", pmos),
        (resistor, "2.000000e-12"), (f"{resistor}_body 1/f noise", "5.000000e-13"),
        (f"{resistor}_body thermal noise", "1.500000e-12"),
        (START, "0.000000e+00"), (f"{START}_idid", "0.000000e+00"),
        ("onoise_rsup", "1.000000e-12"), ("onoise_rsup_thermal", "1.000000e-12"), ("onoise_spectrum", total),
    ]


RANGES = {
    "05": noise_rows("onoise_n.xcore.x4.nr1", ["2.000000e-12", "1.200000e-12", "6.000000e-13", "2.000000e-13"],
                     "5.000000e-12", "1.000000e-11"),
    "08": noise_rows("onoise_n.xcore.xr1_1.nr1", ["5.000000e-12", "3.000000e-12", "1.500000e-12", "5.000000e-13"],
                     "1.200000e-11", "2.000000e-11"),
}


def raw_text(rows):
    """An ngspice ASCII raw file of one noise point."""
    lines = ["Title: * integrator case", "Date: none", "Command: ngspice-45",
             "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz", "Flags: real",
             f"No. Variables: {len(rows)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage^2-density'}"
              for index, (name, _) in enumerate(rows)]
    lines += ["Values:", f" 0\t{rows[0][1]}"] + [f"\t{value}" for _, value in rows[1:]]
    return "\n".join(lines) + "\n\n"


def write_case(folder, **changes):
    """Write noise05.raw and noise08.raw, with the 0.5 V range's values at some variable indices changed."""
    for label, rows in RANGES.items():
        rows = [(name, changes.get(f"v{index}", value) if label == "05" else value)
                for index, (name, value) in enumerate(rows)]
        (folder / f"noise{label}.raw").write_text(raw_text(rows))
    return folder


@pytest.mark.parametrize("deck", ["noise", "psrr", "zout"])
def test_deck_wires_blocks_as_top_cell(deck):
    print(f"checking tb/{deck}.sp against the top cell")
    expected = test_benches.top_cell() | EXTRA.get(deck, {})
    found = test_benches.instances((ROOT / f"tb/{deck}.sp").read_text().splitlines())
    assert found == expected


def test_shares_on_both_ranges(read_figures, tmp_path):
    integrator.main(["noise", "--dir", str(write_case(tmp_path))])
    printed = read_figures()
    # 0.5 V range: 2, 5, 2 and 1 of 10 pV^2/Hz
    assert printed["rppd05_pct"] == pytest.approx(20.0, rel=1e-6)
    assert printed["core05_pct"] == pytest.approx(50.0, rel=1e-6)
    assert printed["amp05_pct"] == pytest.approx(20.0, rel=1e-6)
    assert printed["other05_pct"] == pytest.approx(10.0, rel=1e-6)
    # 0.8 V range, with the schematic's resistor name: 2, 12, 5 and 1 of 20 pV^2/Hz
    assert printed["rppd08_pct"] == pytest.approx(10.0, rel=1e-6)
    assert printed["core08_pct"] == pytest.approx(60.0, rel=1e-6)
    assert printed["amp08_pct"] == pytest.approx(25.0, rel=1e-6)
    assert printed["other08_pct"] == pytest.approx(5.0, rel=1e-6)


def test_sources_are_not_counted_as_devices(tmp_path):
    path = write_case(tmp_path) / "noise05.raw"
    total, devices = integrator.device_noise(path, integrator.read_raw(path))
    assert total == pytest.approx(10e-12)
    assert sorted(devices) == ["n.xamp.xpair_n.nsg13_lv_pmos", "n.xcore.x4.nr1", "n.xcore.x82.nsg13_lv_pmos",
                               "n.xstart.xsn1.nsg13_hv_nmos", "rsup"]


def test_negative_contribution_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"noise05.raw: onoise_n.xstart.xsn1.nsg13_hv_nmos_idid is negative"):
        integrator.main(["noise", "--dir", str(write_case(tmp_path, v12="-1.000000e-14"))])


def test_devices_that_miss_the_total_fail(tmp_path):
    with pytest.raises(SystemExit, match="devices add up to 1e-11 V\\^2/Hz, not the output's 1.2e-11"):
        integrator.main(["noise", "--dir", str(write_case(tmp_path, v15="1.200000e-11"))])


def test_silent_resistors_fail(tmp_path):
    # the output falls by the resistor's 2 pV^2/Hz, so the devices still add up
    silent = {f"v{index}": "0.000000e+00" for index in (8, 9, 10)} | {"v15": "8.000000e-12"}
    with pytest.raises(SystemExit, match="rppd resistors make no output noise"):
        integrator.main(["noise", "--dir", str(write_case(tmp_path, **silent))])


def test_garbled_value_names_line(tmp_path):
    with pytest.raises(SystemExit, match=r"noise05.raw:33: not a number: '5.0e-12x'"):
        integrator.main(["noise", "--dir", str(write_case(tmp_path, v7="5.0e-12x"))])


def test_missing_file_fails():
    with pytest.raises(SystemExit, match="noise05.raw: no such raw file"):
        integrator.main(["noise", "--dir", str(CASES / "tc_good")])
