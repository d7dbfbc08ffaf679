"""AS-DFDA floorplan"""
from pathlib import Path

import pytest

from odeline.blocks import asdfda_floorplan as floorplan

CASES = Path(__file__).parent / "cases" / "floorplan"
HALF = floorplan.HALF


def spiral_pair(gap_um):
    """Two half sections facing down, side by side, gap_um apart at their markers."""
    apothem = floorplan.marker_apothem_um(HALF)
    left = floorplan.Place("xa", HALF, 0.0, 0.0, facing="down", side="axis")
    right = floorplan.Place("xb", HALF, 2 * apothem + gap_um, 0.0, facing="down", side="axis")
    return [left, right]


def test_block_floorplan_holds_every_instance_apart():
    places = floorplan.all_places()
    boxes = {place.cell: floorplan.cell_box_um(place.cell) for place in places if not floorplan.is_spiral(place.cell)}
    prints = floorplan.check(places, boxes, floorplan.schematic_instances(), floorplan.all_channels())
    x1, y1, x2, y2 = floorplan.bounding_box_um(prints)
    print(f"floorplan: {len(prints)} instances, {(x2 - x1) * (y2 - y1) / 1e6:.3f} mm2")
    assert len(prints) == 43


def test_gap_just_under_the_least_fails_and_just_over_passes():
    print("floorplan: two spirals 3.99 and 4.01 um apart")
    with pytest.raises(floorplan.FloorplanError, match="closer than"):
        floorplan.check(spiral_pair(3.99), {}, ["xa", "xb"])
    floorplan.check(spiral_pair(4.01), {}, ["xa", "xb"])


def test_footprint_in_a_channel_fails_and_beside_it_passes():
    places = spiral_pair(10.0)
    x2 = 2 * floorplan.marker_apothem_um(HALF) - floorplan.marker_apothem_um(HALF)
    inside = [("probe", (x2 - 0.01, 0.0, x2 + 5.0, 10.0))]
    beside = [("probe", (x2 + 0.01, 0.0, x2 + 5.0, 10.0))]
    with pytest.raises(floorplan.FloorplanError, match="channel 'probe'"):
        floorplan.check(places, {}, ["xa", "xb"], inside)
    floorplan.check(places, {}, ["xa", "xb"], beside)


def test_missing_and_extra_instances_fail():
    with pytest.raises(floorplan.FloorplanError, match=r"missing \['xc'\]"):
        floorplan.check(spiral_pair(10.0), {}, ["xa", "xb", "xc"])
    with pytest.raises(floorplan.FloorplanError, match=r"extra \['xb'\]"):
        floorplan.check(spiral_pair(10.0), {}, ["xa"])


def test_unknown_cell_and_facing_fail():
    with pytest.raises(floorplan.FloorplanError, match="no library cell"):
        floorplan.check([floorplan.Place("xa", "nokit_cell", 0.0, 0.0)], {}, ["xa"])
    with pytest.raises(floorplan.FloorplanError, match="facing"):
        floorplan.check([floorplan.Place("xa", HALF, 0.0, 0.0, facing="sideways")], {}, ["xa"])


def test_bounding_box_in_either_order():
    one = (floorplan.Place("xa", HALF, 0, 0), (-5.0, -1.0, 2.0, 3.0))
    other = (floorplan.Place("xb", HALF, 0, 0), (1.0, -4.0, 7.0, 2.0))
    assert floorplan.bounding_box_um([one, other]) == (-5.0, -4.0, 7.0, 3.0)
    assert floorplan.bounding_box_um([other, one]) == (-5.0, -4.0, 7.0, 3.0)


@pytest.mark.parametrize("facing", floorplan.FACINGS)
def test_mirrored_spiral_is_the_mirror_image(facing):
    left = floorplan.Place("xa", HALF, -200.0, 30.0, facing=facing, mirror="xb")
    x1, y1, x2, y2 = floorplan.footprint_um(left, {})
    right = floorplan.mirrored(left)
    assert floorplan.footprint_um(right, {}) == pytest.approx((-x2, y1, -x1, y2))


@pytest.mark.parametrize("orientation", floorplan.ORIENTATIONS)
def test_mirrored_device_is_the_mirror_image(orientation):
    boxes = {"rppd_w6_l3p2": (-1.15, -0.2, 4.35, 6.2)}
    left = floorplan.Place("xa", "rppd_w6_l3p2", -50.0, 20.0, orientation=orientation, mirror="xb")
    x1, y1, x2, y2 = floorplan.footprint_um(left, boxes)
    right = floorplan.mirrored(left)
    assert floorplan.footprint_um(right, boxes) == pytest.approx((-x2, y1, -x1, y2))


@pytest.mark.parametrize("case", ["no_block.spice", "unended_block.spice"])
def test_garbled_schematic_fails(case):
    with pytest.raises(floorplan.FloorplanError, match="no whole .subckt asdfda"):
        floorplan.schematic_instances(CASES / case)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="does not exist"):
        floorplan.schematic_instances(tmp_path / "asdfda.spice")
