from pathlib import Path

import numpy as np
import pytest

from lynx import cli, design, latch_accept, latch_design, latch_size

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
ONE = [{"sr": "nand", "tail": "switch", "stage2": "nmos"}]
TINY = {**latch_size.SEARCH, "popsize": 2, "maxiter": 1}
MARGINS = ROOT / "designs" / "sizer" / "latch_margins.toml"
CALIBRATED = {"offset_mv": 1.3, "delay_ps": 1.1, "energy_fj": 1.2}


class Accepted:
    """What the acceptance runs give for a point, without running them."""

    def __init__(self, accepted: bool = True):
        self.accepted = accepted

    def record(self) -> dict:
        return {"accepted": self.accepted}

    def reason(self) -> str:
        return "q stuck at ff_hot" if not self.accepted else ""

    def broken(self) -> str | None:
        return None


def accept_all(point, folder):
    return Accepted()


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert TABLES.is_dir(), f"{TABLES} missing, run make tables"


@pytest.fixture
def tiny(monkeypatch):
    monkeypatch.setattr(latch_size, "SEARCH", TINY)
    monkeypatch.setattr(latch_size, "REFINE", TINY)
    monkeypatch.setattr(latch_size, "structures", lambda: [dict(choice) for choice in ONE])
    monkeypatch.setattr(latch_accept, "accept", accept_all)


# inputs

def test_limits_of_the_specification():
    limits, left = latch_size.read_limits(ROOT / "signoff" / "sense_latch.limits.toml")
    assert limits == {"offset_mv": 5, "delay_ps": 500, "noise_mv": 1, "energy_fj": 250, "area_um2": 300}
    assert left == ["systematic_offset"]


def test_limits_without_a_predicted_row_fail(cases):
    with pytest.raises(latch_size.SizeError, match="no limit for delay_ps"):
        latch_size.read_limits(cases / "latch_size" / "no_delay.limits.toml")


def test_margins_multiply():
    margins = latch_size.read_margins(MARGINS, CALIBRATED, "test")
    assert latch_size.factor(margins, "delay_ps") == pytest.approx(1.19 * 1.1)
    assert latch_size.factor(margins, "offset_mv") == pytest.approx(1.3 * 1.25)
    assert latch_size.factor(margins, "noise_mv") == pytest.approx(1.19)


def test_model_margins_need_the_calibration():
    with pytest.raises(latch_size.SizeError, match=r"\[model\] offset_mv is None"):
        latch_size.read_margins(MARGINS)


@pytest.mark.parametrize("old, new, message", [
    ("delay_ps = 1.19", "delay_ps = 0.99", r"\[extraction\] delay_ps is 0.99"),
    ("delay_ps = 1.19", 'delay_ps = "1.19"', r"\[extraction\] delay_ps is '1.19'"),
    ("noise_mv = 1.19\n", "", r"\[model\] noise_mv is None"),
    ('run = "the standard error', 'source = "the standard error', r"\[samples\] with its run is missing"),
])
def test_bad_margins_fail(tmp_path, old, new, message):
    text = MARGINS.read_text()
    assert old in text
    path = tmp_path / "margins.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(latch_size.SizeError, match=message):
        latch_size.read_margins(path, CALIBRATED, "test")


def test_margin_of_exactly_one_is_taken(tmp_path):
    path = tmp_path / "margins.toml"
    path.write_text(MARGINS.read_text().replace("delay_ps = 1.19", "delay_ps = 1.0", 1))
    assert latch_size.read_margins(path, CALIBRATED, "test")["extraction"]["delay_ps"] == 1.0


# judging

@pytest.mark.parametrize("order", [("delay_ps", "offset_mv"), ("offset_mv", "delay_ps")])
def test_binding_row_either_order(order):
    limits = {figure: {"delay_ps": 500.0, "offset_mv": 5.0}[figure] for figure in order}
    margins = {kind: {"run": "test", "delay_ps": 1.0, "offset_mv": 1.0} for kind in latch_size.MARGIN_KINDS}
    worst = {"delay_ps": ("ss_hot", 600.0), "offset_mv": ("ff_hot", 5.5)}
    assert latch_size.binding(worst, limits, margins) == "delay_ps"


