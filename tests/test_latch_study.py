import shutil
from pathlib import Path

import pytest

from lynx import design, latch_study

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def study(cases):
    return cases / "latch_study" / "study.toml"


@pytest.fixture
def prepared(study, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    return latch_study.prepare(study, tmp_path / "study")


def sim_folder(cases, tmp_path, text=None):
    folder = tmp_path / "sim"
    (folder / "spec").mkdir(parents=True)
    source = cases / "latch_study" / "values.csv"
    (folder / "spec" / "values.csv").write_text(text if text is not None else source.read_text())
    return folder


# points

def test_points_and_group_points(prepared):
    names = [point.name for point in prepared]
    assert names[:2] == ["first_cut", "input_wide"]
    assert names[2:] == [f"first_cut.{group}" for group in ("input", "latch_n", "latch_p", "precharge", "stage2", "sr")]


def test_scaled_point_loads_and_keeps_the_rest(prepared):
    base = design.load(ROOT / "designs" / "first_cut.toml")
    wide = design.load(prepared[1].design)
    design.check(wide, prepared[1].design)
    widths = {device["name"]: device["w"] for device in wide["device"]}
    for device in base["device"]:
        expected = device["w"] * 1.5 if device["name"].startswith("s1_in_") else device["w"]
        assert widths[device["name"]] == pytest.approx(expected)
    assert wide["energy"] == base["energy"] and wide["names"] == base["names"]


def test_group_point_switches_mismatch_off_elsewhere(prepared):
    latch_n = next(point for point in prepared if point.only == "latch_n")
    lines = latch_n.schematic.read_text().splitlines()
    instances = [line for line in lines if line.startswith("X")]
    assert instances
    for line in instances:
        name = line.split()[0][1:]
        assert line.endswith("mm_ok=0") == (not name.startswith("s1_latch_n_"))
    assert lines[1].startswith(".subckt sense_latch")


def test_config_names_the_point_views(prepared):
    text = (prepared[1].folder / "signoff.toml").read_text()
    assert f'schematic = "{prepared[1].schematic.as_posix()}"' in text
    assert f"--design {prepared[1].design.as_posix()}" in text


@pytest.mark.parametrize("rule, message", [
    ('{ prefix = "zz_", key = "w", by = 2 }', "no device name starts with zz_"),
    ('{ prefix = "s1_in_", key = "ng", by = 2 }', "only w and l are scaled, not ng"),
])
def test_bad_scale_fails(study, tmp_path, monkeypatch, rule, message):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "study.toml"
    path.write_text(study.read_text().replace('{ prefix = "s1_in_", key = "w", by = 1.5 }', rule))
    with pytest.raises(latch_study.StudyError, match=message):
        latch_study.prepare(path, tmp_path / "study")


@pytest.mark.parametrize("old, new, message", [
    ('"ff_hot"]', '"nokit_hot"]', "unknown corners nokit_hot"),
    ('name = "input_wide"', 'name = "first_cut"', "every point needs a name of its own"),
    ('corners = ["tt", "ff_hot"]', '', "no corners"),
])
def test_bad_study_fails(study, tmp_path, old, new, message):
    path = tmp_path / "study.toml"
    path.write_text(study.read_text().replace(old, new))
    with pytest.raises(latch_study.StudyError, match=message):
        latch_study.load_study(path)


# simulated figures

def test_simulated_figures(cases, tmp_path):
    found = latch_study.simulated(sim_folder(cases, tmp_path), ["tt", "ff_hot"], rows=tuple(latch_study.ROWS))
    assert found["ff_hot"] == {"offset_mv": 10.3, "delay_ps": 460.1, "energy_fj": 262.0, "noise_mv": 0.52}
    assert "noise_mv" not in latch_study.simulated(sim_folder(cases, tmp_path / "again"), ["tt"])["tt"]


def test_missing_row_fails(cases, tmp_path):
    text = (cases / "latch_study" / "values.csv").read_text().replace("delay,ff_hot,460.1,ps,schematic\n", "")
    with pytest.raises(latch_study.StudyError, match="no delay_ps at ff_hot"):
        latch_study.simulated(sim_folder(cases, tmp_path, text), ["tt", "ff_hot"])


def test_layout_row_in_a_schematic_study_fails(cases, tmp_path):
    text = (cases / "latch_study" / "values.csv").read_text().replace("460.1,ps,schematic", "460.1,ps,layout")
    with pytest.raises(latch_study.StudyError, match="delay at ff_hot is from the layout netlist"):
        latch_study.simulated(sim_folder(cases, tmp_path, text), ["tt", "ff_hot"])


def test_garbled_value_fails(cases, tmp_path):
    text = (cases / "latch_study" / "values.csv").read_text().replace("460.1", "46x.1")
    with pytest.raises(Exception, match=r"values\.csv:5"):
        latch_study.simulated(sim_folder(cases, tmp_path, text), ["tt", "ff_hot"])


def test_missing_values_fail(tmp_path):
    with pytest.raises(Exception, match="values missing"):
        latch_study.simulated(tmp_path, ["tt"])


# comparison

@pytest.mark.parametrize("predicted, change, error, verdict", [
    (+1.0, +5.0, 1.0, "right"),
    (-1.0, -5.0, 1.0, "right"),
    (+1.0, -5.0, 1.0, "WRONG"),
    (-1.0, +5.0, 1.0, "WRONG"),
    (+1.0, -1.9, 1.0, "within error"),
    (-1.0, +2.0, 1.0, "within error"),
    (-1.0, +2.01, 1.0, "WRONG"),
])
def test_direction(predicted, change, error, verdict):
    assert latch_study.direction(predicted, change, error) == verdict


def test_sigma_error_of_40_samples():
    # one standard error of a 40-sample sigma is about 11 %
    assert latch_study.uncertainty("offset_mv", 10.0) == pytest.approx(1.132, abs=1e-3)


def test_ratio_of_no_simulated_figure_fails():
    with pytest.raises(latch_study.StudyError, match="cannot be compared"):
        latch_study.ratio(1.0, 0.0)


def noise_runs(tmp_path, logs, values):
    """A point folder with one noise run a corner: its command log, and a values.csv row where given."""
    for corner, text in logs.items():
        place = latch_study.noise_folder(tmp_path, corner)
        (place / "spec" / "noise" / corner).mkdir(parents=True)
        (place / "spec" / "noise" / corner / "command.log").write_text(text)
        rows = "row,where,value,unit,netlist\n"
        if corner in values:
            rows += f"noise,{corner},{values[corner]},mV,schematic\n"
        (place / "spec" / "values.csv").write_text(rows)
    return tmp_path


def test_noise_figures(tmp_path):
    folder = noise_runs(tmp_path, {"tt": "noise_mv = 0.53\nnoise_se_mv = 0.059\n",
                                   "ff_hot": "noise_mv = 0.56\nnoise_se_mv = 0.061\n"},
                        {"tt": 0.53, "ff_hot": 0.56})
    assert latch_study.noise_figures(folder, ["tt", "ff_hot"]) == {"tt": (0.53, 0.059), "ff_hot": (0.56, 0.061)}


def test_failed_noise_run_gives_its_reason(tmp_path):
    folder = noise_runs(tmp_path, {"tt": "noise_mv = 0.53\nnoise_se_mv = 0.059\n",
                                   "ff_hot": "lynx: run.log:645: no ones in 103 decisions at -0.77 mV\n"},
                        {"tt": 0.53})
    found = latch_study.noise_figures(folder, ["tt", "ff_hot"])
    assert found["tt"] == (0.53, 0.059)
    assert found["ff_hot"] == "lynx: run.log:645: no ones in 103 decisions at -0.77 mV"


def test_noise_row_without_its_error_fails(tmp_path):
    folder = noise_runs(tmp_path, {"tt": "noise_mv = 0.53\n"}, {"tt": 0.53})
    with pytest.raises(latch_study.StudyError, match="no noise_se_mv"):
        latch_study.noise_figures(folder, ["tt"])


def test_empty_noise_log_fails(tmp_path):
    folder = noise_runs(tmp_path, {"tt": "\n"}, {})
    with pytest.raises(latch_study.StudyError, match="neither measured nor failed"):
        latch_study.noise_figures(folder, ["tt"])


def test_missing_noise_log_fails(tmp_path):
    folder = noise_runs(tmp_path, {"tt": "noise_mv = 0.53\nnoise_se_mv = 0.059\n"}, {"tt": 0.53})
    with pytest.raises(latch_study.StudyError, match="noise log missing"):
        latch_study.noise_figures(folder, ["tt", "ff_hot"])


def test_only_a_sample_sigma_has_an_error_here():
    with pytest.raises(latch_study.StudyError, match="not delay_ps"):
        latch_study.uncertainty("delay_ps", 500.0)


@pytest.mark.parametrize("predicted, miss", [(0.75, False), (0.7499, True), (1.25, False), (1.2501, True)])
def test_miss_just_past_each_limit(predicted, miss):
    misses, ratios = [], []
    text = latch_study.cell(predicted, 1.0, misses, "delay_ps", "first_cut", "tt", ratios)
    assert ("**miss**" in text) == miss
    assert len(misses) == int(miss) and ratios == [pytest.approx(predicted)]


def test_structure_point(cases, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    prepared = latch_study.prepare(cases / "latch_study" / "structures.toml", tmp_path / "study")
    assert [point.name for point in prepared] == ["first_cut", "symmetric"]
    text = prepared[1].schematic.read_text()
    assert "Xs3_q_n_in q s3_xpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1" in text
    assert "s3_nq" not in text


@pytest.mark.parametrize("old, new, message", [
    (", s3_keep_p = { w = 0.15, l = 0.5 }", "", "no size for s3_keep_p"),
    ("s3_inv_n = { w = 0.5 }", "s3_inv_n = { w = 0.5, d = 1 }", "unexpected keyword argument 'd'"),
    ('sr = "symmetric"', 'sr = "ring"', "structure sr is 'ring'"),
])
def test_bad_structure_point_fails(cases, tmp_path, monkeypatch, old, new, message):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "structures.toml"
    text = (cases / "latch_study" / "structures.toml").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(latch_study.StudyError, match=message):
        latch_study.prepare(path, tmp_path / "study")


def test_report_of_a_small_study(cases, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    study = cases / "latch_study" / "structures.toml"
    folder = tmp_path / "study"
    prepared = latch_study.prepare(study, folder)

    # the first cut as simulated at tt, and a symmetric latch 20 % faster
    for point, delay, noise in zip(prepared, (529.566, 423.6), ("0.49", None)):
        (point.folder / "sim" / "spec").mkdir(parents=True)
        (point.folder / "sim" / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\n"
            'random_offset,"tt, sigma of 40 samples",9.36,mV,schematic\n'
            f"delay,tt,{delay},ps,schematic\n"
            "energy,tt,234.8,fJ,schematic\n")
        place = latch_study.noise_folder(point.folder, "tt")
        (place / "spec" / "noise" / "tt").mkdir(parents=True)
        log = f"noise_mv = {noise}\nnoise_se_mv = 0.05\n" if noise else "lynx: no ones in 103 decisions\n"
        (place / "spec" / "noise" / "tt" / "command.log").write_text(log)
        rows = "row,where,value,unit,netlist\n" + (f"noise,tt,{noise},mV,schematic\n" if noise else "")
        (place / "spec" / "values.csv").write_text(rows)

    text = latch_study.report(study, folder, ROOT / "build" / "tables", "the test runs", None, "")
    assert "| first_cut | tt | 5.99 / 9.36 = 0.64 **miss** | 421.8 / 529.6 = 0.80 |" in text
    assert "| symmetric | tt |" in text and "bench failed" in text
    assert "The noise bench gave no figure for symmetric at tt: lynx: no ones in 103 decisions" in text
    assert "## Offset sigma of each device group" not in text


def test_run_of_an_unknown_point_fails(cases, monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    assert latch_study.main(["run", "--study", str(cases / "latch_study" / "structures.toml"),
                             "--folder", str(tmp_path / "study"), "--points", "nokit_point"]) == 1
    assert "no study point nokit_point" in capsys.readouterr().err


def order_runs(tmp_path, samples):
    folder = tmp_path / "order"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    for (corner, index), (up, down) in samples.items():
        place = folder / "spec" / latch_study.ORDER / f"{corner}_sample_{index}"
        place.mkdir(parents=True)
        (place / "run.log").write_text(f"opposite_up = {up}\nopposite_down = {down}\n")
    return folder


def test_order_counts(tmp_path):
    folder = order_runs(tmp_path, {("ff_hot", 1): (0, 1), ("ff_hot", 2): (1, 1), ("ff_hot", 3): (0, 0),
                                   ("ss_cold", 1): (0, 0)})
    assert latch_study.order_counts(folder) == {"ff_hot": (1, 2, 3), "ss_cold": (0, 0, 1)}


def test_order_count_of_no_decision_fails(tmp_path):
    folder = order_runs(tmp_path, {("ff_hot", 1): (0, 0.5), ("ss_cold", 1): (0, 0)})
    with pytest.raises(latch_study.StudyError, match="opposite_down at ff_hot is not 0 or 1"):
        latch_study.order_counts(folder)


def test_order_corner_without_samples_fails(tmp_path):
    folder = order_runs(tmp_path, {("ff_hot", 1): (0, 0)})
    with pytest.raises(latch_study.StudyError, match="no stage_order samples at ss_cold"):
        latch_study.order_counts(folder)
