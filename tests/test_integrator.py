"""Noise shares of the datasheet benches."""

import pathlib

import pytest

import test_benches
from powvane import integrator

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent

# the noise bench adds one lone rppd unit for its known answer
EXTRA = {"noise": {"xunit": ["unit", "0", "0", "rppd", "w=1u", "l=77.6u", "b=0"]}}


@pytest.mark.parametrize("deck", ["noise", "psrr", "zout"])
def test_deck_wires_blocks_as_top_cell(deck):
    print(f"checking tb/{deck}.sp against the top cell")
    expected = test_benches.top_cell() | EXTRA.get(deck, {})
    found = test_benches.instances((ROOT / f"tb/{deck}.sp").read_text().splitlines())
    assert found == expected


def test_shares_on_both_ranges(read_figures):
    integrator.main(["noise", "--dir", str(CASES / "integrator_good")])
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


def test_sources_are_not_counted_as_devices():
    path = CASES / "integrator_good" / "noise05.raw"
    total, devices = integrator.device_noise(path, integrator.read_raw(path))
    assert total == pytest.approx(10e-12)
    assert sorted(devices) == ["n.xamp.xpair_n.nsg13_lv_pmos", "n.xcore.x4.nr1", "n.xcore.x82.nsg13_lv_pmos",
                               "n.xstart.xsn1.nsg13_hv_nmos", "rsup"]


def test_negative_contribution_fails():
    with pytest.raises(SystemExit, match=r"noise05.raw: onoise_n.xstart.xsn1.nsg13_hv_nmos_idid is negative"):
        integrator.main(["noise", "--dir", str(CASES / "integrator_negative")])


def test_devices_that_miss_the_total_fail():
    with pytest.raises(SystemExit, match="devices add up to 1e-11 V\\^2/Hz, not the output's 1.2e-11"):
        integrator.main(["noise", "--dir", str(CASES / "integrator_unbalanced")])


def test_silent_resistors_fail():
    with pytest.raises(SystemExit, match="rppd resistors make no output noise"):
        integrator.main(["noise", "--dir", str(CASES / "integrator_no_rppd")])


def test_garbled_value_names_line():
    with pytest.raises(SystemExit, match=r"noise05.raw:33: not a number: '5.0e-12x'"):
        integrator.main(["noise", "--dir", str(CASES / "integrator_garbled")])


def test_missing_file_fails():
    with pytest.raises(SystemExit, match="noise05.raw: no such raw file"):
        integrator.main(["noise", "--dir", str(CASES / "tc_good")])
