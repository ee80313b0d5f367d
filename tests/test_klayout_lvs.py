import os
import re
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


def test_layout_device_shown_at_its_origin(deck_runs, tmp_path):
    # the module renumbers layout devices, so the origin names the tail instead of the number
    report, log = unpack(deck_runs, "wide_tail", tmp_path)
    with pytest.raises(klayout_lvs.Mismatch) as failure:
        klayout_lvs.judge(report, log, TOP)
    assert re.search(
        r"device sg13_lv_nmos at \(-?[\d.]+, -?[\d.]+\) um / S2_TAIL \(sg13_lv_nmos\): "
        r"matched with a warning on parameters or ambiguity, W 2.2 / 3.3$",
        str(failure.value),
        re.MULTILINE,
    )


def test_wrong_top_has_no_verdict(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    with pytest.raises(klayout_lvs.LvsError, match="no comparison of layout circuit latch"):
        klayout_lvs.judge(report, log, "latch")


# unreadable reports

def test_garbled_report_fails(deck_runs, cases, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    shutil.copy(cases / "garbled.lvsdb", report)
    message = f"{report}:7: KLayout cannot read the report (Unexpected token) at 'N(1 I(vss) ; <binary"
    with pytest.raises(klayout_lvs.LvsError, match=re.escape(message)):
        klayout_lvs.judge(report, log, TOP)


def test_report_not_text_fails(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    report.write_bytes(report.read_bytes().replace(b"sense_latch", b"sense_\xfflatch", 1))
    with pytest.raises(klayout_lvs.LvsError, match=f"{report}: report is not text"):
        klayout_lvs.judge(report, log, TOP)


def test_wrong_header_fails(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    report.write_text(report.read_text().replace(klayout_lvs.HEADER, "#%l2n-klayout", 1))
    with pytest.raises(klayout_lvs.LvsError, match="first line is '#%l2n-klayout', not the #%lvsdb-klayout header"):
        klayout_lvs.judge(report, log, TOP)


def test_unknown_status_fails(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    text = report.read_text()
    assert "   N(1 9 1)\n" in text
    report.write_text(text.replace("   N(1 9 1)\n", "   N(1 9 Q)\n"))
    message = f"{report}: net $1 / SUBSTRATE in circuit sense_latch / SENSE_LATCH has no comparison status"
    with pytest.raises(klayout_lvs.LvsError, match=re.escape(message)):
        klayout_lvs.judge(report, log, TOP)


def test_circuit_without_status_fails(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    report.write_text(report.read_text().replace(" X(sense_latch SENSE_LATCH 1\n", " X(sense_latch SENSE_LATCH\n"))
    message = f"{report}: circuit sense_latch / SENSE_LATCH has no comparison status"
    with pytest.raises(klayout_lvs.LvsError, match=re.escape(message)):
        klayout_lvs.judge(report, log, TOP)


# the module's reason for the first cut depends on where it falls, which moves with the report
@pytest.mark.parametrize(
    "cut, message",
    [
        (lambda text: text[: len(text) * 3 // 5], r"lvsdb:\d+: KLayout cannot read the report \(.+\)"),
        (lambda text: text[: text.index("\nH(") + 1], "reference section missing"),
        (lambda text: text[: text.index("\nZ(") + 1], "xref section missing"),
        (lambda text: "", "first line is '', not the #%lvsdb-klayout header"),
    ],
)
def test_truncated_report_fails(deck_runs, tmp_path, cut, message):
    report, log = unpack(deck_runs, "taps", tmp_path)
    report.write_text(cut(report.read_text()))
    with pytest.raises(klayout_lvs.LvsError, match=message):
        klayout_lvs.judge(report, log, TOP)


def test_empty_cross_reference_has_no_verdict(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    text = report.read_text()
    report.write_text(text[: text.index("\nZ(") + 1] + "Z(\n)\n")
    with pytest.raises(klayout_lvs.LvsError, match=f"{report}: no comparison of layout circuit {TOP}, so no verdict"):
        klayout_lvs.judge(report, log, TOP)


def test_matched_top_without_devices_has_no_verdict(deck_runs, tmp_path):
    report, log = unpack(deck_runs, "taps", tmp_path)
    text = report.read_text()
    start = text.index("\nZ(")
    report.write_text(text[:start] + re.sub(r"\n   D\([^\n]*\)", "", text[start:]))
    with pytest.raises(klayout_lvs.LvsError, match=f"circuit {TOP} matched without a single device pair, so no verdict"):
        klayout_lvs.judge(report, log, TOP)


def test_top_without_schematic_fails(deck_runs, tmp_path):
    report, _ = unpack(deck_runs, "taps", tmp_path)
    (tmp_path / "other").mkdir()
    _, log = unpack(deck_runs, "wide_tail", tmp_path / "other")
    report.write_text(report.read_text().replace(" X(sense_latch SENSE_LATCH 1\n", " X(sense_latch () 1\n"))
    with pytest.raises(klayout_lvs.Mismatch, match=f"layout circuit {TOP} has no schematic circuit of that name"):
        klayout_lvs.judge(report, log, TOP)


@pytest.mark.parametrize("count, more", [(12, None), (13, "  and 1 more")])
def test_long_mismatch_list_is_cut(deck_runs, tmp_path, count, more):
    report, _ = unpack(deck_runs, "taps", tmp_path)
    (tmp_path / "other").mkdir()
    _, log = unpack(deck_runs, "wide_tail", tmp_path / "other")
    report.write_text(re.sub(r"(\n   N\(\d+ \d+ )1\)", r"\g<1>0)", report.read_text(), count=count))
    with pytest.raises(klayout_lvs.Mismatch, match=f"does not match the schematic \\({count} nets\\)") as failure:
        klayout_lvs.judge(report, log, TOP)
    lines = str(failure.value).splitlines()
    assert len(lines) == 1 + klayout_lvs.SHOWN + (more is not None)
    assert (lines[-1] == more) if more else lines[-1].startswith("  net ")


# log entries in the report

@pytest.mark.parametrize(
    "entry, fails",
    [
        (" H(E B('Shorted nets vss and vdd') C(sense_latch) X(shorts 'Shorted nets'))\n", True),
        (" H(W B('Shorted nets vss and vdd'))\n", False),
    ],
)
def test_extraction_errors_fail(deck_runs, tmp_path, entry, fails):
    report, log = unpack(deck_runs, "taps", tmp_path)
    report.write_text(report.read_text().replace("\nJ(\n W(sense_latch)\n", "\nJ(\n W(sense_latch)\n" + entry, 1))
    if not fails:
        assert klayout_lvs.judge(report, log, TOP).startswith(f"layout {TOP} matches")
        return
    with pytest.raises(klayout_lvs.Mismatch, match=r"\(1 extraction error\)") as failure:
        klayout_lvs.judge(report, log, TOP)
    assert "[Shorted nets] In cell sense_latch: Shorted nets vss and vdd" in str(failure.value)


@pytest.mark.parametrize(
    "entry, fails",
    [
        ("  L(\n   M(E B('Net vss is not matching'))\n  )\n", True),
        ("  log(\n   entry(error description('Net vss is not matching'))\n  )\n", True),
        ("  L(\n   M(W B('Net vss is not matching'))\n  )\n", False),
        ("  L(\n   M(I B('no M(E inside quotes'))\n  )\n", False),
    ],
)
def test_comparison_log_errors_fail(deck_runs, tmp_path, entry, fails):
    report, log = unpack(deck_runs, "taps", tmp_path)
    if fails:
        (tmp_path / "other").mkdir()
        _, log = unpack(deck_runs, "wide_tail", tmp_path / "other")
    marker = " X(sense_latch SENSE_LATCH 1\n"
    report.write_text(report.read_text().replace(marker, marker + entry))
    if not fails:
        assert klayout_lvs.judge(report, log, TOP).startswith(f"layout {TOP} matches")
        return
    with pytest.raises(klayout_lvs.Mismatch, match=r"\(1 log error\)") as failure:
        klayout_lvs.judge(report, log, TOP)
    assert "Net vss is not matching" in str(failure.value)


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
