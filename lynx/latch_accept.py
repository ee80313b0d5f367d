"""Acceptance of a sense latch design point: its delay bench on the schematic at the hot corners, by signoff sim."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from lynx import design, latch_design, latch_model, latch_study, netlist, ngspice, offsets, textfile

CELL = latch_study.CELL
BENCH = "delay"
CORNERS = ("ff_hot", "ss_hot")
LIMITS = Path("signoff/sense_latch.limits.toml")
FIGURES = ("delay_ps", "delay_rise_ps", "delay_fall_ps")
OUTPUT = "signoff.out"

# values.csv and the run log both give six significant digits
AGREEMENT = 1e-5

NO_FIGURE = re.compile(r"^\s*\w+\s*=\s*failed\b|\bfailed!?\s*$", re.IGNORECASE)


# reasons that come from the set-up, not from the point
SETUP_FAILURES = ("signoff is not on PATH", "signoff sim exit", "signoff sim did not start", "the point cannot be written")


class AcceptanceError(Exception):
    pass


@dataclass
class Corner:
    name: str
    folder: Path
    delay_ps: float | None = None
    delay_rise_ps: float | None = None
    delay_fall_ps: float | None = None
    failed: str | None = None

    @property
    def passed(self) -> bool:
        return self.failed is None and self.delay_ps is not None

    def record(self) -> dict:
        if not self.passed:
            return {"failed": self.failed or "no delay figure", "folder": self.folder.as_posix()}
        return {"delay_ps": self.delay_ps, "delay_rise_ps": self.delay_rise_ps, "delay_fall_ps": self.delay_fall_ps,
                "folder": self.folder.as_posix()}


@dataclass
class Acceptance:
    folder: Path
    command: list[str]
    date: str
    corners: dict[str, Corner] = field(default_factory=dict)

    @property
    def accepted(self) -> bool:
        return bool(self.corners) and all(corner.passed for corner in self.corners.values())

    def reasons(self) -> dict[str, str]:
        return {name: corner.failed or "no delay figure" for name, corner in self.corners.items() if not corner.passed}

    def record(self) -> dict:
        """A table for the design point, one entry a corner, with the verdict and the run."""
        table = {name: corner.record() for name, corner in self.corners.items()}
        table["accepted"] = self.accepted
        # the date stays out, so that the same point gives the same design point file
        table["run"] = " ".join(self.command)
        return table

    def reason(self) -> str:
        return "; ".join(f"{name}: {reason}" for name, reason in self.reasons().items())

    def broken(self) -> str | None:
        """A failure of the set-up rather than of the point, which no other point would escape."""
        for reason in self.reasons().values():
            if reason.startswith(SETUP_FAILURES):
                return reason
        return None


def accept(point: dict, folder: Path, corners=CORNERS, cores: int = 2) -> Acceptance:
    """Write the point, its views and a signoff configuration into folder, run the delay bench at each corner
    and read the figures back. Each call needs a folder of its own, which loses the last call's run."""
    corners = checked_corners(corners)
    if isinstance(cores, bool) or not isinstance(cores, int) or cores < 1:
        raise AcceptanceError(f"cores must be a whole number of 1 or more, not {cores!r}")
    folder = Path(folder)
    out = folder / "sim"
    config = folder / "signoff.toml"
    command = ["signoff", "sim", config.as_posix(), BENCH, "--schematic", "--corner", ",".join(corners),
               "-j", str(cores), "--out", out.as_posix()]
    result = Acceptance(folder, command, datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC"),
                        {name: Corner(name, out / "spec" / BENCH / name) for name in corners})

    # a stale run must never be read as this one
    if out.is_dir() and not out.is_symlink():
        shutil.rmtree(out)
    else:
        out.unlink(missing_ok=True)
    (folder / OUTPUT).unlink(missing_ok=True)

    try:
        write(point, folder)
    except (design.DesignError, latch_design.LatchDesignError, OSError) as error:
        return failed(result, f"the point cannot be written: {error}")

    if shutil.which("signoff") is None:
        return failed(result, "signoff is not on PATH")
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return failed(result, f"signoff sim did not start: {error}")
    (folder / OUTPUT).write_text(done.stdout)

    # signoff sim exits 1 on a missed limit as on a failed run, so each corner is read on its own
    if done.returncode not in (0, 1):
        lines = [line.strip() for line in done.stdout.splitlines() if line.strip()]
        return failed(result, f"signoff sim exit {done.returncode}: {lines[-1] if lines else 'no output'}")
    for corner in result.corners.values():
        read_corner(corner, out, done.stdout)
    return result


