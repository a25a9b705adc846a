"""Datasheet plots from run folders."""

import math
import pathlib
import shutil

import pytest

from powvane import plots
from powvane.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def point(run, bench, name, *files, log="good.log", cells="extracted.spice"):
    """Lay out one point folder of a run from the cases."""
    folder = run / "spec" / bench / name
    folder.mkdir(parents=True)
    for path in files:
        shutil.copy(path, folder)
    shutil.copy(CASES / "plots_logs" / log, folder / "run.log")
    shutil.copy(CASES / "plots_cells" / cells, folder / "cells.spice")
    return folder


def whole_run(run):
    """A run folder as signoff run leaves it, with every point that the plots read."""
    for corner in plots.CORNERS:
        point(run, "tc", corner, *(CASES / "plots_tc").iterdir())
        point(run, "loop", corner, CASES / "plots_loop" / "loop.dat")
    for ramp in (10, 1000):
        for rsel in (0, 1):
            point(run, "settle", f"tt_ramp_us_{ramp}_rsel_{rsel}", CASES / f"plots_settle_{ramp}" / "settle.dat")
    shutil.copytree(CASES / "plots_mc" / "spec" / "vref", run / "spec" / "vref")
    (run / "report.json").write_text("{}\n")
    return run


def test_tc_sweeps_join_in_rising_temperature():
    data = plots.read_tc(CASES / "plots_tc")
    # 25 C starts both sweeps and counts once
    assert data["temp-sweep"] == [-40, -15, 25, 65, 105]
    assert data["vref05"] == [0.497, 0.499, 0.500, 0.501, 0.503]
    assert data["vref08"] == [0.796, 0.799, 0.800, 0.8015, 0.805]


def test_tc_sweep_short_of_the_range_fails(tmp_path):
    print("dropping the -40 C row of the cold sweep")
    lines = (CASES / "plots_tc" / "tc_cold.dat").read_text().splitlines(keepends=True)
    (tmp_path / "tc_cold.dat").write_text("".join(lines[:-1]))
    shutil.copy(CASES / "plots_tc" / "tc_hot.dat", tmp_path)
    with pytest.raises(MeasureError, match="do not cover -40 to 105 C"):
        plots.read_tc(tmp_path)


def test_tc_missing_hot_sweep_fails(tmp_path):
    shutil.copy(CASES / "plots_tc" / "tc_cold.dat", tmp_path)
    with pytest.raises(MeasureError, match="tc_hot.dat: no such waveform file"):
        plots.read_tc(tmp_path)


def test_tc_garbled_sweep_names_the_line():
    with pytest.raises(MeasureError, match=r"tc_cold.dat:3: not a number"):
        plots.read_tc(CASES / "plots_garbled")


def test_loop_unity_gain():
    data, (margin, unity, low) = plots.read_loop(CASES / "plots_loop")
    assert (margin, unity, low) == pytest.approx((60.0, 1e5, 60.0), rel=1e-6)
    assert len(data["frequency"]) == 7


def test_settle_reaches_the_deck_end():
    assert plots.read_settle(CASES / "plots_settle_1000", 1000)["vref"][-1] == pytest.approx(0.5)


def test_settle_cut_short_fails():
    with pytest.raises(MeasureError, match=r"settle.dat: ends at 630 us, not 1250 us"):
        plots.read_settle(CASES / "plots_settle_short", 1000)


def test_mean_and_sample_sigma():
    mean, sigma = plots.mean_sigma([0.49, 0.50, 0.51, 0.50])
    assert mean == pytest.approx(0.5, rel=1e-12)
    # sample deviation over n - 1, not the population's 7.07 mV
    assert sigma == pytest.approx(math.sqrt(2e-4 / 3), rel=1e-9)


def test_one_sample_has_no_sigma():
    with pytest.raises(MeasureError, match="too few"):
        plots.mean_sigma([0.5])


def test_mismatch_reads_the_samples_alone_in_numeric_order():
    folders, values = plots.read_mismatch([CASES / "plots_mc"])
    assert [folder.name for folder in folders] == ["tt_sample_1", "tt_sample_2", "tt_sample_3", "tt_sample_10"]
    assert values == pytest.approx([0.49, 0.50, 0.51, 0.50])


