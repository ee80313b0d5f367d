from pathlib import Path

import pytest

from lynx import design, latch_calibrate, latch_design, latch_model, lookup

ROOT = Path(__file__).resolve().parent.parent
CALIBRATION = ROOT / latch_calibrate.CALIBRATION
KNOWN = latch_model.Calibration(
    integration=1.7, regeneration=2.2, stage2=latch_calibrate.STAGE2_FACTOR,
    offset={"input": 3.0, "latch_n": 1.2, "latch_p": 1.2, "precharge": 1.0, "stage2": 2.0, "sr": 1.0},
    energy={"switching": 1.4, "clock": 1.1, "crowbar": 0.5})


@pytest.fixture(scope="module")
def tables():
    folder = ROOT / "build" / "tables"
    assert folder.is_dir(), f"{folder} missing, run make tables"
    return lookup.Tables(folder)


def variants() -> list[dict]:
    """The first cut and a few changes of its sizes, as the study runs make them."""
    base = design.read(ROOT / "designs" / "sense_latch.toml")
    structure = latch_design.structure_of(base["device"])
    found = []
    for change in ({}, {"s1_in": 2.0}, {"s1_latch_n": 0.5}, {"s1_tail": 0.5}, {"ck1b_n": 3.0}, {"s2_in": 2.0}):
        sizes = latch_design.sizes_of(base["device"], structure)
        for role, scale in change.items():
            size = sizes[role]
            sizes[role] = latch_design.Size(size.w * scale, size.l, size.ng)
        found.append(latch_model.from_design(latch_design.point(sizes, structure, "test", "test"), "test"))
    return found


def test_fit_finds_known_factors(tables):
    # ngspice stood in for by the models with known factors, so the fit must give them back
    terms = latch_model.mismatch_terms()
    cases = []
    for point in variants():
        for corner in ("tt", "ff_hot", "ss_hot"):
            known = latch_model.predict(point, tables, (corner,), terms=terms, calibration=KNOWN)[corner]
            cases.append(latch_calibrate.Case("variant", corner, point,
                                              {figure: known.figures[figure] for figure in latch_calibrate.FIGURES}))
    calibration, ratios = latch_calibrate.fit(cases, tables, terms, "test")
    assert calibration.integration == pytest.approx(1.7, rel=1e-3)
    assert calibration.regeneration == pytest.approx(2.2, rel=1e-3)
    assert calibration.offset["input"] == pytest.approx(3.0, rel=1e-3)
    assert calibration.offset["latch_p"] == pytest.approx(1.2, rel=1e-3)
    assert calibration.offset["stage2"] == pytest.approx(2.0, rel=1e-2)
    assert calibration.energy == pytest.approx(KNOWN.energy, rel=1e-3)
    for values in ratios.values():
        assert min(values) == pytest.approx(1.0, abs=1e-3) and max(values) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("values, margin", [([0.8, 1.1], 1.25), ([1.1, 0.8], 1.25), ([1.05, 1.2], 1.0)])
def test_margin_is_the_least_ratio_either_order(values, margin):
    assert latch_calibrate.margins({"delay_ps": values})["delay_ps"] == pytest.approx(margin)


def test_committed_calibration_loads():
    calibration, margin = latch_calibrate.load(CALIBRATION)
    assert calibration.regeneration > 1 and calibration.stage2 == latch_calibrate.STAGE2_FACTOR
    assert set(margin) == set(latch_calibrate.FIGURES)
    assert all(value >= 1 for value in margin.values())


@pytest.mark.parametrize("old, new, message", [
    ("[energy]", "[power]", r"no \[energy\] table"),
    ("integration = ", "integration = -", r"\[delay\] integration is -"),
    ("regeneration = ", 'regeneration = "', "Unterminated|Illegal|Invalid|Expected"),
    ('run = "', 'made = "', "no run named"),
])
def test_bad_calibration_fails(tmp_path, old, new, message):
    text = CALIBRATION.read_text()
    assert old in text
    path = tmp_path / "calibration.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(latch_calibrate.CalibrationError, match=message):
        latch_calibrate.load(path)


def test_delay_factor_of_zero_fails(tmp_path):
    text = CALIBRATION.read_text()
    path = tmp_path / "calibration.toml"
    path.write_text(text.replace("stage2 = 0.2500", "stage2 = 0.0", 1))
    with pytest.raises(latch_calibrate.CalibrationError, match="would remove a part of the delay"):
        latch_calibrate.load(path)


def test_margin_below_one_fails(tmp_path):
    text = CALIBRATION.read_text()
    start = text.index("[margin]")
    path = tmp_path / "calibration.toml"
    path.write_text(text[:start] + text[start:].replace("delay_ps = ", "delay_ps = 0.9 #", 1))
    with pytest.raises(latch_calibrate.CalibrationError, match=r"a margin below 1"):
        latch_calibrate.load(path)


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(latch_calibrate.CalibrationError):
        latch_calibrate.load(tmp_path / "none.toml")


def test_study_without_runs_fails(tmp_path):
    study = tmp_path / "study.toml"
    study.write_text(f'base = "{(ROOT / "designs" / "sense_latch.toml").as_posix()}"\ncorners = ["tt"]\n'
                     'groups = false\n[[point]]\nname = "first"\nchange = "none"\n')
    with pytest.raises(Exception, match="values.csv"):
        latch_calibrate.cases([(study, tmp_path / "runs")])
