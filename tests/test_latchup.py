# LU.b script
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "latchup.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# the halo polygon and the search step together stay within 3 nm
TOLERANCE_UM = 0.003


def tie(x, y, contacted=True):
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]
    if contacted:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def strip(length, contacts, y=0.0):
    # a 0.16 um tie strip along x, each contact across its whole width
    shapes = [(ACTIV, (0, y, length, y + 0.16)), (PSD, (-0.1, y - 0.1, length + 0.1, y + 0.26))]
    shapes += [(CONT, (x, y, x + 0.16, y + 0.16)) for x in contacts]
    return shapes


def write_gds(path, shapes, top="top", children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, child_shapes, offset in children:
        child = layout.create_cell(name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def run(gds, top="top"):
    print(f"running latchup.py on {gds.name}", flush=True)
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), top], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"exit {result.returncode}, {figures}", flush=True)
    return result, figures


def violation_lines(result, rule="LU.b"):
    return [line for line in result.stdout.splitlines() if line.startswith(f"{rule} violation")]


@pytest.mark.parametrize("reach, fails", [(19.9, False), (20.1, True)])
def test_bar_on_either_side_of_limit(tmp_path, reach, fails):
    shapes = tie(0, 0) + [(ACTIV, (5, 0, 1 + reach, 1))]
    result, figures = run(write_gds(tmp_path / "bar.gds", shapes))
    assert figures["lub_worst_um"] == pytest.approx(reach, abs=TOLERANCE_UM)
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_ties"] == 1
    assert figures["lub_violations"] == (1 if fails else 0)
    assert result.returncode == (1 if fails else 0)
    if fails:
        assert "N+ Activ 1/0 at (5.000, 0.000; 21.100, 1.000) um" in violation_lines(result)[0]


# A square or octagon halo would pass both corners, because the distance is diagonal.
@pytest.mark.parametrize("offset, fails", [(14.07, False), (14.21, True)])
def test_diagonal_distance_is_euclidean(tmp_path, offset, fails):
    shapes = tie(0, 0) + [(ACTIV, (offset, offset, offset + 1, offset + 1))]
    result, figures = run(write_gds(tmp_path / "diagonal.gds", shapes))
    assert figures["lub_worst_um"] == pytest.approx(math.hypot(offset, offset), abs=TOLERANCE_UM)
    assert figures["lub_violations"] == (1 if fails else 0)
    assert result.returncode == (1 if fails else 0)


