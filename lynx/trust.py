"""How far the sense latch's predictions can be trusted: predicted against signed-off figures at every corner."""

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lynx import design, latch_calibrate, latch_model, latch_size, lookup, numbers, offsets, textfile

DESIGN = Path("designs/sense_latch.toml")
FIRST_CUT = Path("designs/first_cut.toml")
RECORD = Path("reports/first_cut_signoff.toml")
FOLDER = Path("build/signoff/sense_latch")
TABLES = Path("build/tables")
OUT = Path("doc/sense_latch_trust.rst")

# signoff writes the figures of a run on the extracted netlist under this netlist name
EXTRACTED = "layout"

# the one place of a row judged once for the whole block, such as the layout's area
EVERY_CORNER = "every corner"

# statuses of a check in report.json that fail the run
FAILED = ("fail", "error")

BARE_KEY = re.compile(r"[A-Za-z0-9_-]+")

UNPREDICTED = "not predicted by the models"
NO_FIGURE = "no figure in the run"


class TrustError(Exception):
    pass


# specification

@dataclass
class Row:
    name: str
    about: str
    unit: str
    corners: tuple[str, ...]
    maximum: float | None = None
    minimum: float | None = None
    samples: int | None = None

    @property
    def figure(self) -> str | None:
        """The models' figure of the row, None where they predict none."""
        return latch_model.ROWS.get(self.name)

    def met(self, value: float) -> bool:
        return ((self.maximum is None or value <= self.maximum)
                and (self.minimum is None or value >= self.minimum))

    def limit(self) -> str:
        bounds = []
        if self.minimum is not None:
            bounds.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            bounds.append(f"at most {self.maximum:g}")
        return " and ".join(bounds)

    def excess(self, value: float) -> float:
        """How far a figure lies towards or past the row's bound, greater for worse."""
        return -value if self.maximum is None else value


def read_toml(path: Path, name: str) -> dict:
    text = textfile.read(path, name, f"a {name}", TrustError)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TrustError(f"{path}: {error}") from None


def bound(row: dict, key: str, path: Path) -> float | None:
    if key not in row:
        return None
    return numbers.number(str(row[key]), f"{path}: row {row['name']}", TrustError, key)


def read_rows(path: Path) -> list[Row]:
    limits = read_toml(path, "limits file")
    corners = tuple(corner.get("name") for corner in limits.get("corner", []))
    if not corners or not all(isinstance(corner, str) and corner for corner in corners):
        raise TrustError(f"{path}: no named [[corner]] entries")
    rows = []
    for entry in limits.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name or not isinstance(entry.get("figure"), str):
            raise TrustError(f"{path}: a [[spec]] row without a name or a figure")
        if "min" not in entry and "max" not in entry:
            raise TrustError(f"{path}: row {name} has no limit")
        cell_figure = entry["figure"].endswith(".area_um2")
        row_corners = (EVERY_CORNER,) if cell_figure else tuple(entry.get("corners", corners))
        unknown = [corner for corner in row_corners if corner not in corners and corner != EVERY_CORNER]
        if unknown:
            raise TrustError(f"{path}: row {name} names the corners {', '.join(unknown)}, which are not listed")
        samples = entry.get("samples")
        if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 2):
            raise TrustError(f"{path}: row {name} has samples = {samples!r}, not a count of 2 or more")
        rows.append(Row(name, entry.get("about", name), entry.get("unit", ""), row_corners,
                        bound(entry, "max", path), bound(entry, "min", path), samples))
    if not rows:
        raise TrustError(f"{path}: no [[spec]] rows")
    return rows


# signed-off figures

@dataclass
class Run:
    """Each row's figure at each of its corners, and the places where the run gave none."""
    folder: Path
    verdict: str
    checks: dict[str, str]
    name: str = ""
    failures: dict[str, str] = field(default_factory=dict)
    figures: dict[str, dict[str, float]] = field(default_factory=dict)
    missing: dict[str, list[str]] = field(default_factory=dict)

    def gaps(self) -> list[str]:
        return [f"{row} at {corner}" for row, corners in self.missing.items() for corner in corners]


