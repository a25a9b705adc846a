"""Bench figures from waveform files."""

import pathlib

import pytest

from powvane import measure

CASES = pathlib.Path(__file__).parent / "cases"


def test_box_tc_known_answer():
    # 2 mV over 145 C about a mean of 0.5 V
    tc = measure.box_tc_ppm([-40, 27, 105], [0.499, 0.500, 0.501])
    assert tc == pytest.approx(0.002 / (0.5 * 145) * 1e6, rel=1e-9)


def test_box_tc_same_in_both_orders():
    rising = measure.box_tc_ppm([-40, 27, 105], [0.499, 0.500, 0.503])
    falling = measure.box_tc_ppm([105, 27, -40], [0.503, 0.500, 0.499])
    reversed_values = measure.box_tc_ppm([-40, 27, 105], [0.503, 0.500, 0.499])
    assert rising == pytest.approx(falling) == pytest.approx(reversed_values)
    assert rising == pytest.approx(0.004 / (0.500666667 * 145) * 1e6, rel=1e-6)


def test_sweeps_join_at_their_common_start():
    names = ["temp-sweep", "vref05"]
    cold = {"temp-sweep": [25, -15, -40], "vref05": [0.500, 0.4995, 0.499]}
    hot = {"temp-sweep": [25, 65, 105], "vref05": [0.500, 0.5006, 0.501]}
    joined = measure.join_sweeps(cold, hot)
    assert joined["temp-sweep"] == [-40, -15, 25, 65, 105]
    assert joined["vref05"] == [0.499, 0.4995, 0.500, 0.5006, 0.501]
    assert list(joined) == names


def test_sweeps_from_two_starts_fail():
    cold = {"temp-sweep": [25, -40], "vref05": [0.500, 0.499]}
    hot = {"temp-sweep": [27, 105], "vref05": [0.500, 0.501]}
    with pytest.raises(measure.MeasureError, match="not at one solved point"):
        measure.join_sweeps(cold, hot)


def test_solve_known_system():
    print("solving a 3 by 3 system with a zero first pivot")
    assert measure.solve([[0, 2, 1], [1, 1, 1], [2, 0, -1]], [7, 6, -1]) == pytest.approx([1, 2, 3])


def test_solve_singular_fails():
    with pytest.raises(measure.MeasureError, match="singular"):
        measure.solve([[1, 2], [2, 4]], [1, 2])


def test_parabola_known_answer_in_both_orders():
    print("fitting a parabola about 32.5 C to points in either order")
    temps = [-40 + 5 * index for index in range(30)]
    values = [0.5 - 12e-6 * (temp - 32.5) + 4e-7 * (temp - 32.5) ** 2 for temp in temps]
    for order in (slice(None), slice(None, None, -1)):
        a, b, c = measure.parabola(temps[order], values[order])
        assert (a, b, c) == pytest.approx((0.5, -12e-6, 4e-7), rel=1e-6)


def test_parabola_needs_three_temperatures():
    with pytest.raises(measure.MeasureError, match="three or more"):
        measure.parabola([27, 27, 105], [0.5, 0.5, 0.501])


def test_tc_bench(read_figures):
    measure.main(["tc", "--dir", str(CASES / "tc_good")])
    printed = read_figures()
    mean = (0.499 + 0.5 + 0.501 + 0.5005) / 4
    # 25 C starts both sweeps and counts once
    assert printed["tc05_ppm"] == pytest.approx(0.002 / (mean * 145) * 1e6, rel=1e-4)
    # hottest point is the third row, not the last
    thermal = 1.380649e-23 * 378.15 / 1.602176634e-19
    assert printed["vds2_vt"] == pytest.approx(0.13 / thermal, rel=1e-4)
    assert printed["tc_inj_na"] == pytest.approx(0.3, rel=1e-4)
    assert printed["slope05_uvk"] > 0 and printed["curvature05_nvk2"] != 0