def test_judge_takes_the_margins():
    margins = {kind: {"run": "test", "delay_ps": 1.25} for kind in latch_size.MARGIN_KINDS}
    predictions = {name: latch_size.latch_model.Prediction(name, figures={"delay_ps": value, "ck2_rule": 0.5,
                                                                          "reset_rule": 0.4, "decide_rule": 0.3})
                   for name, value in (("tt", 200.0), ("ss_hot", 256.0))}
    score, worst = latch_size.judge(predictions, {"delay_ps": 500.0}, margins)
    assert worst == {"delay_ps": ("ss_hot", 256.0), "ck2_rule": ("tt", 0.5), "reset_rule": ("tt", 0.4),
                     "decide_rule": ("tt", 0.3)}
    assert score == pytest.approx(256.0 * 1.25 ** 3 / 500.0)


@pytest.mark.parametrize("name", list(latch_size.RULES))
@pytest.mark.parametrize("rule", [(0.9, 1.01), (1.01, 0.9)])
def test_rule_just_broken_at_either_corner_binds(rule, name):
    margins = {kind: {"run": "test", "delay_ps": 1.0} for kind in latch_size.MARGIN_KINDS}
    others = {other: 0.5 for other in latch_size.RULES if other != name}
    predictions = {corner: latch_size.latch_model.Prediction(corner, figures={"delay_ps": 250.0, name: value,
                                                                              **others})
                   for corner, value in zip(("ff_hot", "ss_cold"), rule)}
    score, worst = latch_size.judge(predictions, {"delay_ps": 500.0}, margins)
    # the share of 1.01, and the rule's weight on the 0.01 by which it is broken
    assert score == pytest.approx(1.01 + 0.01 * latch_size.RULE_WEIGHT)
    assert latch_size.binding(worst, {"delay_ps": 500.0}, margins) == name


def test_rule_just_kept_costs_nothing_more():
    margins = {kind: {"run": "test", "delay_ps": 1.0} for kind in latch_size.MARGIN_KINDS}
    predictions = {"ff_hot": latch_size.latch_model.Prediction("ff_hot", figures={
        "delay_ps": 250.0, "ck2_rule": 1.0, "reset_rule": 0.99, "decide_rule": 0.98})}
    score, _ = latch_size.judge(predictions, {"delay_ps": 500.0}, margins)
    assert score == pytest.approx(1.0)


def judged(figures: dict, limits: dict, pending: set) -> float:
    margins = {kind: {"run": "test", **{figure: 1.0 for figure in limits}} for kind in latch_size.MARGIN_KINDS}
    rules = {rule: 0.5 for rule in latch_size.RULES}
    predictions = {"ff_hot": latch_size.latch_model.Prediction("ff_hot", figures={**figures, **rules})}
    return latch_size.judge(predictions, limits, margins, pending)[0]


@pytest.mark.parametrize("pending, extra", [(set(), latch_size.HELD_WEIGHT * 0.01), ({"offset_mv"}, 0.0)])
def test_met_row_just_past_its_limit_costs_its_weight(pending, extra):
    score = judged({"offset_mv": 5.05, "delay_ps": 400.0}, {"offset_mv": 5.0, "delay_ps": 500.0}, pending)
    assert score == pytest.approx(1.01 + extra)


def test_met_row_just_inside_its_limit_costs_nothing():
    assert judged({"offset_mv": 4.95, "delay_ps": 600.0}, {"offset_mv": 5.0, "delay_ps": 500.0},
                  {"delay_ps"}) == pytest.approx(1.2)


def test_area_just_past_its_limit_outweighs_every_other_row():
    limits = {"offset_mv": 5.0, "area_um2": 300.0}
    over_area = judged({"offset_mv": 4.0, "area_um2": 300.3}, limits, set())
    over_offset = judged({"offset_mv": 5.5, "area_um2": 290.0}, limits, set())
    assert over_area == pytest.approx(1.001 + latch_size.EXACT["area_um2"] * 0.001)
    assert over_offset < over_area