def test_mismatch_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "vref" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="0 mismatch samples"):
        plots.read_mismatch([tmp_path])


@pytest.mark.parametrize("log, message", [
    ("garbled.log", r"garbled.log:2: vref05_v is not a number"),
    ("missing.log", r"missing.log: vref05_v is printed 0 times"),
    ("twice.log", r"twice.log: vref05_v is printed 2 times"),
    ("aborted.log", r"aborted.log:3: run simulation\(s\) aborted"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(MeasureError, match=message):
        plots.read_figure(CASES / "plots_logs" / log, "vref05_v")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="run.log: no such log"):
        plots.read_figure(tmp_path / "run.log", "vref05_v")


def test_aborted_point_is_refused(tmp_path):
    point(tmp_path, "settle", "tt_ramp_us_1000_rsel_0", CASES / "plots_settle_1000" / "settle.dat", log="aborted.log")
    with pytest.raises(MeasureError, match="run.log:3: run simulation"):
        plots.one_point([tmp_path], "settle", r"tt_ramp_us_1000(\.0)?_rsel_0(\.0)?")


def test_point_run_twice_is_refused(tmp_path):
    point(tmp_path / "one", "tc", "tt")
    point(tmp_path / "two", "tc", "tt")
    with pytest.raises(MeasureError, match="2 tc runs, not one"):
        plots.one_point(plots.run_folders(tmp_path), "tc", "tt")


def test_point_names_with_decimal_settings(tmp_path):
    point(tmp_path, "settle", "tt_ramp_us_10.0_rsel_1.0")
    point(tmp_path, "settle", "tt_ramp_us_10.0_rsel_0.0_sample_1")
    found = plots.one_point([tmp_path], "settle", r"tt_ramp_us_10(\.0)?_rsel_1(\.0)?")
    assert found.name == "tt_ramp_us_10.0_rsel_1.0"


def test_source_names_views_and_run(tmp_path):
    extracted = point(tmp_path / "corner", "tc", "tt")
    text = plots.source([extracted])
    assert "pv_core from layout extraction and pv_amp, pv_startup and pv_select from schematics" in text
    assert f"Runs of signoff sim in {tmp_path / 'corner'}." in text
    schematic = point(tmp_path / "corner", "tc", "fast_hot", cells="schematic.spice")
    assert "Simulated with pv_core, pv_amp, pv_startup and pv_select from schematics." in plots.source([schematic])
    with pytest.raises(MeasureError, match="different views"):
        plots.source([extracted, schematic])


def test_whole_run_draws_four_plots(tmp_path, capsys):
    run = whole_run(tmp_path / "run")
    captions = plots.main(["--run", str(run), "--out", str(tmp_path / "plots")])
    assert sorted(captions) == ["loop.png", "mismatch.png", "startup.png", "vref_temperature.png"]
    for name, caption in captions.items():
        assert (tmp_path / "plots" / name).stat().st_size > 1000
        assert f"Runs of signoff run in {run}." in caption
    assert "mean of 500.00 mV and a sigma of 8.16 mV" in captions["mismatch.png"]
    assert "100 kHz and 60.0 deg at tt" in captions["loop.png"]
    assert capsys.readouterr().out.count("caption: ") == 4


def test_whole_run_with_a_missing_sweep_draws_nothing(tmp_path):
    run = whole_run(tmp_path / "run")
    (run / "spec" / "loop" / "fast_hot" / "loop.dat").unlink()
    with pytest.raises(SystemExit, match="fast_hot/loop.dat: no such waveform file"):
        plots.main(["--run", str(run), "--out", str(tmp_path / "plots")])
    assert not (tmp_path / "plots").exists()


def test_supply_points_at_the_corner_temperature():
    print("reading the model against supply and the transistors at 27 C")
    folder = CASES / "plots_supply"
    curve, points = plots.read_supply(folder, folder / "run", "tt", 27.0)
    assert curve["vref05"] == [0.4988, 0.4998, 0.5008]
    assert points["vref05"] == ([1.08, 1.32], [0.4987, 0.5006])
    assert points["vref08"] == ([1.08, 1.32], [0.7979, 0.8010])


def test_supply_without_model_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        plots.read_supply(tmp_path, tmp_path / "run", "tt", 27.0)


def trim_run(run, chosen={"tt": 0, "slow_cold": 1, "fast_hot": -2}):
    """A run folder with the nominal trim runs, every code at tt and code 00 and the chosen code elsewhere."""
    from test_trim_bench import write_sweeps

    for corner, code in chosen.items():
        folder = point(run, "trim", corner)
        (folder / "run.log").rename(folder / "command.log")
        with open(folder / "command.log", "a") as log:
            log.write(f"code = {code}\n")
        for each in (-2, -1, 0, 1) if corner == "tt" else sorted({0, code}):
            write_sweeps(folder, each, vref=lambda temp, each=each: 0.5 + 1e-5 * each * (temp - 32.5))
    (run / "report.json").write_text("{}\n")
    return run


def test_trim_plot_reads_the_chosen_codes(tmp_path):
    print("drawing VREF05 at every code at tt and at the chosen codes")
    run = trim_run(tmp_path / "run")
    captions = plots.main(["--trim", str(run), "--out", str(tmp_path / "plots")])
    assert list(captions) == ["vref_trim.png"]
    assert (tmp_path / "plots" / "vref_trim.png").stat().st_size > 1000
    curves = plots.trim_plots([run])[0][2]
    assert [curves[corner][0] for corner in plots.CORNERS] == [0, 1, -2]
    assert sorted(curves["tt"][1]) == [-2, -1, 0, 1] and sorted(curves["fast_hot"][1]) == [-2, 0]


def test_trim_plot_without_the_chosen_sweep_fails(tmp_path):
    run = trim_run(tmp_path / "run")
    (run / "spec" / "trim" / "slow_cold" / "code_1_hot.dat").unlink()
    with pytest.raises(SystemExit, match="code_1_hot.dat: no such waveform file"):
        plots.main(["--trim", str(run), "--out", str(tmp_path / "plots")])


def powerdown_run(run):
    """A run folder with the enable and dip points that the power-down plot reads."""
    for corner in plots.CORNERS:
        point(run, "enable", f"{corner}_rsel_0_seq_0", CASES / "plots_enable" / "enable.dat")
        point(run, "dip", f"{corner}_rsel_0", CASES / "plots_dip" / "dip.dat")
    return run


def test_window_counts_from_the_shift():
    print("keeping 105 us to 150 us of a run, counted from 110 us")
    data = {"time": [100e-6, 110e-6, 120e-6, 200e-6], "vref": [0.0, 0.1, 0.5, 0.5]}
    times, (vref,) = plots.window(data, ["vref"], 105e-6, 150e-6, 110e-6)
    assert times == pytest.approx([0.0, 10.0])
    assert vref == [0.1, 0.5]


def test_powerdown_draws_one_plot(tmp_path):
    run = powerdown_run(tmp_path / "run")
    captions = plots.main(["--powerdown", str(run), "--out", str(tmp_path / "plots")])
    assert list(captions) == ["powerdown.png"]
    assert (tmp_path / "plots" / "powerdown.png").stat().st_size > 1000
    assert f"Runs of signoff sim in {run}." in captions["powerdown.png"]


def test_powerdown_cut_short_fails(tmp_path):
    run = powerdown_run(tmp_path / "run")
    path = run / "spec" / "enable" / "slow_cold_rsel_0_seq_0" / "enable.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SystemExit, match="ends at 460.1 us, not 575 us"):
        plots.main(["--powerdown", str(run), "--out", str(tmp_path / "plots")])
    assert not (tmp_path / "plots").exists()


def test_powerdown_without_the_dip_fails(tmp_path):
    run = powerdown_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "dip" / "fast_hot_rsel_0")
    with pytest.raises(SystemExit, match="0 dip runs, not one, match fast_hot"):
        plots.main(["--powerdown", str(run), "--out", str(tmp_path / "plots")])
