import csv
import gzip
import math
import shutil
from pathlib import Path

import pytest

from lynx import cli, design, latch_design, latch_model, lookup

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "designs/first_cut.toml"
NMOS_ROW = {"l_um": "0.2", "vgs": "0.6", "vds": "0.6", "vsb": "0"}
INNER_ROW = {**NMOS_ROW, "vsb": "0.6"}


@pytest.fixture(scope="module")
def tables_folder():
    # built by make tables, which make test runs first
    folder = ROOT / "build" / "tables"
    assert folder.is_dir(), f"{folder} missing, run make tables"
    return folder


@pytest.fixture(scope="module")
def tables(tables_folder):
    return lookup.Tables(tables_folder)


@pytest.fixture(scope="module")
def point():
    return latch_model.read_point(ROOT / DESIGN)


@pytest.fixture(scope="module")
def first_cut(point, tables):
    return latch_model.predict(point, tables)


def table_row(path, wanted):
    """One row of a device table, read without lynx.lookup."""
    with gzip.open(path, "rt") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if all(row[key] == value for key, value in wanted.items()):
            return {key: float(value) for key, value in row.items() if value}
    raise AssertionError(f"{path}: no row {wanted}")


# every corner, every figure

def test_every_corner_predicted(first_cut):
    assert list(first_cut) == list(latch_model.CORNERS)
    for found in first_cut.values():
        assert set(found.figures) == {"offset_mv", "delay_ps", "energy_fj", "noise_mv", "noise_input_mv", "area_um2",
                                      "ck2_rule", "reset_rule", "decide_rule"}
        assert set(found.offset) == set(latch_model.OFFSET_GROUPS)
        assert all(value > 0 and math.isfinite(value) for value in found.figures.values())


def test_offset_total_is_the_sum_of_group_variances(first_cut):
    found = first_cut["tt"]
    assert found.figures["offset_mv"] == pytest.approx(
        math.sqrt(sum(value ** 2 for value in found.offset.values())) * 1e3)


def test_delay_is_the_later_edge(first_cut):
    parts = first_cut["ss_hot"].delay
    assert first_cut["ss_hot"].figures["delay_ps"] == pytest.approx(max(parts["delay_rise"], parts["delay_fall"]) * 1e12)


# hand checks

def test_pelgrom_term_of_the_input_pair_by_hand(point, first_cut):
    # each side is two units of 3 um by 0.5 um, so 6 um by 0.5 um of gate: AVT 3.9 mV um over sqrt(3 um2)
    gm_id = first_cut["tt"].bias["gm_id"]
    vt = 3.9e-3 / math.sqrt(6 * 0.5)
    mobility = 0.005 / math.sqrt(6 * 0.5)
    width = 4e-9 / 3e-6 / math.sqrt(2)
    length = 2e-9 / 0.5e-6 / math.sqrt(2)
    side = math.sqrt(vt ** 2 + (mobility ** 2 + width ** 2 + length ** 2) / gm_id ** 2)
    assert vt == pytest.approx(2.2517e-3, rel=1e-4)
    assert first_cut["tt"].offset["input"] == pytest.approx(math.sqrt(2) * side, rel=1e-6)


def test_kit_mismatch_terms():
    terms = latch_model.mismatch_terms()
    assert terms["nmos"] == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    assert terms["pmos"]["delvto"] == 0.0022


def test_integration_time_and_gain_from_two_table_rows(tables_folder, first_cut):
    # VT of the latch nmos and pmos at VGS = VDS = 0.6 V, both 0.2 um long, are grid rows of the tt tables;
    # the nmos sits 0.6 V above its body
    nmos = table_row(tables_folder / "sg13_lv_nmos.mos_tt.27C.csv.gz", INNER_ROW)["vt"]
    pmos = table_row(tables_folder / "sg13_lv_pmos.mos_tt.27C.csv.gz", NMOS_ROW)["vt"]
    assert nmos == pytest.approx(0.4477, abs=1e-4)
    assert pmos == pytest.approx(0.3946, abs=1e-4)

    bias = first_cut["tt"].bias
    current, cb, cx = bias["current_ua"] * 1e-6, bias["cb_ff"] * 1e-15, bias["cx_ff"] * 1e-15
    by_hand = (cb * nmos + (cb + cx) * pmos) / current
    assert first_cut["tt"].delay["integration"] == pytest.approx(by_hand, rel=1e-6)
    assert bias["gain"] == pytest.approx(bias["gm_id"] * (nmos + pmos), rel=1e-6)
    # 8.2 fF and 15.7 fF fall by about 0.45 V and 0.39 V at about 370 uA
    assert 25e-12 < by_hand < 50e-12


