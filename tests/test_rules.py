"""LU.b and wide-metal spacing figures on small drawn cases."""

import pathlib
import random
import subprocess
import sys

import gdstk
import pytest

from powvane import rules

ACTIV = (1, 0)
PSD = (14, 0)
NSD = (7, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)

# Distances are drawn on a 1 nm grid, so a few nm covers the circle's polygon.
NM = 0.003


def write_case(folder, rectangles, name="case"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for (layer, datatype), (left, bottom, right, top) in rectangles:
        cell.add(gdstk.rectangle((left, bottom), (right, top), layer=layer, datatype=datatype))
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def say(capsys, text):
    with capsys.disabled():
        print(text, flush=True)


def measured(path, capsys, read_figures, cell="case"):
    rules.main([str(path), "--cell", cell])
    printed = read_figures()
    say(capsys, f"  printed {printed}")
    return printed


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.3, bottom - 0.3, right + 0.3, top + 0.3))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (NSD, (left - 0.3, bottom - 0.3, right + 0.3, top + 0.3))]


# LU.b
@pytest.mark.parametrize("far, violations", [(15.0, 0), (25.0, 1)])
def test_tie_distance_known_answer(tmp_path, capsys, read_figures, far, violations):
    say(capsys, f"LU.b: far edge of an N+ area {far} um left of a substrate tie")
    path = write_case(tmp_path, tie(0, 0, 1, 2) + nplus(-far, 0, -far + 1, 2))
    printed = measured(path, capsys, read_figures)
    assert printed["lub_worst_um"] == pytest.approx(far, abs=NM)
    assert printed["lub_violations"] == violations


def test_tie_distance_is_euclidean(tmp_path, capsys, read_figures):
    say(capsys, "LU.b: far corner of an N+ area 9 um right and 12 um above a tie corner")
    path = write_case(tmp_path, tie(0, 0, 1, 1) + nplus(5, 5, 10, 13))
    printed = measured(path, capsys, read_figures)
    assert printed["lub_worst_um"] == pytest.approx(15.0, abs=NM)
    assert printed["lub_violations"] == 0


def test_long_strip_counts_its_far_part(tmp_path, capsys, read_figures):
    say(capsys, "LU.b: an N+ strip that starts 1 um from a tie and ends 30 um away")
    path = write_case(tmp_path, tie(0, 0, 1, 2) + nplus(-30, 0, -1, 2))
    printed = measured(path, capsys, read_figures)
    assert printed["lub_worst_um"] == pytest.approx(30.0, abs=NM)
    assert printed["lub_violations"] == 1


@pytest.mark.parametrize("order", ["near first", "far first", "mirrored"])
def test_worst_tie_distance_in_any_order(tmp_path, capsys, read_figures, order):
    say(capsys, f"LU.b: N+ areas 12 and 17 um from a tie, {order}")
    near, far = nplus(-12, 0, -11, 2), nplus(16, 0, 18, 2)
    if order == "mirrored":
        near, far = nplus(11, 0, 13, 2), nplus(-17, 0, -16, 2)
    shapes = near + far if order != "far first" else far + near
    path = write_case(tmp_path, tie(0, 0, 1, 2) + shapes)
    printed = measured(path, capsys, read_figures)
    assert printed["lub_worst_um"] == pytest.approx(17.0, abs=NM)
    assert printed["lub_violations"] == 0


def test_well_areas_are_left_out(tmp_path, capsys, read_figures):
    say(capsys, "LU.b: N+ in an n-well is left out, and pSD active in an n-well is no tie")
    well = [(NWELL, (-40, -5, -20, 7)), (NWELL, (-3, -3, 4, 5))]
    path = write_case(tmp_path, well + nplus(-35, 0, -34, 2) + tie(0, 0, 1, 2) + nplus(-15, 0, -14, 2))
    printed = measured(path, capsys, read_figures)
    assert printed["lub_worst_um"] == rules.NONE_FOUND_UM
    assert printed["lub_violations"] == 1


def test_no_nplus_prints_zero(tmp_path, capsys, read_figures):
    say(capsys, "LU.b: a cell with a tie and no N+ area")
    path = write_case(tmp_path, tie(0, 0, 1, 2))
    printed = measured(path, capsys, read_figures)
    assert printed["lub_worst_um"] == 0
    assert printed["lub_violations"] == 0


# Wide-metal spacing
def pair(layer, first_width, gap, second_width, length=2.0, first_on_left=True):
    left = (layer, (0, 0, first_width, length))
    right = (layer, (first_width + gap, 0, first_width + gap + second_width, length))
    return [left, right] if first_on_left else [right, left]


@pytest.mark.parametrize("gap, violations", [(0.20, 1), (0.25, 0)])
def test_metal1_wide_space_known_answer(tmp_path, capsys, read_figures, gap, violations):
    say(capsys, f"M1.e: two 0.5 um Metal1 lines {gap} um apart over 2 um")
    path = write_case(tmp_path, pair(METAL1, 0.5, gap, 0.5))
    printed = measured(path, capsys, read_figures)
    assert printed["wide_space_worst_um"] == pytest.approx(gap, abs=NM)
    assert printed["wide_space_violations"] == violations


@pytest.mark.parametrize("wide_on_left", [True, False])
@pytest.mark.parametrize("drawn_first", [True, False])
def test_metal1_one_wide_line_in_any_order(tmp_path, capsys, read_figures, wide_on_left, drawn_first):
    say(capsys, f"M1.e: 0.5 um and 0.2 um lines 0.2 um apart, wide on the {'left' if wide_on_left else 'right'}, "
          f"{'left' if drawn_first else 'right'} drawn first")
    widths = (0.5, 0.2) if wide_on_left else (0.2, 0.5)
    path = write_case(tmp_path, pair(METAL1, widths[0], 0.2, widths[1], first_on_left=drawn_first))
    printed = measured(path, capsys, read_figures)
    assert printed["wide_space_worst_um"] == pytest.approx(0.2, abs=NM)
    assert printed["wide_space_violations"] == 1