def test_tc_stuck_point_fails():
    with pytest.raises(SystemExit, match="leaves 15% of nominal"):
        measure.main(["tc", "--dir", str(CASES / "tc_stuck")])


def test_settle_time_from_below():
    times = [0, 1e-6, 2e-6, 3e-6, 4e-6]
    values = [0.0, 0.4, 0.49, 0.499, 0.5]
    # enters 0.495 V between 2 us (0.49 V) and 3 us (0.499 V)
    assert measure.settle_time(times, values, 0.0, 0.01) == pytest.approx(2e-6 + 1e-6 * 0.005 / 0.009, rel=1e-6)


def test_settle_time_from_above_and_start_offset():
    times = [0, 1e-6, 2e-6, 3e-6, 4e-6]
    values = [0.6, 0.6, 0.51, 0.5, 0.5]
    # enters 0.505 V halfway between 2 us and 3 us, 1.5 us after the start
    assert measure.settle_time(times, values, 1e-6, 0.01) == pytest.approx(1.5e-6, rel=1e-6)


def test_settle_bench_prints_time_and_release(read_figures):
    measure.main(["settle", "--dir", str(CASES / "settle_good"), "--ramp-us", "10", "--rsel", "0"])
    printed = read_figures()
    # the injector falls below 10 nA between 10 us and 20 us, where VTOP is 0.32 to 0.48 V
    assert printed["release_frac"] == pytest.approx((0.32 + 0.16 * (1e-6 - 10e-9) / 1e-6) / 0.8, rel=1e-4)
    assert printed["inj_na"] == pytest.approx(0.2, rel=1e-4)
    assert printed["istart_na"] == pytest.approx(3.0, rel=1e-4)
    # one firing, and VTOP never above its final 0.8 V
    assert printed["inj_pulses"] == 1
    assert printed["vtop_over_pct"] == pytest.approx(0.0, abs=1e-9)
    # 1% of 0.5 V is entered between 50 us and 100 us
    entry = 50e-6 + 50e-6 * 0.045 / 0.046
    assert printed["settle_us"] == pytest.approx((entry - 10e-6) * 1e6, rel=1e-4)


def test_pulses_count_each_rise():
    print("counting two firings, and a third that starts above the threshold")
    assert measure.pulses([0, 20e-9, 30e-9, 0, 0, 15e-9, 1e-9], 10e-9) == 2
    assert measure.pulses([20e-9, 0, 15e-9, 0], 10e-9) == 2
    assert measure.pulses([0, 5e-9, 10e-9, 0], 10e-9) == 0


def test_pulses_of_nothing_fail():
    with pytest.raises(measure.MeasureError, match="no samples"):
        measure.pulses([], 10e-9)


def test_overshoot_known_answer_in_both_orders():
    print("peak 10% over the final value, early and late")
    assert measure.overshoot([0, 0.5, 1.1, 1.0]) == pytest.approx(0.1)
    assert measure.overshoot([1.1, 0.5, 0.9, 1.0]) == pytest.approx(0.1)
    assert measure.overshoot([0, 0.5, 0.9, 1.0]) == pytest.approx(0.0)


def test_overshoot_of_a_dead_branch_fails():
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.overshoot([0.2, 0.1, 0.0])
    with pytest.raises(measure.MeasureError, match="no samples"):
        measure.overshoot([])


def test_settle_withheld_on_partial_start(read_figures):
    measure.main(["settle", "--dir", str(CASES / "settle_partial"), "--ramp-us", "10", "--rsel", "0"])
    printed = read_figures()
    assert "settle_us" not in printed
    assert printed["inj_na"] == pytest.approx(4.0, rel=1e-4)