def test_ck2_rule_by_hand(first_cut):
    # stage 1's difference at the 5 mV overdrive when stage 2's clock crosses mid supply, grown from the
    # integration gain with the regeneration time constant, against ten times stage 2's own sigma
    found = first_cut["ff_hot"]
    parts, bias = found.delay, found.bias
    grown = parts["stage2_clock"] - parts["ck1"] - parts["integration"]
    assert grown > 0
    built_up = 5e-3 * bias["gain"] * math.exp(grown / (bias["tau_ps"] * 1e-12))
    assert bias["built_up_mv"] == pytest.approx(built_up * 1e3, rel=1e-6)
    assert found.figures["ck2_rule"] == pytest.approx(10 * bias["stage2_own_mv"] / (built_up * 1e3), rel=1e-6)
    # the first cut's stage 2 is 2 um by 0.13 um a side: its VT sigma alone is 3.9 mV um over sqrt(0.26 um2)
    # for each side, so its own sigma is above 10 mV and below 20 mV
    assert 10 < bias["stage2_own_mv"] < 20


def with_capacitors(width: float) -> dict:
    base = design.read(ROOT / DESIGN)
    structure = {**latch_design.structure_of(base["device"]), "cap": "mos"}
    sizes = {**latch_design.sizes_of(base["device"], latch_design.structure_of(base["device"])),
             "s1_cap_b": latch_design.Size(width, 0.5, 1)}
    return latch_model.from_design(latch_design.point(sizes, structure, "test", "test"), "test")


def test_b_node_capacitor_lowers_the_offset_by_its_share(tables, first_cut):
    # 0.6 um by 0.5 um of gate: the table's cgg at VGS = VDD and no drain voltage, and the offset of the first cut
    # times (Cb / (Cb - C))^-0.63 with the capacitor in Cb
    found = latch_model.predict(with_capacitors(0.6), tables, ("ff_hot",))["ff_hot"]
    capacitor = 0.6 * latch_model.Corner(tables, "ff_hot").value("nmos", "cgg", 0.5, 1.2, 0.0)
    assert 1e-15 < capacitor < 8e-15
    assert found.bias["capacitor_ff"] == pytest.approx(capacitor * 1e15)
    cb = found.bias["cb_ff"] * 1e-15
    assert cb == pytest.approx(first_cut["ff_hot"].bias["cb_ff"] * 1e-15 + capacitor)
    factor = (cb / (cb - capacitor)) ** -latch_model.CAP_EXPONENT
    assert found.bias["cap_factor"] == pytest.approx(factor)
    total = math.sqrt(sum(value ** 2 for value in found.offset.values())) * 1e3
    assert found.figures["offset_mv"] == pytest.approx(factor * total)
    assert first_cut["ff_hot"].bias["cap_factor"] == 1.0


@pytest.mark.parametrize("order", [(1.0, 4.0), (4.0, 1.0)])
def test_larger_capacitor_gives_the_lower_offset_in_either_order(tables, order):
    offsets = [latch_model.predict(with_capacitors(width), tables, ("tt",))["tt"].figures["offset_mv"]
               for width in order]
    assert (offsets[0] > offsets[1]) == (order[0] < order[1])


def test_capacitor_is_credited_no_further_than_its_fit(tables):
    # 8 um of gate on the first cut's b nodes is a ratio far over 2.5, which is all it is credited with
    found = latch_model.predict(with_capacitors(8.0), tables, ("tt",))["tt"]
    assert found.bias["cb_ff"] / (found.bias["cb_ff"] - found.bias["capacitor_ff"]) > latch_model.CAP_RATIO
    assert found.bias["cap_factor"] == pytest.approx(latch_model.CAP_RATIO ** -latch_model.CAP_EXPONENT)


