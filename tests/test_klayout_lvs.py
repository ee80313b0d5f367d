import os
import shutil
import sys
from pathlib import Path

import pytest

from lynx import klayout_lvs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GDS = ROOT / "build" / "gds" / "sense_latch.gds"
TOP = "sense_latch"


@pytest.fixture(scope="session")
def deck_runs(tmp_path_factory):
    """Reports of two real runs of the kit's deck on the layout from make gds."""
    runs = {}
    for name, schematic, wells in (
        ("taps", ROOT / "cells" / "sense_latch.spice", GDS.with_suffix(".wells.toml")),
        ("wide_tail", CASES / "sense_latch_wide_tail.spice", None),
    ):
        folder = tmp_path_factory.mktemp(name)
        try:
            klayout_lvs.run(GDS, schematic, TOP, folder, os.environ.get("PYTHON_EXE"), wells)
        except klayout_lvs.Mismatch:
            pass
        runs[name] = folder
    return runs


def unpack(runs: dict, run: str, folder: Path) -> tuple[Path, Path]:
    report = folder / "sense_latch.lvsdb"
    log = folder / "sense_latch.log"
    shutil.copy(runs[run] / report.name, report)
    shutil.copy(runs[run] / log.name, log)
    return report, log


# real deck runs

def test_matching_run_passes(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    assert klayout_lvs.judge(report, log, TOP) == f"layout {TOP} matches the schematic, report {report}"


def test_wider_tail_fails(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "wide_tail", tmp_path)
    with pytest.raises(klayout_lvs.Mismatch, match=f"{report}: layout {TOP} does not match") as failure:
        klayout_lvs.judge(report, log, TOP)
    assert "S2_TAIL (sg13_lv_nmos): matched with a warning on parameters" in str(failure.value)


def test_wrong_top_has_no_verdict(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    with pytest.raises(klayout_lvs.LvsError, match="no comparison of layout circuit latch"):
        klayout_lvs.judge(report, log, "latch")


# unreadable reports

def test_garbled_report_fails(deck_runs, cases, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    shutil.copy(cases / "garbled.lvsdb", report)
    with pytest.raises(klayout_lvs.LvsError, match=f"{report}:7: cannot read the report at '; <binary"):
        klayout_lvs.judge(report, log, TOP)


def test_unknown_status_fails(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    text = report.read_text()
    assert "   N(1 9 1)\n" in text
    report.write_text(text.replace("   N(1 9 1)\n", "   N(1 9 Q)\n"))
    with pytest.raises(klayout_lvs.LvsError, match="unexpected 'Q'"):
        klayout_lvs.judge(report, log, TOP)


@pytest.mark.parametrize(
    "cut, message",
    [
        (lambda text: text[: len(text) * 3 // 5], r"report ends inside the bracket opened on line \d+, so it is truncated"),
        (lambda text: text[: text.index("\nZ(") + 1], "xref section missing"),
        (lambda text: "", "first line is '', not the #%lvsdb-klayout header"),
    ],
)
def test_truncated_report_fails(deck_runs, tmp_path, cut, message):
    report, log = unpack(deck_runs, "taps", tmp_path)
    report.write_text(cut(report.read_text()))
    with pytest.raises(klayout_lvs.LvsError, match=message):
        klayout_lvs.judge(report, log, TOP)


def test_missing_report_fails(deck_runs, tmp_path):
    _, log = unpack(deck_runs, "taps", tmp_path)
    missing = tmp_path / "none.lvsdb"
    with pytest.raises(klayout_lvs.LvsError, match=f"{missing}: report missing"):
        klayout_lvs.judge(missing, log, TOP)


# deck log against the report

def test_log_and_report_disagree(deck_runs, tmp_path):
    report, _ = unpack(deck_runs, "taps", tmp_path)
    (tmp_path / "other").mkdir()
    _, log = unpack(deck_runs, "wide_tail", tmp_path / "other")
    with pytest.raises(klayout_lvs.LvsError, match=f"{log} says mismatch but {report} shows a match"):
        klayout_lvs.judge(report, log, TOP)


def test_log_without_verdict_fails(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    log.write_text(log.read_text().replace(klayout_lvs.DECK_MATCH, "done"))
    with pytest.raises(klayout_lvs.LvsError, match=f"{log}: deck log has no verdict"):
        klayout_lvs.judge(report, log, TOP)


# schematic view for the deck

def test_kit_devices_become_m_lines():
    text = ".subckt inv a y vdd vss\nXn y a vss vss sg13_lv_nmos w=1u\n+ l=0.13u ng=1\nXp y a vdd vdd sg13_lv_pmos w = 2u\n.ends\n"
    view = klayout_lvs.lvs_view(text, Path("inv.spice"))
    assert view.splitlines()[1:4] == ["Mn y a vss vss sg13_lv_nmos w=1u", "+ l=0.13u ng=1", "Mp y a vdd vdd sg13_lv_pmos w = 2u"]


def test_unknown_subcircuit_fails():
    with pytest.raises(klayout_lvs.LvsError, match="inv.spice:2: subcircuit buffer is neither"):
        klayout_lvs.lvs_view(".subckt inv a y\nX1 a y buffer\n.ends\n", Path("inv.spice"))


# deck runs

def test_deck_exit_fails(cases, fake_kit, tmp_path, monkeypatch):
    deck = fake_kit / klayout_lvs.DECK
    deck.parent.mkdir(parents=True)
    shutil.copy(cases / "fake_lvs_deck.py", deck)
    gds = tmp_path / "sense_latch.gds"
    gds.write_bytes(b"")
    run_dir = tmp_path / "run"

    monkeypatch.setenv("FAKE_DECK_EXIT", "3")
    with pytest.raises(klayout_lvs.LvsError, match="deck.out: kit LVS runner exit 3, last line 'fake LVS runner stops here'"):
        klayout_lvs.run(gds, cases / "sense_latch_taps.spice", TOP, run_dir, sys.executable)

    monkeypatch.setenv("FAKE_DECK_EXIT", "0")
    with pytest.raises(klayout_lvs.LvsError, match="sense_latch.lvsdb: report missing"):
        klayout_lvs.run(gds, cases / "sense_latch_taps.spice", TOP, run_dir, sys.executable)


def test_kit_deck_finds_wider_tail(cases, tmp_path, capsys):
    # needs the kit, PYTHON_EXE and the layout from make gds
    arguments = [
        "--gds", str(ROOT / "build" / "gds" / "sense_latch.gds"),
        "--schematic", str(cases / "sense_latch_wide_tail.spice"),
        "--top", TOP,
        "--run-dir", str(tmp_path / "run"),
        "--python", os.environ.get("PYTHON_EXE", ""),
    ]
    assert klayout_lvs.main(arguments) == 1
    assert "S2_TAIL (sg13_lv_nmos): matched with a warning" in capsys.readouterr().err


SMALL = """.subckt pair a b vdd vss
Mn1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Mp1 a b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends pair
"""

WELLS = """[[well]]
net = "substrate"
supply = "vss"
tie = "ptap1"
area_um2 = 2.5
perimeter_um = 7.0
devices = ["n1"]

[[well]]
net = "nwell"
supply = "vdd"
tie = "ntap1"
area_um2 = 1.5
perimeter_um = 5.0
devices = ["p1"]
"""


def wells_file(tmp_path, text=WELLS):
    path = tmp_path / "wells.toml"
    path.write_text(text)
    return path


def test_wells_tie_bulks(tmp_path):
    wells = klayout_lvs.read_wells(wells_file(tmp_path))
    lines = klayout_lvs.tie_wells(SMALL.splitlines(), wells, Path("small"))
    assert "Mn1 a b vss substrate sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    assert "Mp1 a b vdd nwell sg13_lv_pmos w=2u l=0.13u ng=1" in lines
    assert lines[-3:] == ["Rsubstrate vss substrate ptap1 A=2.5p P=7u", "Rnwell vdd nwell ntap1 A=1.5p P=5u", ".ends pair"]


@pytest.mark.parametrize(
    "change, message",
    [
        (("devices = [\"p1\"]", "devices = []"), "in no well"),
        (("devices = [\"p1\"]", "devices = [\"p1\", \"n1\"]"), "in two wells"),
        (("devices = [\"p1\"]", "devices = [\"p1\", \"p2\"]"), "lacks"),
        (("supply = \"vdd\"", "supply = \"vss\""), "is not vss"),
    ],
)
def test_bad_wells_fail(tmp_path, change, message):
    wells = klayout_lvs.read_wells(wells_file(tmp_path, WELLS.replace(*change)))
    with pytest.raises(klayout_lvs.LvsError, match=message):
        klayout_lvs.tie_wells(SMALL.splitlines(), wells, Path("small"))


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no \\[\\[well\\]\\]"),
        ("[[well]\n", "wells.toml"),
        (WELLS.replace("tie = \"ptap1\"", "tie = \"nokit_tap\""), "bad tie"),
        (WELLS.replace("area_um2 = 2.5", "area_um2 = 0"), "bad tie, area"),
        (WELLS.replace("perimeter_um = 5.0\n", ""), "exactly the keys"),
    ],
)
def test_garbled_wells_fail(tmp_path, text, message):
    with pytest.raises(klayout_lvs.LvsError, match=message):
        klayout_lvs.read_wells(wells_file(tmp_path, text))


def test_missing_wells_fail(tmp_path):
    with pytest.raises(klayout_lvs.LvsError, match="wells of the layout missing"):
        klayout_lvs.read_wells(tmp_path / "none.toml")
