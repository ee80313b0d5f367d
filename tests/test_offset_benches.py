from pathlib import Path

import pytest

from lynx import ngspice

BENCHES = Path(__file__).parent.parent / "benches"


def run_bench(bench, offset_mv, cases, tmp_path):
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    latch = cases / "offset_benches" / "ideal_latch.spice"
    deck = f"{title}\n.param vdd=1.2 vos={offset_mv}m\n.include {latch}\n{body}"
    name = f"{bench}_{offset_mv}".replace("-", "minus").replace(".", "p")
    return ngspice.run(ngspice.Job(name, deck, raw=False), build=tmp_path).measures


@pytest.mark.parametrize("offset_mv", [3.27, -11.62])
def test_ramp_finds_a_known_offset(offset_mv, cases, tmp_path):
    measures = run_bench("offset_ramp", offset_mv, cases, tmp_path)
    assert measures["coarse_mv"] == pytest.approx(offset_mv, abs=0.5)
    assert measures["offset_mv"] == pytest.approx(offset_mv, abs=0.05 + 1e-9)
    assert measures["offset_abs_mv"] == pytest.approx(abs(measures["offset_mv"]))


@pytest.mark.parametrize("offset_mv, inside", [(-24.7, True), (-25.3, False), (23.7, True), (24.3, False)])
def test_ramp_edges(offset_mv, inside, cases, tmp_path):
    if inside:
        assert run_bench("offset_ramp", offset_mv, cases, tmp_path)["offset_mv"] == pytest.approx(offset_mv, abs=0.051)
    else:
        with pytest.raises(ngspice.SimulationError):
            run_bench("offset_ramp", offset_mv, cases, tmp_path)


@pytest.mark.parametrize("offset_mv", [12.34, -0.61])
def test_bisection_finds_a_known_offset(offset_mv, cases, tmp_path):
    measures = run_bench("offset_mc", offset_mv, cases, tmp_path)
    assert measures["offset_mv"] == pytest.approx(offset_mv, abs=0.025 + 1e-9)


@pytest.mark.parametrize("offset_mv, inside", [(-39.7, True), (-40.3, False), (39.7, True), (40.3, False)])
def test_bisection_edges(offset_mv, inside, cases, tmp_path):
    if inside:
        assert run_bench("offset_mc", offset_mv, cases, tmp_path)["offset_mv"] == pytest.approx(offset_mv, abs=0.026)
    else:
        with pytest.raises(ngspice.SimulationError):
            run_bench("offset_mc", offset_mv, cases, tmp_path)


def test_missing_latch_fails(cases, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_bench("offset_mc", 1.0, cases / "nowhere", tmp_path)
