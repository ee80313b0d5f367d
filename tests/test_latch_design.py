from pathlib import Path

import pytest

from lynx import design, latch_design, latch_model

ROOT = Path(__file__).resolve().parent.parent
FIRST_CUT = ROOT / "designs" / "first_cut.toml"
SYMMETRIC = {"s3_inv_n": latch_design.Size(0.5), "s3_inv_p": latch_design.Size(1.0),
             "s3_pull_n": latch_design.Size(1.0), "s3_pull_p": latch_design.Size(2.0),
             "s3_keep_n": latch_design.Size(0.15, 0.5), "s3_keep_p": latch_design.Size(0.15, 0.5)}
SPLIT = {"ck2b_n": latch_design.Size(0.5), "ck2b_p": latch_design.Size(1.0), "ck3_n": latch_design.Size(0.5),
         "ck3_p": latch_design.Size(1.0), "s1_tail_late": latch_design.Size(4.0, 0.13, 4)}


@pytest.fixture(scope="module")
def first_cut():
    return design.read(FIRST_CUT)


@pytest.fixture(scope="module")
def first_sizes(first_cut):
    return latch_design.sizes_of(first_cut["device"], {"sr": "nand", "tail": "switch"})


def restructured(sizes, structure, extra):
    wanted = latch_design.roles(structure)
    chosen = {**sizes, **extra}
    return {role: chosen[role] for role in wanted}


def test_first_cut_built_again_from_its_sizes(first_cut, first_sizes):
    structure = latch_design.structure_of(first_cut["device"])
    assert structure == {"sr": "nand", "tail": "switch", "stage2": "nmos", "cap": "none"}
    built = latch_design.point(first_sizes, structure, "first cut", "note")
    for table in ("device", "names", "mirror", "energy"):
        assert built[table] == first_cut[table]


@pytest.mark.parametrize("structure, extra", [
    ({"sr": "symmetric", "tail": "switch"}, SYMMETRIC),
    ({"sr": "nand", "tail": "split"}, SPLIT),
    ({"sr": "symmetric", "tail": "split"}, {**SYMMETRIC, **SPLIT}),
])
def test_every_structure_builds_and_reads_back(first_sizes, structure, extra, tmp_path):
    sizes = restructured(first_sizes, structure, extra)
    built = latch_design.point(sizes, structure, "study", "note")
    assert latch_design.structure_of(built["device"]) == latch_design.checked(structure)
    assert latch_design.sizes_of(built["device"], structure) == sizes

    # written, read by the design loader and by the models
    path = tmp_path / "point.toml"
    latch_design.write(built, path, "test point")
    loaded = design.read(path)
    assert loaded["device"] == built["device"]
    point = latch_model.read_point(path)
    assert point["structure"] == latch_design.checked(structure)


def test_b_node_capacitors_are_nmos_gates_on_the_b_nodes(first_sizes):
    structure = {"sr": "nand", "tail": "switch", "stage2": "nmos", "cap": "mos"}
    sizes = {**first_sizes, "s1_cap_b": latch_design.Size(2.0, 0.5, 2)}
    built = latch_design.point(sizes, structure, "study", "note")
    by_name = {entry["name"]: entry for entry in built["device"]}
    for side in ("p", "n"):
        assert by_name[f"s1_cap_b{side}"]["kind"] == "nmos"
        assert by_name[f"s1_cap_b{side}"]["pins"] == {"d": "vss", "g": f"s1_b{side}", "s": "vss", "b": "vss"}
    assert latch_design.structure_of(built["device"]) == structure
    assert latch_design.sizes_of(built["device"], structure)["s1_cap_b"] == latch_design.Size(2.0, 0.5, 2)


def test_split_tail_moves_stage_2_to_ck3(first_sizes):
    structure = {"sr": "nand", "tail": "split"}
    built = latch_design.point(restructured(first_sizes, structure, SPLIT), structure, "study", "note")
    gates = {entry["name"]: entry["pins"]["g"] for entry in built["device"]}
    assert gates["s1_tail"] == "ck1" and gates["s1_tail_late"] == "ck2"
    assert gates["s2_tail"] == "ck3" and gates["s2_pre_xp"] == "ck3"
    assert built["energy"]["charges"]["ck3"] == 1


def test_symmetric_latch_pulls_each_output_both_ways(first_sizes):
    structure = {"sr": "symmetric", "tail": "switch"}
    built = latch_design.point(restructured(first_sizes, structure, SYMMETRIC), structure, "study", "note")
    by_name = {entry["name"]: entry for entry in built["device"]}
    assert by_name["s3_q_p_in"]["pins"] == {"d": "q", "g": "s2_xn", "s": "vdd", "b": "vdd"}
    assert by_name["s3_q_n_in"]["pins"] == {"d": "q", "g": "s3_xpb", "s": "vss", "b": "vss"}
    assert by_name["s3_xpb_n"]["pins"]["g"] == "s2_xp"
    assert "s3_nq" not in built["names"] and ["s3_xpb", "s3_xnb"] in built["mirror"]["pairs"]


