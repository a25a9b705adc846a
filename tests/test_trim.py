"""Curvature trim from three reads."""

import pathlib
import subprocess
import sys

import pytest

from powvane import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"


def reads_of(a, b, c):
    return {t: a + b * (t - 32.5) + c * (t - 32.5) ** 2 for t in trim.TEMPERATURES}


def test_fit_returns_the_parabola():
    print("fitting a, b and c back from reads of a known bow")
    a, b, c = trim.fit(reads_of(0.5, -11.5e-6, 2.5e-7))
    assert a == pytest.approx(0.5, rel=1e-12)
    assert b == pytest.approx(-11.5e-6, rel=1e-12)
    assert c == pytest.approx(2.5e-7, rel=1e-12)


def test_box_tc_known_answer():
    print("box TC of a bow whose vertex lies inside the range")
    # span 0.5 + 145e-6 + 2.1025e-3 - (0.5 - 2.5e-6) = 2.25 mV about a mean of 0.5 + 4e-7 * 72.5^2 / 3 V
    tc = trim.box_tc_ppm(0.5, 2e-6, 4e-7)
    assert tc == pytest.approx(2.25e-3 / ((0.5 + 4e-7 * 72.5 ** 2 / 3) * 145) * 1e6, rel=1e-9)
    assert tc == pytest.approx(30.9910, abs=1e-4)


@pytest.mark.parametrize("step", [10e-6, 9e-6])
@pytest.mark.parametrize("curvature, slope, code", [(4.8e-7, 12e-6, -1), (2.5e-7, -11.5e-6, 1), (4.1e-7, -2e-6, 0)])
def test_known_parts(curvature, slope, code, step):
    print(f"choosing the code of a part with c = {curvature:g} V/K2 and b = {slope * 1e6:g} uV/K")
    assert trim.choose(reads_of(0.5, slope, curvature), step) == code


@pytest.mark.parametrize("step", [10e-6, 9e-6])
def test_two_reads_with_a_fixed_curvature_pick_wrong(step):
    print("comparing the three-read fit with a two-read fit at c = 4.1e-7 V/K2")
    reads = reads_of(0.5, 12e-6, 4.8e-7)

    # fit the slope through 27 C and 105 C with the curvature held
    curvature = 4.1e-7
    x1, x2 = 27 - 32.5, 105 - 32.5
    slope = (reads[105.0] - reads[27.0]) / (x2 - x1) - curvature * (x1 + x2)
    level = reads[27.0] - slope * x1 - curvature * x1 * x1
    guessed = {code: trim.box_tc_ppm(level, slope + code * step, curvature) for code in trim.CODES}
    assert trim.pick(guessed) == -2
    assert trim.choose(reads, step) == -1


def test_reads_in_both_orders_agree():
    print("trimming from reads given in rising and falling temperature")
    rising = reads_of(0.5, 12e-6, 4.8e-7)
    falling = dict(reversed(list(rising.items())))
    for reads in (falling, trim.read_file(CASES / "ascending.csv"), trim.read_file(CASES / "descending.csv")):
        assert trim.fit(reads) == trim.fit(rising)
        assert trim.predict(reads, 10e-6) == trim.predict(rising, 10e-6)
        assert trim.choose(reads, 10e-6) == -1


def test_pick_in_both_orders():
    print("picking the smallest predicted TC from codes listed either way")
    predicted = {-2: 30.0, -1: 20.0, 0: 25.0, 1: 40.0}
    assert trim.pick(predicted) == -1
    assert trim.pick(dict(reversed(list(predicted.items())))) == -1
    assert trim.pick({1: 12.0, 0: 15.0, -1: 18.0, -2: 21.0}) == 1
    assert trim.pick({-2: 12.0, -1: 15.0, 0: 18.0, 1: 21.0}) == -2
    assert trim.pick({-2: 30.0, -1: 20.0, 0: 20.0, 1: 40.0}) == 0
    assert trim.pick({1: 40.0, 0: 20.0, -1: 20.0, -2: 30.0}) == 0


def test_command_line(read_figures):
    print("running the command line on rising and falling files")
    read_figures()
    trim.main([str(CASES / "ascending.csv"), "--step-uvk", "10"])
    rising = read_figures()
    trim.main([str(CASES / "descending.csv"), "--step-uvk", "10"])
    assert read_figures() == rising
    names = [f"tc05_code_{code}_ppm" for code in (-2, -1, 0, 1)] + ["slope_uvk", "curvature", "code"]
    assert list(rising) == names
    predicted = trim.predict(reads_of(0.5, 12e-6, 4.8e-7), 10e-6)
    assert [rising[name] for name in names[:4]] == pytest.approx(list(predicted.values()), abs=0.05)
    assert (rising["slope_uvk"], rising["curvature"], rising["code"]) == pytest.approx((12.0, 4.8e-7, -1))


def test_missing_read_fails():
    print("rejecting reads that lack 27 C")
    reads = reads_of(0.5, 12e-6, 4.8e-7)
    del reads[27.0]
    with pytest.raises(trim.TrimError, match="no read at 27 C"):
        trim.fit(reads)
    run = subprocess.run([sys.executable, "-m", "powvane.trim", str(CASES / "two_reads.csv"), "--step-uvk", "10"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.startswith("trim: ") and "two_reads.csv: no read at 27 C" in run.stderr


@pytest.mark.parametrize("name, message", [
    ("garbled.csv", r"garbled.csv:3: expected two numbers, found '27,half a volt'"),
    ("header.csv", r"header.csv:1: header is 'temperature_c,vref_v'"),
    ("repeated.csv", r"repeated.csv:4: a second read at 27 C"),
    ("absent.csv", r"absent.csv: no such reads file"),
])
def test_bad_file_fails(name, message):
    print(f"rejecting {name}")
    with pytest.raises(trim.TrimError, match=message):
        trim.read_file(CASES / name)
    with pytest.raises(SystemExit, match=message):
        trim.main([str(CASES / name), "--step-uvk", "10"])


def test_bad_reads_and_step_fail():
    print("rejecting an extra read, a non-finite or negative read and a zero step")
    reads = reads_of(0.5, 12e-6, 4.8e-7)
    with pytest.raises(trim.TrimError, match="a read at 25 C is not at -40, 27 or 105 C"):
        trim.fit({**reads, 25.0: 0.5})
    with pytest.raises(trim.TrimError, match="the read at 105 C is nan V, not finite"):
        trim.fit({**reads, 105.0: float("nan")})
    with pytest.raises(trim.TrimError, match="the read at -40 C is -0.5 V, not positive"):
        trim.fit({**reads, -40.0: -0.5})
    with pytest.raises(trim.TrimError, match="not positive"):
        trim.predict(reads, 0.0)


def test_bits_round_trip():
    print("mapping every code to TRIM1 and TRIM0 and back")
    assert [trim.bits(code) for code in trim.CODES] == [(1, 0), (1, 1), (0, 0), (0, 1)]
    for code in trim.CODES:
        assert trim.code_of(*trim.bits(code)) == code
    with pytest.raises(trim.TrimError, match="outside -2 to 1"):
        trim.bits(2)
