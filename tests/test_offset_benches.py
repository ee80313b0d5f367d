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


@pytest.mark.parametrize("offset_mv", [12.34, -0.61])
def test_bisection_finds_a_known_offset(offset_mv, cases, tmp_path):
    measures = run_bench("offset_mc", offset_mv, cases, tmp_path)
    assert measures["offset_mv"] == pytest.approx(offset_mv, abs=0.025 + 1e-9)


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