@pytest.mark.parametrize("order", [0, 1])
def test_pending_rows_of_the_cell_only(tmp_path, order):
    rows = ["sense_latch:spec:delay    reason one", "preamp:spec:*    reason two", "ci:time    reason three"]
    rows = rows if order == 0 else rows[::-1]
    path = tmp_path / "pending"
    path.write_text("# header\n\n" + "\n".join(rows) + "\n")
    assert latch_size.read_pending(path) == {"delay"}
    assert latch_size.pending_figures({"delay"}) == {"delay_ps"}
    assert latch_size.pending_figures({"*"}) == set(latch_size.latch_model.ROWS.values())


@pytest.mark.parametrize("text, message", [
    ("sense_latch:spec:delay\n", "not 'sense_latch:spec:delay'"),
    ("no key here\n", "not 'no key here'"),
    ("sense_latch::delay reason\n", "a row is a key"),
])
def test_garbled_pending_row_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(latch_size.SizeError, match=message):
        latch_size.read_pending(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(latch_size.SizeError, match="pending"):
        latch_size.read_pending(tmp_path / "pending")


def test_sizes_follow_the_variables():
    structure = latch_design.checked(ONE[0])
    seed = latch_size.seed_sizes(ROOT / latch_size.SEED)
    x = np.array([4.5, 0.35, 2.0, 0.2, 2.0, 0.2, 3.0, 1.0, 0.25, 0.5, 2.0, 1.0, 2.0, 0.88])
    sizes = latch_size.sizes_at(x, structure, seed)
    # the input unit is source-ended: 4.5 um in two fingers, not three
    assert sizes["s1_in"] == latch_design.Size(4.5, 0.35, 2)
    assert sizes["s1_dummy"] == latch_design.Size(2.25, 0.35, 1)
    assert sizes["s1_tail"] == latch_design.Size(3.0, 0.25, 2)
    # the clock halved, but no finger under a contacted diffusion, and the edges to ck2 twice as strong again
    assert sizes["ckb_n"] == latch_design.Size(0.5, 0.13, 1)
    assert sizes["ck1b_n"] == latch_design.Size(0.6, 0.13, 1)
    assert sizes["ck2_p"] == latch_design.Size(0.6, 0.13, 1)
    assert sizes["s3_n_fb"] == latch_design.Size(2.0, 0.13, 1)
    assert latch_size.common_mode_at(x, structure) == 0.88
    built = latch_size.build(x, structure, seed, "test", "test")
    assert design.common_mode(built) == 0.88


@pytest.mark.parametrize("width, role, count", [
    (2.99, "s1_in", 2), (3.0, "s1_in", 2), (5.99, "s1_in", 2), (6.0, "s1_in", 4), (8.184, "s1_in", 4),
    (1.0, "s1_in", 2), (8.184, "s1_tail", 5), (2.2, "s1_tail", 1), (2.3, "s1_tail", 2)])
def test_input_units_take_an_even_finger_count(width, role, count):
    assert latch_size.fingers(width, role) == count


@pytest.mark.parametrize("size, snapped", [
    (latch_design.Size(4.503, 0.3512, 2), latch_design.Size(4.5, 0.35, 2)),
    (latch_design.Size(8.184, 0.429, 4), latch_design.Size(8.18, 0.43, 4)),
    (latch_design.Size(0.733, 0.341, 1), latch_design.Size(0.735, 0.34, 1)),
    (latch_design.Size(0.29, 0.13, 2), latch_design.Size(0.6, 0.13, 2)),
    (latch_design.Size(0.155, 0.5, 1), latch_design.Size(0.3, 0.5, 1))])
def test_sizes_land_on_the_drawing_grid(size, snapped):
    assert latch_size.on_grid(size) == snapped


def test_searched_sizes_are_on_the_drawing_grid():
    structure = latch_design.checked(ONE[0])
    seed = latch_size.seed_sizes(ROOT / latch_size.SEED)
    x = np.array([8.184, 0.4291, 4.274, 0.2663, 0.733, 0.341, 6.684, 0.982, 0.219, 0.84, 0.94, 0.82, 0.95, 0.8756])
    for size in latch_size.sizes_at(x, structure, seed).values():
        for value in (size.w / size.ng, size.l):
            assert abs(value / latch_size.GRID - round(value / latch_size.GRID)) < 1e-6, size


def test_delay_roles_follow_the_clock_of_stage_2():
    assert latch_size.delaying(latch_design.checked(ONE[0])) == ["ck1b_n", "ck2_p"]
    split = latch_design.checked({"sr": "nand", "tail": "split", "stage2": "nmos"})
    assert latch_size.delaying(split) == ["ck1b_n", "ck2_p", "ck2b_n", "ck3_p"]


# the search

def test_search_repeats(at_root):
    first = latch_size.run(TABLES, choices=ONE, settings=TINY, refine=TINY, accept=accept_all)
    again = latch_size.run(TABLES, choices=ONE, settings=TINY, refine=TINY, accept=accept_all)
    assert np.array_equal(first.best.x, again.best.x) and first.best.score == again.best.score


def test_search_in_processes_gives_the_same_points(at_root):
    two = [*ONE, {**ONE[0], "cap": "mos"}]
    alone = latch_size.run(TABLES, choices=two, settings=TINY, refine=TINY, accept=accept_all)
    side_by_side = latch_size.run(TABLES, choices=two, settings=TINY, refine=TINY, accept=accept_all, cores=2)
    for one, other in zip(alone.searched, side_by_side.searched):
        assert np.array_equal(one.x, other.x) and one.score == other.score


@pytest.mark.parametrize("scores", [(0.8, 0.9), (0.9, 0.8)])
@pytest.mark.parametrize("first_refused", [True, False])
def test_point_refused_by_its_runs_gives_way_to_the_next(tmp_path, scores, first_refused):
    outcomes = [latch_size.Outcome({"sr": sr, "tail": "switch", "stage2": "nmos"}, np.zeros(1), score, {},
                                   {"design": {}}) for sr, score in zip(("nand", "symmetric"), scores)]
    ranked = sorted(outcomes, key=lambda outcome: outcome.score)
    refused = latch_size.name_of(ranked[0].structure).replace("/", "_") if first_refused else "none"

    def accept(point, folder):
        return Accepted(folder.name != refused)

    best, left = latch_size.choose(outcomes, accept, tmp_path, 1.2)
    assert best is (ranked[1] if first_refused else ranked[0])
    assert left == ([ranked[0]] if first_refused else [])


def test_every_point_refused_fails(at_root):
    with pytest.raises(latch_size.SizeError, match="failed its acceptance runs: nand/switch/nmos/none: q stuck"):
        latch_size.run(TABLES, choices=ONE, settings=TINY, refine=TINY, accept=lambda point, folder: Accepted(False))


def test_point_that_misses_is_not_written(at_root, tiny, tmp_path, capsys):
    out = tmp_path / "candidate.toml"
    assert cli.main(["size", "latch", "--out", str(out)]) == 1
    assert not out.exists()
    assert "binds, so nothing is written" in capsys.readouterr().err


def test_best_point_is_written_marked(at_root, tiny, tmp_path):
    out = tmp_path / "candidate.toml"
    assert cli.main(["size", "latch", "--best", "--out", str(out)]) == 1
    written = design.read(out)
    assert written["sizer"]["meets"] is False
    assert written["sizer"]["binding"] in written["sizer"]["misses"]
    assert "MISSES" in written["design"]["note"]
    assert set(written["sizer"]["predicted"]) == set(latch_size.latch_model.CORNERS)


def test_point_that_meets_is_written(at_root, tiny, tmp_path, cases):
    out = tmp_path / "candidate.toml"
    limits = cases / "latch_size" / "loose.limits.toml"
    assert cli.main(["size", "latch", "--limits", str(limits), "--out", str(out)]) == 0
    written = design.read(out)
    assert written["sizer"]["meets"] is True and written["sizer"]["misses"] == []
    assert latch_design.structure_of(written["device"]) == latch_design.checked(ONE[0])


def test_search_without_a_corner_table_fails_naming_it(at_root, tmp_path):
    import shutil
    for path in TABLES.glob("sg13_lv_*.csv.gz"):
        if path.name != "sg13_lv_pmos.mos_ss.-40C.csv.gz":
            shutil.copy(path, tmp_path / path.name)
    with pytest.raises(latch_size.latch_model.ModelError, match=r"ss_cold: .*sg13_lv_pmos\.mos_ss\.-40C\.csv\.gz"):
        latch_size.run(tmp_path, choices=ONE, settings=TINY, refine=TINY, accept=accept_all)


def case_point(cases, name: str) -> dict:
    import tomllib
    table = tomllib.loads((cases / "latch_accept" / f"{name}.toml").read_text())
    sizes = {role: latch_design.Size(**size) for role, size in table["sizes"].items()}
    return latch_design.point(sizes, table["structure"], "test case", f"The {name} test case.\n")


def test_point_the_models_like_but_its_runs_refuse_is_not_taken(at_root, cases, tmp_path):
    # the stuck point scores better than the first cut on the models, but q stays low at ff_hot in its
    # delay bench, so the sizer takes the first cut
    limits, _ = latch_size.read_limits()
    calibration, calibrated = latch_size.latch_calibrate.load()
    margins = latch_size.read_margins(MARGINS, calibrated, "test")
    tables = latch_size.lookup.Tables(TABLES)
    outcomes = []
    for name in ("first_cut", "stuck_q"):
        point = case_point(cases, name)
        predictions = latch_size.latch_model.predict(latch_size.latch_model.from_design(point, name), tables,
                                                     calibration=calibration)
        score, worst = latch_size.judge(predictions, limits, margins)
        outcomes.append(latch_size.Outcome(latch_design.structure_of(point["device"]), np.zeros(1), score, worst,
                                           {"design": point, "predictions": predictions}))
    first_cut, stuck = outcomes
    assert stuck.score < first_cut.score

    # one structure's name names both folders, so each point gets its own
    first_cut.structure = {**first_cut.structure, "sr": "nand_first_cut"}
    best, refused = latch_size.choose(outcomes, latch_accept.accept, tmp_path, 1.2)
    assert best is first_cut and refused == [stuck]
    assert "ff_hot" in stuck.acceptance.reasons() and first_cut.acceptance.accepted


def test_acceptance_that_cannot_run_stops_the_search(at_root, cases, tmp_path, monkeypatch):
    monkeypatch.setattr(latch_accept.shutil, "which", lambda name: None)
    point = case_point(cases, "first_cut")
    outcome = latch_size.Outcome({"sr": "nand", "tail": "switch", "stage2": "nmos"}, np.zeros(1), 1.0, {},
                                 {"design": point})
    with pytest.raises(latch_size.SizeError, match="could not run: signoff is not on PATH"):
        latch_size.choose([outcome], latch_accept.accept, tmp_path, 1.2)


@pytest.mark.parametrize("simulated, taken", [(599.9, True), (600.1, False)])
def test_point_whose_runs_lie_beyond_its_model_is_refused(tmp_path, simulated, taken):
    class Ran(Accepted):
        def record(self):
            return {"ss_hot": {"delay_ps": simulated}, "ff_hot": {"delay_ps": 100.0}, "accepted": True}

    predictions = {corner: latch_size.latch_model.Prediction(corner, figures={"delay_ps": 500.0})
                   for corner in ("ff_hot", "ss_hot")}
    outcome = latch_size.Outcome({"sr": "nand", "tail": "switch", "stage2": "nmos"}, np.zeros(1), 1.0, {},
                                 {"design": {}, "predictions": predictions})
    if taken:
        assert latch_size.choose([outcome], lambda point, folder: Ran(), tmp_path, 1.2)[0] is outcome
    else:
        with pytest.raises(latch_size.SizeError, match="ss_hot: the delay bench gave 600.1 ps against 500.0 ps"):
            latch_size.choose([outcome], lambda point, folder: Ran(), tmp_path, 1.2)
