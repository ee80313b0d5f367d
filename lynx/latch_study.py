"""The sense latch models held against ngspice: design points around the first cut, and the extracted first cut."""

import argparse
import copy
import math
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lynx import design, latch_design, latch_model, lookup, netlist, offsets, textfile

STUDY = Path("designs/studies/latch_models.toml")
FOLDER = Path("build/study/latch_models")
CELL = "sense_latch"
BENCHES = ("delay", "energy", "offset_mc")
PARTS = ("benches", "noise", "order")
ORDER = "stage_order"
ORDER_CORNERS = ("ff_hot", "ss_cold")
EXTRACTED = Path("build/extracted/sense_latch.spice")
TABLES = Path("build/tables")

# rows that the benches simulate; area comes from a layout, which study points have not
ROWS = {row: figure for row, figure in latch_model.ROWS.items() if row != "area"}
LABELS = {"offset_mv": "offset sigma", "delay_ps": "delay", "energy_fj": "energy", "noise_mv": "noise",
          "area_um2": "area"}
MISS = 0.25
SMALLEST_CHANGE = 0.01

# what each model leaves out, for the list of misses
LEFT_OUT = {
    "offset_mv": "the precharge devices (taken as off while the input is integrated), the overlap of the ck1 edge "
                 "with the start of integration, and the exact gain through which the latch nmos act",
    "delay_ps": "input slopes beyond the effective-current step, the common-mode dip of the stage 1 outputs that "
                "slows stage 2, and the kickback of each stage on the one before",
    "energy_fj": "short-circuit current in the clock buffer and the SR latch, charge that the tail draws before "
                 "regeneration, and bias-dependent capacitance beyond the two bias points",
    "noise_mv": "the kit's excess channel noise (gamma is taken as 2/3), and the tail and precharge devices",
}
SIGMA_WHERE = re.compile(r"(\w+), sigma of (\d+) samples")
INSTANCE = re.compile(r"^(X(\S+)\s.*\bsg13_lv_[np]mos\b.*)$", re.IGNORECASE)


class StudyError(Exception):
    pass


# study points

@dataclass
class Point:
    name: str
    change: str
    folder: Path
    design: Path
    benches: Path
    schematic: Path
    only: str | None = None


def load_study(path: Path = STUDY) -> dict:
    text = textfile.read(path, "study", "a study file", StudyError)
    try:
        study = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    for key in ("base", "corners", "point"):
        if key not in study:
            raise StudyError(f"{path}: no {key}")
    unknown = [bench for bench in study.get("benches", BENCHES) if bench not in (*BENCHES, "offset_ramp")]
    if unknown:
        raise StudyError(f"{path}: unknown benches {', '.join(unknown)}")
    unknown = [corner for corner in study["corners"] if corner not in latch_model.CORNERS]
    if unknown:
        raise StudyError(f"{path}: unknown corners {', '.join(unknown)}")
    names = [point.get("name") for point in study["point"]]
    if len(set(names)) != len(names) or not all(names):
        raise StudyError(f"{path}: every point needs a name of its own")
    return study


def restructured(base: dict, point: dict, where: Path) -> dict:
    """The base design point built again in another structure, with the sizes it lacks from the point."""
    if "structure" not in point:
        return copy.deepcopy(base)
    structure = point["structure"]
    try:
        known = latch_design.sizes_of(base["device"], latch_design.structure_of(base["device"]))
        extra = {role: latch_design.Size(**size) for role, size in point.get("sizes", {}).items()}
        wanted = latch_design.roles(structure)
        sizes = {role: extra.get(role, known.get(role)) for role in wanted}
        missing = [role for role, size in sizes.items() if size is None]
        if missing:
            raise StudyError(f"{where}: point {point['name']}: no size for {', '.join(missing)}")
        built = latch_design.point(sizes, structure, base["design"]["method"], base["design"]["note"])
    except (latch_design.LatchDesignError, TypeError) as error:
        raise StudyError(f"{where}: point {point['name']}: {error}") from None
    return {**copy.deepcopy(base), **built}


