"""Small decisions of the design point's schematic after a run of ones or of zeros"""
import pytest

from lynx import design, kit, ngspice

CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ff_hot": ("ff", 125)}
MISSES = {
    "ff_hot": "listed miss: on the schematic of attempt 6's point at ff_hot the rising ramp trips at +3.5 mV "
              "after a decision of 0 and -3.5 mV after a decision of 1, because the NAND SR latch's input "
              "nmos at the output loads its stage 2 node by its held state (the sense latch document, "
              "section Decisions that follow the last one)",
}


def decision(root, tmp_path, corner, history_mv, test_mv):
    process, temperature = CORNERS[corner]
    common_mode = design.common_mode(design.read(root / "designs" / "sense_latch.toml"))
    deck = "\n".join([
        "sense latch decision after a run of one decision",
        *kit.corner_lines(process),
        f".temp {temperature}",
        f".include {root / 'cells' / 'sense_latch.spice'}",
        "Xdut ck inp inn q qb vdd vss sense_latch",
        "Vdd vdd 0 1.2",
        "Vss vss 0 0",
        "Vck ck 0 PULSE(0 1.2 0.5n 50p 50p 0.95n 2n)",
        f"Vinn inn 0 {common_mode}",
        f"Binp inp 0 V = {common_mode} + (time < 12n ? {history_mv}m : {test_mv}m)",
        "Cq q 0 10f",
        "Cqb qb 0 10f",
        ".control",
        "tran 10p 14n",
        "let decision = v(q) - v(qb)",
        "meas tran held FIND decision AT=11.95n",
        "meas tran decided FIND decision AT=13.95n",
        ".endc",
        ".end",
    ])
    name = f"memory_{corner}_{history_mv}_{test_mv}".replace("-", "minus")
    measures = ngspice.run(ngspice.Job(name, deck, raw=False), tmp_path).measures
    assert (measures["held"] > 0) == (history_mv > 0), "the run of cycles did not set the held decision"
    return measures["decided"] > 0


@pytest.mark.parametrize("corner", [
    pytest.param(corner, marks=pytest.mark.xfail(reason=MISSES[corner], strict=True)) if corner in MISSES
    else corner for corner in CORNERS])
def test_small_decisions_do_not_follow_the_last_one(root, tmp_path, corner):
    # With both trip points inside the systematic offset limit, +/-1 mV is decided by its sign alone
    for test_mv in (1, -1):
        after = [decision(root, tmp_path, corner, history_mv, test_mv) for history_mv in (-25, 25)]
        assert after == [test_mv > 0] * 2, f"at {test_mv} mV, decisions after 0s and 1s: {after}"
