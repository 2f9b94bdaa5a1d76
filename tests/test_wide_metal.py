# Wide-metal spacing script
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "wide_metal.py"

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
TOPMETAL2 = (134, 0)
IND = (27, 0)
ACTIV = (1, 0)
LOWER_METALS = [("m1", METAL1), ("m2", (10, 0)), ("m3", (30, 0)), ("m4", (50, 0)), ("m5", (67, 0))]


def write_gds(path, shapes, polygons=(), top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, polygon in polygons:
        cell.shapes(layout.layer(*layer)).insert(polygon)
    layout.write(str(path))
    return path


def pair(layer, width, space, run, side="above", length=5.0, neighbour=0.2, y=0.0):
    # wide line along x from 0 to length, neighbour centred along it
    start = (length - run) / 2
    wide = (0, y, length, y + width)
    if side == "above":
        near = (start, y + width + space, start + run, y + width + space + neighbour)
    elif side == "below":
        near = (start, y - space - neighbour, start + run, y - space)
    else:
        raise ValueError(side)
    return [(layer, wide), (layer, near)]


def turned(shapes):
    # swap x and y, so that the lines run vertically
    return [(layer, (box[1], box[0], box[3], box[2])) for layer, box in shapes]


def run(gds, top="top"):
    print(f"running wide_metal.py on {gds.name}", flush=True)
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), top], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"exit {result.returncode}, {figures}", flush=True)
    return result, figures


def violation_lines(result):
    return [line for line in result.stdout.splitlines() if " violation: " in line]


@pytest.mark.parametrize("space, fails", [(0.21, True), (0.22, False), (0.23, False)])
def test_metal1_space_beside_wide_line(tmp_path, space, fails):
    result, figures = run(write_gds(tmp_path / "m1.gds", pair(METAL1, 0.5, space, 2.0)))
    assert result.returncode == (1 if fails else 0)
    assert figures["m1_e_violations"] == (1 if fails else 0)
    assert figures["m1_e_margin_um"] == pytest.approx(space - 0.22, abs=1e-6)
    assert figures["m1_f_violations"] == 0
    assert figures["wide_metal_violations"] == (1 if fails else 0)
    assert figures["wide_metal_margin_um"] == pytest.approx(space - 0.22, abs=1e-6)
    if fails:
        assert violation_lines(result) == [
            "M1.e violation: Metal1 8/0 space 0.210 um (at least 0.22) beside a line wider than 0.3 um "
            "over a run of 2.000 um at (1.500, 0.500; 3.500, 0.710) um"]


@pytest.mark.parametrize("width, wide", [(0.29, False), (0.30, False), (0.31, True)])
def test_metal1_width_threshold(tmp_path, width, wide):
    result, figures = run(write_gds(tmp_path / "m1w.gds", pair(METAL1, width, 0.21, 2.0)))
    assert result.returncode == (1 if wide else 0)
    assert figures["m1_e_wide_parts"] == (1 if wide else 0)
    assert figures["m1_e_violations"] == (1 if wide else 0)
    assert ("m1_e_margin_um" in figures) == wide


@pytest.mark.parametrize("run_length, fails", [(1.0, False), (1.1, True)])
def test_run_threshold(tmp_path, run_length, fails):
    result, figures = run(write_gds(tmp_path / "run.gds", pair(METAL1, 0.5, 0.21, run_length)))
    assert result.returncode == (1 if fails else 0)
    assert figures["m1_e_violations"] == (1 if fails else 0)


# Each layer's own rule name must carry the result, and no other.
@pytest.mark.parametrize("name, layer", LOWER_METALS[1:])
@pytest.mark.parametrize("space, fails", [(0.23, True), (0.24, False), (0.25, False)])
def test_upper_metal_space(tmp_path, name, layer, space, fails):
    result, figures = run(write_gds(tmp_path / f"{name}.gds", pair(layer, 0.5, space, 2.0)))
    assert result.returncode == (1 if fails else 0)
    assert figures[f"{name}_e_violations"] == (1 if fails else 0)
    assert figures[f"{name}_e_margin_um"] == pytest.approx(space - 0.24, abs=1e-6)
    others = [other for other, _ in LOWER_METALS if other != name]
    assert not any(key.startswith(other) for key in figures for other in others)