def scaled(base: dict, point: dict, where: Path) -> dict:
    changed = restructured(base, point, where)
    for rule in point.get("scale", []):
        hits = [device for device in changed["device"] if device["name"].startswith(rule["prefix"])]
        if not hits:
            raise StudyError(f"{where}: point {point['name']}: no device name starts with {rule['prefix']}")
        if rule["key"] not in ("w", "l"):
            raise StudyError(f"{where}: point {point['name']}: only w and l are scaled, not {rule['key']}")
        for device in hits:
            device[rule["key"]] = round(device[rule["key"]] * rule["by"], 6)
    changed["design"]["method"] = f"study point: {point['change']}"
    changed["design"]["note"] = f"The first cut with one change for the model comparison: {point['change']}.\n"
    return changed


def dump_design(point: dict) -> str:
    return latch_design.dump(point, f"{CELL} study point, written by lynx.latch_study from {STUDY}")


def without_mismatch(schematic: str, group: str) -> str:
    """The schematic with the kit's per-instance mismatch switched off outside one device group."""
    lines = []
    for line in schematic.splitlines():
        match = INSTANCE.match(line)
        if match and latch_model.group_of(match.group(2)) != group:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def config(point: Point) -> str:
    benches = point.benches.as_posix()
    lines = [
        f"# signoff configuration of the study point {point.name}, written by lynx.latch_study",
        'include = "signoff/sense_latch.limits.toml"',
        f'name = "{CELL}_{point.name}"',
        "",
        "[library]",
        f'cells = ["{CELL}"]',
        f'schematic = "{point.schematic.as_posix()}"',
        "",
        "[[cell]]",
        f'name = "{CELL}"',
        'ports = "ck inp inn q qb vdd vss"',
    ]
    for bench in ("delay", "energy", "offset_ramp", "offset_mc", ORDER):
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{benches}/{bench}.sp"']

    # the stage order over mismatch samples, a study figure that gates nothing
    for side in ("up", "down"):
        lines += ["", "[[spec]]", f'name = "stage_order_{side}"',
                  f'about = "Share of samples in which stage 2 ends opposite to stage 1, input {side}"',
                  f'figure = "{ORDER}.opposite_{side}"', "samples = 40", 'statistic = "mean"', "max = 1",
                  "stretch = true"]
    lines += [
        "", "[[bench]]", 'name = "noise"',
        f'command = ".venv/bin/lynx noise --design {point.design.as_posix()} --benches {benches} '
        f'--levels-from-tables {TABLES.as_posix()}"',
        f'cell = "{CELL}"',
    ]
    return "\n".join(lines) + "\n"


def points(study: dict, folder: Path = FOLDER) -> list[Point]:
    found = []
    for entry in study["point"]:
        place = folder / entry["name"]
        found.append(Point(entry["name"], entry["change"], place, place / "designs" / f"{CELL}.toml",
                           place / "benches", place / "cells" / f"{CELL}.spice"))
    first = found[0]
    for group in latch_model.OFFSET_GROUPS if study.get("groups", True) else ():
        place = folder / f"{first.name}.{group}"
        found.append(Point(f"{first.name}.{group}", f"{first.change}, mismatch of the {group} group only", place,
                           first.design, first.benches, place / "cells" / f"{CELL}.spice", only=group))
    return found


def prepare(study_path: Path = STUDY, folder: Path = FOLDER) -> list[Point]:
    study = load_study(study_path)
    base = design.load(study["base"])
    design.check(base, study["base"])
    prepared = points(study, folder)
    for entry, point in zip(study["point"], prepared):
        point.design.parent.mkdir(parents=True, exist_ok=True)
        point.design.write_text(dump_design(scaled(base, entry, study_path)))
        netlist.write(CELL, root=point.folder, out=point.folder)
    for point in prepared[len(study["point"]):]:
        point.schematic.parent.mkdir(parents=True, exist_ok=True)
        point.schematic.write_text(without_mismatch(prepared[0].schematic.read_text(), point.only))
    for point in prepared:
        (point.folder / "signoff.toml").write_text(config(point))
    return prepared


