import re
from pathlib import Path

import pytest

from lynx import ngspice

BENCHES = Path(__file__).parent.parent / "benches"
STEP = re.compile(r"^step at (\S+) mV: side (-?1|0)$", re.MULTILINE)
STAGE1 = ".param skew=0 transconductance=12m\n"


def simulate(bench, offset_mv, latch, tmp_path):
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    deck = f"{title}\n.param vdd=1.2 vos={offset_mv}m\n.include {latch}\n{body}"
    name = f"{bench}_{offset_mv}".replace("-", "minus").replace(".", "p")
    return ngspice.run(ngspice.Job(name, deck, raw=False), build=tmp_path)


def run_bench(bench, offset_mv, cases, tmp_path):
    return simulate(bench, offset_mv, cases / "offset_benches" / "ideal_latch.spice", tmp_path).measures


def ideal_latch(cases, tmp_path, skew_mv=0.0, transconductance="12m"):
    """The ideal latch with its stage 1 zero moved skew_mv away from the decision, or its gain changed."""
    text = (cases / "offset_benches" / "ideal_latch.spice").read_text()
    assert text.count(STAGE1) == 1
    path = tmp_path / "latch.spice"
    path.write_text(text.replace(STAGE1, f".param skew={skew_mv}m transconductance={transconductance}\n"))
    return path


def steps(log):
    return [(float(level), int(side)) for level, side in STEP.findall(log)]


def assert_bracketed(log, offset_mv):
    """Two decisions on either side of the offset, at most the resolution apart, or an undecided step at it."""
    taken = steps(log)
    if taken and taken[-1][1] == 0:
        assert taken[-1][0] == pytest.approx(offset_mv, abs=1e-6)
        return
    below = [level for level, side in taken if side < 0 and level <= offset_mv]
    above = [level for level, side in taken if side > 0 and level >= offset_mv]
    assert below and above
    assert min(above) - max(below) <= 0.05 + 1e-9


@pytest.mark.parametrize("offset_mv", [3.27, -11.62])
def test_ramp_finds_a_known_offset(offset_mv, cases, tmp_path):
    measures = run_bench("offset_ramp", offset_mv, cases, tmp_path)
    assert measures["coarse_mv"] == pytest.approx(offset_mv, abs=0.5)
    assert measures["offset_mv"] == pytest.approx(offset_mv, abs=0.05 + 1e-9)
    assert measures["offset_abs_mv"] == pytest.approx(abs(measures["offset_mv"]))


@pytest.mark.parametrize("offset_mv", [12.34, -0.61])
def test_bisection_finds_a_known_offset(offset_mv, cases, tmp_path):
    measures = run_bench("offset_mc", offset_mv, cases, tmp_path)
    assert measures["offset_mv"] == pytest.approx(offset_mv, abs=0.025 + 1e-9)


# a stage 1 that is linear in the input puts the secant on the trip point, and two steps close the bracket
@pytest.mark.parametrize("offset_mv", [12.34, -0.61, 27.05, -18.93])
def test_secant_takes_four_steps(offset_mv, cases, tmp_path):
    run = simulate("offset_mc", offset_mv, ideal_latch(cases, tmp_path), tmp_path)
    assert run.measures["offset_mv"] == pytest.approx(offset_mv, abs=0.025 + 1e-9)
    assert len(steps(run.log)) <= 4
    assert_bracketed(run.log, run.measures["offset_mv"])


# a stage 1 zero away from the decision misleads the secant, so the bracket must widen
@pytest.mark.parametrize("offset_mv, skew_mv", [(12.34, 1.5), (12.34, -1.5), (-7.77, 1.5), (-7.77, -1.5),
                                                (3.27, 0.3), (3.27, -0.3)])
def test_misled_secant_widens_the_bracket(offset_mv, skew_mv, cases, tmp_path):
    run = simulate("offset_mc", offset_mv, ideal_latch(cases, tmp_path, skew_mv), tmp_path)
    assert run.measures["offset_mv"] == pytest.approx(offset_mv, abs=0.025 + 1e-9)
    assert len(steps(run.log)) > 4
    assert_bracketed(run.log, run.measures["offset_mv"])


# without a secant estimate the search is a plain bisection
def test_flat_stage1_falls_back_to_bisection(cases, tmp_path):
    run = simulate("offset_mc", 12.34, ideal_latch(cases, tmp_path, transconductance="0"), tmp_path)
    assert run.measures["offset_mv"] == pytest.approx(12.34, abs=0.025 + 1e-9)
    assert_bracketed(run.log, run.measures["offset_mv"])


# the ramp spans -25 mV to +24 mV and the bisection +/-40 mV
EDGES = [("offset_ramp", -24.7, True), ("offset_ramp", -25.3, False), ("offset_ramp", 23.7, True),
         ("offset_ramp", 24.3, False), ("offset_mc", -39.7, True), ("offset_mc", -40.3, False),
         ("offset_mc", 39.7, True), ("offset_mc", 40.3, False)]


@pytest.mark.parametrize("bench, offset_mv, inside", EDGES)
def test_range_edges(bench, offset_mv, inside, cases, tmp_path):
    if inside:
        assert run_bench(bench, offset_mv, cases, tmp_path)["offset_mv"] == pytest.approx(offset_mv, abs=0.051)
    else:
        with pytest.raises(ngspice.SimulationError):
            run_bench(bench, offset_mv, cases, tmp_path)


def test_missing_latch_fails(cases, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_bench("offset_mc", 1.0, cases / "nowhere", tmp_path)


def test_latch_without_stage1_fails(cases, tmp_path):
    latch = cases / "offset_benches" / "latch_without_stage1.spice"
    with pytest.raises(ngspice.SimulationError, match="s1_xp"):
        simulate("offset_mc", 3.3, latch, tmp_path)


def test_ramp_takes_the_rising_trip_of_a_latch_with_hysteresis(cases, tmp_path):
    """The fine ramp enters its range after a decision of 0, as the coarse ramp does, so it finds the trip
    point of a rising input even where a fresh start would decide 1 below it."""
    measures = simulate("offset_ramp", 0.5, cases / "offset_benches" / "sticky_latch.spice", tmp_path).measures
    assert measures["coarse_mv"] == pytest.approx(2.5, abs=0.5)
    assert measures["offset_mv"] == pytest.approx(2.5, abs=0.05 + 1e-9)
