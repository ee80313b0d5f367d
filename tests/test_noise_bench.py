import math
from pathlib import Path

import pytest

from lynx import cli, kit, noise, noise_bench, predict

BOLTZMANN = 1.380649e-23
HERE = Path(__file__).resolve().parent
HEADER = "\n".join([*kit.corner_lines("tt"), ".temp 27", ".param vdd=1.2"]) if kit.pdk_root().is_dir() else ""


@pytest.fixture
def at_root(root, monkeypatch):
    monkeypatch.chdir(root)
    monkeypatch.setenv("PDK", kit.KIT)
    return root


# environment and counts

@pytest.mark.parametrize("missing", noise_bench.ENVIRONMENT)
def test_outside_signoff_fails(at_root, monkeypatch, tmp_path, capsys, missing):
    for name in noise_bench.ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.delenv(missing)
    assert cli.main(["noise"]) == 1
    assert f"{missing} is not set" in capsys.readouterr().err


def test_benches_of_another_folder(at_root, tmp_path):
    (tmp_path / "noise.sp").write_text("title of a study bench\n* the study point's decisions\n")
    assert noise_bench.body("noise.sp", tmp_path) == "* the study point's decisions\n"
    with pytest.raises(noise.NoiseError, match=f"bench missing: {tmp_path / 'noise_replica.sp'}"):
        noise_bench.body("noise_replica.sp", tmp_path)


def test_levels_from_the_latch_models(at_root, tmp_path):
    tables = at_root / "build" / "tables"
    assert tables.is_dir(), f"{tables} missing, run make tables"
    first_cut = at_root / "designs" / "first_cut.toml"
    time = noise_bench.model_integration_time("tt", first_cut, tables)
    # the first cut's 8.2 fF and 15.7 fF fall by about 0.38 V and 0.39 V at about 370 uA
    assert 25e-12 < time < 45e-12
    with pytest.raises(noise.NoiseError, match="no table folder"):
        noise_bench.model_integration_time("tt", first_cut, tmp_path / "none")


@pytest.mark.parametrize("counts, ok", [((103, 103), True), ((102, 103), False), ((103, 104), False)])
def test_decision_count_is_fixed(counts, ok):
    levels = tuple(noise.Level(level, 40, count, f"run.log:{index}") for index, (level, count)
                   in enumerate(zip((-1.0, 1.0), counts)))
    if ok:
        assert noise_bench.counted(levels) == levels
    else:
        with pytest.raises(noise.NoiseError, match="decisions, the bench needs 103"):
            noise_bench.counted(levels)


# replica against the hand figure 2 x 4 kT gamma / gm, with gamma of 2/3 for a long channel

def test_replica_density_near_hand_figure(at_root, tmp_path):
    current, density, _ = noise_bench.density(HEADER, tmp_path)
    devices = predict.read_point(noise_bench.DESIGN)
    run = noise_bench.ngspice.run(noise_bench.ngspice.Job("bias", predict.deck("tt", devices), raw=False), tmp_path)
    bias = predict.operating_point(run.measures, devices, run.folder)
    hand = 2 * 4 * BOLTZMANN * 300.15 * (2 / 3) / bias["gm_input"]

    # short-channel excess noise puts the kit above the long-channel figure, but not by a factor of 2
    assert 1.0 < density / hand < 1.8
    assert current == pytest.approx(2 * bias["current"] * 1e6, rel=0.02)


# decisions of an ideal comparator that samples the input as ck rises

def ideal(cases, trip_mv, q_scale=1.0, stage2_scale=1.0):
    parameters = f".param vos={trip_mv}m q_scale={q_scale} stage2_scale={stage2_scale}"
    return f"{parameters}\n.include {cases / 'noise' / 'ideal_latch.spice'}"


@pytest.mark.parametrize("trip_mv", [0.3, -0.45])
def test_ideal_comparator_sees_the_source(at_root, cases, tmp_path, trip_mv):
    cell = ideal(cases, trip_mv)
    amplitude_mv = 1.0

    # three runs pooled, because the spread of one run's sigma is about 12 %
    pooled = [[0, 0], [0, 0]]
    for run in range(3):
        levels, late = noise_bench.decisions(HEADER, cell, trip_mv - 1.0, trip_mv + 1.0, amplitude_mv * 1e-3,
                                             tmp_path / f"run{run}")
        assert late == 0
        for total, level in zip(pooled, levels):
            total[0] += level.ones
            total[1] += level.count
    fit = noise.fit(*(noise.Level(trip_mv + side, ones, count) for side, (ones, count) in zip((-1.0, 1.0), pooled)))

    # The comparator samples the source at 0.5 ns of each period, on one of its 10 ps steps, where a
    # source that is linear between its steps shows nearly its whole RMS amplitude (0.94 of it in 48
    # single runs). A factor of 2 either way falls outside.
    assert 0.7 * amplitude_mv < fit.sigma_mv < 1.3 * amplitude_mv
    assert fit.offset_mv == pytest.approx(trip_mv, abs=0.25)
    assert fit.fractions[0] < 0.5 < fit.fractions[1]


# a fit whose standard error is more than 30 % of its sigma is undecided

@pytest.mark.parametrize("levels, ok", [
    (((-1.1, 14), (1.1, 89)), True),
    (((-0.37, 24), (0.41, 32)), False),
])
def test_loose_fit_is_undecided(levels, ok):
    fit = noise.fit(*(noise.Level(level, ones, 103) for level, ones in levels))
    if ok:
        assert noise_bench.decided(fit) == fit
        assert noise_bench.usable(tuple(noise.Level(level, ones, 103) for level, ones in levels))
    else:
        with pytest.raises(noise.NoiseError, match="so the figure is undecided"):
            noise_bench.decided(fit)
        assert not noise_bench.usable(tuple(noise.Level(level, ones, 103) for level, ones in levels))