def sim_command(point: Point, benches: list[str], corners: list[str], cores: int, out: Path) -> list[str]:
    return ["signoff", "sim", str(point.folder / "signoff.toml"), *benches, "--schematic",
            "--corner", ",".join(corners), "-j", str(cores), "--out", str(out)]


def sim(command: list[str]) -> None:
    print(" ".join(command), flush=True)

    # signoff sim exits 1 on a missed row as on a failed run, so the report reads every figure it needs
    done = subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if done.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)}: exit {done.returncode}, {done.stderr.strip()[-400:]}")


def simulate(prepared: list[Point], corners: list[str], cores: int, parts: tuple[str, ...] = PARTS,
             benches: tuple[str, ...] = BENCHES) -> None:
    if "benches" in parts:
        for point in prepared:
            sim(sim_command(point, ["offset_mc"] if point.only else list(benches), corners, cores,
                            point.folder / "sim"))

    # the stage order with only stage 2's mismatch on
    if "order" in parts:
        for point in prepared:
            if point.only == "stage2":
                sim(sim_command(point, [ORDER], list(ORDER_CORNERS), cores, point.folder / "order"))

    # signoff leaves a row out at every corner when one run fails, so each corner's noise runs alone,
    # one core each and as many side by side as there are cores
    if "noise" in parts:
        commands = [sim_command(point, ["noise"], [corner], 1, noise_folder(point.folder, corner))
                    for point in prepared if not point.only for corner in corners]
        with ThreadPoolExecutor(max_workers=cores) as pool:
            for future in [pool.submit(sim, command) for command in commands]:
                future.result()


def noise_folder(folder: Path, corner: str) -> Path:
    return folder / f"noise_{corner}"


# simulated figures

def simulated(folder: Path, corners: list[str], rows=("random_offset", "delay", "energy"),
              netlist_kind: str = "schematic") -> dict:
    """Figure of each row at each corner from a signoff values.csv, on the netlist asked for."""
    path = folder / "spec" / "values.csv"
    values = offsets.read_values(path)
    found = {corner: {} for corner in corners}
    for row in values:
        if row["row"] not in rows:
            continue
        if row["netlist"] != netlist_kind:
            raise StudyError(f"{path}: {row['row']} at {row['where']} is from the {row['netlist']} netlist, "
                             f"expected the {netlist_kind}")
        where = row["where"]
        sigma = SIGMA_WHERE.fullmatch(where)
        corner = sigma.group(1) if sigma else where
        if corner in found:
            found[corner][ROWS[row["row"]]] = row["value"]
    missing = [f"{ROWS[row]} at {corner}" for corner in corners for row in rows if ROWS[row] not in found[corner]]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    return found


def group_spreads(folder: Path, corners: list[str]) -> dict[str, tuple[float, bool]]:
    """Sigma of the offset at each corner, as signoff recorded it or else from the samples' run logs,
    with whether signoff recorded it."""
    found = {}
    recorded = {}
    try:
        recorded = {corner: values["offset_mv"] for corner, values in
                    simulated(folder, corners, rows=("random_offset",)).items()}
    except StudyError:
        pass
    run = offsets.read_run(folder, offsets.BISECTION)
    for corner in corners:
        if corner in recorded:
            found[corner] = (recorded[corner], True)
            continue
        keys = run.samples(corner)
        if len(keys) < 2:
            raise StudyError(f"{folder}: no offset_mc samples at {corner}")
        values = [figures["offset_mv"] for figures in run.figures(keys, ("offset_mv",)).values()]
        found[corner] = (statistics.stdev(values), False)
    return found