def test_decide_rule_by_hand(first_cut):
    # the delay and ln(50) time constants more for a 0.1 mV input, over the 0.95 ns high phase and the time stage 2's
    # clock takes to follow ck
    found = first_cut["ss_hot"]
    small = found.bias["tau_ps"] * 1e-12 * math.log(50)
    expected = (found.figures["delay_ps"] * 1e-12 + small) / (0.95e-9 + found.delay["stage2_clock"])
    assert found.figures["decide_rule"] == pytest.approx(expected)


def test_floor_plan_wiring_raises_the_delay(point, tables, first_cut):
    wired = latch_model.predict(point, tables, ("tt",), wiring=latch_model.floorplan_wiring(point))["tt"]
    assert wired.figures["delay_ps"] > first_cut["tt"].figures["delay_ps"]
    assert wired.bias["cb_ff"] > first_cut["tt"].bias["cb_ff"]


def test_calibration_scales_the_parts(point, tables):
    physical = latch_model.predict(point, tables, ("ss_hot",))["ss_hot"]
    scaled = latch_model.predict(point, tables, ("ss_hot",), calibration=latch_model.Calibration(
        integration=2.0, regeneration=1.5, stage2=0.5, offset={group: 4.0 for group in latch_model.OFFSET_GROUPS},
        energy={"switching": 1.0, "clock": 2.0, "crowbar": 0.0}))["ss_hot"]
    assert scaled.delay["integration"] == pytest.approx(2 * physical.delay["integration"])
    assert scaled.delay["regeneration"] == pytest.approx(1.5 * physical.delay["regeneration"])
    assert scaled.delay["stage2"] == pytest.approx(0.5 * physical.delay["stage2"])
    # every group variance four times, so the sigma twice, apart from stage 2, which the later clock changes
    assert scaled.offset["input"] == pytest.approx(physical.offset["input"])
    assert scaled.figures["energy_fj"] == pytest.approx((physical.energy["switching"] + physical.energy["clock"]) * 1e15)
    # the noise keeps the physical integration window
    assert scaled.figures["noise_mv"] == pytest.approx(physical.figures["noise_mv"])


def test_common_mode_of_the_point(tables, tmp_path):
    base = design.read(ROOT / DESIGN)
    lower = {**base, "design": {**base["design"], "common_mode": 0.87}}
    at_087 = latch_model.predict(latch_model.from_design(lower, "lower"), tables, ("tt",))["tt"]
    at_090 = latch_model.predict(latch_model.from_design(base, "base"), tables, ("tt",))["tt"]
    # a lower gate leaves less overdrive on the input pair: less current and a higher gm/ID
    assert at_087.bias["current_ua"] < at_090.bias["current_ua"]
    assert at_087.bias["gm_id"] > at_090.bias["gm_id"]


def test_common_mode_outside_its_range_fails():
    base = design.read(ROOT / DESIGN)
    for value in (0.49, 1.11, "0.9", True):
        with pytest.raises(latch_model.ModelError, match="common_mode must be a voltage"):
            latch_model.from_design({**base, "design": {**base["design"], "common_mode": value}}, "point")


def test_first_cut_area_is_the_present_floor_plan(point):
    # the first cut as the present layout script draws it (9.89 um by 26.59 um, read from its GDS on 2026-12-24); its
    # own layout, from an older floor plan, is 285.9 um2
    assert latch_model.area(point) == pytest.approx(9.89 * 26.59)


# worst corner

@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_is_the_greatest_in_either_order(order):
    values = {"tt": 6.0, "ff_hot": 9.5}
    predictions = {name: latch_model.Prediction(name, figures={"offset_mv": values[name]}) for name in order}
    assert latch_model.worst(predictions, "offset_mv") == ("ff_hot", 9.5)


@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_worst_delay_either_order(order):
    values = {"ss_hot": 546.0, "ss_cold": 630.0}
    predictions = {name: latch_model.Prediction(name, figures={"delay_ps": values[name]}) for name in order}
    assert latch_model.worst(predictions, "delay_ps") == ("ss_cold", 630.0)


# bad inputs

def test_missing_corner_table_fails_naming_it(tables_folder, tmp_path, point):
    for path in tables_folder.glob("sg13_lv_*.csv.gz"):
        if path.name != "sg13_lv_nmos.mos_ss.125C.csv.gz":
            shutil.copy(path, tmp_path / path.name)
    with pytest.raises(latch_model.ModelError, match=r"ss_hot: .*sg13_lv_nmos\.mos_ss\.125C\.csv\.gz: not built"):
        latch_model.predict(point, lookup.Tables(tmp_path))