# A 0.35 um line is wide on Metal1 and not on Metal2 to Metal5.
@pytest.mark.parametrize("name, layer", LOWER_METALS)
def test_width_threshold_per_layer(tmp_path, name, layer):
    result, figures = run(write_gds(tmp_path / f"{name}.gds", pair(layer, 0.35, 0.215, 2.0)))
    wide = name == "m1"
    assert result.returncode == (1 if wide else 0)
    assert figures[f"{name}_e_violations"] == (1 if wide else 0)
    assert (f"{name}_e_margin_um" in figures) == wide


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("space, fails", [(0.21, True), (0.23, False)])
def test_every_side_of_a_line(tmp_path, side, vertical, space, fails):
    shapes = pair(METAL1, 0.5, space, 2.0, side=side)
    if vertical:
        shapes = turned(shapes)
    result, figures = run(write_gds(tmp_path / "side.gds", shapes))
    assert result.returncode == (1 if fails else 0)
    assert figures["m1_e_margin_um"] == pytest.approx(space - 0.22, abs=1e-6)
    if fails:
        assert "space 0.210 um" in violation_lines(result)[0]


@pytest.mark.parametrize("first, second", [(0.25, 0.30), (0.30, 0.25)])
def test_smallest_margin_of_two_lines(tmp_path, first, second):
    shapes = pair(METAL1, 0.5, first, 2.0) + pair(METAL1, 0.5, second, 2.0, y=10.0)
    result, figures = run(write_gds(tmp_path / "two.gds", shapes))
    assert result.returncode == 0
    assert figures["m1_e_margin_um"] == pytest.approx(0.03, abs=1e-6)


@pytest.mark.parametrize("metal1_space, metal2_space, margin", [(0.23, 0.27, 0.01), (0.25, 0.25, 0.01)])
def test_smallest_margin_across_layers(tmp_path, metal1_space, metal2_space, margin):
    shapes = pair(METAL1, 0.5, metal1_space, 2.0) + pair((10, 0), 0.5, metal2_space, 2.0)
    result, figures = run(write_gds(tmp_path / "layers.gds", shapes))
    assert result.returncode == 0
    assert figures["m1_e_margin_um"] == pytest.approx(metal1_space - 0.22, abs=1e-6)
    assert figures["m2_e_margin_um"] == pytest.approx(metal2_space - 0.24, abs=1e-6)
    assert figures["wide_metal_margin_um"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("name, layer", [LOWER_METALS[0], LOWER_METALS[2]])
@pytest.mark.parametrize("width, space, run_length, fails", [
    (10.5, 0.59, 12.0, True),
    (10.5, 0.61, 12.0, False),
    (10.5, 0.59, 10.0, False),
    (9.9, 0.59, 12.0, False),
])
def test_ten_micron_class(tmp_path, name, layer, width, space, run_length, fails):
    shapes = pair(layer, width, space, run_length, length=20.0)
    result, figures = run(write_gds(tmp_path / "ten.gds", shapes))
    assert result.returncode == (1 if fails else 0)
    assert figures[f"{name}_f_violations"] == (1 if fails else 0)
    assert figures[f"{name}_e_violations"] == 0
    if width > 10 and run_length > 10:
        assert figures[f"{name}_f_margin_um"] == pytest.approx(space - 0.6, abs=1e-6)


@pytest.mark.parametrize("width, space, run_length, fails", [
    (6.0, 4.9, 60.0, True),
    (6.0, 5.1, 60.0, False),
    (6.0, 4.9, 50.0, False),
    (5.0, 4.9, 60.0, False),
])
def test_topmetal2_class(tmp_path, width, space, run_length, fails):
    shapes = pair(TOPMETAL2, width, space, run_length, length=80.0, neighbour=2.0)
    result, figures = run(write_gds(tmp_path / "tm2.gds", shapes))
    assert result.returncode == (1 if fails else 0)
    assert figures["tm2_br_violations"] == (1 if fails else 0)
    if fails:
        assert figures["tm2_br_margin_um"] == pytest.approx(-0.1, abs=1e-6)


def test_topmetal2_inside_ind_is_exempt(tmp_path):
    shapes = pair(TOPMETAL2, 6.0, 4.9, 60.0, length=80.0, neighbour=2.0) + [(IND, (-5, -5, 85, 20))]
    result, figures = run(write_gds(tmp_path / "ind.gds", shapes))
    assert result.returncode == 0
    assert figures["tm2_br_violations"] == 0


# The neighbour steps from 0.20 to 0.21 um halfway, so neither part runs 1 um
# alone. The run is one, and its space is the wider of the two.
def test_stepped_neighbour_is_one_run(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (1, 0.7, 1.6, 0.9)), (METAL1, (1.6, 0.71, 2.2, 0.91))]
    result, figures = run(write_gds(tmp_path / "step.gds", shapes))
    assert result.returncode == 1
    assert figures["m1_e_violations"] == 1
    assert "space 0.210 um" in violation_lines(result)[0]
    assert "run of 1.200 um" in violation_lines(result)[0]


