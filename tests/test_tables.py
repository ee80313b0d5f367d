import gzip
import io
import re

import numpy as np
import pandas as pd
import pytest

from lynx import cli, kit, ngspice, tables

FIXTURES = (
    "sg13_lv_nmos.mos_tt.27C.csv.gz",
    "sg13_lv_pmos.mos_tt.27C.csv.gz",
    "npn13G2.hbt_typ.27C.csv.gz",
    "rppd.res_typ.27C.csv.gz",
)


def deck(device, corner, temperature=27.0, reduced=False):
    [chosen] = tables.plan([device], [corner], [temperature], reduced=reduced)
    return chosen


def fixture(cases, name):
    return tables.read_table(cases / "tables" / name)


@pytest.fixture
def rppd_run(tmp_path):
    chosen = deck("rppd", "res_typ", reduced=True)
    job = ngspice.Job(chosen.run_name, tables.render(chosen))
    folder, log = tables.simulate(job, tmp_path)
    return chosen, folder, log


# deck text

def test_nmos_deck_carries_the_full_grid():
    text = tables.render(deck("sg13_lv_nmos", "mos_ss", -40.0))
    assert ".dc Vg 0 1.2 0.025 Vd 0 1.2 0.05" in text
    assert ".temp -40" in text
    assert re.search(r"^\.lib \S+/cornerMOSlv\.lib mos_ss$", text, re.MULTILINE)

    lengths = re.findall(r"^X\S+ d g 0 b\d sg13_lv_nmos w=1u l=(\S+)u ng=1$", text, re.MULTILINE)
    assert len(lengths) == 13 * 4
    assert sorted(set(map(float, lengths))) == list(tables.FULL.lengths)
    assert {"Vb0 0 b0 0", "Vb1 0 b1 0.2", "Vb2 0 b2 0.4", "Vb3 0 b3 0.6"} <= set(text.splitlines())
    assert "@n.xm12_3.nsg13_lv_nmos[cgdol]" in text


def test_pmos_deck_turns_the_sources_round():
    lines = set(tables.render(deck("sg13_lv_pmos", "mos_ff", 125.0)).splitlines())
    assert {"Vg 0 g 0", "Vd 0 d 0", "Vb0 b0 0 0", "Vb3 b3 0 0.6"} <= lines
    assert "Xm0_0 d g 0 b0 sg13_lv_pmos w=1u l=0.13u ng=1" in lines


def test_hbt_deck_has_both_sizes_and_prints_the_overlaps():
    text = tables.render(deck("npn13G2", "hbt_wcs"))
    assert "Xq1 c b 0 0 npn13G2 Nx=1" in text
    assert "Xq2 c b 0 0 npn13G2 Nx=2" in text
    assert ".dc Vb 0.5 1 0.005 Vc 0.2 1.5 0.1" in text
    assert "print @xq2:npn13g2_nx_vbic[cbeo] @xq2:npn13g2_nx_vbic[cbco]" in text
    assert re.search(r"^\.lib \S+/cornerHBT\.lib hbt_wcs$", text, re.MULTILINE)


def test_rppd_deck_has_nine_sizes():
    text = tables.render(deck("rppd", "res_bcs"))
    sizes = re.findall(r"^X\S+ n\S+ 0 0 rppd w=(\S+)u l=(\S+)u b=0 m=1$", text, re.MULTILINE)
    assert sorted((float(w), float(l)) for w, l in sizes) == [(w, l) for w in (0.5, 1, 2) for l in (2, 5, 10)]
    assert ".dc Vp -0.02 0.02 0.01" in text


def test_full_plan_names_every_table():
    names = {chosen.file_name for chosen in tables.plan()}
    assert len(names) == 2 * 9 + 9 + 9
    assert {"sg13_lv_nmos.mos_tt.-40C.csv.gz", "npn13G2.hbt_typ.27C.csv.gz", "rppd.res_wcs.125C.csv.gz"} <= names


def test_reduced_plan_is_one_table_a_device():
    decks = tables.plan(reduced=True)
    assert [chosen.file_name for chosen in decks] == list(FIXTURES)
    assert all(chosen.grid.name == "reduced" for chosen in decks)


# run folder and raw files

def test_run_folder_holds_the_kit_spiceinit(rppd_run):
    chosen, folder, log = rppd_run
    original = (kit.kit_dir() / kit.SPICEINIT).read_text()
    copied = (folder / ".spiceinit").read_text()
    assert copied.startswith(original)
    assert copied.rstrip().endswith("set num_threads=1")
    assert (folder / ngspice.DECK).read_text() == tables.render(chosen)
    assert b"\nBinary:\n" in (folder / ngspice.RAW).read_bytes()