def test_settle_withheld_on_a_stuck_injector(tmp_path, capsys):
    print("reading a start whose injector still conducts at the end")
    lines = (CASES / "settle_partial" / "settle.dat").read_text().splitlines()
    fields = lines[-1].split()
    fields[2] = "1.5e-6"
    (tmp_path / "settle.dat").write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")
    measure.main(["settle", "--dir", str(tmp_path), "--ramp-us", "10", "--rsel", "0"])
    out = capsys.readouterr().out
    assert "still carries more than 10 nA" in out and "no time printed" in out
    assert "settle_us" not in out and "release_frac" not in out
    assert "inj_na = 1500" in out


def test_loop_margins(read_figures):
    measure.main(["loop", "--dir", str(CASES / "loop_good")])
    printed = read_figures()
    assert printed["pm_deg"] == pytest.approx(60.0, rel=1e-6)
    assert printed["ugf_hz"] == pytest.approx(1e5, rel=1e-6)
    assert printed["gain_db"] == pytest.approx(60.0, rel=1e-6)


def test_release_of_an_idle_injector_is_none():
    assert measure.release_fraction([0, 1], [0, 0], [0, 0.8], 10e-9) is None


def test_release_that_never_happens_fails():
    with pytest.raises(measure.MeasureError, match="never released"):
        measure.release_fraction([0, 1, 2], [0, 1e-6, 1e-6], [0, 0.4, 0.8], 10e-9)


def test_release_takes_the_last_fall():
    # the injector fires twice, and the second fall at 0.6 of final counts
    times = [0, 1, 2, 3, 4, 5]
    injector = [1e-6, 0, 1e-6, 1e-6, 0, 0]
    sensed = [0.1, 0.2, 0.3, 0.48, 0.48, 0.8]
    assert measure.release_fraction(times, injector, sensed, 10e-9) == pytest.approx(0.48 / 0.8, rel=1e-6)


def test_missing_file_fails():
    with pytest.raises(SystemExit, match="no such waveform file"):
        measure.main(["loop", "--dir", str(CASES / "tc_good")])


def test_garbled_file_names_line():
    with pytest.raises(SystemExit, match=r"tc_cold.dat:3: not a number"):
        measure.main(["tc", "--dir", str(CASES / "garbled")])


