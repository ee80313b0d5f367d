import pytest

from lynx import design, latch_design, latch_floorplan, latch_model
from lynx.latch_design import Size

POINT = "designs/sense_latch.toml"
ATTEMPT_4 = "designs/sizer/attempts/attempt4.toml"

# Bounding boxes in nm that layout/sense_latch.py drew for the design point, for the point of attempt 4 and for
# three variants of that point, read from the GDS files with klayout.db on 2026-12-24. The two points' boxes are
# also the area figures of their signoff runs.
DRAWN = {
    "design point": (12990, 38625),
    "attempt 4": (13320, 39940),
    "pmos stage 2, one tail": (13320, 39005),
    "narrower input pair, wider stage 1 pmos latch": (11240, 39940),
    "pmos stage 2, split tail, long keeper, wide stage 2 pair": (13320, 40355),
}
VARIANTS = {
    "pmos stage 2, one tail": ({"tail": "switch", "stage2": "pmos"}, {}),
    "narrower input pair, wider stage 1 pmos latch": (
        {}, {"s1_in": Size(3.27, 0.41, 2), "s1_dummy": Size(1.635, 0.41, 1), "s1_latch_p": Size(8.1, 0.16, 5)}),
    "pmos stage 2, split tail, long keeper, wide stage 2 pair": (
        {"stage2": "pmos"}, {"s3_keep_n": Size(0.6, 2.0, 1), "s2_in": Size(4.0, 0.2, 4)}),
}


def variant(name):
    if name == "design point":
        return latch_model.from_design(design.read(POINT), name)
    base = design.read(ATTEMPT_4)
    structure = latch_design.structure_of(base["device"])
    sizes = latch_design.sizes_of(base["device"], structure)
    if name != "attempt 4":
        changed, resized = VARIANTS[name]
        structure = {**structure, **changed}
        sizes = {role: sizes.get(role, Size(1.0, 0.13, 1)) for role in latch_design.roles(structure)} | resized
        base = latch_design.point(sizes, structure, "floor plan case", name, common_mode=0.9)
    return latch_model.from_design(base, name)


@pytest.mark.parametrize("name", DRAWN)
def test_outline_is_the_drawn_bounding_box(name):
    point = variant(name)
    assert latch_floorplan.outline(point["devices"], point["structure"]) == DRAWN[name]


def test_activ_by_hand():
    # four fingers of 0.5 um: 4 x 500 + 3 x 380 + 2 x 340 nm long, as the kit's PCell draws 4 um, 0.5 um, ng 4
    assert latch_floorplan.activ_width({"w": 4.0, "l": 0.5, "ng": 4}) == 3820
    assert latch_floorplan.activ_height({"w": 4.0, "l": 0.5, "ng": 4}) == 1000


# Each case lengthens the outermost device of two rows of attempt 4's point. By hand, its stage 1 pmos row
# reaches 5540 nm + the reset device's 1000 l + 680 nm, and its stage 2 input row 3380 nm + the latch device's
# 2000 l + 1060 nm; the outline is the greater half, the 300 nm frame and the 10 nm well, twice.
@pytest.mark.parametrize("reset, latch, width", [(3.0, 2.0, 2 * (5540 + 3680 + 310)),
                                                 (2.0, 3.0, 2 * (3380 + 7060 + 310))])
def test_the_widest_row_sets_the_width_in_either_order(reset, latch, width):
    point = variant("attempt 4")
    grown = dict(point["devices"])
    for name, length in (("s1_pre_bp", reset), ("s2_latch_n_p", latch)):
        grown[name] = grown[latch_floorplan.twin(name)] = {**grown[name], "l": length}
    assert latch_floorplan.outline(grown, point["structure"])[0] == width


def test_one_taller_device_adds_its_height_once():
    point = variant("attempt 4")
    height = latch_floorplan.outline(point["devices"], point["structure"])[1]
    grown = dict(point["devices"])
    grown["s3_xpb_p"] = {**grown["s3_xpb_p"], "w": grown["s3_xpb_p"]["w"] + 1.0}
    tallest = max(latch_floorplan.activ_height(grown[name]) for name in
                  ("s3_xpb_p", "s3_xnb_p", "s3_qb_p_in", "s3_q_p_in", "s3_qb_p_fb", "s3_q_p_fb"))
    before = max(latch_floorplan.activ_height(point["devices"][name]) for name in
                 ("s3_xpb_p", "s3_xnb_p", "s3_qb_p_in", "s3_q_p_in", "s3_qb_p_fb", "s3_q_p_fb"))
    assert latch_floorplan.outline(grown, point["structure"])[1] == height + tallest - before


def test_missing_device_fails():
    point = variant("attempt 4")
    devices = {name: device for name, device in point["devices"].items() if name != "s1_dummy_3"}
    with pytest.raises(latch_floorplan.FloorplanError, match="s1_dummy_3"):
        latch_floorplan.outline(devices, point["structure"])


def test_wrong_structure_fails():
    point = variant("attempt 4")
    with pytest.raises(latch_design.LatchDesignError, match="stage2"):
        latch_floorplan.outline(point["devices"], {**point["structure"], "stage2": "bipolar"})


def test_model_area_is_the_outline():
    point = variant("design point")
    assert latch_model.area(point) == pytest.approx(12.99 * 38.625)


@pytest.mark.xfail(reason="listed miss: the stage 2 reset devices sit between the latch device and the axis, and "
                          "neither the layout script nor its floor plan checks that they clear the axis", strict=True)
def test_reset_devices_that_cross_the_axis_are_refused():
    point = variant("attempt 4")
    grown = dict(point["devices"])
    for name in ("s2_pre_bp", "s2_pre_xp"):
        grown[name] = grown[latch_floorplan.twin(name)] = {**grown[name], "l": 3.0}
    with pytest.raises(latch_floorplan.FloorplanError):
        latch_floorplan.outline(grown, point["structure"])
