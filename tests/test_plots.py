import gzip
import shutil

import pytest

from lynx import plots


@pytest.fixture
def tables(cases, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(cases / "plots", folder)
    return folder


def test_plots_written(tables, tmp_path, capsys):
    assert plots.main(["--tables", str(tables), "--out", str(tmp_path / "out")]) == 0
    for name in ("gm_id_density.png", "ft_gm_id.png", "gm_ic.png"):
        data = (tmp_path / "out" / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert b"lynx plots" in data


def test_missing_table_fails(tables, tmp_path, capsys):
    (tables / "npn13G2.hbt_typ.27C.csv.gz").unlink()
    assert plots.main(["--tables", str(tables), "--out", str(tmp_path / "out")]) == 1
    assert "table missing" in capsys.readouterr().err


def test_missing_length_fails(tables, tmp_path, capsys):
    path = tables / "sg13_lv_nmos.mos_tt.27C.csv.gz"
    lines = gzip.decompress(path.read_bytes()).decode().splitlines()
    path.write_bytes(gzip.compress(("\n".join(line for line in lines if not line.startswith("2.0,")) + "\n").encode()))
    assert plots.main(["--tables", str(tables), "--out", str(tmp_path / "out")]) == 1
    assert "no rows at l_um = 2" in capsys.readouterr().err


def test_garbled_table_fails(tables, tmp_path, capsys):
    (tables / "sg13_lv_nmos.mos_tt.27C.csv.gz").write_bytes(b"\x1f\x8b garbage")
    assert plots.main(["--tables", str(tables), "--out", str(tmp_path / "out")]) == 1
    assert "cannot read the table" in capsys.readouterr().err