def read_report(folder: Path) -> tuple[str, dict[str, str], dict[str, str]]:
    """The run's verdict, the status of each check, and what failed in each failed check, from report.json."""
    path = folder / "report.json"
    text = textfile.read(path, "signoff report", "a signoff report", TrustError)
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise TrustError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(verdict, str) or not verdict:
        raise TrustError(f"{path}: no verdict, so the run did not finish")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not all(isinstance(check, dict) and isinstance(check.get("status"), str)
                                               for check in checks.values()):
        raise TrustError(f"{path}: no checks with their status")
    if "spec" not in checks:
        raise TrustError(f"{path}: no spec check, so the run measured no row")
    failures = {}
    for name, check in checks.items():
        if check["status"] in FAILED:
            items = [item for item in check.get("items", []) if isinstance(item, dict)
                     and item.get("status") in FAILED]
            failures[name] = "; ".join(f"{item.get('name', '?')}: {item.get('text', '')}" for item in items)
    return verdict, {name: check["status"] for name, check in checks.items()}, failures


def place(row: Row, where: str, path: Path) -> str:
    """The corner of a line of values.csv, with a sigma's sample count held to the row's."""
    if row.corners == (EVERY_CORNER,):
        return EVERY_CORNER
    if row.samples is None:
        return where
    sigma = offsets.SIGMA_WHERE.fullmatch(where)
    if not sigma:
        raise TrustError(f"{path}: {row.name} at {where!r} is no sigma over samples")
    if int(sigma.group(2)) != row.samples:
        raise TrustError(f"{path}: {row.name} at {sigma.group(1)} is a sigma of {sigma.group(2)} samples, "
                         f"the row asks {row.samples}")
    return sigma.group(1)


def read_run(folder: Path, rows: list[Row]) -> Run:
    """The figures of a signoff run on the extracted netlist; a row or corner without one is listed missing."""
    verdict, checks, failures = read_report(folder)
    path = folder / "spec" / "values.csv"
    try:
        lines = offsets.read_values(path)
    except offsets.OffsetsError as error:
        raise TrustError(str(error)) from None
    by_name = {row.name: row for row in rows}
    run = Run(folder, verdict, checks, failures=failures, figures={row.name: {} for row in rows})
    for line in lines:
        row = by_name.get(line["row"])
        if row is None:
            continue
        if line["netlist"] != EXTRACTED:
            raise TrustError(f"{path}: {row.name} at {line['where']} is from the {line['netlist']} netlist, "
                             f"not the extracted one")
        corner = place(row, line["where"], path)
        if corner not in row.corners:
            raise TrustError(f"{path}: {row.name} at {corner}, a corner the row does not list")
        if corner in run.figures[row.name]:
            raise TrustError(f"{path}: {row.name} at {corner} is given twice")
        run.figures[row.name][corner] = line["value"]
    for row in rows:
        absent = [corner for corner in row.corners if corner not in run.figures[row.name]]
        if absent:
            run.missing[row.name] = absent
    return run


def complete_run(folder: Path, rows: list[Row]) -> Run:
    run = read_run(folder, rows)
    if run.missing:
        raise TrustError(f"{folder / 'spec' / 'values.csv'}: no figure for {', '.join(run.gaps())}")
    return run


# the first cut's record

def key(name: str) -> str:
    return name if BARE_KEY.fullmatch(name) else json.dumps(name)


def record_text(run: Run, rows: list[Row], source: str, command: str) -> str:
    checks = ", ".join(f"{key(name)} = {json.dumps(status)}" for name, status in run.checks.items())
    lines = [f"# Generated by {command} from {run.folder.as_posix()} ({source}); do not edit",
             f"run = {json.dumps(source)}",
             f"verdict = {json.dumps(run.verdict)}",
             f"checks = {{ {checks} }}"]
    if run.failures:
        failed = ", ".join(f"{key(name)} = {json.dumps(text)}" for name, text in run.failures.items())
        lines.append(f"failed = {{ {failed} }}")
    for row in rows:
        lines += ["", f"[{row.name}]", f"unit = {json.dumps(row.unit)}"]
        for corner in row.corners:
            if corner in run.figures[row.name]:
                lines.append(f"{key(corner)} = {run.figures[row.name][corner]!r}")
        if row.name in run.missing:
            lines.append(f"missing = {json.dumps(run.missing[row.name])}")
    lines.append("")
    return "\n".join(lines)


