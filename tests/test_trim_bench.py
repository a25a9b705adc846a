"""Trim bench: deck, reads and slope steps."""

import pytest

from powvane import trim_bench
from powvane.measure import MeasureError

SLOPES = {-2: -21.7e-6, -1: -12.1e-6, 0: -2.2e-6, 1: 7.9e-6}


def write_sweeps(folder, code, vref=lambda temp: 0.5 + 3e-7 * (temp - 32.5) ** 2, injector=1e-15):
    """Write the three wrdata files of one code as ngspice does, VB - VA 0.03 mV."""
    name = trim_bench.code_name(code)
    parts = {"read": [27.0], "hot": [25.0 + 5 * index for index in range(17)],
             "cold": [25.0 - 5 * index for index in range(14)]}
    for part, temps in parts.items():
        lines = [" ".join(f"{column:<17}" for column in trim_bench.COLUMNS)]
        for temp in temps:
            lines.append(" ".join(f"{value:.10e}" for value in (temp, vref(temp), 0.3, 0.30003, injector)))
        (folder / f"code_{name}_{part}.dat").write_text("\n".join(lines) + "\n")


def test_steps_known_answer():
    print("taking the slope steps of four codes")
    mean, smallest, largest = trim_bench.steps(SLOPES)
    assert mean == pytest.approx(29.6e-6 / 3, rel=1e-9)
    assert smallest == pytest.approx(9.6e-6, rel=1e-9)
    assert largest == pytest.approx(10.1e-6, rel=1e-9)


def test_steps_pick_the_extremes_in_both_orders():
    print("finding the smallest and largest step at either end of the codes")
    rising = {-2: 0.0, -1: 8e-6, 0: 17e-6, 1: 27e-6}
    falling = {-2: 0.0, -1: 10e-6, 0: 19e-6, 1: 27e-6}
    assert trim_bench.steps(rising)[1:] == pytest.approx((8e-6, 10e-6))
    assert trim_bench.steps(falling)[1:] == pytest.approx((8e-6, 10e-6))


def test_reversed_codes_give_a_negative_step():
    print("checking that codes in the wrong direction show as a negative step")
    reversed_slopes = {code: -value for code, value in SLOPES.items()}
    mean, smallest, _ = trim_bench.steps(reversed_slopes)
    assert mean < 0 and smallest < 0


def test_steps_need_every_code():
    print("refusing slopes with a code missing")
    with pytest.raises(MeasureError, match="expected"):
        trim_bench.steps({-2: 0.0, -1: 1e-5, 0: 2e-5})


def test_reads_come_from_the_ends_and_27_c(tmp_path):
    print("reading the three reads of code -1 from its sweeps")
    write_sweeps(tmp_path, -1)
    sweep, reads = trim_bench.read_code(tmp_path, -1)
    assert len(sweep["temp-sweep"]) == 30
    assert reads[-40.0] == pytest.approx(0.5 + 3e-7 * 72.5 ** 2)
    assert reads[27.0] == pytest.approx(0.5 + 3e-7 * 5.5 ** 2)
    assert reads[105.0] == pytest.approx(0.5 + 3e-7 * 72.5 ** 2)


def test_partial_start_fails(tmp_path):
    print("refusing a sweep where the injector still conducts")
    write_sweeps(tmp_path, 0, injector=2e-9)
    with pytest.raises(MeasureError, match="not a complete start"):
        trim_bench.read_code(tmp_path, 0)


def test_missing_and_garbled_sweeps_fail(tmp_path):
    print("refusing a missing and a garbled sweep file")
    with pytest.raises(MeasureError, match="no such waveform file"):
        trim_bench.read_code(tmp_path, 1)
    write_sweeps(tmp_path, 1)
    path = tmp_path / "code_1_hot.dat"
    path.write_text(path.read_text().replace("1.0000000000e-15", "nonsense", 1))
    with pytest.raises(MeasureError, match="code_1_hot.dat:2: not a number"):
        trim_bench.read_code(tmp_path, 1)


def test_deck_sets_each_code_on_the_pins():
    print("checking the pin levels that the deck sets for code -2 and +1")
    text = trim_bench.deck("header.spice", "cells.spice", (-2, 1))
    minus_two = text.split("* code -2")[1].split("* code 1")[0]
    plus_one = text.split("* code 1")[1]
    assert "alter Rtrim1low 1e12\nalter Rtrim1high 10k\nalter Rtrim0low 10k\nalter Rtrim0high 1e12" in minus_two
    assert "alter Rtrim1low 10k\nalter Rtrim1high 1e12\nalter Rtrim0low 1e12\nalter Rtrim0high 10k" in plus_one
    assert "wrdata code_m2_cold.dat" in minus_two and "wrdata code_1_read.dat" in plus_one