def order_counts(folder: Path, corners=ORDER_CORNERS) -> dict[str, tuple[int, int, int]]:
    """Samples at each corner in which stage 2 ended opposite to stage 1, with the input up and down,
    and the count of samples."""
    run = offsets.read_run(folder, ORDER)
    found = {}
    for corner in corners:
        keys = run.samples(corner)
        if not keys:
            raise StudyError(f"{folder}: no {ORDER} samples at {corner}")
        figures = run.figures(keys, ("opposite_up", "opposite_down"))
        counts = []
        for side in ("up", "down"):
            values = [figures[key][f"opposite_{side}"] for key in keys]
            if any(value not in (0.0, 1.0) for value in values):
                raise StudyError(f"{folder}: opposite_{side} at {corner} is not 0 or 1 in every sample")
            counts.append(int(sum(values)))
        found[corner] = (counts[0], counts[1], len(keys))
    return found


def noise_figures(folder: Path, corners: list[str]) -> dict[str, tuple[float, float] | str]:
    """Noise and its standard error at each corner, or the reason the bench gave there for no figure."""
    found = {}
    for corner in corners:
        place = noise_folder(folder, corner)
        log = place / "spec" / "noise" / corner / "command.log"
        text = textfile.read(log, "noise log", "a noise log", StudyError)
        try:
            value = simulated(place, [corner], rows=("noise",))[corner]["noise_mv"]
        except StudyError:
            lines = [line.strip() for line in text.splitlines() if line.strip()]
            if not lines:
                raise StudyError(f"{log}: empty, so the noise bench neither measured nor failed") from None
            found[corner] = lines[-1].replace(f"{Path.cwd().as_posix()}/", "")
            continue
        error = offsets.figures(log, ("noise_se_mv",))
        if "noise_se_mv" not in error:
            raise StudyError(f"{log}: no noise_se_mv beside the noise that signoff recorded")
        found[corner] = (value, error["noise_se_mv"])
    return found


# comparison

def ratio(predicted: float, measured: float) -> float:
    if not measured > 0:
        raise StudyError(f"a simulated figure of {measured!r} cannot be compared")
    return predicted / measured


def uncertainty(figure: str, value: float, samples: int = 40) -> float:
    """One standard error of a sigma over N samples."""
    if figure != "offset_mv":
        raise StudyError(f"only a sample sigma has a standard error here, not {figure}")
    return value / math.sqrt(2 * (samples - 1))


def direction(predicted: float, simulated_change: float, error: float) -> str:
    if abs(simulated_change) <= 2 * error:
        return "within error"
    if predicted * simulated_change > 0:
        return "right"
    return "WRONG"


def fmt(value: float) -> str:
    return f"{value:.1f}" if abs(value) >= 10 else f"{value:.3g}" if abs(value) < 1 else f"{value:.2f}"


def cell(predicted: float, measured: float, misses: list, figure: str, place: str, corner: str,
         ratios: list) -> str:
    share = ratio(predicted, measured)
    ratios.append(share)
    flag = ""
    if not 1 - MISS <= share <= 1 + MISS:
        flag = " **miss**"
        misses.append((figure, place, corner, share))
    return f"{fmt(predicted)} / {fmt(measured)} = {share:.2f}{flag}"


def predicted_figure(prediction: latch_model.Prediction, figure: str) -> float:
    # the noise bench holds the input pair's noise only
    return prediction.figures["noise_input_mv" if figure == "noise_mv" else figure]