def test_settle_needs_ramp_and_rsel(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RAMP_US", raising=False)
    monkeypatch.delenv("SIGNOFF_RSEL", raising=False)
    with pytest.raises(SystemExit, match="ramp time and RSEL are not set"):
        measure.main(["settle", "--dir", str(CASES / "settle_good")])


def test_settle_on_the_high_range_judges_against_0_8_volt(read_figures):
    measure.main(["settle", "--dir", str(CASES / "settle_good"), "--ramp-us", "10", "--rsel", "1"])
    assert "settle_us" not in read_figures()


def test_late_step_gives_late_settling():
    # a step at the very end counts from the last point outside the band
    assert measure.settle_time([0, 1, 2, 3], [0.5, 0.5, 0.5, 0.6], 0.0, 0.01) == pytest.approx(2.0 + 0.094 / 0.1, rel=1e-6)


def test_settle_reads_ramp_and_rsel_from_the_environment(monkeypatch, read_figures):
    monkeypatch.setenv("SIGNOFF_RAMP_US", "10.0")
    monkeypatch.setenv("SIGNOFF_RSEL", "0.0")
    measure.main(["settle", "--dir", str(CASES / "settle_good")])
    assert read_figures()["settle_us"] == pytest.approx((50e-6 + 50e-6 * 0.045 / 0.046 - 10e-6) * 1e6, rel=1e-4)


def test_settle_refuses_an_rsel_between_levels():
    with pytest.raises(SystemExit, match="RSEL must be 0 or 1"):
        measure.main(["settle", "--dir", str(CASES / "settle_good"), "--ramp-us", "10", "--rsel", "0.5"])


def test_tc_without_the_hot_sweep_fails(tmp_path):
    print("running tc with the cold sweep alone")
    (tmp_path / "tc_cold.dat").write_text((CASES / "tc_good/tc_cold.dat").read_text())
    with pytest.raises(SystemExit, match="tc_hot.dat: no such waveform file"):
        measure.main(["tc", "--dir", str(tmp_path)])


def edited_case(tmp_path, case, name, edit):
    """Copy of a case's waveform file with its rows changed by edit(rows), each row a list of fields."""
    lines = (CASES / case / name).read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    edit(rows)
    (tmp_path / name).write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    return tmp_path


def enable_case(tmp_path, edit):
    return edited_case(tmp_path, "enable_good", "enable.dat", edit)


def dip_case(tmp_path, edit):
    return edited_case(tmp_path, "dip_good", "dip.dat", edit)


def test_enable_bench_known_answer(read_figures):
    print("reading a wake-up at 10.05 us and a power-down at 60.05 us")
    measure.main(["enable", "--dir", str(CASES / "enable_good"), "--rsel", "0"])
    printed = read_figures()
    # 0.495 V is entered between 14 us (0.49 V) and 16 us (0.499 V), counted from the EN edge at 10.05 us
    assert printed["wake_us"] == pytest.approx(14 + 2 * 0.005 / 0.009 - 10.05, rel=1e-6)
    # the start is judged at 58 us, the last point more than 1 us before EN falls
    assert printed["inj_na"] == pytest.approx(0.2, rel=1e-6)
    assert printed["istart_na"] == pytest.approx(3.0, rel=1e-6)
    assert printed["dvab_mv"] == pytest.approx(0.4, rel=1e-6)
    # 160.05 us to 170.05 us on lines falling from 4 to 2 nA and 2 to 1 mV over 150.05 us to 180.05 us
    assert printed["idd_off_na"] == pytest.approx(3.0, rel=1e-6)
    assert printed["vref_off_mv"] == pytest.approx(1.5, rel=1e-6)


def test_enable_withholds_wake_on_partial_start(tmp_path, read_figures):
    print("reading a wake-up whose injector still conducts before EN falls")

    def stuck(rows):
        rows[7][5] = "4.0e-09"

    measure.main(["enable", "--dir", str(enable_case(tmp_path, stuck)), "--rsel", "0"])
    printed = read_figures()
    assert "wake_us" not in printed
    assert printed["inj_na"] == pytest.approx(4.0, rel=1e-6)
    assert printed["idd_off_na"] == pytest.approx(3.0, rel=1e-6)


def test_enable_on_the_high_range_judges_against_0_8_volt(read_figures):
    measure.main(["enable", "--dir", str(CASES / "enable_good"), "--rsel", "1"])
    assert "wake_us" not in read_figures()


def test_enable_needs_en_to_end_low(tmp_path):
    def stays_high(rows):
        del rows[9:]

    with pytest.raises(SystemExit, match="EN does not end low"):
        measure.main(["enable", "--dir", str(enable_case(tmp_path, stays_high)), "--rsel", "0"])


def test_enable_needs_100_us_of_power_down(tmp_path):
    def short(rows):
        del rows[-1]

    with pytest.raises(SystemExit, match="outside the run"):
        measure.main(["enable", "--dir", str(enable_case(tmp_path, short)), "--rsel", "0"])


def test_enable_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit, match="enable.dat: no such waveform file"):
        measure.main(["enable", "--dir", str(tmp_path), "--rsel", "0"])

    def garble(rows):
        rows[4][4] = "5.6e-O6"

    with pytest.raises(SystemExit, match=r"enable.dat:6: not a number"):
        measure.main(["enable", "--dir", str(enable_case(tmp_path, garble)), "--rsel", "0"])