@pytest.mark.parametrize("share, ok", [(0.29, True), (0.31, False)])
def test_loosest_fit_just_either_side(share, ok):
    fit = noise.Fit(1.0, share, 0.0, (-1.0, 1.0), (0.2, 0.8))
    if ok:
        assert noise_bench.decided(fit) == fit
    else:
        with pytest.raises(noise.NoiseError, match="more than 30 %"):
            noise_bench.decided(fit)


# a prediction four times the source puts both levels past 4 sigma, where a level has no ones or no zeros;
# one run of the moves serves both tests below

@pytest.fixture(scope="module")
def far_too_high(tmp_path_factory):
    folder = tmp_path_factory.mktemp("far_too_high")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(HERE.parent)
        patch.setenv("PDK", kit.KIT)
        levels, _, moves = noise_bench.measured(HEADER, ideal(HERE / "cases", 0.3), 0.3, 4.0, 1e-3, folder)
    return levels, moves, folder


def test_levels_move_in_when_the_prediction_is_far_too_high(far_too_high):
    levels, moves, folder = far_too_high
    assert 1 <= moves <= noise_bench.MOVES
    assert all(0 < level.ones < level.count for level in levels)
    distance = noise.LEVEL_Z * 4.0 / 2 ** moves
    # The bench prints each level as the solved node reads at one time point, which has come out up to
    # 21 uV from the value set, inside ngspice's tolerances near 0.9 V. Halving the distance moves a
    # level by 0.55 mV at least, and each move centres the levels on the trip point that the run before
    # showed, read back from that run's log.
    low, high = (level.level_mv for level in levels)
    assert high - low == pytest.approx(2 * distance, abs=0.05)
    before = noise.read_levels(folder / "runs" / f"decisions_{moves - 1}" / noise_bench.ngspice.LOG)
    assert (low + high) / 2 == pytest.approx(noise_bench.centred(before), abs=0.05)
    assert (folder / "runs" / "decisions_0").is_dir()


@pytest.mark.xfail(strict=False, reason="listed miss: the centre of the moved levels is a draw of trnoise, which "
                   "does not repeat in ngspice 45, and a move can read the trip point from a level with 1 of 103 "
                   "decisions; in 48 runs of 2026-12-25 the centre fell from -0.04 mV to 0.73 mV, more than "
                   "0.2 mV from the 0.3 mV trip point in 7")
def test_moved_levels_centred_within_a_fifth_of_sigma_of_the_trip_point(far_too_high):
    levels, _, _ = far_too_high
    low, high = (level.level_mv for level in levels)
    assert (low + high) / 2 == pytest.approx(0.3, abs=0.2)


# the trip point a run shows, for the next move

@pytest.mark.parametrize("order", [0, 1])
def test_centred_between_a_level_with_ones_and_zeros_and_one_of_ones_in_either_order(order):
    # attempt 6's point at ff_hot: 16 ones of 103 at -0.48 mV and 103 at 0.30 mV; the probits -1.014 and 2.587
    # (102.5 of 103) cross zero 0.282 of the way up
    levels = [noise.Level(-0.48, 16, 103), noise.Level(0.30, 103, 103)]
    levels = levels if order == 0 else levels[::-1]
    assert noise_bench.centred(tuple(levels)) == pytest.approx(-0.48 + 1.0141 / (1.0141 + 2.5864) * 0.78, abs=2e-3)


def test_centred_between_two_levels_with_ones_and_zeros():
    levels = (noise.Level(-0.2, 20, 100), noise.Level(0.2, 80, 100))
    assert noise_bench.centred(levels) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ones, trip", [(103, -1.5), (0, 1.5)])
def test_centred_beyond_two_levels_of_one_kind(ones, trip):
    # all ones at both levels put the trip one spacing below the lower one, all zeros one above the higher one
    levels = (noise.Level(0.5, ones, 103), noise.Level(-0.5, ones, 103))
    assert noise_bench.centred(levels) == pytest.approx(trip)


def test_centred_midway_between_a_level_of_zeros_and_one_of_ones():
    levels = (noise.Level(-4.1, 0, 103), noise.Level(4.7, 103, 103))
    assert noise_bench.centred(levels) == pytest.approx(0.3)


def test_level_still_saturated_after_the_last_move_fails(at_root, cases, tmp_path):
    levels, _, moves = noise_bench.measured(HEADER, ideal(cases, 0.3), 0.3, 40.0, 1e-3, tmp_path)
    assert moves == noise_bench.MOVES
    with pytest.raises(noise.NoiseError, match="no ones in 103 decisions"):
        noise.fit(*levels)


# q must reach 0.75 of vdd by the read, and a stage 2 under 0.25 of vdd as ck falls is late

@pytest.mark.parametrize("q_scale, ok", [(0.76, True), (0.74, False)])
def test_q_short_of_latching_fails(at_root, cases, tmp_path, q_scale, ok):
    cell = ideal(cases, 0.3, q_scale=q_scale)
    if ok:
        noise_bench.decisions(HEADER, cell, -0.5, 1.1, 1e-3, tmp_path)
    else:
        with pytest.raises(noise_bench.ngspice.SimulationError):
            noise_bench.decisions(HEADER, cell, -0.5, 1.1, 1e-3, tmp_path)


@pytest.mark.parametrize("stage2_scale, late", [(0.26, 0), (0.24, 206)])
def test_late_stage2_counted(at_root, cases, tmp_path, stage2_scale, late):
    cell = ideal(cases, 0.3, stage2_scale=stage2_scale)
    assert noise_bench.decisions(HEADER, cell, -0.5, 1.1, 1e-3, tmp_path)[1] == late
