import math
from pathlib import Path

import pytest

from lynx import design, latch_design, latch_floorplan, latch_model
from lynx.latch_design import Size

POINT = "designs/sense_latch.toml"
FIRST_CUT = "designs/first_cut.toml"

# Bounding boxes in nm that layout/sense_latch.py drew for the design point and for variants of it, read from the
# GDS files with klayout.db on 2026-12-24.
DRAWN = {
    "design point": (10250, 29255),
    "first cut": (9890, 26590),
    "design point without capacitors": (9890, 29255),
}


def variant(name):
    point = design.read(FIRST_CUT if name == "first cut" else POINT)
    if name == "design point without capacitors":
        structure = {**latch_design.structure_of(point["device"]), "cap": "none"}
        sizes = latch_design.sizes_of(point["device"], latch_design.structure_of(point["device"]))
        sizes.pop("s1_cap_b", None)
        point = latch_design.point(sizes, structure, "floor plan case", name, common_mode=0.9)
    return latch_model.from_design(point, name)


def grown(point, changes):
    devices = dict(point["devices"])
    for name, change in changes.items():
        for each in (name, latch_floorplan.twin(name)):
            devices[each] = {**devices[each], **change}
    return devices


def test_built_layout_is_the_outline():
    # the layout that make gds drew from the design point before the tests
    import klayout.db as db
    gds = Path(__file__).resolve().parent.parent / "build" / "gds" / "sense_latch.gds"
    assert gds.is_file(), f"{gds} missing, run make gds"
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().bbox()
    point = variant("design point")
    assert (box.width(), box.height()) == latch_floorplan.outline(point["devices"], point["structure"])


@pytest.mark.parametrize("name", DRAWN)
def test_outline_is_the_drawn_bounding_box(name):
    point = variant(name)
    assert latch_floorplan.outline(point["devices"], point["structure"]) == DRAWN[name]


def test_activ_by_hand():
    # four fingers of 0.5 um: 4 x 500 + 3 x 380 + 2 x 340 nm long, as the kit's PCell draws 4 um, 0.5 um, ng 4
    assert latch_floorplan.activ_width({"w": 4.0, "l": 0.5, "ng": 4}) == 3820
    assert latch_floorplan.activ_height({"w": 4.0, "l": 0.5, "ng": 4}) == 1000


@pytest.mark.parametrize("l, index, centre", [(0.13, 0, 150), (0.13, 2, 1170), (0.295, 1, 825), (0.5, 3, 2790)])
def test_strip_centres_of_the_pcell(l, index, centre):
    # read from the kit's PCell with klayout.db: 0.13 um, ng 2 strips at 70-230, 580-740, 1090-1250 nm;
    # 0.295 um, ng 2 at 745-905; 0.5 um, ng 3 at 2710-2870
    assert latch_floorplan.strip_centre({"l": l}, 0, index) == centre


def test_undrawn_structure_is_refused():
    point = variant("first cut")
    with pytest.raises(latch_floorplan.FloorplanError, match="draws only"):
        latch_floorplan.outline(point["devices"], {**point["structure"], "sr": "symmetric"})


def test_undrawn_structure_has_no_area():
    point = variant("first cut")
    assert math.isnan(latch_model.area({**point, "structure": {**point["structure"], "tail": "split"}}))


def test_missing_device_fails():
    point = variant("first cut")
    devices = {name: device for name, device in point["devices"].items() if name != "s1_dummy_3"}
    with pytest.raises(latch_floorplan.FloorplanError, match="s1_dummy_3"):
        latch_floorplan.outline(devices, point["structure"])


def test_wrong_structure_fails():
    point = variant("first cut")
    with pytest.raises(latch_design.LatchDesignError, match="stage2"):
        latch_floorplan.outline(point["devices"], {**point["structure"], "stage2": "bipolar"})


def test_model_area_is_the_outline():
    point = variant("first cut")
    width, height = latch_floorplan.outline(point["devices"], point["structure"])
    assert latch_model.area(point) == pytest.approx(width * height / 1e6)