@pytest.mark.parametrize("drawn_first", [True, False])
def test_metal2_wide_space_in_both_orders(tmp_path, capsys, read_figures, drawn_first):
    say(capsys, f"M2.e: two 0.5 um Metal2 lines 0.23 um apart, {'left' if drawn_first else 'right'} drawn first")
    path = write_case(tmp_path, pair(METAL2, 0.5, 0.23, 0.5, first_on_left=drawn_first))
    printed = measured(path, capsys, read_figures)
    assert printed["wide_space_worst_um"] == pytest.approx(0.23, abs=NM)
    assert printed["wide_space_violations"] == 1


@pytest.mark.parametrize("narrow_gap_first", [True, False])
def test_smallest_of_two_gaps(tmp_path, capsys, read_figures, narrow_gap_first):
    say(capsys, f"M1.e: gaps of 0.21 and 0.24 um beside one wide line, {'0.21' if narrow_gap_first else '0.24'} um drawn first")
    left = (METAL1, (-0.41, 0, -0.21, 2))
    right = (METAL1, (0.74, 0, 0.94, 2))
    middle = (METAL1, (0, 0, 0.5, 2))
    shapes = [left, middle, right] if narrow_gap_first else [right, middle, left]
    printed = measured(write_case(tmp_path, shapes), capsys, read_figures)
    assert printed["wide_space_worst_um"] == pytest.approx(0.21, abs=NM)
    assert printed["wide_space_violations"] == 1


def test_short_run_and_narrow_lines_are_not_wide(tmp_path, capsys, read_figures):
    say(capsys, "M1.e: a 1 um run of wide lines, and 0.3 um lines, both 0.2 um apart")
    short = pair(METAL1, 0.5, 0.2, 0.5, length=1.0)
    narrow = [(METAL1, (0, 5, 0.3, 7)), (METAL1, (0.5, 5, 0.8, 7))]
    printed = measured(write_case(tmp_path, short + narrow), capsys, read_figures)
    assert printed["wide_space_worst_um"] == rules.NONE_FOUND_UM
    assert printed["wide_space_violations"] == 0


def test_very_wide_lines(tmp_path, capsys, read_figures):
    say(capsys, "M1.f and TM2.bR: 11 um Metal1 lines 0.5 um apart over 12 um, 6 um TopMetal2 lines 4 um apart over 60 um")
    shapes = pair(METAL1, 11, 0.5, 11, length=12) + pair(TOPMETAL2, 6, 4, 6, length=60)
    printed = measured(write_case(tmp_path, shapes), capsys, read_figures)
    assert printed["wide_space_worst_um"] == pytest.approx(0.5, abs=NM)
    assert printed["wide_space_violations"] == 2


# Inputs that can't be measured
def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    print(f"input: missing {path}")
    with pytest.raises(SystemExit, match="absent.gds: no such GDS file"):
        rules.main([str(path)])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(64))
    print(f"input: 64 random bytes in {path}")
    with pytest.raises(SystemExit, match="garbled.gds: not a readable GDS file"):
        rules.main([str(path)])


def test_unknown_cell_fails(tmp_path):
    path = write_case(tmp_path, pair(METAL1, 0.5, 0.25, 0.5))
    print("input: a cell name that the GDS lacks")
    with pytest.raises(SystemExit, match="case.gds: no cell named nocell"):
        rules.main([str(path), "--cell", "nocell"])


def test_cell_without_layers_fails(tmp_path):
    path = write_case(tmp_path, [((99, 0), (0, 0, 1, 1))])
    print("input: a cell with shapes on no layer that the rules read")
    with pytest.raises(SystemExit, match="case.gds: cell case has no shapes"):
        rules.main([str(path)])


def test_netlist_must_define_the_cell(tmp_path, capsys):
    path = write_case(tmp_path, pair(METAL1, 0.5, 0.25, 0.5))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other a b\n.ends\n")
    say(capsys, "input: a netlist without the measured cell, then with it")
    with pytest.raises(SystemExit, match="cells.spice: no .subckt case"):
        rules.main([str(path), "--netlist", str(netlist)])
    netlist.write_text("* cells\n.SUBCKT case a b\n.ends\n")
    rules.main([str(path), "--netlist", str(netlist)])
    assert "cells.spice:2 defines case" in capsys.readouterr().out


def test_command_exits_non_zero(tmp_path):
    path = tmp_path / "absent.gds"
    print("input: python3 -m powvane.rules on a missing file")
    run = subprocess.run([sys.executable, "-m", "powvane.rules", str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "absent.gds" in run.stderr


# Supply rails of the macro
RAILS = pathlib.Path(__file__).resolve().parent / "cases" / "metal3_rails.gds"


def test_metal3_rails_give_one_wide_space_violation(capsys, read_figures):
    say(capsys, "M3.e: two 2 um Metal3 rails 0.22 um apart over 20 um, from tests/cases")
    printed = measured(RAILS, capsys, read_figures, cell="rails")
    assert printed["wide_space_worst_um"] == pytest.approx(0.22, abs=NM)
    assert printed["wide_space_violations"] == 1
    assert printed["lub_violations"] == 0


def test_metal3_rails_are_their_generator_output(tmp_path):
    print("writing the rails case again and comparing it with the committed GDS")
    generator = RAILS.with_suffix(".py")
    copy = tmp_path / generator.name
    copy.write_text(generator.read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    assert copy.with_suffix(".gds").read_bytes() == RAILS.read_bytes()
