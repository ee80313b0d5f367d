import pytest

from lynx import kit


def test_corner_lines_name_kit_sections():
    lines = kit.corner_lines("ss", hbt="wcs", res="bcs")
    assert [line.split()[-1] for line in lines] == ["mos_ss", "hbt_wcs", "res_bcs"]
    assert lines[0].startswith(".lib ") and lines[0].split()[1].endswith("/cornerMOSlv.lib")
    assert kit.corner_lines("ff", mismatch=True)[0].endswith(" mos_ff_mismatch")


@pytest.mark.parametrize("process", ["sf", "TT", ""])
def test_unknown_corner_fails(process):
    with pytest.raises(kit.KitError, match="corner"):
        kit.corner_lines(process)


def test_nokit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner_lines("tt", name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.run_env("nokit")


def test_missing_kit_folder_names_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=str(tmp_path / "ihp-sg13g2")):
        kit.corner_lines("tt")


def test_missing_kit_file_names_it(fake_kit, tmp_path):
    library = fake_kit / kit.MODELS / "cornerMOSlv.lib"
    with pytest.raises(kit.KitError, match=f"missing: {library}$"):
        kit.corner_lines("tt")
    with pytest.raises(kit.KitError, match=str(fake_kit / kit.SPICEINIT)):
        kit.run_folder("probe", tmp_path / "build")


def test_library_without_section_fails(fake_kit):
    library = fake_kit / kit.MODELS / "cornerMOSlv.lib"
    library.parent.mkdir(parents=True)
    library.write_text(".LIB mos_tt_stat\n.ENDL mos_tt_stat\n")
    with pytest.raises(kit.KitError, match=f"mos_tt missing from {library}"):
        kit.corner_lines("tt")


def test_run_folder_gets_spiceinit_and_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    folder, env = kit.run_folder("probe", tmp_path)
    assert folder == tmp_path / "runs" / "probe"
    original = (kit.kit_dir() / kit.SPICEINIT).read_text()
    copied = (folder / ".spiceinit").read_text()
    assert copied.startswith(original)
    assert copied.rstrip().endswith("set num_threads=1")
    assert env["PDK"] == "ihp-sg13g2"
    assert env["OMP_NUM_THREADS"] == "1"


@pytest.mark.parametrize("name", ["", "..", "a/b"])
def test_bad_run_name_fails(tmp_path, name):
    with pytest.raises(kit.KitError, match="run name"):
        kit.run_folder(name, tmp_path)