def test_raw_file_reads_whole(rppd_run):
    chosen, folder, _ = rppd_run
    vectors = tables.read_raw(folder / ngspice.RAW, chosen.points)
    assert list(vectors["v(p)"]) == pytest.approx([-0.02, -0.01, 0, 0.01, 0.02])
    table = tables.res_table(chosen, vectors, folder / ngspice.RAW)
    assert table.r_sq.between(200, 400).all()


@pytest.mark.parametrize("keep", [0.999, 0.5, 0.05])
def test_truncated_raw_file_fails(rppd_run, tmp_path, keep):
    chosen, folder, _ = rppd_run
    data = (folder / ngspice.RAW).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(ngspice.SimulationError, match=re.escape(str(path))):
        tables.read_raw(path, chosen.points)


def test_garbled_raw_file_fails(rppd_run, tmp_path):
    chosen, folder, _ = rppd_run
    data = (folder / ngspice.RAW).read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(b"No. Points: ", b"No. Points: x"))
    with pytest.raises(ngspice.SimulationError, match=re.escape(str(path))):
        tables.read_raw(path, chosen.points)


def test_short_sweep_fails(rppd_run):
    chosen, folder, _ = rppd_run
    with pytest.raises(ngspice.SimulationError, match="5 points, the sweep has 7"):
        tables.read_raw(folder / ngspice.RAW, 7)


def test_missing_raw_file_fails(tmp_path):
    path = tmp_path / "none.raw"
    with pytest.raises(ngspice.SimulationError, match=f"missing: {re.escape(str(path))}"):
        tables.read_raw(path, 5)


def test_missing_vector_fails(rppd_run):
    chosen, folder, _ = rppd_run
    vectors = tables.read_raw(folder / ngspice.RAW, chosen.points)
    del vectors["i(vmr1_0)"]
    with pytest.raises(ngspice.SimulationError, match="vmr1_0"):
        tables.res_table(chosen, vectors, folder / ngspice.RAW)


def test_missing_overlap_in_log_fails(tmp_path):
    chosen = deck("npn13G2", "hbt_typ", reduced=True)
    with pytest.raises(ngspice.SimulationError, match=f"cbeo of xq1 missing from {re.escape(str(tmp_path))}"):
        tables.hbt_constants("Circuit: npn13G2 table\n", chosen, tmp_path / ngspice.LOG)


def test_ngspice_error_fails(tmp_path):
    text = tables.render(deck("rppd", "res_typ", reduced=True))
    broken = text.replace(".dc Vp", "Xstray p 0 nosuch_subckt\n.dc Vp")
    with pytest.raises(ngspice.SimulationError, match=r"run\.log:\d+: .*unknown subckt"):
        tables.simulate(ngspice.Job("tables.broken", broken), tmp_path)


# names and kit

def test_nokit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        tables.build(reduced=True, kit_name="nokit", build_folder=tmp_path, progress=io.StringIO())


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--kit", "nokit"], "nokit"),
        (["--devices", "sg13_hv_nmos"], "unknown device 'sg13_hv_nmos'"),
        (["--corners", "mos_sf"], "unknown corner 'mos_sf'"),
        (["--devices", "rppd", "--corners", "mos_tt"], "corner mos_tt belongs to none"),
        (["--lengths", "0.1"], "length 0.1 um is under"),
    ],
)
def test_command_names_what_is_wrong(tmp_path, capsys, arguments, message):
    assert cli.main(["tables", "--reduced", "--build", str(tmp_path), *arguments]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_kit_without_version_fails(fake_kit):
    with pytest.raises(kit.KitError, match=f"no kit version found in {re.escape(str(fake_kit))}"):
        tables.kit_version()


def test_kit_version_file_wins(fake_kit):
    (fake_kit / "CHANGELOG.md").write_text("# Changelog\n\n## [Unreleased] - 2024-10-14\n")
    assert tables.kit_version() == ("Unreleased - 2024-10-14", "change log, top entry")
    (fake_kit / "VERSION").write_text("sg13g2-probe\n")
    assert tables.kit_version() == ("sg13g2-probe", "VERSION")


# table files

def test_header_round_trip(tmp_path):
    lines = {"generated_by": "lynx tables", "device": "sg13_lv_nmos", "vsb": "0 0.2 0.4 0.6", "units": "id=A/um gm=S/um"}
    table = pd.DataFrame({"vgs": [0.0, 0.025], "id": [1.5e-9, np.nan], "gm_id": [27.25, 3.0]})
    path = tmp_path / "probe.csv.gz"
    tables.write_table(path, lines, table)

    with gzip.open(path, "rt") as text:
        assert text.readline() == "# generated_by: lynx tables\n"
    header, back = tables.read_table(path)
    assert header == lines
    pd.testing.assert_frame_equal(back, table)
    tables.write_table(tmp_path / "again.csv.gz", lines, table)
    assert (tmp_path / "again.csv.gz").read_bytes() == path.read_bytes()


def test_header_line_without_colon_fails(tmp_path):
    path = tmp_path / "bad.csv.gz"
    with gzip.open(path, "wt") as text:
        text.write("# generated_by: lynx tables\n# no key here\nvgs,id\n0,0\n")
    with pytest.raises(tables.TablesError, match=f"{re.escape(str(path))}: header line 2"):
        tables.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="table missing"):
        tables.read_table(tmp_path / "none.csv.gz")


