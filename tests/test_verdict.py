import subprocess
import sys

import pytest

from lynx import verdict

LOG = "drc ... ok\nlvs ... ok\n"


@pytest.mark.parametrize(
    "code, output",
    [
        (0, LOG + "SIGNOFF PASS\n"),
        (0, LOG + "SIGNOFF OPEN\n\n"),
        (0, LOG + "SIGNOFF PASS sense_latch: 9 passed; not applicable: lef, goals\n"),
        (0, LOG + "SIGNOFF OPEN sense_latch (not signed off): 5 passed; open: spec; not applicable: lef, goals\n"),
    ],
)
def test_signed_verdicts_pass(code, output):
    assert verdict.judge(code, output).ok


@pytest.mark.parametrize(
    "code, output, message",
    [
        (1, LOG + "SIGNOFF FAIL\n", "exit 1"),
        (0, LOG + "SIGNOFF FAIL\n", "'SIGNOFF FAIL' is not signed off"),
        (2, "SIGNOFF ERROR: unknown setting bogus_key\n", "exit 2"),
        (0, LOG + "SIGNOFF PARTIAL\n", "'SIGNOFF PARTIAL' is not signed off"),
        (0, LOG, "no verdict line"),
        (0, LOG + "SIGNOFF PASS\nTraceback (most recent call last):\n", "no verdict line"),
        (0, LOG + "SIGNOFF PASSED\n", "not signed off"),
        (0, LOG + "SIGNOFF OPENED sense_latch\n", "not signed off"),
        (0, LOG + "SIGNOFF PARTIAL sense_latch (not signed off): 3 passed; not run: lock\n", "not signed off"),
        (0, LOG + "SIGNOFF FAIL sense_latch (not signed off): 5 passed; failed: faults\n", "not signed off"),
        (0, LOG + "SIGNOFF\n", "not signed off"),
        (0, "", "no output"),
        (1, LOG + "SIGNOFF PASS\n", "exit 1"),
        (-9, LOG + "SIGNOFF PASS\n", "exit -9"),
    ],
)
def test_bad_verdicts_fail(code, output, message):
    result = verdict.judge(code, output)
    assert not result.ok
    assert message in result.message


def test_entry_tees_and_passes(capfd):
    command = [sys.executable, "-c", "print('drc ok'); print('SIGNOFF PASS')"]
    assert verdict.main(["--", *command]) == 0
    assert "drc ok\nSIGNOFF PASS\n" in capfd.readouterr().out


def test_missing_command_fails():
    assert verdict.main(["--", "no-such-command-here"]) == 1


def test_unknown_key_configuration_fails(root):
    done = subprocess.run(
        [sys.executable, "-m", "lynx.verdict", "--", "signoff", "run", "tests/cases/unknown_key.toml"],
        cwd=root,
        capture_output=True,
        text=True,
        timeout=600,
    )

    # signoff itself must have run and refused the configuration
    assert "SIGNOFF ERROR" in done.stdout
    assert "verdict BAD" in done.stdout and "exit 2" in done.stdout
    assert done.returncode == 1
