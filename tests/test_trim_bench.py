"""Trim bench: deck, reads and slope steps."""

import pytest

from powvane import trim_bench
from powvane.measure import MeasureError

SLOPES = {-2: -21.7e-6, -1: -12.1e-6, 0: -2.2e-6, 1: 7.9e-6}


def write_sweeps(folder, code, vref=lambda temp: 0.5 + 3e-7 * (temp - 32.5) ** 2, injector=1e-15,
                 parts=trim_bench.READS + trim_bench.SWEEP):
    """Write the wrdata files of one code as ngspice does, VB - VA 0.03 mV."""
    name = trim_bench.code_name(code)
    temps = {"read_hot": [27.0, 105.0], "read_cold": [27.0, -40.0],
             "hot": [25.0 + 5 * index for index in range(17)], "cold": [25.0 - 5 * index for index in range(14)]}
    for part in parts:
        lines = [" ".join(f"{column:<17}" for column in trim_bench.COLUMNS)]
        for temp in temps[part]:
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


def test_reads_and_sweep_of_one_code(tmp_path):
    print("reading the three reads and the sweep of code -1")
    write_sweeps(tmp_path, -1, vref=lambda temp: 0.5 + 1e-5 * temp + 3e-7 * (temp - 32.5) ** 2)
    sweep, reads = trim_bench.read_code(tmp_path, -1)
    assert len(sweep["temp-sweep"]) == 30
    assert sweep["temp-sweep"][0] == -40 and sweep["temp-sweep"][-1] == 105
    assert reads[-40.0] == pytest.approx(0.4996 + 3e-7 * 72.5 ** 2, rel=1e-9)
    assert reads[27.0] == pytest.approx(0.50027 + 3e-7 * 5.5 ** 2, rel=1e-9)
    assert reads[105.0] == pytest.approx(0.50105 + 3e-7 * 72.5 ** 2, rel=1e-9)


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
    assert "wrdata code_m2_cold.dat" in minus_two and "wrdata code_1_read_hot.dat" in plus_one


def test_reads_without_a_sweep(tmp_path):
    print("reading code 0 at -40 C, 27 C and 105 C with no sweep run")
    write_sweeps(tmp_path, 0, vref=lambda temp: 0.5 + 1e-5 * temp, parts=trim_bench.READS)
    sweep, reads = trim_bench.read_code(tmp_path, 0, parts=trim_bench.READS)
    assert sweep is None
    assert reads == pytest.approx({-40.0: 0.4996, 27.0: 0.50027, 105.0: 0.50105}, rel=1e-9)


def test_sweep_without_reads(tmp_path):
    print("reading the chosen code's sweep with no reads run")
    write_sweeps(tmp_path, 1, parts=trim_bench.SWEEP)
    sweep, reads = trim_bench.read_code(tmp_path, 1, parts=trim_bench.SWEEP)
    assert reads is None and len(sweep["vref"]) == 30


def test_reads_refuse_a_missing_run_a_partial_start_and_a_wrong_temperature(tmp_path):
    print("refusing reads with the hot run missing, with the injector on, and with a read at 30 C")
    write_sweeps(tmp_path, 0, parts=trim_bench.READS)
    (tmp_path / "code_0_read_hot.dat").unlink()
    with pytest.raises(MeasureError, match="code_0_read_hot.dat"):
        trim_bench.read_code(tmp_path, 0, parts=trim_bench.READS)
    write_sweeps(tmp_path, 0, injector=2e-9, parts=trim_bench.READS)
    with pytest.raises(MeasureError, match="not a complete start"):
        trim_bench.read_code(tmp_path, 0, parts=trim_bench.READS)
    write_sweeps(tmp_path, 0, parts=trim_bench.READS)
    path = tmp_path / "code_0_read_cold.dat"
    path.write_text(path.read_text().replace("2.7000000000e+01", "3.0000000000e+01"))
    with pytest.raises(MeasureError, match="not at 27 C, 105 C and -40 C"):
        trim_bench.read_code(tmp_path, 0, parts=trim_bench.READS)


def test_reads_step_from_27_c_to_each_end():
    print("checking that the reads start at 27 C and the chosen code's deck runs the sweep alone")
    text = trim_bench.deck("header.spice", "cells.spice", (0,), parts=trim_bench.READS)
    assert "dc temp 27 105 78" in text and "dc temp 27 -40 -67" in text
    assert "dc temp 25 105 5" not in text and "dc temp 25 -40 -5" not in text
    chosen = trim_bench.deck("header.spice", "cells.spice", (1,), parts=trim_bench.SWEEP)
    assert "dc temp 25 105 5" in chosen and "dc temp 25 -40 -5" in chosen and "read" not in chosen.split(".control")[1]