def read_record(path: Path, rows: list[Row]) -> Run:
    """The first cut's signed-off figures; a corner may only lack its figure where the record lists it missing."""
    table = read_toml(path, "first cut's record")
    if not isinstance(table.get("run"), str) or not table["run"]:
        raise TrustError(f"{path}: no run named")
    if not isinstance(table.get("verdict"), str):
        raise TrustError(f"{path}: no verdict")
    checks = table.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), str):
        raise TrustError(f"{path}: no checks with the status of the spec check")
    failures = table.get("failed", {})
    if not isinstance(failures, dict) or not all(isinstance(text, str) for text in failures.values()):
        raise TrustError(f"{path}: failed must name each failed check with what failed")
    run = Run(path, table["verdict"], checks, table["run"], failures)
    extra = [name for name in table if name not in {"run", "verdict", "checks", "failed", *(row.name for row in rows)}]
    if extra:
        raise TrustError(f"{path}: {', '.join(extra)} is no row of the limits")
    for row in rows:
        entry = table.get(row.name)
        if not isinstance(entry, dict):
            raise TrustError(f"{path}: no [{row.name}] table, so the record does not match the limits")
        missing = entry.get("missing", [])
        if not isinstance(missing, list) or not all(corner in row.corners for corner in missing):
            raise TrustError(f"{path}: [{row.name}] missing must list corners of the row, not {missing!r}")
        if entry.get("unit") != row.unit:
            raise TrustError(f"{path}: [{row.name}] is in {entry.get('unit')!r}, the limits give {row.unit!r}")
        known = {"unit", "missing", *row.corners}
        extra = [name for name in entry if name not in known]
        if extra:
            raise TrustError(f"{path}: [{row.name}] has {', '.join(extra)}, which are not corners of the row")
        run.figures[row.name] = {}
        for corner in row.corners:
            value = entry.get(corner)
            if corner in missing:
                if value is not None:
                    raise TrustError(f"{path}: [{row.name}] {corner} has a figure and is listed missing")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrustError(f"{path}: [{row.name}] {corner} is {value!r}, neither a figure nor listed missing")
            run.figures[row.name][corner] = float(value)
        if missing:
            run.missing[row.name] = list(missing)
    return run


# predictions

@dataclass
class Predicted:
    """The models' figure of each row at each corner, the sizer's margins, where the figures come from and
    the calibration they were made with."""
    figures: dict[str, dict[str, float]]
    margins: dict[str, float]
    source: str
    calibration: str


def table_of(value, path: Path, name: str) -> dict:
    if not isinstance(value, dict):
        raise TrustError(f"{path}: {name} is no table")
    return value


