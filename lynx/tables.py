"""Device tables from ngspice sweeps of the kit's models."""

import gzip
import hashlib
import io
import math
import multiprocessing
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import TextIO

import numpy as np
import pandas as pd
from spicelib import RawRead

from lynx import __version__, kit, ngspice
from lynx.netlist import MIN_LENGTH, NetlistError, environment, render_template

TABLES = "tables"
TEMPERATURES = (-40.0, 27.0, 125.0)
REFERENCE_TEMPERATURE = 27.0
WIDTH_UM = 1.0
FLOAT_FORMAT = "%.7g"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# rppd drawn minimums, in um
RPPD_MIN_WIDTH = 0.5
RPPD_MIN_LENGTH = 0.5

VERSION_FILES = ("VERSION", "version", "version.txt", ".version")
CHANGELOG = "CHANGELOG.md"
CHANGELOG_ENTRY = re.compile(r"^##\s*\[([^\]]+)\]\s*(?:-\s*(\S+))?", re.MULTILINE)


class TablesError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def values(self) -> np.ndarray:
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 9)

    def __str__(self) -> str:
        return f"{self.start:g} {self.stop:g} {self.step:g}"


@dataclass(frozen=True)
class Grid:
    name: str
    lengths: tuple[float, ...]
    vgs: Sweep
    vds: Sweep
    vsb: tuple[float, ...]
    nx: tuple[int, ...]
    vbe: Sweep
    vce: Sweep
    widths: tuple[float, ...]
    resistor_lengths: tuple[float, ...]
    bias: Sweep


FULL = Grid(
    name="full",
    lengths=(0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.3, 1.6, 2.0),
    vgs=Sweep(0.0, 1.2, 0.025),
    vds=Sweep(0.0, 1.2, 0.05),
    vsb=(0.0, 0.2, 0.4, 0.6),
    nx=(1, 2),
    vbe=Sweep(0.5, 1.0, 0.005),
    vce=Sweep(0.2, 1.5, 0.1),
    widths=(0.5, 1.0, 2.0),
    resistor_lengths=(2.0, 5.0, 10.0),
    bias=Sweep(-0.02, 0.02, 0.01),
)
REDUCED = Grid(
    name="reduced",
    lengths=(0.13, 0.5),
    vgs=Sweep(0.0, 1.2, 0.1),
    vds=Sweep(0.0, 1.2, 0.1),
    vsb=(0.0, 0.4),
    nx=(1,),
    vbe=Sweep(0.5, 1.0, 0.025),
    vce=Sweep(0.2, 1.4, 0.4),
    widths=(0.5, 1.0),
    resistor_lengths=(2.0, 5.0),
    bias=Sweep(-0.02, 0.02, 0.01),
)


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    polarity: str = ""
    model: str = ""


DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", "mos", "n"),
    "sg13_lv_pmos": Device("sg13_lv_pmos", "mos", "p"),
    "npn13G2": Device("npn13G2", "hbt", model="npn13g2_nx_vbic"),
    "rppd": Device("rppd", "res"),
}
CUSTOM = "custom"
REDUCED_CORNERS = {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ"}

# operating-point vectors read from the raw file
MOS_VECTORS = ("ids", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd", "css", "cgsol", "cgdol", "cjs", "cjd")
HBT_VECTORS = ("ic", "ib", "gm", "gpi", "go", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
HBT_CONSTANTS = ("cbeo", "cbco")

COLUMNS = {
    "mos": ("l_um", "vgs", "vds", "vsb", "id", "gm", "gds", "gmb", "vt", "cgg", "cgs", "cgd", "cdd", "css", "ft", "gm_id"),
    "hbt": ("nx", "vbe", "vce", "ic", "ib", "gm", "gpi", "go", "cpi", "cmu", "ft", "beta", "gm_ic", "ccs"),
    "res": ("w_um", "l_um", "squares", "r", "r_sq"),
}
UNITS = {
    "mos": "l_um=um vgs=V vds=V vsb=V id=A/um gm=S/um gds=S/um gmb=S/um vt=V cgg=F/um cgs=F/um cgd=F/um "
    "cdd=F/um css=F/um ft=Hz gm_id=1/V",
    "hbt": "nx=1 vbe=V vce=V ic=A ib=A gm=S gpi=S go=S cpi=F cmu=F ft=Hz beta=1 gm_ic=1/V ccs=F",
    "res": "w_um=um l_um=um squares=1 r=ohm r_sq=ohm/sq",
    "tc": "w_um=um l_um=um r27=ohm tc1=1/K tc2=1/K^2",
}
SOURCES = {
    "mos": "id=ids gm=gm gds=gds gmb=gmb vt=vth cgg=cgg+cgsol+cgdol cgs=cgs+cgsol cgd=cgd+cgdol "
    "cdd=cdd+cgdol+cjd css=css+cgsol+cjs, PSP operating-point vectors, overlap and junction parts added "
    "so that each capacitance is the total seen at the terminals, all divided by the width",
    "hbt": "ic=ic ib=ib gm=gm gpi=gpi go=-go cpi=cbe+cbex+cbeo cmu=cbc+cbcx+cbep+cbco ccs=cbcp, VBIC "
    "operating-point vectors at the internal nodes without the series resistances, isothermal at the "
    "self-heated junction temperature, with the model constants cbeo and cbco from the model card",
    "res": "r from the current through a zero-volt source in series with each resistor, as the chord over "
    "the bias sweep around 0 V, terminal to terminal with the heads included",
}
DERIVED = {
    "mos": "ft=gm/(2*pi*cgg) gm_id=gm/id",
    "hbt": "ft=gm/(2*pi*(cpi+cmu)) beta=ic/ib gm_ic=gm/ic",
    "res": "squares=l/w drawn r_sq=r/squares",
}
GUARDS = {
    "mos": "gm_id is NaN where id is zero or negative, ft is NaN where cgg is zero or negative",
    "hbt": "gm_ic is NaN where ic is zero or negative, beta is NaN where ib is zero or negative, "
    "ft is NaN where cpi+cmu is zero or negative",
}
CAUTIONS = {
    "mos": "PSP's gm is the derivative of the drain terminal current, which besides ids holds gate tunnelling and "
    "gate-induced drain leakage, so gm and gm_id can turn negative where id is below about 1 pA/um",
    "hbt": "gm leaves out the emitter resistance and ft the delay in the series resistances, so at high current "
    "gm_ic reads above the terminal dIc/dVBE and ft above the ft of an ac h21 run, and rows past the kit's stated "
    "range of VBE 0.65 V to 0.96 V and ic under 3 mA per Nx are extrapolation with strong self-heating",
}
PMOS_SIGNS = (
    "magnitudes, vgs=v(s)-v(g) vds=v(s)-v(d) vsb=v(b)-v(s), id is the channel current from source to drain, "
    "gm gds gmb vt as PSP reports them for a pmos, all positive in the operating region"
)


@dataclass(frozen=True)
class Deck:
    device: Device
    corner: str
    temperature: float
    grid: Grid

    @property
    def stem(self) -> str:
        return f"{self.device.name}.{self.corner}.{self.temperature:g}C"

    @property
    def run_name(self) -> str:
        if self.grid.name == REDUCED.name:
            return f"{TABLES}.{REDUCED.name}.{self.stem}"
        return f"{TABLES}.{self.stem}"

    @property
    def file_name(self) -> str:
        return f"{self.stem}.csv.gz"

    @property
    def points(self) -> int:
        grid = self.grid
        if self.device.group == "mos":
            return len(grid.vgs.values()) * len(grid.vds.values())
        if self.device.group == "hbt":
            return len(grid.vbe.values()) * len(grid.vce.values())
        return len(grid.bias.values())


@dataclass
class Context:
    kit_name: str
    kit_version: str
    kit_version_source: str
    kit_models: str
    simulator: str
    generated_by: str


@dataclass
class Result:
    deck: Deck
    path: Path
    points: int
    rows: int
    table: pd.DataFrame | None = None


@dataclass
class Build:
    results: list[Result] = field(default_factory=list)
    tc_paths: list[Path] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)


def number(value: float) -> str:
    return f"{value:g}"


def templates():
    env = environment()
    env.filters["number"] = number
    return env


def kit_version(name: str = kit.KIT) -> tuple[str, str]:
    folder = kit.kit_dir(name)

    for file_name in VERSION_FILES:
        path = folder / file_name
        if path.is_file():
            text = path.read_text(errors="replace").strip()
            if text:
                return text.splitlines()[0].strip(), file_name

    for repository in (folder, folder.parent):
        if (repository / ".git").exists():
            done = subprocess.run(
                ["git", "-C", str(repository), "describe", "--tags", "--always", "--dirty"],
                capture_output=True,
                text=True,
            )
            if done.returncode == 0 and done.stdout.strip():
                return done.stdout.strip(), f"git describe in {repository}"

    # a kit unpacked without its git history keeps only the change log, whose top entry names the release
    changelog = folder / CHANGELOG
    if changelog.is_file():
        found = CHANGELOG_ENTRY.search(changelog.read_text(errors="replace"))
        if found:
            version = found.group(1) + (f" - {found.group(2)}" if found.group(2) else "")
            return version, "change log, top entry"

    looked = ", ".join([*VERSION_FILES, ".git", CHANGELOG])
    raise kit.KitError(f"no kit version found in {folder} (looked for {looked})")


def kit_models(name: str = kit.KIT) -> str:
    folder = kit.kit_dir(name) / "libs.tech" / "ngspice"
    digest = hashlib.sha256()
    files = sorted([*(folder / "models").glob("*.lib"), *(folder / "osdi").glob("*.osdi"), folder / ".spiceinit"])
    for path in files:
        if path.is_file():
            digest.update(path.relative_to(folder).as_posix().encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def ngspice_version() -> str:
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise ngspice.SimulationError("ngspice not found on PATH") from error
    found = re.search(r"\bngspice-(\S+)", done.stdout + done.stderr)
    if not found:
        raise ngspice.SimulationError("ngspice -v printed no version")
    return f"ngspice-{found.group(1)}"


def choose_devices(names: list[str] | None) -> list[Device]:
    if not names:
        return list(DEVICES.values())
    chosen = []
    for name in names:
        if name not in DEVICES:
            raise TablesError(f"unknown device {name!r}, expected one of {sorted(DEVICES)}")
        if DEVICES[name] not in chosen:
            chosen.append(DEVICES[name])
    return chosen


def choose_corners(devices: list[Device], names: list[str] | None, reduced: bool) -> dict[str, list[str]]:
    labels = {group: list(kit.SECTIONS[group].values()) for group in kit.SECTIONS}
    groups = {device.group for device in devices}
    if not names:
        if reduced:
            return {group: [REDUCED_CORNERS[group]] for group in groups}
        return {group: labels[group] for group in groups}

    known = {label: group for group in labels for label in labels[group]}
    chosen: dict[str, list[str]] = {}
    for name in names:
        if name not in known:
            raise TablesError(f"unknown corner {name!r}, expected one of {sorted(known)}")
        if known[name] not in groups:
            raise TablesError(f"corner {name} belongs to none of the devices asked for")
        chosen.setdefault(known[name], [])
        if name not in chosen[known[name]]:
            chosen[known[name]].append(name)
    missing = sorted(groups - set(chosen))
    if missing:
        raise TablesError(f"no corner given for the {', '.join(missing)} devices")
    return chosen


def choose_grid(reduced: bool, lengths: list[float] | None) -> Grid:
    grid = REDUCED if reduced else FULL
    if lengths:
        for length in lengths:
            if not math.isfinite(length) or length < MIN_LENGTH - 1e-9:
                raise TablesError(f"length {length:g} um is under the kit minimum of {MIN_LENGTH} um")
        chosen = tuple(sorted(set(lengths)))
        if chosen != grid.lengths:
            grid = replace(grid, name=CUSTOM, lengths=chosen)
    for width in grid.widths:
        if width < RPPD_MIN_WIDTH:
            raise TablesError(f"rppd width {width:g} um is under {RPPD_MIN_WIDTH} um")
    for length in grid.resistor_lengths:
        if length < RPPD_MIN_LENGTH:
            raise TablesError(f"rppd length {length:g} um is under {RPPD_MIN_LENGTH} um")
    return grid


def plan(
    devices: list[str] | None = None,
    corners: list[str] | None = None,
    temperatures: list[float] | None = None,
    lengths: list[float] | None = None,
    reduced: bool = False,
) -> list[Deck]:
    chosen = choose_devices(devices)
    sections = choose_corners(chosen, corners, reduced)
    grid = choose_grid(reduced, lengths)
    if temperatures:
        for temperature in temperatures:
            if not math.isfinite(temperature):
                raise TablesError(f"temperature {temperature} is not a number")
        temperatures = sorted(set(temperatures))
    else:
        temperatures = [REFERENCE_TEMPERATURE] if reduced else list(TEMPERATURES)

    return [
        Deck(device, corner, float(temperature), grid)
        for device in chosen
        for corner in sections[device.group]
        for temperature in temperatures
    ]


def corner_lines(deck: Deck, kit_name: str) -> list[str]:
    short = {label: key for key, label in kit.SECTIONS[deck.device.group].items()}[deck.corner]
    choices = {"process": None, "hbt": None, "res": None}
    choices["process" if deck.device.group == "mos" else deck.device.group] = short
    return kit.corner_lines(**choices, name=kit_name)


def mos_instances(grid: Grid) -> list[tuple[str, float, int]]:
    return [
        (f"m{index}_{bulk}", length, bulk)
        for index, length in enumerate(grid.lengths)
        for bulk in range(len(grid.vsb))
    ]


def hbt_instances(grid: Grid) -> list[tuple[str, int]]:
    return [(f"q{nx}", nx) for nx in grid.nx]


def res_instances(grid: Grid) -> list[tuple[str, float, float]]:
    return [
        (f"r{index}_{part}", width, length)
        for index, width in enumerate(grid.widths)
        for part, length in enumerate(grid.resistor_lengths)
    ]


def render(deck: Deck, kit_name: str = kit.KIT) -> str:
    grid = deck.grid
    group = deck.device.group
    values = {
        "device": deck.device.name,
        "corner": deck.corner,
        "temperature": deck.temperature,
        "corner_lines": corner_lines(deck, kit_name),
    }
    if group == "mos":
        values |= {
            "polarity": deck.device.polarity,
            "width": WIDTH_UM,
            "vsb_values": list(enumerate(grid.vsb)),
            "instances": mos_instances(grid),
            "quantities": MOS_VECTORS,
            "vgs": str(grid.vgs),
            "vds": str(grid.vds),
        }
    elif group == "hbt":
        values |= {
            "instances": hbt_instances(grid),
            "quantities": HBT_VECTORS,
            "constants": HBT_CONSTANTS,
            "model": deck.device.model,
            "vbe": str(grid.vbe),
            "vce": str(grid.vce),
        }
    else:
        values |= {"instances": res_instances(grid), "bias": str(grid.bias)}
    try:
        return render_template(templates(), f"{TABLES}/{group}.sp.j2", values)
    except NetlistError as error:
        raise TablesError(str(error)) from error


def trace_key(name: str) -> str:
    name = name.lower()
    found = re.fullmatch(r"[iv]\((@.*)\)", name)
    return found.group(1) if found else name


def read_raw(path: Path, points: int) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise ngspice.SimulationError(f"raw file missing: {path}")
    with open(path, "rb") as handle:
        start = handle.read(1 << 20)
    if b"\nBinary:\n" not in start:
        raise ngspice.SimulationError(f"raw file has no binary data section: {path}")

    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        found = int(raw.get_raw_property("No. Points"))
        vectors = {
            trace_key(name): np.array(raw.get_trace(name).get_wave(), dtype=float) for name in raw.get_trace_names()
        }
    except Exception as error:
        raise ngspice.SimulationError(f"raw file unreadable: {path}: {error}") from error
    if found < 1 or {len(values) for values in vectors.values()} != {found}:
        raise ngspice.SimulationError(f"raw file holds no complete data: {path}")
    if found != points:
        raise ngspice.SimulationError(f"raw file holds {found} points, the sweep has {points}: {path}")
    return vectors


# ngspice.run reads its raw file one trace at a time, which for the 731 traces of a MOS deck holds 5 GB,
# so the tables read the raw file in one pass of their own
def simulate(job: ngspice.Job, build: Path, kit_name: str = kit.KIT) -> tuple[Path, str]:
    return ngspice.execute(job, build, kit_name=kit_name)


def vector(vectors: dict[str, np.ndarray], name: str, path: Path) -> np.ndarray:
    key = name.lower()
    if key not in vectors:
        raise ngspice.SimulationError(f"vector {name} missing from {path}")
    return vectors[key]


def on_grid(values: np.ndarray, grid: np.ndarray, name: str, path: Path) -> np.ndarray:
    rounded = np.round(values, 9) + 0.0
    if not np.all(np.isin(rounded, grid)) or len(np.unique(rounded)) != len(grid):
        raise ngspice.SimulationError(f"{name} in {path} does not follow the grid {grid[0]:g} to {grid[-1]:g}")
    return rounded


def ratio(numerator: np.ndarray, denominator: np.ndarray) -> np.ndarray:
    result = np.full_like(numerator, np.nan, dtype=float)
    good = denominator > 0
    result[good] = numerator[good] / denominator[good]
    return result


def mos_table(deck: Deck, vectors: dict[str, np.ndarray], path: Path) -> pd.DataFrame:
    grid = deck.grid
    sign = 1.0 if deck.device.polarity == "n" else -1.0
    vgs = on_grid(sign * vector(vectors, "v(g)", path), grid.vgs.values(), "vgs", path)
    vds = on_grid(sign * vector(vectors, "v(d)", path), grid.vds.values(), "vds", path)

    frames = []
    for instance, length, bulk in mos_instances(grid):
        def read(quantity: str) -> np.ndarray:
            return vector(vectors, f"@n.x{instance}.n{deck.device.name}[{quantity}]", path)

        gm = read("gm") / WIDTH_UM
        ids = read("ids") / WIDTH_UM
        cgg = (read("cgg") + read("cgsol") + read("cgdol")) / WIDTH_UM
        frame = pd.DataFrame(
            {
                "l_um": length,
                "vgs": vgs,
                "vds": vds,
                "vsb": grid.vsb[bulk],
                "id": ids,
                "gm": gm,
                "gds": read("gds") / WIDTH_UM,
                "gmb": read("gmb") / WIDTH_UM,
                "vt": read("vth"),
                "cgg": cgg,
                "cgs": (read("cgs") + read("cgsol")) / WIDTH_UM,
                "cgd": (read("cgd") + read("cgdol")) / WIDTH_UM,
                "cdd": (read("cdd") + read("cgdol") + read("cjd")) / WIDTH_UM,
                "css": (read("css") + read("cgsol") + read("cjs")) / WIDTH_UM,
                "ft": ratio(gm, 2 * np.pi * cgg),
                "gm_id": ratio(gm, ids),
            }
        )
        frames.append(frame.sort_values(["vds", "vgs"], kind="stable"))
    return pd.concat(frames, ignore_index=True)[list(COLUMNS["mos"])]


def hbt_constants(log: str, deck: Deck, path: Path) -> dict[tuple[str, str], float]:
    found = {}
    for instance, _ in hbt_instances(deck.grid):
        for constant in HBT_CONSTANTS:
            name = re.escape(f"@x{instance}:{deck.device.model}[{constant}]")
            match = re.search(rf"^{name}\s*=\s*({NUMBER})\s*$", log, re.IGNORECASE | re.MULTILINE)
            if not match:
                raise ngspice.SimulationError(f"{constant} of x{instance} missing from {path}")
            found[instance, constant] = float(match.group(1))
    return found


def junction_rise(deck: Deck, vectors: dict[str, np.ndarray], path: Path) -> dict[str, str]:
    peaks = []
    for instance, nx in hbt_instances(deck.grid):
        rise = vector(vectors, f"v(x{instance}.t)", path)
        worst = int(np.argmax(rise))
        peaks.append((rise[worst], nx, vectors["v(b)"][worst], vectors["v(c)"][worst]))
    rise, nx, vbe, vce = max(peaks)
    return {"self_heating_max_k": f"{rise:.4g} at nx {nx}, vbe {vbe:.4g}, vce {vce:.4g}, from the thermal node"}


def hbt_table(deck: Deck, vectors: dict[str, np.ndarray], path: Path, constants: dict) -> pd.DataFrame:
    grid = deck.grid
    vbe = on_grid(vector(vectors, "v(b)", path), grid.vbe.values(), "vbe", path)
    vce = on_grid(vector(vectors, "v(c)", path), grid.vce.values(), "vce", path)

    frames = []
    for instance, nx in hbt_instances(grid):
        def read(quantity: str) -> np.ndarray:
            return vector(vectors, f"@q.x{instance}.q{deck.device.name}[{quantity}]", path)

        ic, ib, gm = read("ic"), read("ib"), read("gm")
        cpi = read("cbe") + read("cbex") + constants[instance, "cbeo"]
        cmu = read("cbc") + read("cbcx") + read("cbep") + constants[instance, "cbco"]
        frame = pd.DataFrame(
            {
                "nx": nx,
                "vbe": vbe,
                "vce": vce,
                "ic": ic,
                "ib": ib,
                "gm": gm,
                "gpi": read("gpi"),
                # ngspice's VBIC go is the derivative by vbc, so the output conductance is its negative
                "go": -read("go"),
                "cpi": cpi,
                "cmu": cmu,
                "ft": ratio(gm, 2 * np.pi * (cpi + cmu)),
                "beta": ratio(ic, ib),
                "gm_ic": ratio(gm, ic),
                "ccs": read("cbcp"),
            }
        )
        frames.append(frame.sort_values(["vce", "vbe"], kind="stable"))
    return pd.concat(frames, ignore_index=True)[list(COLUMNS["hbt"])]


def res_table(deck: Deck, vectors: dict[str, np.ndarray], path: Path) -> pd.DataFrame:
    bias = on_grid(vector(vectors, "v(p)", path), deck.grid.bias.values(), "bias", path)
    low, high = np.argmin(bias), np.argmax(bias)

    rows = []
    for instance, width, length in res_instances(deck.grid):
        current = vector(vectors, f"i(vm{instance})", path)
        step = current[high] - current[low]
        if step <= 0:
            raise ngspice.SimulationError(f"no current through vm{instance} in {path}")
        resistance = (bias[high] - bias[low]) / step
        squares = length / width
        rows.append({"w_um": width, "l_um": length, "squares": squares, "r": resistance, "r_sq": resistance / squares})
    return pd.DataFrame(rows, columns=list(COLUMNS["res"]))


def grid_header(deck: Deck) -> dict[str, str]:
    grid = deck.grid
    if deck.device.group == "mos":
        return {
            "grid": grid.name,
            "l_um": " ".join(number(length) for length in grid.lengths),
            "w_um": f"{WIDTH_UM:g}, one finger, values divided by the width",
            "vgs": f"{grid.vgs.start:g} to {grid.vgs.stop:g} step {grid.vgs.step:g}",
            "vds": f"{grid.vds.start:g} to {grid.vds.stop:g} step {grid.vds.step:g}",
            "vsb": " ".join(number(value) for value in grid.vsb),
        }
    if deck.device.group == "hbt":
        return {
            "grid": grid.name,
            "nx": " ".join(str(nx) for nx in grid.nx),
            "vbe": f"{grid.vbe.start:g} to {grid.vbe.stop:g} step {grid.vbe.step:g}",
            "vce": f"{grid.vce.start:g} to {grid.vce.stop:g} step {grid.vce.step:g}",
            "terminals": "emitter and substrate at 0 V",
        }
    return {
        "grid": grid.name,
        "w_um": " ".join(number(width) for width in grid.widths),
        "l_um": " ".join(number(length) for length in grid.resistor_lengths),
        "bias": f"{grid.bias.start:g} to {grid.bias.stop:g} step {grid.bias.step:g}, body at 0 V",
    }


def header(deck: Deck, context: Context) -> dict[str, str]:
    group = deck.device.group
    lines = {
        "generated_by": context.generated_by,
        "kit": context.kit_name,
        "kit_version": context.kit_version,
        "kit_version_source": context.kit_version_source,
        "kit_models_sha256": context.kit_models,
        "device": deck.device.name,
        "corner": deck.corner,
        "temperature_c": number(deck.temperature),
        **grid_header(deck),
        "ngspice": context.simulator,
        "lynx_version": __version__,
        "units": UNITS[group],
        "sources": SOURCES[group],
        "derived": DERIVED[group],
    }
    if group in GUARDS:
        lines["nan"] = GUARDS[group]
    if group in CAUTIONS:
        lines["caution"] = CAUTIONS[group]
    if deck.device.polarity == "p":
        lines["sign_convention"] = PMOS_SIGNS
    return lines


def write_table(path: Path, lines: dict[str, str], table: pd.DataFrame) -> None:
    for key, value in lines.items():
        if not re.fullmatch(r"\w+", key) or "\n" in str(value):
            raise TablesError(f"header line {key!r} cannot be written to {path}")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")

    # no time stamp and no file name in the gzip header, so equal tables give equal files
    with open(partial, "wb") as handle:
        with gzip.GzipFile(filename="", mode="wb", fileobj=handle, compresslevel=6, mtime=0) as packed:
            with io.TextIOWrapper(packed, encoding="utf-8", newline="\n") as text:
                for key, value in lines.items():
                    text.write(f"# {key}: {value}\n")
                table.to_csv(text, index=False, float_format=FLOAT_FORMAT, lineterminator="\n")
    partial.replace(path)


def read_table(path: Path) -> tuple[dict[str, str], pd.DataFrame]:
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"table missing: {path}")
    try:
        with gzip.open(path, "rt", encoding="utf-8") as text:
            lines = {}
            count = 0
            for line in text:
                if not line.startswith("#"):
                    break
                key, colon, value = line[1:].strip().partition(":")
                if not colon or not key:
                    raise TablesError(f"{path}: header line {count + 1} is not '# key: value'")
                lines[key.strip()] = value.strip()
                count += 1
        table = pd.read_csv(path, compression="gzip", skiprows=count)
    except (OSError, EOFError, UnicodeDecodeError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise TablesError(f"table unreadable: {path}: {error}") from error
    return lines, table


def tc_fit(temperatures: np.ndarray, resistances: np.ndarray) -> tuple[float, float, float]:
    reference = np.isclose(temperatures, REFERENCE_TEMPERATURE)
    if not reference.any():
        raise TablesError(f"a temperature coefficient fit needs {REFERENCE_TEMPERATURE:g} C")
    r27 = float(resistances[reference][0])
    delta = temperatures - REFERENCE_TEMPERATURE
    matrix = np.column_stack([delta, delta**2])
    (tc1, tc2), *_ = np.linalg.lstsq(matrix, resistances / r27 - 1, rcond=None)
    return r27, float(tc1), float(tc2)


def write_tc(results: list[Result], corner: str, context: Context, folder: Path) -> Path:
    chosen = sorted((result for result in results if result.deck.corner == corner), key=lambda r: r.deck.temperature)
    temperatures = np.array([result.deck.temperature for result in chosen])
    deck = chosen[0].deck

    rows = []
    for index, row in chosen[0].table.iterrows():
        resistances = np.array([result.table.loc[index, "r"] for result in chosen])
        r27, tc1, tc2 = tc_fit(temperatures, resistances)
        rows.append({"w_um": row["w_um"], "l_um": row["l_um"], "r27": r27, "tc1": tc1, "tc2": tc2})

    lines = header(deck, context)
    for key in ("temperature_c", "sources", "derived", "units"):
        lines.pop(key)
    lines["temperatures_c"] = " ".join(number(value) for value in temperatures)
    lines["units"] = UNITS["tc"]
    lines["fit"] = (
        f"R(T) = r27 (1 + tc1 dT + tc2 dT^2) with dT = T - {REFERENCE_TEMPERATURE:g} C, r27 from the "
        f"{REFERENCE_TEMPERATURE:g} C table, tc1 and tc2 by least squares over the temperatures, exact for three"
    )
    path = folder / f"{deck.device.name}.{corner}.tc.csv.gz"
    write_table(path, lines, pd.DataFrame(rows, columns=["w_um", "l_um", "r27", "tc1", "tc2"]))
    return path


def tables_folder(build: Path, grid: Grid) -> Path:
    # a reduced set goes to its own folder, so that it never stands in for a full table of the same name
    folder = Path(build) / TABLES
    return folder / grid.name if grid.name == REDUCED.name else folder


def make_context(kit_name: str, generated_by: str) -> Context:
    version, source = kit_version(kit_name)
    return Context(kit_name, version, source, kit_models(kit_name), ngspice_version(), generated_by)


def run_deck(deck: Deck, context: Context, build: Path) -> Result:
    job = ngspice.Job(deck.run_name, render(deck, context.kit_name))
    folder, log = simulate(job, build, context.kit_name)
    raw = folder / ngspice.RAW
    vectors = read_raw(raw, deck.points)

    group = deck.device.group
    lines = header(deck, context)
    if group == "mos":
        table = mos_table(deck, vectors, raw)
    elif group == "hbt":
        table = hbt_table(deck, vectors, raw, hbt_constants(log, deck, folder / ngspice.LOG))
        lines |= junction_rise(deck, vectors, raw)
    else:
        table = res_table(deck, vectors, raw)

    path = tables_folder(build, deck.grid) / deck.file_name
    write_table(path, lines, table)
    return Result(deck, path, deck.points, len(table), table if group == "res" else None)


def run_decks(
    decks: list[Deck],
    context: Context,
    build: Path = kit.BUILD,
    workers: int | None = None,
    progress: TextIO | None = None,
) -> list[Result]:
    if len(decks) > ngspice.MAX_RUNS:
        raise ngspice.SimulationError(f"{len(decks)} runs asked for, the limit is {ngspice.MAX_RUNS}")
    total = len(decks)
    results = []
    stream = progress or sys.stderr

    # worker processes rather than threads, since writing a table is Python work that would queue on one lock
    spawn = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers or ngspice.cores(), mp_context=spawn) as pool:
        pending = [pool.submit(run_deck, deck, context, Path(build)) for deck in decks]
        try:
            for future in as_completed(pending):
                results.append(future.result())
                print(f"\rtables: {len(results)}/{total} decks", end="", file=stream, flush=True)
        finally:
            for future in pending:
                future.cancel()
            print(file=stream, flush=True)
    order = {deck: index for index, deck in enumerate(decks)}
    return sorted(results, key=lambda result: order[result.deck])


def build(
    devices: list[str] | None = None,
    corners: list[str] | None = None,
    temperatures: list[float] | None = None,
    lengths: list[float] | None = None,
    reduced: bool = False,
    kit_name: str = kit.KIT,
    build_folder: Path = kit.BUILD,
    workers: int | None = None,
    generated_by: str = "lynx tables",
    progress: TextIO | None = None,
) -> Build:
    kit.kit_dir(kit_name)
    decks = plan(devices, corners, temperatures, lengths, reduced)
    context = make_context(kit_name, generated_by)
    done = Build(run_decks(decks, context, build_folder, workers, progress))

    resistors = [result for result in done.results if result.deck.device.group == "res"]
    for corner in sorted({result.deck.corner for result in resistors}):
        temperatures_done = {result.deck.temperature for result in resistors if result.deck.corner == corner}
        if REFERENCE_TEMPERATURE in temperatures_done and len(temperatures_done) >= 3:
            folder = tables_folder(build_folder, resistors[0].deck.grid)
            done.tc_paths.append(write_tc(resistors, corner, context, folder))
        else:
            done.notes.append(
                f"{DEVICES['rppd'].name} {corner}: no temperature coefficients, "
                f"they need {REFERENCE_TEMPERATURE:g} C and two more temperatures"
            )
    return done


def peak_memory_mb() -> tuple[float, float]:
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    return own, children


def bench_lines(done: Build, seconds: float, workers: int) -> list[str]:
    own, children = peak_memory_mb()
    points = sum(result.points for result in done.results)
    rows = sum(result.rows for result in done.results)
    return [
        f"decks: {len(done.results)}",
        f"sweep points: {points}",
        f"table rows: {rows}",
        f"wall time: {seconds:.1f} s",
        f"peak memory: {own:.0f} MB in lynx, {children:.0f} MB in the largest worker or ngspice run",
        f"cores: {ngspice.cores()}, workers: {workers}",
    ]


def timed_build(**options) -> tuple[Build, float]:
    start = time.perf_counter()
    done = build(**options)
    return done, time.perf_counter() - start