def report(study_path: Path, folder: Path, tables_folder: Path, run: str, extracted_run: Path | None,
           extracted_label: str, netlist_path: Path = EXTRACTED) -> str:
    study = load_study(study_path)
    corners = study["corners"]
    tables = lookup.Tables(tables_folder)
    terms = latch_model.mismatch_terms()
    prepared = points(study, folder)
    main = prepared[:len(study["point"])]
    groups = prepared[len(study["point"]):]
    figures = ("offset_mv", "delay_ps", "energy_fj", "noise_mv")

    results = {}
    for point in main:
        model = latch_model.predict(latch_model.read_point(point.design), tables, corners, terms=terms)
        measured = simulated(point.folder / "sim", corners)
        noise = noise_figures(point.folder, corners)
        for corner in corners:
            if isinstance(noise[corner], tuple):
                measured[corner]["noise_mv"] = noise[corner][0]
        results[point.name] = (model, measured, noise)

    lines = [
        f"<!-- generated by lynx.latch_study from {study_path} and the runs in {folder}; do not edit -->",
        "# Sense latch models against ngspice",
        "",
        "Each figure of `lynx size latch --predict` beside ngspice on the schematic, for the first cut and the design",
        f"points of `{study_path}`, at {', '.join(corners)}. The simulated figures are {run}, in",
        f"`{folder.as_posix()}/<point>/sim` and, for noise, `noise_<corner>` beside it. Offset sigma is over 40",
        "mismatch samples with fixed seeds. Noise is the `noise` bench, which holds the input pair's noise only, so",
        "it is compared with the model's input-pair part. A ratio (predicted over simulated) outside 0.75 to 1.25",
        "is a miss.",
        "",
        "| Point | Corner | Offset sigma (mV) | Delay (ps) | Energy (fJ) | Noise, input pair (mV) |",
        "|---|---|---|---|---|---|",
    ]
    ratios = {figure: [] for figure in figures}
    misses, failed = [], []
    for point in main:
        model, measured, noise = results[point.name]
        for corner in corners:
            cells = []
            for figure in figures:
                predicted = predicted_figure(model[corner], figure)
                if figure == "noise_mv" and not isinstance(noise[corner], tuple):
                    failed.append((point.name, corner, noise[corner]))
                    cells.append(f"{fmt(predicted)} / bench failed")
                    continue
                cells.append(cell(predicted, measured[corner][figure], misses, figure, point.name, corner,
                                  ratios[figure]))
            lines.append(f"| {point.name} | {corner} | " + " | ".join(cells) + " |")
    lines += ["", "Each cell is predicted / simulated = ratio.", ""]

    lines += ["## How close", "", "| Figure | Least ratio | Greatest ratio | Misses |", "|---|---|---|---|"]
    for figure, found in ratios.items():
        count = sum(1 for item in misses if item[0] == figure)
        lines.append(f"| {LABELS[figure]} | {min(found):.2f} | {max(found):.2f} | {count} of {len(found)} |")

    # direction of each change against the first cut
    lines += ["", "## Direction of each change", "",
              "The change of each figure from the first cut at the same corner, predicted / simulated. A simulated",
              "change within two standard errors (the 40-sample sigma's 11 %, the noise fit's own) cannot tell a",
              f"direction, nor can a change of delay or energy, which repeat exactly, under {SMALLEST_CHANGE * 100:g} % of the",
              "first cut's figure, which is below what these models resolve.", "",
              "| Point | Corner | Offset sigma (mV) | Delay (ps) | Energy (fJ) | Noise (mV) |", "|---|---|---|---|---|---|"]
    wrong = []
    first_model, first_measured, first_noise = results[main[0].name]
    for point in main[1:]:
        model, measured, noise = results[point.name]
        for corner in corners:
            cells = []
            for figure in figures:
                predicted = predicted_figure(model[corner], figure) - predicted_figure(first_model[corner], figure)
                if figure == "noise_mv":
                    if not isinstance(noise[corner], tuple) or not isinstance(first_noise[corner], tuple):
                        cells.append(f"{predicted:+.3g} / bench failed")
                        continue
                    error = math.hypot(noise[corner][1], first_noise[corner][1])
                elif figure == "offset_mv":
                    error = math.hypot(uncertainty(figure, measured[corner][figure]),
                                       uncertainty(figure, first_measured[corner][figure]))
                else:
                    error = SMALLEST_CHANGE / 2 * first_measured[corner][figure]
                change = measured[corner][figure] - first_measured[corner][figure]
                verdict = direction(predicted, change, error)
                if verdict == "WRONG":
                    wrong.append((figure, point.name, corner))
                cells.append(f"{predicted:+.3g} / {change:+.3g}, {verdict}")
            lines.append(f"| {point.name} | {corner} | " + " | ".join(cells) + " |")

    # one group's mismatch at a time
    if groups:
        lines += group_table(groups, results[main[0].name], corners, folder, main[0].name)
    ordered = [point for point in groups if point.only == "stage2" and (point.folder / "order").is_dir()]
    for point in ordered:
        counts = order_counts(point.folder / "order")
        lines += ["", "## Stage order", "",
                  f"With only stage 2's mismatch on, samples in which stage 2 ended opposite to stage 1 at +/-0.1 mV",
                  f"(`{ORDER}` bench, in `{(point.folder / 'order').as_posix()}`).", "",
                  "| Corner | +0.1 mV | -0.1 mV |", "|---|---|---|"]
        lines += [f"| {corner} | {up} of {count} | {down} of {count} |" for corner, (up, down, count) in counts.items()]

    # the extracted first cut
    if extracted_run is not None:
        lines += extracted_table(study, tables, terms, extracted_run, extracted_label, netlist_path,
                                 results[main[0].name][1], corners, misses)

    lines += misses_list(misses, wrong, failed)
    return "\n".join(lines)


