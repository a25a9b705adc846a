"""Crossing tables from the printed lines of signoff sim."""

import pathlib
import shutil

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


TRIM = CASES.parent / "crossing_trim"


def test_trim_takes_the_worst_seed_and_its_code_in_both_orders():
    print("taking the worst trimmed TC over seeds, first at one crossing and last at the other")
    seeds = crossings.trim_seeds(TRIM, ["sf_cold", "fs_hot"], 3)
    assert max(seeds["sf_cold"], key=lambda seed: seed[1]) == (1, pytest.approx(48.2), -2)
    assert max(seeds["fs_hot"], key=lambda seed: seed[1]) == (3, pytest.approx(44.7), 1)
    text = crossings.trim_table(seeds)
    assert "   * - sf_cold\n     - 3\n     - 48.2\n     - 1\n     - -2\n     - 1\n" in text
    assert "   * - fs_hot\n     - 3\n     - 44.7\n     - 3\n     - +1\n     - 0\n" in text


def test_trim_lists_the_seeds_above_the_limit(capsys):
    print("listing the one seed above 45 ppm/C")
    crossings.main([str(TRIM), "sf_cold", "fs_hot", "--trim", "3"])
    listed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("crossings: ")]
    assert listed == ["crossings: sf_cold seed 1 trims to 48.2 ppm/C at code -2"]


def test_trim_refuses_missing_garbled_and_short_runs(tmp_path):
    print("refusing a missing table, a garbled value, a missing run log and a seed short")
    with pytest.raises(SystemExit, match="values.csv: no such file"):
        crossings.main([str(tmp_path), "sf_cold", "--trim", "3"])
    with pytest.raises(crossings.CrossingError, match="2 seeds at sf_cold, expected 3"):
        shutil.copytree(TRIM, tmp_path / "short")
        values = tmp_path / "short" / "spec" / "values.csv"
        values.write_text(values.read_text().replace("tc05_trimmed,sf_cold sample 3,22.9,ppm/C,extracted\n", ""))
        crossings.trim_seeds(tmp_path / "short", ["sf_cold"], 3)
    values.write_text(values.read_text().replace("31.5", "n/a"))
    with pytest.raises(crossings.CrossingError, match=r"values.csv:3: not a number: 'n/a'"):
        crossings.trim_seeds(tmp_path / "short", ["sf_cold"], 2)
    shutil.rmtree(tmp_path / "short" / "spec" / "trim" / "fs_hot_sample_2")
    with pytest.raises(crossings.CrossingError, match="fs_hot_sample_2/command.log: no such run log"):
        crossings.trim_seeds(tmp_path / "short", ["fs_hot"], 3)


def test_trim_refuses_a_run_log_without_its_code(tmp_path):
    print("refusing a seed whose run log printed no code")
    shutil.copytree(TRIM, tmp_path / "runs")
    log = tmp_path / "runs" / "spec" / "trim" / "fs_hot_sample_1" / "command.log"
    log.write_text(log.read_text().replace("code = 0", "code = zero"))
    with pytest.raises(crossings.CrossingError, match="fs_hot_sample_1/command.log: 0 codes printed"):
        crossings.trim_seeds(tmp_path / "runs", ["fs_hot"], 3)