@pytest.mark.parametrize("order", [0, 1])
def test_the_widest_device_sets_the_width_in_either_order(order):
    # the outer dummy of the upper quad row and the outer reset device of stage 1, each made very long; the width is
    # twice the outer edge of the longer one and its frame (300 nm for an nmos, the 310 nm well of a pmos)
    point = variant("first cut")
    lengths = (6.0, 7.0) if order == 0 else (7.0, 6.0)
    devices = grown(point, {"s1_dummy_1": {"l": lengths[0]}, "s1_pre_bp": {"l": lengths[1]}})
    plan = latch_floorplan.place(devices, point["structure"])
    edges = {name: -plan.spots[name].x for name in ("s1_dummy_1", "s1_pre_bp")}
    wider = max(edges, key=lambda name: edges[name])
    frame = 310 if devices[wider]["kind"] == "pmos" else 300
    assert plan.outline[0] == 2 * (edges[wider] + frame)


def test_one_taller_device_adds_its_height_once():
    point = variant("first cut")
    height = latch_floorplan.outline(point["devices"], point["structure"])[1]
    row = ["s3_qb_p_in", "s3_q_p_in", "s3_qb_p_fb", "s3_q_p_fb", *latch_floorplan.CLOCK_P]
    before = max(latch_floorplan.activ_height(point["devices"][name]) for name in row)
    devices = grown(point, {"s3_qb_p_in": {"w": before / 1000 + 1.0}})
    assert latch_floorplan.outline(devices, point["structure"])[1] == height + 1000


@pytest.mark.parametrize("height, inward", [(0.745, False), (0.75, True)])
def test_b_reset_device_goes_inward_only_when_tall_enough(height, inward):
    # input units of 1.5 um long put the latch rows far enough out for the b reset device to fit inside
    point = variant("design point")
    units = {name: {"l": 1.5} for name in ("s1_in_p_a", "s1_in_n_b", "s1_dummy_1", "s1_dummy_3")}
    devices = grown(point, {"s1_pre_bp": {"w": height, "ng": 1, "l": 0.13}, **units})
    plan = latch_floorplan.place(devices, point["structure"])
    assert plan.inward is inward
    latch = plan.spots["s1_latch_p_p"].x
    assert (plan.spots["s1_pre_bp"].x > latch) is inward


def test_places_land_on_the_drawing_grid():
    point = variant("design point")
    devices = grown(point, {"s1_latch_p_p": {"l": 0.295, "ng": 1}})
    for spot in latch_floorplan.place(devices, point["structure"]).spots.values():
        assert spot.x % 5 == 0 and spot.y % 5 == 0


def test_stage2_output_column_keeps_clear_of_the_supply_column():
    # a stage 2 tail of twelve fingers puts the stage 2 latch furthest out, and its drain column with the clearance,
    # not its own edge, sets the frame
    point = variant("first cut")
    devices = dict(point["devices"])
    devices["s2_tail"] = {**devices["s2_tail"], "ng": 12, "w": 12.0}
    plan = latch_floorplan.place(devices, point["structure"])
    spot = plan.spots["s2_latch_p_p"]
    column = -latch_floorplan.strip_centre(devices["s2_latch_p_p"], spot.x, 1)
    assert plan.half == column + latch_floorplan.RAIL_CLEARANCE


def test_wiring_by_hand():
    # two devices: ck1_b joins the drains of ck1b_n and ck1b_p and the gates of ck2_n and ck2_p
    point = variant("first cut")
    plan = latch_floorplan.place(point["devices"], point["structure"])
    centres = set()
    for name in ("ck1b_n", "ck1b_p", "ck2_n", "ck2_p"):
        spot, device = plan.spots[name], point["devices"][name]
        centres.add((spot.x + latch_floorplan.activ_width(device) / 2, spot.y + latch_floorplan.activ_height(device) / 2))
    xs, ys = zip(*centres)
    expected = (latch_floorplan.WIRE_PER_UM * (max(xs) - min(xs) + max(ys) - min(ys)) / 1000
                + latch_floorplan.WIRE_PER_PIN * len(centres))
    wiring = latch_floorplan.wiring(point["devices"], point["structure"])
    assert wiring["ck1_b"] == pytest.approx(expected)
    assert "vdd" not in wiring and "vss" not in wiring


def test_stage2_reset_devices_that_reach_the_latch_are_refused():
    point = variant("first cut")
    devices = grown(point, {"s2_pre_bp": {"l": 3.0}, "s2_pre_xp": {"l": 3.0}})
    with pytest.raises(latch_floorplan.FloorplanError, match="stage 2 reset devices"):
        latch_floorplan.outline(devices, point["structure"])