def group_table(groups: list[Point], first: tuple, corners: list[str], folder: Path, name: str) -> list[str]:
    lines = ["", "## Offset sigma of each device group", "",
             "The first cut with the kit's mismatch switch (`mm_ok`) on for one group's instances only, 40 samples",
             f"each, in `{folder.as_posix()}/{name}.<group>/sim`, predicted / simulated in mV.", "",
             "| Group | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    first_predictions, first_all = first[0], first[1]
    squares = {corner: 0.0 for corner in corners}
    unrecorded = []
    for point in groups:
        measured = group_spreads(point.folder / "sim", corners)
        cells = []
        for corner in corners:
            predicted = first_predictions[corner].offset[point.only] * 1e3
            value, recorded = measured[corner]
            squares[corner] += value ** 2
            cells.append(f"{fmt(predicted)} / {fmt(value)}" + ("" if recorded else " (logs)"))
            if not recorded:
                unrecorded.append(f"{point.only} at {corner}")
        lines.append(f"| {point.only} | " + " | ".join(cells) + " |")
    lines.append("| root sum of squares / every group on | " + " | ".join(
        f"{math.sqrt(squares[corner]):.2f} / {first_all[corner]['offset_mv']:.2f}" for corner in corners) + " |")
    if unrecorded:
        lines += ["", f"signoff recorded no sigma for {', '.join(unrecorded)}, where the samples' offsets from",
                  "their run logs spread by less than the search's 0.05 mV step, so those cells are the spread",
                  "of the logs."]
    return lines


def extracted_table(study: dict, tables: lookup.Tables, terms: dict, extracted_run: Path, extracted_label: str,
                    netlist_path: Path, schematic: dict, corners: list[str], misses: list) -> list[str]:
    figures = ("offset_mv", "delay_ps", "energy_fj", "noise_mv")
    every = list(latch_model.CORNERS)
    wiring = latch_model.read_wiring(netlist_path)
    model = latch_model.predict(latch_model.read_point(study["base"]), tables, every, wiring=wiring, terms=terms)
    measured = simulated(extracted_run, every, rows=tuple(ROWS), netlist_kind="layout")
    lines = ["", "## Extracted first cut", "",
             f"The first cut after extraction, {extracted_label} (`{extracted_run.as_posix()}`), against the model",
             f"with the wiring capacitance of `{netlist_path.as_posix()}` added to each net.", "",
             "| Corner | Offset sigma (mV) | Delay (ps) | Energy (fJ) | Noise, input pair (mV) |",
             "|---|---|---|---|---|"]
    ratios = {figure: [] for figure in figures}
    for corner in every:
        cells = [cell(predicted_figure(model[corner], figure), measured[corner][figure], misses, figure,
                      "first cut extracted", corner, ratios[figure]) for figure in figures]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    lines += ["", "The extraction margin is the extracted figure of that run over the schematic figure of the "
              "first cut above.", "",
              "| Figure | Ratio range, extracted | " + " | ".join(f"Margin at {corner}" for corner in corners) + " |",
              "|---|---|" + "---|" * len(corners)]
    for figure, found in ratios.items():
        margins = []
        for corner in corners:
            if figure in schematic[corner]:
                margins.append(f"{measured[corner][figure] / schematic[corner][figure]:.2f}")
            else:
                margins.append("bench failed")
        lines.append(f"| {LABELS[figure]} | {min(found):.2f} to {max(found):.2f} | " + " | ".join(margins) + " |")
    area = model["tt"].figures["area_um2"]
    lines += ["", f"The area model gives {area:.1f} um2 for the first cut, as the present layout script would draw",
              "it. The first cut's own layout, from an earlier floor plan, is 285.9 um2, so the two are not",
              "compared. The study points have no layout, so their area is not compared either."]
    return lines


def misses_list(misses: list, wrong: list, failed: list) -> list[str]:
    lines = ["", "## Misses", ""]
    if not misses and not wrong and not failed:
        lines.append("None.")
    for figure in ("offset_mv", "delay_ps", "energy_fj", "noise_mv"):
        found = [item for item in misses if item[0] == figure]
        turned = [item for item in wrong if item[0] == figure]
        if not found and not turned:
            continue
        text = f"- {LABELS[figure].capitalize()}:"
        if found:
            places = ", ".join(f"{name} at {corner} ({share:.2f})" for _, name, corner, share in found)
            text += f" {len(found)} outside 0.75 to 1.25, {places}."
        if turned:
            text += " Wrong way at " + ", ".join(f"{name} {corner}" for _, name, corner in turned) + "."
        text += f" The model leaves out {LEFT_OUT[figure]}."
        lines.append(text)
    for name, corner, reason in failed:
        lines.append(f"- The noise bench gave no figure for {name} at {corner}: {reason}")
    lines.append("")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lynx.latch_study", description=__doc__)
    parser.add_argument("step", choices=("prepare", "run", "report"))
    parser.add_argument("--study", default=str(STUDY))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--points", help="run only these points, with commas between them")
    parser.add_argument("--only", help=f"parts of the runs, with commas between them: {', '.join(PARTS)}")
    parser.add_argument("--run", default="signoff sim of the study points", help="the runs, for the report")
    parser.add_argument("--extracted", help="folder of the last signoff run of the first cut")
    parser.add_argument("--extracted-run", default="the last signoff run", help="that run, for the report")
    parser.add_argument("--out", help="write the report here as well")
    arguments = parser.parse_args(argv)
    study, folder = Path(arguments.study), Path(arguments.folder)
    try:
        if arguments.step == "prepare":
            for point in prepare(study, folder):
                print(point.folder.as_posix())
        elif arguments.step == "run":
            prepared = prepare(study, folder)
            corners = load_study(study)["corners"]
            parts = tuple(arguments.only.split(",")) if arguments.only else PARTS
            unknown = [part for part in parts if part not in PARTS]
            if unknown:
                raise StudyError(f"--only takes {', '.join(PARTS)}, not {', '.join(unknown)}")
            if arguments.points:
                wanted = arguments.points.split(",")
                unknown = [name for name in wanted if name not in {point.name for point in prepared}]
                if unknown:
                    raise StudyError(f"no study point {', '.join(unknown)}")
                prepared = [point for point in prepared if point.name in wanted]
            simulate(prepared, corners, arguments.cores, parts, tuple(load_study(study).get("benches", BENCHES)))
        else:
            if arguments.out:
                Path(arguments.out).unlink(missing_ok=True)
            extracted = Path(arguments.extracted) if arguments.extracted else None
            text = report(study, folder, Path(arguments.tables), arguments.run, extracted, arguments.extracted_run)
            if arguments.out:
                Path(arguments.out).write_text(text)
            print(text, end="")
    except (StudyError, latch_model.ModelError, design.DesignError, lookup.TableError,
            offsets.OffsetsError) as error:
        print(f"lynx.latch_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