# A 0.5 um line drawn as three 0.9 um pieces, the middle one 5 nm taller or
# shorter, faces a narrow line over 2.7 um. No piece runs 1 um alone, so the
# line is measured as one over the whole run, and its space is the widest gap.
@pytest.mark.parametrize("name, layer, space", [("m1", METAL1, 0.22), ("m2", (10, 0), 0.24)])
@pytest.mark.parametrize("middle", [0.005, -0.005])
@pytest.mark.parametrize("vertical", [False, True])
def test_line_in_stepped_pieces(tmp_path, name, layer, space, middle, vertical):
    outer = 0.5 if middle > 0 else 0.5 - middle
    tops = [outer, outer + middle, outer]
    shapes = [(layer, (0.9 * k, 0, 0.9 * (k + 1), top)) for k, top in enumerate(tops)]
    shapes.append((layer, (0, 0.715, 2.7, 0.915)))
    box = "(0.000, 0.500; 2.700, 0.715)"
    if vertical:
        shapes = turned(shapes)
        box = "(0.500, 0.000; 0.715, 2.700)"
    result, figures = run(write_gds(tmp_path / "pieces.gds", shapes))
    assert result.returncode == 1
    assert figures[f"{name}_e_violations"] == 1
    assert figures[f"{name}_e_margin_um"] == pytest.approx(0.215 - space, abs=1e-6)
    assert violation_lines(result) == [
        f"{name.upper()}.e violation: Metal{name[1]} {layer[0]}/{layer[1]} space 0.215 um (at least {space}) "
        f"beside a line wider than {0.3 if name == 'm1' else 0.39} um over a run of 2.700 um at {box} um"]


# The line and its neighbour step together by just under and exactly the
# space. Only the smaller step joins the three 0.9 um runs into one.
@pytest.mark.parametrize("step, fails", [(0.23, True), (0.24, False)])
def test_step_joins_below_the_space(tmp_path, step, fails):
    metal2 = (10, 0)
    shapes = []
    for k, rise in enumerate([0, step, 0]):
        shapes.append((metal2, (0.9 * k, 0, 0.9 * (k + 1), 0.5 + rise)))
        shapes.append((metal2, (0.9 * k, 0.715 + rise, 0.9 * (k + 1), 0.915 + rise)))
    result, figures = run(write_gds(tmp_path / "step.gds", shapes))
    assert result.returncode == (1 if fails else 0)
    assert figures["m2_e_violations"] == (1 if fails else 0)


def test_two_wide_lines_count_once(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.71, 5, 1.21))]
    result, figures = run(write_gds(tmp_path / "facing.gds", shapes))
    assert result.returncode == 1
    assert figures["m1_e_violations"] == 1


def test_space_inside_a_ring(tmp_path):
    ring = db.DPolygon(db.DBox(0, 0, 5, 5))
    ring.insert_hole(db.DBox(1, 1, 4, 4))
    shapes = [(METAL1, (1.21, 1.5, 1.41, 3.5))]
    result, figures = run(write_gds(tmp_path / "ring.gds", shapes, polygons=[(METAL1, ring)]))
    assert result.returncode == 1
    assert figures["m1_e_violations"] == 1
    assert "at (1.000, 1.500; 1.210, 3.500) um" in violation_lines(result)[0]


def test_pin_shapes_are_not_metal(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 0.5)), (METAL1_PIN, (1, 0.71, 3, 0.91))]
    result, figures = run(write_gds(tmp_path / "pin.gds", shapes))
    assert result.returncode == 0
    assert figures["m1_e_violations"] == 0


def test_no_metal_fails(tmp_path):
    result, figures = run(write_gds(tmp_path / "activ.gds", [(ACTIV, (0, 0, 5, 0.5))]))
    assert result.returncode == 2
    assert "no Metal1" in result.stderr
    assert "wide_metal_violations" not in figures


def test_diagonal_metal_fails(tmp_path):
    diagonal = db.DPolygon([db.DPoint(0, 0), db.DPoint(5, 5), db.DPoint(5.5, 5), db.DPoint(0.5, 0)])
    result, figures = run(write_gds(tmp_path / "diagonal.gds", [], polygons=[(METAL1, diagonal)]))
    assert result.returncode == 2
    assert "non-rectilinear" in result.stderr
    assert "wide_metal_violations" not in figures


def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "missing" in result.stderr
    assert not figures


def test_text_file_fails(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("this is not a layout\n")
    result, figures = run(text)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr
    assert not figures


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", pair(METAL1, 0.5, 0.21, 2.0)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    result, figures = run(cut)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not figures


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "named.gds", pair(METAL1, 0.5, 0.21, 2.0), top="other")
    result, figures = run(gds, top="top")
    assert result.returncode == 2
    assert "no cell named top" in result.stderr
    assert not figures