def test_design_without_a_group_fails(cases):
    with pytest.raises(latch_model.ModelError, match=r"no latch_p group, no device name starts with s1_latch_p_"):
        latch_model.read_point(cases / "latch_model" / "no_latch_p.toml")


def test_garbled_design_fails(cases):
    with pytest.raises(design.DesignError, match=r"garbled_design\.toml:2"):
        latch_model.read_point(cases / "garbled_design.toml")


def test_device_of_no_group_fails(cases, tmp_path):
    text = (ROOT / DESIGN).read_text().replace('name = "s2_tail"', 'name = "extra_tail"')
    path = tmp_path / "renamed.toml"
    path.write_text(text)
    with pytest.raises(latch_model.ModelError, match="device extra_tail belongs to no group"):
        latch_model.read_point(path)


@pytest.mark.parametrize("case, message", [
    ("no_factuo.lib", "no parameter sg13g2_lv_nmos_factuo_mm"),
    ("garbled_term.lib", r"garbled_term\.lib:2: cannot read parameter sg13g2_lv_nmos_delvto_mm"),
])
def test_bad_mismatch_library_fails(cases, case, message):
    with pytest.raises(latch_model.ModelError, match=message):
        latch_model.mismatch_terms(cases / "latch_model" / case)


def test_unknown_corner_fails(point, tables):
    with pytest.raises(latch_model.ModelError, match="unknown corner 'nokit_hot'"):
        latch_model.predict(point, tables, corners=("nokit_hot",))


def test_command_writes_report(tmp_path, capsys, tables_folder):
    report = tmp_path / "predicted.md"
    assert cli.main(["size", "latch", "--predict", str(ROOT / DESIGN), "--tables", str(tables_folder),
                     "--report", str(report)]) == 0
    text = report.read_text()
    assert "| ff_hot |" in text and "| offset_mv | ff_hot |" in text


def test_command_without_tables_fails(tmp_path, capsys):
    assert cli.main(["size", "latch", "--predict", str(ROOT / DESIGN), "--tables", str(tmp_path / "none")]) == 1
    assert "no table folder" in capsys.readouterr().err


@pytest.mark.parametrize("structure, extra", [
    ({"sr": "symmetric", "tail": "switch"}, {"s3_inv_n": (0.5,), "s3_inv_p": (1.0,), "s3_pull_n": (1.0,),
                                             "s3_pull_p": (2.0,), "s3_keep_n": (0.15, 0.5), "s3_keep_p": (0.15, 0.5)}),
    ({"sr": "nand", "tail": "split"}, {"ck2b_n": (0.5,), "ck2b_p": (1.0,), "ck3_n": (0.5,), "ck3_p": (1.0,),
                                       "s1_tail_late": (4.0, 0.13, 4)}),
])
def test_structures_in_the_model(tables, first_cut, tmp_path, structure, extra):
    from lynx import latch_design
    base = design.read(ROOT / DESIGN)
    sizes = latch_design.sizes_of(base["device"], {"sr": "nand", "tail": "switch"})
    sizes.update({role: latch_design.Size(*size) for role, size in extra.items()})
    sizes = {role: sizes[role] for role in latch_design.roles(structure)}
    path = tmp_path / "point.toml"
    latch_design.write(latch_design.point(sizes, structure, "test", "note"), path, "test point")
    found = latch_model.predict(latch_model.read_point(path), tables, ("tt",))["tt"]
    nand = first_cut["tt"]
    if structure["sr"] == "symmetric":
        # one inverter step and a pull-down against the NAND latch's wait for qb
        assert found.delay["sr_fall"] < nand.delay["sr_fall"]
        assert found.figures["offset_mv"] == pytest.approx(nand.figures["offset_mv"])
    else:
        # stage 2 on ck3, two steps after ck2, which now also drives the late tail and the next inverter
        assert found.delay["stage2_clock"] > found.delay["ck2"] > nand.delay["ck2"]
        assert found.delay["integration"] == pytest.approx(nand.delay["integration"], rel=0.02)