def checked_corners(corners) -> tuple[str, ...]:
    corners = tuple(corners)
    if not corners:
        raise AcceptanceError("no corners to run")
    unknown = [name for name in corners if name not in latch_model.CORNERS]
    if unknown:
        raise AcceptanceError(f"unknown corners {', '.join(unknown)}")
    if len(set(corners)) != len(corners):
        raise AcceptanceError(f"a corner is named twice in {', '.join(corners)}")
    return corners


def failed(result: Acceptance, reason: str) -> Acceptance:
    for corner in result.corners.values():
        corner.failed = reason
    return result


# views of the point

def write(point: dict, folder: Path) -> None:
    path = folder / "designs" / f"{CELL}.toml"
    design.check(point, path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(latch_design.dump(point, f"{CELL} design point under acceptance, written by lynx.latch_accept"))
    netlist.write(CELL, root=folder, out=folder)
    (folder / "signoff.toml").write_text(config(folder))


def config(folder: Path) -> str:
    where = folder.resolve()
    lines = [
        "# signoff configuration of a design point under acceptance, written by lynx.latch_accept",
        f'include = "{LIMITS.as_posix()}"',
        f'name = "{CELL}_accept"',
        "",
        "[library]",
        f'cells = ["{CELL}"]',
        f'schematic = "{(where / "cells" / f"{CELL}.spice").as_posix()}"',
        "",
        "[[cell]]",
        f'name = "{CELL}"',
        'ports = "ck inp inn q qb vdd vss"',
        "",
        "[[bench]]",
        f'name = "{BENCH}"',
        f'deck = "{(where / "benches" / f"{BENCH}.sp").as_posix()}"',
    ]
    return "\n".join(lines) + "\n"


# figures

def read_corner(corner: Corner, out: Path, printed: str) -> None:
    log = corner.folder / "run.log"
    try:
        recorded = latch_study.simulated(out, [corner.name], rows=(BENCH,))[corner.name]["delay_ps"]
    except latch_study.StudyError as error:
        reason = why(log, corner.name, printed)
        corner.failed = f"{error}; {reason}" if reason else str(error)
        return
    except offsets.OffsetsError as error:
        corner.failed = str(error)
        return

    try:
        logged = offsets.figures(log, FIGURES)
        error_line = first_error(log, log_lines(log))
    except offsets.OffsetsError as error:
        corner.failed = str(error)
        return
    if error_line:
        corner.failed = f"{error_line}, beside the delay of {recorded:g} ps that signoff recorded"
        return
    missing = [name for name in FIGURES if name not in logged]
    if missing:
        corner.failed = f"{log}: no {', '.join(missing)} beside the delay of {recorded:g} ps that signoff recorded"
        return
    if not abs(logged["delay_ps"] - recorded) <= AGREEMENT * abs(recorded):
        corner.failed = (f"{log}: delay_ps is {logged['delay_ps']:g} ps, but signoff recorded {recorded:g} ps "
                         f"at {corner.name}")
        return

    # q crossing before the clock edge that should set it gives a negative figure
    early = [f"{name} = {logged[name]:g}" for name in FIGURES if not logged[name] > 0]
    if early:
        corner.failed = f"{log}: {', '.join(early)} ps, so q moved before the clock edge"
        return
    corner.delay_ps = recorded
    corner.delay_rise_ps = logged["delay_rise_ps"]
    corner.delay_fall_ps = logged["delay_fall_ps"]


def first_error(log: Path, lines: list[str]) -> str | None:
    for number, line in enumerate(lines, 1):
        if ngspice.ERROR_LINES.search(line) or NO_FIGURE.search(line):
            return f"{log}:{number}: {' '.join(line.split())}"
    return None


def log_lines(log: Path) -> list[str]:
    return textfile.read(log, "run log", "a run log", offsets.OffsetsError).splitlines()


def why(log: Path, corner: str, printed: str) -> str | None:
    """The first line of a run log that tells why a figure is missing, else its delay that signoff left out,
    else signoff's own line for the corner."""
    try:
        lines = log_lines(log)
    except offsets.OffsetsError as error:
        return str(error)
    error_line = first_error(log, lines)
    if error_line:
        return error_line

    # signoff leaves a row out at every corner when one run fails
    for number, line in enumerate(lines, 1):
        if line.split("=")[0].strip() == "delay_ps":
            return f"{log}:{number}: {' '.join(line.split())}, which signoff did not record"
    for line in printed.splitlines():
        if line.startswith(f"{BENCH} {corner}:"):
            return f"signoff: {line.strip()}"
    return None