@pytest.mark.parametrize("right, left", [(12.0, 15.0), (15.0, 12.0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_areas(tmp_path, right, left, reverse):
    areas = [(ACTIV, (5, 0, 1 + right, 1)), (ACTIV, (-left, 0, -4, 1))]
    if reverse:
        areas.reverse()
    result, figures = run(write_gds(tmp_path / "two.gds", tie(0, 0) + areas))
    assert result.returncode == 0
    assert figures["lub_nplus_areas"] == 2
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=TOLERANCE_UM)


@pytest.mark.parametrize("right, left", [(21.0, 23.0), (23.0, 21.0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_each_violation_listed(tmp_path, right, left, reverse):
    areas = [(ACTIV, (5, 0, 1 + right, 1)), (ACTIV, (-left, 0, -4, 1))]
    if reverse:
        areas.reverse()
    result, figures = run(write_gds(tmp_path / "two.gds", tie(0, 0) + areas))
    assert result.returncode == 1
    assert figures["lub_violations"] == 2
    assert figures["lub_worst_um"] == pytest.approx(23.0, abs=TOLERANCE_UM)
    listed = sorted(float(re.search(r", (\S+) um from", line).group(1)) for line in violation_lines(result))
    assert listed == pytest.approx([21.0, 23.0], abs=TOLERANCE_UM)


def test_gate_region_counts_as_nplus(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, (5, 0, 21.1, 1)), (GATPOLY, (20.6, -0.2, 21.1, 1.2))]
    result, figures = run(write_gds(tmp_path / "gate.gds", shapes))
    assert result.returncode == 1
    assert figures["lub_worst_um"] == pytest.approx(20.1, abs=TOLERANCE_UM)


# The bar reaches 25 um from the tie at the origin. A second tie at x = 27 um
# brings it to 13 um, which only a tie that counts can do. Under nSD the second
# area is N+ itself, 27 um from the origin tie.
@pytest.mark.parametrize("second, worst", [
    ("contacted", 13.0),
    ("uncontacted", 25.0),
    ("in_nwell", 25.0),
    ("under_pwell_block", 25.0),
    ("nsd_instead_of_psd", 27.0),
])
def test_what_counts_as_a_tie(tmp_path, second, worst):
    shapes = tie(0, 0) + [(ACTIV, (5, 0, 26, 1))]
    if second == "nsd_instead_of_psd":
        shapes += [(ACTIV, (27, 0, 28, 1)), (NSD, (26.9, -0.1, 28.1, 1.1)), (CONT, (27.42, 0.42, 27.58, 0.58))]
    else:
        shapes += tie(27, 0, contacted=second != "uncontacted")
    if second == "in_nwell":
        shapes.append((NWELL, (26.5, -0.5, 28.5, 1.5)))
    if second == "under_pwell_block":
        shapes.append((PWELL_BLOCK, (26.5, -0.5, 28.5, 1.5)))
    result, figures = run(write_gds(tmp_path / "ties.gds", shapes))
    assert figures["lub_nplus_areas"] == (2 if second == "nsd_instead_of_psd" else 1)
    assert figures["lub_worst_um"] == pytest.approx(worst, abs=TOLERANCE_UM)
    assert result.returncode == (0 if worst < 20 else 1)


# A 40 um strip with one contact at its end ties the substrate only up to
# 6 um from the contact. The N+ area beside its far end is 38 um from the
# contact, and its far corner 33.05 um from the end of the reach.
def test_long_strip_with_one_contact(tmp_path):
    shapes = strip(40.0, [0.0]) + [(ACTIV, (38.16, 1.0, 39.16, 2.0))]
    result, figures = run(write_gds(tmp_path / "strip.gds", shapes))
    assert result.returncode == 1
    assert figures["lub_ties"] == 1
    assert figures["lub_violations"] == 1
    assert figures["lub_worst_um"] == pytest.approx(math.hypot(39.16 - 6.16, 2.0 - 0.16), abs=TOLERANCE_UM)
    assert figures["lud1_violations"] == 1
    assert violation_lines(result, "LU.d1") == [
        "LU.d1 violation: tie Activ 1/0 at (6.160, 0.000; 40.000, 0.160) um, more than 6.0 um from a contact"]


# The N+ area stays 19 um from the far end of each strip, so LU.b holds, and
# only the strip that runs past 6 um from its contact breaks LU.d1.
@pytest.mark.parametrize("reach, far", [(5.99, False), (6.01, True)])
@pytest.mark.parametrize("from_left", [True, False])
def test_tie_reach_on_either_side_of_limit(tmp_path, reach, far, from_left):
    length = 0.16 + reach
    contact = 0.0 if from_left else reach
    area = (length + 2, 0, length + 3, 1) if from_left else (-3, 0, -2, 1)
    result, figures = run(write_gds(tmp_path / "reach.gds", strip(length, [contact]) + [(ACTIV, area)]))
    assert figures["lud1_violations"] == (1 if far else 0)
    assert figures["lub_violations"] == 0
    assert result.returncode == (1 if far else 0)
    if far:
        near_end = 6.16 if from_left else 0.0
        far_end = length if from_left else reach - 6.0
        assert violation_lines(result, "LU.d1")[0].startswith(
            f"LU.d1 violation: tie Activ 1/0 at ({min(near_end, far_end):.3f}, 0.000; "
            f"{max(near_end, far_end):.3f}, 0.160) um")


# A contact in the middle reaches 6 um each way, and a longer strip leaves
# one far part at each end.
@pytest.mark.parametrize("half, far_parts", [(6.0, 0), (6.2, 2)])
def test_tie_reach_both_ways(tmp_path, half, far_parts):
    shapes = strip(2 * half + 0.16, [half]) + [(ACTIV, (0, 2, 1, 3))]
    result, figures = run(write_gds(tmp_path / "middle.gds", shapes))
    assert figures["lud1_violations"] == far_parts
    assert result.returncode == (1 if far_parts else 0)


# The strip folds back on itself 0.3 um above, so every point of the return
# arm is within 0.62 um of the contact in a straight line, but up to 10.5 um
# away through the Activ. The reach follows the Activ round the fold and ends
# 0.86 um into the return arm, or up to 0.08 um farther, because each of the
# two inner corners can be cut by up to 0.04 um.
def test_tie_reach_follows_the_activ(tmp_path):
    shapes = [
        (ACTIV, (0, 0, 5.16, 0.16)), (ACTIV, (5.0, 0, 5.16, 0.62)), (ACTIV, (0, 0.46, 5.16, 0.62)),
        (PSD, (-0.1, -0.1, 5.26, 0.72)), (CONT, (0, 0, 0.16, 0.16)), (ACTIV, (0, 2, 1, 3)),
    ]
    result, figures = run(write_gds(tmp_path / "fold.gds", shapes))
    assert result.returncode == 1
    assert figures["lud1_violations"] == 1
    box = re.search(r"at \((\S+), (\S+); (\S+), (\S+)\) um", violation_lines(result, "LU.d1")[0])
    corners = [float(value) for value in box.groups()]
    end = 5.0 - math.sqrt(0.86 ** 2 - 0.16 ** 2)
    assert corners[:2] == pytest.approx([0.0, 0.46], abs=1e-6)
    assert end - 0.083 <= corners[2] <= end + TOLERANCE_UM
    assert corners[3] == pytest.approx(0.62, abs=1e-6)


# Each far area below is something other than N+ in the substrate.
@pytest.mark.parametrize("cover", [PSD, NSD_BLOCK, NWELL, PWELL_BLOCK])
def test_what_is_not_nplus(tmp_path, cover):
    shapes = tie(0, 0) + [(ACTIV, (5, 0, 10, 1)), (ACTIV, (60, 0, 70, 1)), (cover, (59, -1, 71, 2))]
    result, figures = run(write_gds(tmp_path / "cover.gds", shapes))
    assert result.returncode == 0
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_worst_um"] == pytest.approx(9.0, abs=TOLERANCE_UM)


def test_nsd_drawing_is_nplus(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, (5, 0, 10, 1)), (ACTIV, (60, 0, 70, 1)), (NSD, (59, -1, 71, 2))]
    result, figures = run(write_gds(tmp_path / "nsd.gds", shapes))
    assert result.returncode == 1
    assert figures["lub_nplus_areas"] == 2
    assert figures["lub_worst_um"] == pytest.approx(69.0, abs=TOLERANCE_UM)


# The tie sits in a child cell placed at x = 30 um, so the bar is 19 um from it.
def test_child_cells_are_flattened(tmp_path):
    shapes = [(ACTIV, (33, 0, 50, 1))]
    gds = write_gds(tmp_path / "child.gds", shapes, children=[("tie_cell", tie(0, 0), (30, 0))])
    result, figures = run(gds)
    assert result.returncode == 0
    assert figures["lub_ties"] == 1
    assert figures["lub_worst_um"] == pytest.approx(19.0, abs=TOLERANCE_UM)


def test_no_tie_fails(tmp_path):
    shapes = tie(0, 0, contacted=False) + [(ACTIV, (5, 0, 6, 1)), (ACTIV, (8, 0, 9, 1))]
    result, figures = run(write_gds(tmp_path / "untied.gds", shapes))
    assert result.returncode == 1
    assert figures["lub_ties"] == 0
    assert figures["lub_violations"] == 2
    assert len(violation_lines(result)) == 2


def test_no_nplus_fails(tmp_path):
    result, figures = run(write_gds(tmp_path / "ties_only.gds", tie(0, 0)))
    assert result.returncode == 2
    assert "no N+ Activ" in result.stderr
    assert "lub_violations" not in figures


def test_digisub_fails(tmp_path):
    shapes = tie(0, 0) + [(ACTIV, (5, 0, 6, 1)), (DIGISUB, (-2, -2, 10, 3))]
    result, figures = run(write_gds(tmp_path / "digisub.gds", shapes))
    assert result.returncode == 2
    assert "DigiSub" in result.stderr
    assert "lub_violations" not in figures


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
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0) + [(ACTIV, (5, 0, 6, 1))]).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    result, figures = run(cut)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not figures


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "named.gds", tie(0, 0) + [(ACTIV, (5, 0, 6, 1))], top="other")
    result, figures = run(gds, top="top")
    assert result.returncode == 2
    assert "no cell named top" in result.stderr
    assert not figures