def test_ratio_guards_zero_and_negative():
    result = tables.ratio(np.array([1.0, 2.0, 3.0]), np.array([2.0, 0.0, -1.0]))
    assert result[0] == 0.5
    assert np.isnan(result[1:]).all()


def test_tc_fit_recovers_a_quadratic():
    temperatures = np.array([-40.0, 27.0, 125.0])
    delta = temperatures - 27
    resistances = 1000 * (1 + 170e-6 * delta + 0.4e-6 * delta**2)
    assert tables.tc_fit(temperatures, resistances) == pytest.approx((1000, 170e-6, 0.4e-6), rel=1e-9)
    with pytest.raises(tables.TablesError, match="27 C"):
        tables.tc_fit(np.array([-40.0, 125.0]), resistances[::2])


# reduced fixtures

@pytest.mark.parametrize("name", FIXTURES)
def test_fixtures_say_what_made_them(cases, name):
    with gzip.open(cases / "tables" / name, "rt") as text:
        assert text.readline() == "# generated_by: lynx tables --reduced\n"
    header, table = fixture(cases, name)
    assert header["kit"] == "ihp-sg13g2"
    assert header["grid"] == "reduced"
    assert list(table.columns) == list(tables.COLUMNS[tables.DEVICES[header["device"]].group])
    assert len(table) > 0


def test_pmos_fixture_is_in_magnitudes(cases):
    header, table = fixture(cases, "sg13_lv_pmos.mos_tt.27C.csv.gz")
    assert "vgs=v(s)-v(g)" in header["sign_convention"]
    assert (table[["vgs", "vds", "vsb", "id"]] >= 0).all().all()

    on = table[table.id > 1e-9]
    assert len(on) > len(table) / 3
    assert (on[["gm", "gds", "vt", "cgg", "cgs", "cgd", "cdd", "css", "ft", "gm_id"]] > 0).all().all()


def test_gm_id_from_two_rows(cases):
    _, table = fixture(cases, "sg13_lv_nmos.mos_tt.27C.csv.gz")
    rows = table[(table.l_um == 0.5) & (table.vds == 1.2) & (table.vsb == 0)].set_index("vgs")
    low, high = rows.loc[0.7], rows.loc[0.8]

    gm = (high.id - low.id) / 0.1
    assert gm == pytest.approx((low.gm + high.gm) / 2, rel=0.02)
    assert gm / np.sqrt(low.id * high.id) == pytest.approx((low.gm_id + high.gm_id) / 2, rel=0.03)


def test_nmos_fixture_guards_zero_current(cases):
    _, table = fixture(cases, "sg13_lv_nmos.mos_tt.27C.csv.gz")
    off = table[table.vds == 0]
    assert (off.id == 0).all()
    assert off.gm_id.isna().all()
    assert table[table.id > 0].gm_id.notna().all()


def test_reduced_build_matches_the_fixtures(cases, tmp_path):
    done = tables.build(reduced=True, build_folder=tmp_path, workers=2, progress=io.StringIO(),
                        generated_by="lynx tables --reduced")
    assert [result.path.name for result in done.results] == list(FIXTURES)
    assert not done.tc_paths and "no temperature coefficients" in done.notes[0]
    for result in done.results:
        assert result.path.parent == tmp_path / "tables" / "reduced"
        header, table = tables.read_table(result.path)
        expected_header, expected = fixture(cases, result.path.name)
        assert header == expected_header
        pd.testing.assert_frame_equal(table, expected, rtol=1e-6)
