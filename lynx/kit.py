import os
import re
import shutil
from pathlib import Path
from typing import NamedTuple

KIT = "ihp-sg13g2"
DEFAULT_ROOT = "/opt/pdk"
GRID_NM = 5          # drawing grid
BUILD = Path("build")

MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

# corner libraries and their sections
LIBRARIES = {
    "mos": "cornerMOSlv.lib",
    "hbt": "cornerHBT.lib",
    "res": "cornerRES.lib",
}
SECTIONS = {
    "mos": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
    "hbt": {"typ": "hbt_typ", "bcs": "hbt_bcs", "wcs": "hbt_wcs"},
    "res": {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"},
}


class KitError(Exception):
    pass


class RunFolder(NamedTuple):
    path: Path
    env: dict[str, str]


def clear_output(path: Path | str | None) -> None:
    """Remove a report or view before the step that writes it, so a failed step leaves none behind."""
    if path is None:
        return
    path = Path(path)
    if path.is_dir():
        raise KitError(f"{path}: is a folder, expected a file to write")
    path.unlink(missing_ok=True)


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", DEFAULT_ROOT))


def kit_dir(name: str = KIT) -> Path:
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported, only {KIT!r}")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit folder missing: {path}")
    return path


def kit_file(relative: str, name: str = KIT) -> Path:
    path = kit_dir(name) / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def model_library(group: str, name: str = KIT) -> Path:
    if group not in LIBRARIES:
        raise KitError(f"unknown model group {group!r}, expected one of {sorted(LIBRARIES)}")
    return kit_file(f"{MODELS}/{LIBRARIES[group]}", name)


def section(group: str, corner: str, mismatch: bool = False, name: str = KIT) -> tuple[Path, str]:
    library = model_library(group, name)
    choices = SECTIONS[group]
    if corner not in choices:
        raise KitError(f"unknown {group} corner {corner!r}, expected one of {sorted(choices)}")
    label = choices[corner] + ("_mismatch" if mismatch else "")

    # the section must really be in the file, so a renamed one fails here and not in ngspice
    pattern = re.compile(rf"^\s*\.lib\s+{label}\s*$", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(library.read_text(errors="replace")):
        raise KitError(f"section {label} missing from {library}")
    return library, label


def corner_lines(
    process: str = "tt",
    hbt: str | None = None,
    res: str | None = None,
    mismatch: bool = False,
    name: str = KIT,
) -> list[str]:
    wanted = [("mos", process), ("hbt", hbt), ("res", res)]
    lines = []
    for group, corner in wanted:
        if corner is None:
            continue
        library, label = section(group, corner, mismatch, name)
        lines.append(f".lib {library} {label}")
    return lines


def run_env(name: str = KIT) -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_dir(name).parent)
    env["PDK"] = name
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_folder(run: str, build: Path = BUILD, name: str = KIT) -> RunFolder:
    if not run or "/" in run or run in {".", ".."}:
        raise KitError(f"bad run name {run!r}")
    spiceinit = kit_file(SPICEINIT, name)
    env = run_env(name)

    path = Path(build) / "runs" / run
    path.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, path / ".spiceinit")

    # one thread a run, because the pool already fills every core
    with open(path / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    return RunFolder(path, env)
