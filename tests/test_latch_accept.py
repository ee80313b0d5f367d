import subprocess
import tomllib
from pathlib import Path

import pytest

from lynx import latch_accept, latch_design, latch_model, lookup

ROOT = Path(__file__).resolve().parent.parent
GOOD_LOG = "delay_rise_ps       =  {rise}\ndelay_fall_ps       =  {fall}\ndelay_ps            =  {delay}\n"
VALUES = "row,where,value,unit,netlist\n"


def case_point(cases, name: str) -> dict:
    table = tomllib.loads((cases / "latch_accept" / f"{name}.toml").read_text())
    sizes = {role: latch_design.Size(**size) for role, size in table["sizes"].items()}
    return latch_design.point(sizes, table["structure"], "test case", f"The {name} test case.\n")


def round_trip(record: dict) -> dict:
    return tomllib.loads(f"acceptance = {latch_design.toml_value(record)}\n")["acceptance"]


# runs of the delay bench

def test_first_cut_is_accepted(cases, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    result = latch_accept.accept(case_point(cases, "first_cut"), tmp_path / "accept")
    assert result.accepted, result.reasons()

    # 458 and 667 ps in the study runs, so a swap or a factor of 2 is caught
    fast, slow = result.corners["ff_hot"], result.corners["ss_hot"]
    assert fast.delay_ps == pytest.approx(458.3, rel=0.1)
    assert slow.delay_ps == pytest.approx(667.3, rel=0.1)
    for corner in (fast, slow):
        assert max(corner.delay_rise_ps, corner.delay_fall_ps) == pytest.approx(corner.delay_ps, rel=1e-5)

    record = result.record()
    assert record["accepted"] is True and record["ff_hot"]["delay_ps"] == fast.delay_ps
    assert record["run"].startswith(f"signoff sim {(tmp_path / 'accept' / 'signoff.toml').as_posix()} delay "
                                    "--schematic --corner ff_hot,ss_hot -j 2")
    assert round_trip(record) == record


def test_stuck_q_is_refused(cases, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    point = case_point(cases, "stuck_q")

    # the models take the point, with delays in the range of the first cut's
    tables = lookup.Tables(ROOT / "build" / "tables")
    predictions = latch_model.predict(latch_model.from_design(point, "stuck_q"), tables, latch_accept.CORNERS)
    for prediction in predictions.values():
        assert 200 < prediction.figures["delay_ps"] < 1000

    result = latch_accept.accept(point, tmp_path / "accept")
    assert not result.accepted
    reason = result.corners["ff_hot"].failed
    assert "values.csv: no delay_ps at ff_hot" in reason
    assert "ff_hot/run.log:" in reason and "Error: measure t_rise trig(TARG) : out of interval" in reason

    # signoff leaves ss_hot out too, though its run measured
    assert "ss_hot/run.log" in result.corners["ss_hot"].failed
    assert "which signoff did not record" in result.corners["ss_hot"].failed

    record = result.record()
    assert record["accepted"] is False and record["ff_hot"]["failed"] == reason
    assert round_trip(record) == record


# signoff stood in for

@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """signoff sim replaced by one that writes the given values.csv, run logs, output and exit code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text("#!/bin/sh\nexit 2\n")
    (folder / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    runs = []

    def install(values: str | None = VALUES, logs: dict | None = None, printed: str = "", code: int = 0):
        def run(command, **_):
            runs.append(command)
            out = Path(command[command.index("--out") + 1])
            (out / "spec").mkdir(parents=True)
            if values is not None:
                (out / "spec" / "values.csv").write_text(values)
            for corner, text in (logs or {}).items():
                (out / "spec" / "delay" / corner).mkdir(parents=True)
                (out / "spec" / "delay" / corner / "run.log").write_text(text)
            return subprocess.CompletedProcess(command, code, stdout=printed)

        monkeypatch.setattr(latch_accept.subprocess, "run", run)
        return runs

    return install


def good_logs(fast="4.58269e+02", slow="6.67263e+02") -> dict:
    return {"ff_hot": GOOD_LOG.format(rise="3.67708e+02", fall=fast, delay=fast),
            "ss_hot": GOOD_LOG.format(rise="5.37961e+02", fall=slow, delay=slow)}


def good_values(fast="458.269", slow="667.263", netlist="schematic") -> str:
    return VALUES + f"delay,ff_hot,{fast},ps,{netlist}\ndelay,ss_hot,{slow},ps,{netlist}\n"


def test_faked_good_run_is_read(cases, tmp_path, fake_signoff):
    runs = fake_signoff(good_values(), good_logs(), code=1)
    result = latch_accept.accept(case_point(cases, "first_cut"), tmp_path / "accept", cores=1)
    assert result.accepted, result.reasons()
    assert (result.corners["ff_hot"].delay_ps, result.corners["ss_hot"].delay_ps) == (458.269, 667.263)
    assert result.corners["ff_hot"].delay_rise_ps == 367.708
    assert runs[0][-5:] == ["ff_hot,ss_hot", "-j", "1", "--out", (tmp_path / "accept" / "sim").as_posix()]
    assert (tmp_path / "accept" / "signoff.toml").read_text().startswith("# signoff configuration")
    assert (tmp_path / "accept" / "cells" / "sense_latch.spice").is_file()


@pytest.mark.parametrize("logged, passed", [("4.58273e+02", True), ("4.58274e+02", False)])
def test_log_and_values_agree_within_a_limit(cases, tmp_path, fake_signoff, logged, passed):
    fake_signoff(good_values(), good_logs(fast=logged))
    result = latch_accept.accept(case_point(cases, "first_cut"), tmp_path / "accept")
    assert result.corners["ff_hot"].passed == passed
    assert result.corners["ss_hot"].passed
    if not passed:
        assert "delay_ps is 458.274 ps, but signoff recorded 458.269 ps at ff_hot" in result.corners["ff_hot"].failed


@pytest.mark.parametrize("values, logs, corner, message", [
    (good_values(fast="45x.269"), good_logs(), "ss_hot", "values.csv:2: cannot read the number '45x.269'"),
    (good_values(fast="458.269,extra"), good_logs(), "ff_hot", "values.csv:2: cannot parse"),
    (None, good_logs(), "ff_hot", "values missing"),
    (VALUES + "delay,ff_hot,458.269,ps,schematic\n", good_logs(), "ss_hot", "no delay_ps at ss_hot"),
    (good_values(fast="667.263", slow="458.269"), good_logs(), "ff_hot", "but signoff recorded 667.263 ps"),
    (good_values(netlist="layout"), good_logs(), "ff_hot", "from the layout netlist"),
    (good_values(), {"ss_hot": good_logs()["ss_hot"]}, "ff_hot", "run log missing"),
    (good_values(), {**good_logs(), "ff_hot": "delay_ps = 4.58269e+02\n"}, "ff_hot",
     "no delay_rise_ps, delay_fall_ps beside the delay of 458.269 ps"),
    (good_values(), {**good_logs(), "ff_hot": "delay_ps = failed\n"}, "ff_hot",
     "run.log:1: cannot read the number 'failed'"),
    (good_values(), {**good_logs(), "ff_hot": "Error: measure t_rise out of interval\n" + good_logs()["ff_hot"]},
     "ff_hot", "run.log:1: Error: measure t_rise out of interval, beside the delay"),
    (good_values(), {**good_logs(), "ff_hot": GOOD_LOG.format(rise="-1.2e+01", fall="4.58269e+02",
                                                              delay="4.58269e+02")},
     "ff_hot", "delay_rise_ps = -12 ps, so q moved before the clock edge"),
], ids=["garbled value", "extra column", "no values", "missing corner", "swapped corners", "layout rows",
        "missing log", "log without rise and fall", "failed measure in the log", "error in the log", "negative rise"])
def test_garbled_or_missing_output_fails(cases, tmp_path, fake_signoff, values, logs, corner, message):
    fake_signoff(values, logs)
    result = latch_accept.accept(case_point(cases, "first_cut"), tmp_path / "accept")
    assert not result.accepted
    assert not result.corners[corner].passed
    assert result.corners[corner].failed is not None
    assert message in result.corners[corner].failed


def test_failed_signoff_run_fails_every_corner(cases, tmp_path, fake_signoff):
    fake_signoff(good_values(), good_logs(), printed="SIGNOFF ERROR: nokit is not a kit\n", code=2)
    result = latch_accept.accept(case_point(cases, "first_cut"), tmp_path / "accept")
    assert result.reasons() == {corner: "signoff sim exit 2: SIGNOFF ERROR: nokit is not a kit"
                                for corner in latch_accept.CORNERS}


def test_stale_run_is_not_read(cases, tmp_path, fake_signoff):
    fake_signoff(good_values(), good_logs())
    point = case_point(cases, "first_cut")
    assert latch_accept.accept(point, tmp_path / "accept").accepted
    fake_signoff(None, {})
    result = latch_accept.accept(point, tmp_path / "accept")
    assert not result.accepted
    assert "values missing" in result.corners["ff_hot"].failed


def test_signoff_not_on_path_fails(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = latch_accept.accept(case_point(cases, "first_cut"), tmp_path / "accept")
    assert not result.accepted
    assert result.reasons() == {corner: "signoff is not on PATH" for corner in latch_accept.CORNERS}
    assert round_trip(result.record())["accepted"] is False


def test_point_that_cannot_be_written_fails(cases, tmp_path, fake_signoff):
    runs = fake_signoff(good_values(), good_logs())
    point = case_point(cases, "first_cut")
    point["design"]["cell"] = "nokit_latch"
    result = latch_accept.accept(point, tmp_path / "accept")
    assert not result.accepted and not runs
    assert "the point cannot be written" in result.corners["ff_hot"].failed


@pytest.mark.parametrize("corners, cores, message", [
    ((), 2, "no corners"),
    (("ff_hot", "nokit_hot"), 2, "unknown corners nokit_hot"),
    (("ff_hot", "ff_hot"), 2, "named twice"),
    (("ff_hot",), 0, "cores must be"),
])
def test_bad_request_is_an_error(cases, tmp_path, corners, cores, message):
    with pytest.raises(latch_accept.AcceptanceError, match=message):
        latch_accept.accept(case_point(cases, "first_cut"), tmp_path / "accept", corners, cores)
