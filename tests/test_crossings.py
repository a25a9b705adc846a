"""Crossing tables from the printed lines of signoff sim."""

import pathlib

import pytest

from powvane import crossings

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "crossings"


def test_plain_run_ignores_its_conditioned_copy():
    print("reading VREF at one crossing beside a 105 C run")
    runs = crossings.parse(CASES / "good.log")
    assert crossings.largest(runs, "vref", "hot_a", "vref05_v") == pytest.approx(0.5486)
    assert crossings.largest(runs, "vref", "hot_a", "idd_ua") == pytest.approx(6.0381)


def test_settle_takes_the_slowest_in_both_orders():
    print("taking the slowest settling from runs listed in either order")
    runs = crossings.parse(CASES / "good.log")
    assert crossings.largest(runs, "settle", "hot_a", "settle_us", conditioned=True) == pytest.approx(17.25)
    assert crossings.largest(runs, "settle", "cold_b", "settle_us", conditioned=True) == pytest.approx(17.25)


def test_failed_run_is_shown_not_dropped():
    print("printing a table with one failed run")
    runs = crossings.parse(CASES / "good.log")
    with pytest.raises(crossings.CrossingError, match="good.log:9: the post of bench tc"):
        crossings.largest(runs, "tc", "cold_b", "tc05_ppm")
    text = crossings.table(runs, ["cold_b"], [("tc", "tc05_ppm", "TC05", "{:.1f}")])
    assert "failed (" in text


def test_missing_run_and_figure_fail():
    runs = crossings.parse(CASES / "good.log")
    with pytest.raises(crossings.CrossingError, match="no run of loop"):
        crossings.largest(runs, "loop", "hot_a", "pm_deg")
    with pytest.raises(crossings.CrossingError, match="printed no tc05_ppm"):
        crossings.largest(runs, "vref", "hot_a", "tc05_ppm")


def test_garbled_figure_names_the_line():
    print("reading a log with a figure that is not a number")
    with pytest.raises(crossings.CrossingError, match=r"garbled.log:1: can't read the figure 'idd_ua=oops'"):
        crossings.parse(CASES / "garbled.log")


def test_missing_log_fails():
    with pytest.raises(SystemExit, match="no such log"):
        crossings.main([str(CASES / "absent.log"), "hot_a"])


def test_power_down_takes_the_worst_sequence_in_both_orders():
    print("taking the slowest wake-up and the largest off current over EN sequences in either order")
    runs = crossings.parse(CASES / "good.log")
    for corner in ("cold_b", "hot_a"):
        assert crossings.largest(runs, "enable", corner, "wake_us", conditioned=True) == pytest.approx(20.08)
    assert crossings.largest(runs, "enable", "hot_a", "idd_off_na", conditioned=True) == pytest.approx(49.0)
    assert crossings.largest(runs, "enable", "cold_b", "idd_off_na", conditioned=True) == pytest.approx(3.36)


def test_dip_without_a_recovery_time_is_shown_as_failed():
    print("printing the dip column where the restart printed no recovery time")
    runs = crossings.parse(CASES / "good.log")
    text = crossings.table(runs, ["hot_a"], crossings.COLUMNS["power-down"][3:4])
    assert "failed (dip at hot_a printed no dip_us)" in text
