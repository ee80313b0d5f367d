"""Writes the synthetic tables of the lookup tests, each quantity linear or piecewise linear on its grid."""

import gzip
import itertools
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

MOS_GRID = {
    "l_um": [0.13, 0.5, 1.0],
    "vgs": [round(0.1 * step, 2) for step in range(13)],
    "vds": [0.0, 0.6, 1.2],
    "vsb": [0.0, 0.3, 0.6],
}
NPN_GRID = {
    "nx": [1, 2],
    "vbe": [round(0.5 + 0.05 * step, 2) for step in range(11)],
    "vce": [0.5, 1.0, 1.5],
}
RPPD_GRID = {"w_um": [0.5, 1.0, 2.0], "l_um": [1.0, 5.0, 10.0]}

# gm/ID rises to a peak at 0.2 V and falls after it, scaled per corner
MOS_SCALE = {("mos_tt", 27): 1.0, ("mos_ss", 125): 0.9, ("mos_ff", -40): 1.1}


def mos_gm_id(vgs, l_um):
    rising = 20 + 40 * vgs
    falling = 28 - 20 * (vgs - 0.2)
    return np.where(vgs <= 0.2, rising, falling) * (1 - 0.1 * l_um)


def mos(l_um, vgs, vds, vsb, scale):
    return {
        "id": 1e-6 * (1 + 2 * l_um + 3 * vgs + 4 * vds + 5 * vsb),
        "gm": 1e-5 * (2 + l_um + vgs - vds + vsb),
        "gds": 1e-6 * (1 + vds + l_um),
        "gmb": 2e-6 * (1 + vgs),
        "vt": 0.4 + 0.1 * vsb - 0.05 * vds + 0.02 * l_um,
        "cgg": 1e-15 * (1 + l_um + 0.5 * vgs),
        "cgs": 0.7e-15 * (1 + l_um),
        "cgd": 0.3e-15 * (1 + vds),
        "cdd": 0.4e-15 * (1 + vds),
        "css": 0.5e-15 * (1 + vsb),
        "ft": 1e10 * (1 + vgs - 0.5 * l_um),
        "gm_id": scale * mos_gm_id(vgs, l_um),
    }


def npn(nx, vbe, vce):
    # flat, then falling with high injection, then up again at the top as in quasi-saturation
    falling = np.where(vbe <= 0.8, 38.0, 38 - 100 * (vbe - 0.8))
    gm_ic = np.where(vbe <= 0.95, falling, 25.0) * (1 - 0.02 * vce)
    return {
        "ic": 1e-4 * (1 + nx + 10 * vbe + vce),
        "ib": 1e-6 * (1 + nx + 10 * vbe),
        "gm": 1e-3 * (nx + 20 * vbe),
        "gpi": 1e-5 * (nx + 20 * vbe),
        "go": 1e-6 * (1 + vce),
        "cpi": 1e-14 * (nx + vbe),
        "cmu": 1e-15 * (nx + vce),
        "ft": 1e11 * (1 + vbe),
        "beta": 500 - 100 * vbe + nx,
        "gm_ic": gm_ic,
        "ccs": 2e-15 * (1 + 0 * vbe),
    }


def rppd(w_um, l_um):
    r_sq = 300 + 10 * w_um + l_um
    return {"squares": l_um / w_um, "r": r_sq * l_um / w_um, "r_sq": r_sq}


def axis_text(values):
    steps = np.diff(values)
    if len(values) > 3 and np.allclose(steps, steps[0]):
        return f"{values[0]:g} to {values[-1]:g} step {steps[0]:g}"
    return " ".join(f"{value:g}" for value in values)


def write(device, corner, temperature, grid, quantities, units):
    axes = list(grid)
    points = np.array(list(itertools.product(*grid.values())), dtype=float)
    values = quantities(*points.T)
    header = {
        "generated_by": "tests/cases/lookup/make_tables.py",
        "kit": "ihp-sg13g2",
        "device": device,
        "corner": corner,
        "temperature_c": f"{temperature:g}",
        "grid": "synthetic",
        **{axis: axis_text(grid[axis]) for axis in axes},
        "units": units,
    }
    lines = [f"# {key}: {value}" for key, value in header.items()]
    lines.append(",".join([*axes, *values]))
    for index, point in enumerate(points):
        row = [f"{value:g}" for value in point] + [f"{values[name][index]:.12g}" for name in values]
        lines.append(",".join(row))
    path = HERE / f"{device}.{corner}.{temperature:g}C.csv.gz"
    path.write_bytes(gzip.compress(("\n".join(lines) + "\n").encode(), mtime=0))


def main():
    for (corner, temperature), scale in MOS_SCALE.items():
        write("sg13_lv_nmos", corner, temperature, MOS_GRID, lambda *point, scale=scale: mos(*point, scale),
              "l_um=um vgs=V vds=V vsb=V id=A/um gm=S/um gds=S/um gmb=S/um vt=V cgg=F/um cgs=F/um cgd=F/um "
              "cdd=F/um css=F/um ft=Hz gm_id=1/V")
    write("npn13G2", "hbt_typ", 27, NPN_GRID, npn,
          "nx=1 vbe=V vce=V ic=A ib=A gm=S gpi=S go=S cpi=F cmu=F ft=Hz beta=1 gm_ic=1/V ccs=F")
    write("rppd", "res_typ", 27, RPPD_GRID, rppd, "w_um=um l_um=um squares=1 r=ohm r_sq=ohm/sq")


if __name__ == "__main__":
    main()
