"""Sizing plots from the device tables."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402

LENGTHS = (0.13, 0.5, 2.0)
VDS = 0.6
VSB = 0.0
VCE = 0.9
SIZE = (5.0, 3.4)
DPI = 100


class PlotError(Exception):
    pass


def read(path: Path) -> pd.DataFrame:
    if not path.is_file():
        raise PlotError(f"table missing: {path}; run make tables first")
    try:
        return pd.read_csv(path, comment="#")
    except (ValueError, OSError, EOFError) as error:
        raise PlotError(f"{path}: cannot read the table: {error}") from error


def select(table: pd.DataFrame, path: Path, **axes: float) -> pd.DataFrame:
    rows = table
    for axis, value in axes.items():
        if axis not in rows.columns:
            raise PlotError(f"{path}: no column {axis}")
        rows = rows[np.isclose(rows[axis], value, rtol=0, atol=1e-9)]
        if rows.empty:
            raise PlotError(f"{path}: no rows at {axis} = {value:g}")
    return rows


def save(figure, path: Path, sources: list[Path]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": "lynx plots", "Source": ", ".join(source.name for source in sources)}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)


def mos_plots(table_path: Path, out: Path) -> list[Path]:
    table = read(table_path)
    density, speed = plt.subplots(figsize=SIZE), plt.subplots(figsize=SIZE)
    for length in LENGTHS:
        rows = select(table, table_path, l_um=length, vds=VDS, vsb=VSB)
        rows = rows[(rows["id"] > 0) & np.isfinite(rows["gm_id"])]
        density[1].semilogx(rows["id"] * 1e6, rows["gm_id"], label=f"L = {length:g} um")
        speed[1].semilogy(rows["gm_id"], rows["ft"] / 1e9, label=f"L = {length:g} um")

    name = table_path.name.removesuffix(".csv.gz")
    density[1].set(xlabel="ID/W (uA/um)", ylabel="gm/ID (1/V)", title=f"{name}, VDS {VDS:g} V")
    speed[1].set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)", title=f"{name}, VDS {VDS:g} V")
    paths = [out / "gm_id_density.png", out / "ft_gm_id.png"]
    for (figure, axes), path in zip((density, speed), paths):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
        figure.tight_layout()
        save(figure, path, [table_path])
    return paths


def npn_plot(table_path: Path, out: Path) -> Path:
    table = read(table_path)
    rows = select(table, table_path, nx=1, vce=VCE)
    rows = rows[(rows["ic"] > 0) & np.isfinite(rows["gm_ic"])]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(rows["ic"] * 1e6, rows["gm_ic"])
    name = table_path.name.removesuffix(".csv.gz")
    axes.set(xlabel="IC (uA)", ylabel="gm/IC (1/V)", title=f"{name}, Nx 1, VCE {VCE:g} V")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    path = out / "gm_ic.png"
    save(figure, path, [table_path])
    return path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lynx.plots", description="Plots of the device tables")
    parser.add_argument("--tables", default="build/tables", type=Path)
    parser.add_argument("--out", default="doc/plots", type=Path)
    parser.add_argument("--temperature", default="27C")
    arguments = parser.parse_args(argv)

    try:
        written = mos_plots(arguments.tables / f"sg13_lv_nmos.mos_tt.{arguments.temperature}.csv.gz", arguments.out)
        written.append(npn_plot(arguments.tables / f"npn13G2.hbt_typ.{arguments.temperature}.csv.gz", arguments.out))
    except PlotError as error:
        print(f"lynx plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path.as_posix())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