def test_enable_needs_rsel(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RSEL", raising=False)
    with pytest.raises(SystemExit, match="RSEL is not set"):
        measure.main(["enable", "--dir", str(CASES / "enable_good")])


def test_window_average_known_answer():
    print("averaging a ramp and a step on an uneven grid")
    times = [0.0, 1.0, 4.0, 10.0]
    values = [0.0, 2.0, 2.0, 8.0]
    # from 0.5 to 5: 1.0 to 2.0 over 0.5, 2.0 over 3, 2.0 to 3.0 over 1
    assert measure.window_average(times, values, 0.5, 5.0) == pytest.approx((0.75 + 6.0 + 2.5) / 4.5, rel=1e-9)


def test_crossings_in_both_directions():
    rising, falling = measure.crossings([0, 1, 2, 3, 4], [0.0, 1.2, 1.2, 0.0, 0.6], 0.6)
    assert rising == pytest.approx([0.5, 4.0])
    assert falling == pytest.approx([2.5])


def test_dip_bench_known_answer(read_figures):
    print("reading a dip that starts at 100 us and a supply back at 122 us")
    measure.main(["dip", "--dir", str(CASES / "dip_good"), "--rsel", "0"])
    printed = read_figures()
    # VDD passes 1.08 V at 100.343 us, so VREF is averaged from 89.343 us to 99.343 us, a line
    # from 0.502 V at 80 us to 0.498 V at 100 us, whose value at the window's middle is the average
    dip = 100e-6 + 2e-6 * 0.12 / 0.7
    before = 0.502 - 0.004 * (dip - 6e-6 - 80e-6) / 20e-6
    assert printed["vref_before_v"] == pytest.approx(before, rel=1e-6)
    # VREF enters 1% of that level between 130 us and 140 us, counted from 122 us
    band = 0.01 * before
    e0, e1 = abs(0.490 - before) - band, abs(0.497 - before) - band
    assert printed["dip_us"] == pytest.approx(130 + 10 * e0 / (e0 - e1) - 122, rel=1e-5)
    # the restart is judged at the last point
    assert printed["inj_na"] == pytest.approx(0.1, rel=1e-6)
    assert printed["istart_na"] == pytest.approx(2.0, rel=1e-6)
    assert printed["dvab_mv"] == pytest.approx(0.2, rel=1e-6)


def test_dip_withholds_time_on_partial_restart(tmp_path, read_figures):
    def stuck(rows):
        rows[-1][3] = "4.0e-09"

    measure.main(["dip", "--dir", str(dip_case(tmp_path, stuck)), "--rsel", "0"])
    printed = read_figures()
    assert "dip_us" not in printed
    assert printed["inj_na"] == pytest.approx(4.0, rel=1e-6)


def test_dip_withholds_time_when_vref_stays_away(tmp_path, read_figures):
    print("reading a restart that ends 9 mV below the level before the dip")

    def low(rows):
        rows[-1][2] = "0.490"
        rows[-2][2] = "0.490"

    measure.main(["dip", "--dir", str(dip_case(tmp_path, low)), "--rsel", "0"])
    assert "dip_us" not in read_figures()


def test_dip_withholds_time_when_not_running_before(tmp_path, read_figures):
    def stopped(rows):
        rows[3][5] = "0.01"

    measure.main(["dip", "--dir", str(dip_case(tmp_path, stopped)), "--rsel", "0"])
    printed = read_figures()
    assert "dip_us" not in printed and "inj_na" not in printed


def test_dip_on_the_high_range_judges_against_0_8_volt(read_figures):
    measure.main(["dip", "--dir", str(CASES / "dip_good"), "--rsel", "1"])
    assert "dip_us" not in read_figures()


def test_dip_needs_one_dip(tmp_path):
    def second(rows):
        rows.insert(4, ["9.000000e-05", "0.9", "0.502", "2.0e-10", "3.0e-09", "0.0001"])

    with pytest.raises(SystemExit, match="falls below 90% of 1.2 V 2 times"):
        measure.main(["dip", "--dir", str(dip_case(tmp_path, second)), "--rsel", "0"])

    def none(rows):
        for row in rows[5:7]:
            row[1] = "1.2"

    with pytest.raises(SystemExit, match="0 times"):
        measure.main(["dip", "--dir", str(dip_case(tmp_path, none)), "--rsel", "0"])


def test_dip_needs_the_supply_back(tmp_path):
    print("refusing a supply that stays at 0.5 V after the dip")

    def stays_low(rows):
        for row in rows[7:]:
            row[1] = "0.5"

    with pytest.raises(SystemExit, match="falls below 90% of 0.5 V 0 times"):
        measure.main(["dip", "--dir", str(dip_case(tmp_path, stays_low)), "--rsel", "0"])


def test_dip_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit, match="dip.dat: no such waveform file"):
        measure.main(["dip", "--dir", str(tmp_path), "--rsel", "0"])

    def garble(rows):
        rows[6][2] = "0.4O0"

    with pytest.raises(SystemExit, match=r"dip.dat:8: not a number"):
        measure.main(["dip", "--dir", str(dip_case(tmp_path, garble)), "--rsel", "0"])