def test_missing_size_fails(first_sizes):
    structure = {"sr": "symmetric", "tail": "switch"}
    sizes = restructured(first_sizes, structure, SYMMETRIC)
    del sizes["s3_keep_p"]
    with pytest.raises(latch_design.LatchDesignError, match="no size for s3_keep_p"):
        latch_design.devices(sizes, structure)


def test_size_the_structure_does_not_use_fails(first_sizes):
    with pytest.raises(latch_design.LatchDesignError, match="sizes s1_tail_late are not used"):
        latch_design.devices({**first_sizes, "s1_tail_late": latch_design.Size(4.0)}, {"sr": "nand", "tail": "switch"})


@pytest.mark.parametrize("structure, message", [
    ({"sr": "ring", "tail": "switch"}, "structure sr is 'ring'"),
    ({"sr": "nand"}, "structure tail is None"),
    ({"sr": "nand", "tail": "switch", "stage2": "nokit"}, "structure stage2 is 'nokit'"),
    ({"sr": "nand", "tail": "switch", "input": "pmos"}, "unknown keys input"),
])
def test_bad_structure_fails(first_sizes, structure, message):
    with pytest.raises(latch_design.LatchDesignError, match=message):
        latch_design.devices(first_sizes, structure)


def test_finger_under_the_kit_minimum_fails(first_sizes):
    sizes = {**first_sizes, "s3_n_fb": latch_design.Size(0.2, 0.13, 2)}
    with pytest.raises(latch_design.LatchDesignError, match="finger width 0.1 um is under 0.15 um"):
        latch_design.point(sizes, {"sr": "nand", "tail": "switch"}, "study", "note")


PMOS_STAGE2 = {"ck2b_n": latch_design.Size(0.5), "ck2b_p": latch_design.Size(1.0),
               "s2_tail": latch_design.Size(4.0, 0.13, 2), "s2_in": latch_design.Size(4.0, 0.13, 2),
               "s2_pre_b": latch_design.Size(0.5), "s2_pre_x": latch_design.Size(0.5)}


def test_pmos_stage_2_rests_at_ground_and_sets_a_nor_latch(first_sizes, tmp_path):
    structure = {"sr": "nand", "tail": "switch", "stage2": "pmos", "cap": "none"}
    built = latch_design.point(restructured(first_sizes, structure, PMOS_STAGE2), structure, "study", "note")
    by_name = {entry["name"]: entry for entry in built["device"]}
    assert by_name["ck2b_n"]["pins"]["d"] == "ck2_b"
    assert by_name["s2_tail"]["kind"] == "pmos" and by_name["s2_tail"]["pins"] == {
        "d": "s2_tail", "g": "ck2_b", "s": "vdd", "b": "vdd"}
    assert by_name["s2_pre_xp"]["kind"] == "nmos" and by_name["s2_pre_xp"]["pins"]["s"] == "vss"
    assert by_name["s2_latch_p_p"]["pins"]["s"] == "s2_bp" and by_name["s2_latch_n_p"]["pins"]["s"] == "vss"
    # q = NOR(s2_xn, qb): the series pmos from vdd through s3_nq, the nmos in parallel
    assert by_name["s3_q_p_in"]["pins"] == {"d": "s3_nq", "g": "s2_xn", "s": "vdd", "b": "vdd"}
    assert by_name["s3_q_p_fb"]["pins"] == {"d": "q", "g": "qb", "s": "s3_nq", "b": "vdd"}
    assert by_name["s3_q_n_in"]["pins"] == {"d": "q", "g": "s2_xn", "s": "vss", "b": "vss"}
    assert built["energy"]["charges"]["ck2_b"] == 1

    path = tmp_path / "point.toml"
    latch_design.write(built, path, "test point")
    assert latch_model.read_point(path)["structure"] == structure


def test_pmos_stage_2_after_a_split_tail_runs_on_ck3_b(first_sizes):
    structure = {"sr": "symmetric", "tail": "split", "stage2": "pmos"}
    extra = {**SYMMETRIC, **SPLIT, **PMOS_STAGE2, "ck3b_n": latch_design.Size(0.5), "ck3b_p": latch_design.Size(1.0)}
    built = latch_design.point(restructured(first_sizes, structure, extra), structure, "study", "note")
    gates = {entry["name"]: entry["pins"]["g"] for entry in built["device"]}
    assert gates["s2_tail"] == "ck3_b" and gates["ck3b_n"] == "ck3"
    # the pull-up of q is now the inverse of s2_xp, which rises to set q
    assert gates["s3_q_p_in"] == "s3_xpb" and gates["s3_q_n_in"] == "s2_xn"


def test_keys_that_toml_cannot_take_bare_are_quoted(tmp_path):
    import numpy as np
    text = latch_design.toml_value({"nand/switch/nmos": 1.5, "plain_key": 2, "numpy": np.float64(0.25)})
    assert text == '{ "nand/switch/nmos" = 1.5, plain_key = 2, numpy = 0.25 }'
