"""Start-up trip and loop drive as shares of the corner's own VTOP."""

import pathlib

import pytest

from powvane import measure

CASES = pathlib.Path(__file__).parent / "cases"


def test_window_of_two_corners():
    print("scaling one trip point by two corners' VTOP")
    slow = measure.startup_window(0.862, 0.385, 0.466)
    fast = measure.startup_window(0.744, 0.385, 0.056)
    assert slow[0] == pytest.approx(0.446636, rel=1e-5)
    assert fast[0] == pytest.approx(0.517473, rel=1e-5)
    assert slow[2] == pytest.approx((0.385 - 0.466) / 0.862, rel=1e-6)
    assert slow[2] < 0 < fast[2]


def test_window_needs_a_started_vtop():
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.startup_window(0.0, 0.385, 0.3)


def test_first_passing_takes_the_lowest_vtop():
    print("finding the first of two crossings")
    vtop = [0.1, 0.2, 0.3, 0.4, 0.5]
    drive = [0.0, -0.003, -0.001, -0.004, 0.001]
    assert measure.first_passing(vtop, drive, -0.002, falling=True) == pytest.approx(0.1 + 0.1 * 2 / 3, rel=1e-9)
    assert measure.first_passing(vtop, drive, -0.002, falling=False) == pytest.approx(0.25, rel=1e-9)
    assert measure.first_passing(vtop, drive, -0.005, falling=True) is None


def test_startup_bench(read_figures):
    print("reading tests/cases/startup_good")
    measure.main(["startup", "--dir", str(CASES / "startup_good")])
    printed = read_figures()
    assert printed["vtop_v"] == pytest.approx(0.862, rel=1e-6)
    assert printed["trip_v"] == pytest.approx(0.385, rel=1e-5)
    assert printed["drive_v"] == pytest.approx(0.3, rel=1e-5)
    assert printed["trip_frac"] == pytest.approx(0.446636, rel=1e-5)
    assert printed["drive_frac"] == pytest.approx(0.3 / 0.862, rel=1e-5)
    assert printed["release_margin"] == pytest.approx(0.085 / 0.862, rel=1e-4)


def test_startup_bench_reversed_sweep(read_figures):
    print("reading tests/cases/startup_reversed, the same sweep run downwards")
    measure.main(["startup", "--dir", str(CASES / "startup_reversed")])
    printed = read_figures()
    assert printed["trip_v"] == pytest.approx(0.385, rel=1e-5)
    assert printed["drive_v"] == pytest.approx(0.3, rel=1e-5)


def test_startup_zero_state_fails():
    with pytest.raises(SystemExit, match=r"startup_zero_state/closed\.dat:2: .*not a complete start"):
        measure.main(["startup", "--dir", str(CASES / "startup_zero_state")])


def test_startup_garbled_sweep_fails():
    with pytest.raises(SystemExit, match=r"startup_garbled/sweep\.dat:5: not a number"):
        measure.main(["startup", "--dir", str(CASES / "startup_garbled")])


def test_startup_missing_sweep_fails():
    with pytest.raises(SystemExit, match=r"startup_no_sweep/sweep\.dat: no such waveform file"):
        measure.main(["startup", "--dir", str(CASES / "startup_no_sweep")])


def test_vtop_that_turns_back_fails(tmp_path):
    print("a sweep whose VTOP turns back above the leakage floor")
    with pytest.raises(measure.MeasureError, match=r"sweep\.dat: VTOP does not rise"):
        measure.ascending(tmp_path / "sweep.dat", [0.0, 0.2, 0.1, 0.3], [0, 0, 0, 0])