def test_recovery_time_in_both_directions():
    print("entering a 1% band of 1.0 from above and from below")
    times = [0.0, 1.0, 2.0, 3.0]
    assert measure.recovery_time(times, [0.5, 0.97, 1.0, 1.0], 0.0, 1.0, 0.01) == pytest.approx(1 + 0.02 / 0.03)
    assert measure.recovery_time(times, [1.5, 1.03, 1.0, 1.0], 0.0, 1.0, 0.01) == pytest.approx(1 + 0.02 / 0.03)
    assert measure.recovery_time(times, [1.0, 1.0, 1.0, 1.0], 0.0, 1.0, 0.01) == 0.0
    assert measure.recovery_time(times, [1.0, 1.0, 1.0, 0.98], 0.0, 1.0, 0.01) is None


# macro bench
def test_macro_prints_time_and_state(read_figures):
    print("reading a macro start that enters 1% of 0.5 V between 50 us and 100 us")
    measure.main(["macro", "--dir", str(CASES / "macro_good"), "--ramp-us", "10", "--rsel", "0"])
    printed = read_figures()
    entry = 50e-6 + 50e-6 * 0.045 / 0.046
    assert printed["settle_us"] == pytest.approx((entry - 10e-6) * 1e6, rel=1e-4)
    assert printed["idd_ua"] == pytest.approx(5.59, rel=1e-4)
    assert printed["dvab_mv"] == pytest.approx(-0.025, rel=1e-4)


@pytest.mark.parametrize("column, value", [(1, "0.3"), (2, "1.5e-05"), (3, "4e-3"), (3, "-4e-3")])
def test_macro_withholds_time_on_a_stuck_start(tmp_path, read_figures, column, value):
    print(f"reading a macro start with column {column} at {value} at the end")
    lines = (CASES / "macro_good" / "macro.dat").read_text().splitlines()
    fields = lines[-1].split()
    fields[column] = value
    (tmp_path / "macro.dat").write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")
    measure.main(["macro", "--dir", str(tmp_path), "--ramp-us", "10", "--rsel", "0"])
    assert "settle_us" not in read_figures()


def test_macro_refuses_a_missing_a_garbled_and_a_short_run(tmp_path):
    print("refusing a missing, a garbled and a short macro run")
    with pytest.raises(SystemExit, match="no such waveform file"):
        measure.main(["macro", "--dir", str(tmp_path), "--ramp-us", "10", "--rsel", "0"])
    text = (CASES / "macro_good" / "macro.dat").read_text()
    (tmp_path / "macro.dat").write_text(text.replace("5.6000000000e-06", "oops"))
    with pytest.raises(SystemExit, match="macro.dat:5: not a number"):
        measure.main(["macro", "--dir", str(tmp_path), "--ramp-us", "10", "--rsel", "0"])
    (tmp_path / "macro.dat").write_text(text)
    with pytest.raises(SystemExit, match="before the ramp ends"):
        measure.main(["macro", "--dir", str(tmp_path), "--ramp-us", "1000", "--rsel", "0"])