def figure_of(table: dict, key: str, path: Path, name: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TrustError(f"{path}: {name} {key} is {value!r}, not a positive figure")
    return float(value)


def per_row(by_corner: dict[str, dict[str, float]], rows: list[Row], path: Path, name: str) -> dict:
    """The predicted figures by row and corner; area is one figure, the same at every corner."""
    found = {}
    for row in rows:
        if row.figure is None:
            continue
        if row.corners == (EVERY_CORNER,):
            values = {corner: figures[row.figure] for corner, figures in by_corner.items()}
            if len(set(values.values())) != 1:
                raise TrustError(f"{path}: {name} {row.figure} differs between corners ({values})")
            found[row.name] = {EVERY_CORNER: next(iter(values.values()))}
        else:
            found[row.name] = {corner: by_corner[corner][row.figure] for corner in row.corners}
    return found


def from_sizer(sizer: dict, rows: list[Row], corners: tuple[str, ...], path: Path) -> Predicted:
    predicted = table_of(sizer.get("predicted"), path, "[sizer] predicted")
    margins = table_of(sizer.get("margins"), path, "[sizer] margins")
    missing = [corner for corner in corners if corner not in predicted]
    if missing:
        raise TrustError(f"{path}: [sizer] predicted has no {', '.join(missing)}")
    wanted = [row.figure for row in rows if row.figure]
    by_corner = {}
    for corner in corners:
        figures = table_of(predicted[corner], path, f"[sizer] predicted {corner}")
        by_corner[corner] = {figure: figure_of(figures, figure, path, f"[sizer] predicted {corner}")
                             for figure in wanted}
    found = {figure: figure_of(margins, figure, path, "[sizer] margins") for figure in wanted}
    calibration = sizer.get("calibration")
    if not isinstance(calibration, str) or not calibration:
        raise TrustError(f"{path}: [sizer] names no calibration")
    return Predicted(per_row(by_corner, rows, path, "[sizer] predicted"), found,
                     "lynx size latch, as its [sizer] table records", calibration)


def from_models(path: Path, rows: list[Row], corners: tuple[str, ...], tables: Path, calibration_path: Path,
                margins_path: Path) -> Predicted:
    """The figures that lynx size latch --predict gives, calibrated as the sizer's own, with its margins."""
    try:
        point = latch_model.read_point(path)
        calibration, calibrated = latch_calibrate.load(calibration_path)
        margins = latch_size.read_margins(margins_path, calibrated,
                                          f"{calibration_path.as_posix()} ({calibration.run})")
        predictions = latch_model.predict(point, lookup.Tables(tables), corners=corners, calibration=calibration)
        digest = latch_size.tables_hash(tables)
    except (latch_model.ModelError, latch_calibrate.CalibrationError, latch_size.SizeError, lookup.TableError,
            design.DesignError) as error:
        raise TrustError(str(error)) from None
    wanted = [row.figure for row in rows if row.figure]
    found = {figure: latch_size.factor(margins, figure) for figure in wanted}
    by_corner = {corner: predictions[corner].figures for corner in corners}
    return Predicted(per_row(by_corner, rows, path, "the models'"), found,
                     f"the models of lynx size latch --predict, run here on the tables in ``{tables.as_posix()}`` "
                     f"(hash {digest})", calibration.run)


def predicted(path: Path, rows: list[Row], tables: Path = TABLES,
              calibration_path: Path = latch_size.CALIBRATION, margins_path: Path = latch_size.MARGINS) -> Predicted:
    """The sizer's own figures where the point has a [sizer] table; a point sized otherwise, such as the
    first cut, is predicted by the models here."""
    try:
        point = design.load(path)
    except design.DesignError as error:
        raise TrustError(str(error)) from None
    corners = tuple(dict.fromkeys(corner for row in rows for corner in row.corners if corner != EVERY_CORNER))
    if "sizer" in point:
        return from_sizer(table_of(point["sizer"], path, "[sizer]"), rows, corners, path)
    return from_models(path, rows, corners, tables, calibration_path, margins_path)


# the table

def shown(value: float, row: Row | None = None) -> str:
    """Three significant figures, or more above 1000, without an exponent; more places for a figure that
    misses its row's limit but would round onto it."""
    if value == 0:
        return "0"
    places = max(0, 2 - math.floor(math.log10(abs(value))))
    while row is not None and not row.met(value) and row.met(round(value, places)) and places < 9:
        places += 1
    return f"{value:.{places}f}"


def ratio_text(value: float, margin: float | None = None) -> str:
    """Two decimals, or as many more as it takes to show a ratio that lies past its margin as past it."""
    places = 2
    while margin is not None and value > margin >= round(value, places) and places < 6:
        places += 1
    return f"{value:.{places}f}"


def ratio(signed: float | None, guess: float | None) -> float | None:
    if signed is None or guess is None:
        return None
    return signed / guess


def worst(row: Row, values: dict[str, float]) -> tuple[str, float] | None:
    """The corner furthest towards or past the row's bound, the first listed on a tie; None where the row
    has no figure at all."""
    found = None
    for corner in row.corners:
        if corner in values and (found is None or row.excess(values[corner]) > row.excess(found[1])):
            found = (corner, values[corner])
    return found


def greatest(values: dict[str, float], corners: tuple[str, ...]) -> tuple[str, float] | None:
    """The corner of the greatest value, the first listed on a tie; None where there is none."""
    found = None
    for corner in corners:
        if corner in values and (found is None or values[corner] > found[1]):
            found = (corner, values[corner])
    return found


def judged(row: Row, found: tuple[str, float] | None, missing: list[str]) -> str:
    """Whether a row is met, where some corners may have no figure: a miss anywhere is a miss, but a row
    with a corner unmeasured is not met."""
    if found is not None and not row.met(found[1]):
        return "**missed**"
    if missing:
        return f"not judged, no figure at {', '.join(missing)}"
    return "met"


@dataclass
class Line:
    corner: str
    guess: float | None
    signed: float
    first_guess: float | None
    first_signed: float | None


def lines_of(row: Row, point: Predicted, run: Run, first: Predicted, record: Run) -> list[Line]:
    return [Line(corner, point.figures.get(row.name, {}).get(corner), run.figures[row.name][corner],
                 first.figures.get(row.name, {}).get(corner), record.figures[row.name].get(corner))
            for corner in row.corners]


def cells(line: Line, row: Row, margin: float | None) -> list[str]:
    point_ratio = ratio(line.signed, line.guess)
    first_ratio = ratio(line.first_signed, line.first_guess)
    if point_ratio is None:
        within = "no margin"
    else:
        within = "yes" if point_ratio <= margin else "**no**"
    if line.first_guess is None:
        first_cell = "no prediction"
    else:
        first_cell = "no figure" if first_ratio is None else ratio_text(first_ratio)
    return [
        line.corner,
        UNPREDICTED if line.guess is None else shown(line.guess),
        shown(line.signed, row),
        "no prediction" if point_ratio is None else ratio_text(point_ratio, margin),
        within,
        row.limit(),
        "met" if row.met(line.signed) else "**missed**",
        UNPREDICTED if line.first_guess is None else shown(line.first_guess),
        NO_FIGURE if line.first_signed is None else shown(line.first_signed, row),
        first_cell,
    ]


HEADER = ("Corner", "Predicted", "Signed off", "Ratio", "Within margin", "Limit", "Met",
          "First cut predicted", "First cut signed off", "First cut ratio")
WIDTHS = "10 10 10 8 9 11 8 12 12 10"


def list_table(title: str, header: tuple[str, ...], widths: str, body: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells_of_line in [list(header), *body]:
        lines.append(f"   * - {cells_of_line[0]}")
        lines += [f"     - {cell}" for cell in cells_of_line[1:]]
    lines.append("")
    return lines


def title(row: Row, margin: float | None) -> str:
    unit = f" ({row.unit})" if row.unit else ""
    kept = f"the sizer's margin {margin:.3g}" if margin is not None else "not predicted, so no margin"
    return f"{row.about}{unit}, row ``{row.name}``, {kept}"


def outcome(run: Run) -> str:
    failed = [f"{name} check {status}" for name, status in run.checks.items() if status in FAILED and name != "spec"]
    return ", ".join([f"verdict {run.verdict}", f"spec check {run.checks['spec']}", *failed])


def introduction(rows: list[Row], point: Predicted, run: Run, first: Predicted, record: Run, paths: dict[str, Path],
                 run_name: str) -> list[str]:
    calibrated = (f"Both are calibrated to {point.calibration}." if point.calibration == first.calibration else
                  f"The design point's figures are calibrated to {point.calibration}, and the first cut's to "
                  f"{first.calibration}.")
    unpredicted = [f"``{row.name}``" for row in rows if row.figure is None]
    return [
        f"The design point ``{paths['design'].as_posix()}`` is predicted by {point.source}, and signed off in "
        f"{run_name} ({outcome(run)}). The first cut ``{paths['first_cut'].as_posix()}`` is predicted by "
        f"{first.source}, and signed off as recorded in ``{paths['record'].as_posix()}`` ({record.name}, "
        f"{outcome(record)}). {calibrated}",
        "",
        "The ratio is the signed-off figure over the predicted one. The sizer takes a row as met when the "
        "predicted figure times its margin is within the limit, so a ratio above the margin is a prediction "
        "that the margin did not cover."
        + (f" The models do not predict {', '.join(unpredicted)}." if unpredicted else ""),
        "",
    ]


def table(rows: list[Row], point: Predicted, run: Run, first: Predicted, record: Run, paths: dict[str, Path],
          run_name: str, command: str) -> str:
    lines = [f".. Generated by {command} from {run_name}; do not edit", ""]
    lines += introduction(rows, point, run, first, record, paths, run_name)
    summary = []
    for row in rows:
        margin = point.margins.get(row.figure) if row.figure else None
        body = [cells(line, row, margin) for line in lines_of(row, point, run, first, record)]
        lines += list_table(title(row, margin), HEADER, WIDTHS, body)

        corner, value = worst(row, run.figures[row.name])
        ratios = {corner: run.figures[row.name][corner] / guess
                  for corner, guess in point.figures.get(row.name, {}).items()}
        most = greatest(ratios, row.corners)
        first_worst = worst(row, record.figures[row.name])
        summary.append([
            f"``{row.name}``", f"{shown(value, row)} at {corner}", "met" if row.met(value) else "**missed**",
            "not predicted" if most is None else f"{ratio_text(most[1], margin)} at {most[0]}",
            NO_FIGURE if first_worst is None else f"{shown(first_worst[1], row)} at {first_worst[0]}",
            judged(row, first_worst, record.missing.get(row.name, [])),
        ])

    lines += list_table("Worst corner of each row, and the corner where the models were furthest below the "
                        "signed-off figure",
                        ("Row", "Signed off", "Met", "Greatest ratio", "First cut signed off", "First cut met"),
                        "18 18 10 18 20 16", summary)
    return "\n".join(lines)


# command line

def record_command(arguments: argparse.Namespace) -> str:
    rows = read_rows(arguments.limits)
    run = read_run(arguments.folder, rows)
    command = "python -m lynx.trust record"
    return record_text(run, rows, arguments.run, command)


def table_command(arguments: argparse.Namespace) -> str:
    rows = read_rows(arguments.limits)
    run = complete_run(arguments.folder, rows)
    record = read_record(arguments.record, rows)
    point = predicted(arguments.design, rows, arguments.tables, arguments.calibration, arguments.margins)
    first = predicted(arguments.first_cut, rows, arguments.tables, arguments.calibration, arguments.margins)
    command = (f"python -m lynx.trust table --design {arguments.design.as_posix()} "
               f"--folder {arguments.folder.as_posix()} --record {arguments.record.as_posix()}")
    paths = {"design": arguments.design, "first_cut": arguments.first_cut, "record": arguments.record}
    return table(rows, point, run, first, record, paths, arguments.run, command)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lynx.trust")
    commands = parser.add_subparsers(dest="command", required=True)

    written = commands.add_parser("table", help="the trust table of a design point against a signoff run")
    written.add_argument("--design", type=Path, default=DESIGN)
    written.add_argument("--folder", type=Path, default=FOLDER, help="folder of the signoff run")
    written.add_argument("--run", required=True, help="the signoff run, named for the document")
    written.add_argument("--first-cut", type=Path, default=FIRST_CUT)
    written.add_argument("--record", type=Path, default=RECORD, help="the first cut's signed-off figures")
    written.add_argument("--limits", type=Path, default=latch_size.LIMITS)
    written.add_argument("--tables", type=Path, default=TABLES)
    written.add_argument("--calibration", type=Path, default=latch_size.CALIBRATION)
    written.add_argument("--margins", type=Path, default=latch_size.MARGINS)
    written.add_argument("--out", type=Path, default=OUT)
    written.set_defaults(handler=table_command)

    kept = commands.add_parser("record", help="the figures of a signoff run, kept for a later trust table")
    kept.add_argument("--folder", type=Path, default=FOLDER, help="folder of the signoff run")
    kept.add_argument("--run", required=True, help="the signoff run, named in the record")
    kept.add_argument("--limits", type=Path, default=latch_size.LIMITS)
    kept.add_argument("--out", type=Path, default=RECORD)
    kept.set_defaults(handler=record_command)

    arguments = parser.parse_args(argv)
    arguments.out.unlink(missing_ok=True)
    try:
        text = arguments.handler(arguments)
    except TrustError as error:
        print(f"lynx.trust: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
