from pathlib import Path

import pytest

from lynx import latch_candidate, latch_model

ROOT = Path(__file__).resolve().parent.parent
LIMITS = {"offset_mv": 5.0, "delay_ps": 500.0, "energy_fj": 250.0, "noise_mv": 1.0, "area_um2": 300.0}
MARGINS = {kind: {figure: 1.0 for figure in LIMITS} for kind in ("extraction", "model", "samples")}


def figures(**changes) -> dict:
    found = {corner: {"offset_mv": 3.0, "delay_ps": 300.0, "energy_fj": 150.0, "noise_mv": 0.5}
             for corner in latch_model.CORNERS}
    for corner, values in changes.items():
        found[corner].update(values)
    return found


@pytest.mark.parametrize("slow, slower", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_worst_corner_either_order(slow, slower):
    found = figures(**{slow: {"delay_ps": 400.0}, slower: {"delay_ps": 410.0}})
    corner, value, _, meets = latch_candidate.verdicts(found, LIMITS, MARGINS)["delay"]
    assert (corner, value, meets) == (slower, 410.0, True)


def test_margins_still_to_come_count():
    margins = {**MARGINS, "extraction": {**MARGINS["extraction"], "delay_ps": 1.2},
               "samples": {**MARGINS["samples"], "offset_mv": 1.25}}
    found = figures(ss_hot={"delay_ps": 417.0, "offset_mv": 4.0})
    judged = latch_candidate.verdicts(found, LIMITS, margins)
    # 417 ps x 1.2 is just past 500 ps, 4.0 mV x 1.25 is exactly 5 mV
    assert judged["delay"][2] == pytest.approx(500.4) and judged["delay"][3] is False
    assert judged["random_offset"][2] == pytest.approx(5.0) and judged["random_offset"][3] is True


def test_missing_figure_fails_the_row():
    found = figures()
    del found["ff_hot"]["noise_mv"]
    corner, _, _, meets = latch_candidate.verdicts(found, LIMITS, MARGINS)["noise"]
    assert corner == "ff_hot" and meets is False


def test_point_not_written_by_the_sizer_fails(tmp_path):
    with pytest.raises(latch_candidate.CandidateError, match="no \\[sizer.predicted\\] table"):
        latch_candidate.predicted({"design": {}}, tmp_path / "point.toml")


def test_prediction_missing_a_corner_fails(tmp_path):
    table = {corner: {} for corner in latch_model.CORNERS if corner != "tt_cold"}
    with pytest.raises(latch_candidate.CandidateError, match="has no tt_cold"):
        latch_candidate.predicted({"sizer": {"predicted": table}}, tmp_path / "point.toml")


def test_report_without_runs_fails(tmp_path, capsys):
    assert latch_candidate.main(["--folder", str(tmp_path), "--run", "none", "--out", str(tmp_path / "r.md"),
                                 "--design", str(ROOT / "designs" / "sense_latch.toml")]) == 1
    assert not (tmp_path / "r.md").exists()
    assert "values.csv" in capsys.readouterr().err
