"""Factors on the sense latch models' parts, fitted to schematic study runs."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from lynx import latch_model, latch_study, lookup, textfile

CALIBRATION = Path("designs/sizer/latch_calibration.toml")
STUDIES = (
    (Path("designs/studies/latch_models.toml"), Path("build/study/latch_models")),
    (Path("designs/studies/latch_structures.toml"), Path("build/study/latch_structures")),
)

# bounds of the delay factors, wide enough that no fit of these runs reaches them
DELAY_BOUNDS = (0.1, 4.0)
DELAY_PARTS = ("integration", "regeneration", "stage2")

# Stage 2 mostly finishes while stage 1 completes its swing, which the regeneration factor takes up. A free
# fit takes its factor to zero (0.04 rms either way), which would let the search shrink stage 2 at no cost
# in delay, so a quarter of its modelled time stays.
STAGE2_FACTOR = 0.25

# offset groups fitted together: the stage 1 latch pairs share one factor
OFFSET_FEATURES = {"input": ("input",), "latch": ("latch_n", "latch_p"), "stage2": ("stage2",)}
FIGURES = ("offset_mv", "delay_ps", "energy_fj")


class CalibrationError(Exception):
    pass


@dataclass
class Case:
    """One study point at one corner: its design point for the models, and what ngspice gave."""
    name: str
    corner: str
    point: dict
    simulated: dict[str, float]


def cases(studies=STUDIES) -> list[Case]:
    """Every study point at every corner of its study, each point and corner once."""
    found, seen = [], set()
    for study_path, folder in studies:
        study = latch_study.load_study(study_path)
        if study.get("calibrate", True) is False:
            continue
        for entry in latch_study.points(study, folder):
            if entry.only:
                continue
            figures = latch_study.simulated(entry.folder / "sim", study["corners"])
            point = latch_model.read_point(entry.design)
            key = repr((point["devices"], point["common_mode"]))
            for corner in study["corners"]:
                if (key, corner) in seen:
                    continue
                seen.add((key, corner))
                found.append(Case(f"{folder.name}/{entry.name}", corner, point, figures[corner]))
    if not found:
        raise CalibrationError("no study runs to fit")
    return found


def predictions(found: list[Case], tables: lookup.Tables, terms: dict,
                calibration: latch_model.Calibration) -> list[latch_model.Prediction]:
    return [latch_model.predict(case.point, tables, (case.corner,), terms=terms, calibration=calibration)[case.corner]
            for case in found]


def delay_with(factors: np.ndarray, prediction: latch_model.Prediction) -> float:
    """The delay of a physical prediction with its stage 1 and stage 2 parts scaled."""
    parts = prediction.delay
    integration, regeneration, stage2 = factors
    decided = parts["ck1"] + integration * parts["integration"] + regeneration * parts["regeneration"]
    resolved = max(parts["stage2_clock"], decided) + stage2 * parts["stage2"]
    return max(resolved + parts["sr_rise"], resolved + parts["sr_fall"]) * 1e12


def fit_delay(found: list[Case], physical: list[latch_model.Prediction]) -> dict[str, float]:
    simulated = np.array([case.simulated["delay_ps"] for case in found])

    def residual(factors: np.ndarray) -> np.ndarray:
        return np.array([delay_with([*factors, STAGE2_FACTOR], prediction) for prediction in physical]) / simulated - 1

    low, high = DELAY_BOUNDS
    fitted = least_squares(residual, np.ones(len(DELAY_PARTS) - 1), bounds=(low, high))
    hit = [part for part, value in zip(DELAY_PARTS, fitted.x) if not low * 1.001 < value < high * 0.999]
    if hit:
        raise CalibrationError(f"the delay factor of {', '.join(hit)} reached its bound {DELAY_BOUNDS}")
    return {**{part: float(value) for part, value in zip(DELAY_PARTS, fitted.x)}, "stage2": STAGE2_FACTOR}


def weighted_fit(features: np.ndarray, target: np.ndarray, names: tuple, what: str) -> dict[str, float]:
    """Non-negative weights on the parts, least squares relative to the target."""
    scale = 1 / target
    weights, _ = nnls(features * scale[:, None], target * scale)
    if not np.all(np.isfinite(weights)) or not weights.any():
        raise CalibrationError(f"the {what} fit gave no usable weights: {weights}")
    return {name: float(value) for name, value in zip(names, weights)}


def fit_offset(found: list[Case], timed: list[latch_model.Prediction]) -> dict[str, float]:
    # the b node capacitors scale every group alike
    features = np.array([[prediction.bias["cap_factor"] ** 2 * sum((prediction.offset[group] * 1e3) ** 2
                                                                  for group in groups)
                          for groups in OFFSET_FEATURES.values()] for prediction in timed])
    target = np.array([case.simulated["offset_mv"] ** 2 for case in found])
    fitted = weighted_fit(features, target, tuple(OFFSET_FEATURES), "offset")
    weights = {group: 1.0 for group in latch_model.OFFSET_GROUPS}
    for feature, groups in OFFSET_FEATURES.items():
        for group in groups:
            weights[group] = fitted[feature]
    return weights


def fit_energy(found: list[Case], timed: list[latch_model.Prediction]) -> dict[str, float]:
    features = np.array([[(prediction.energy["switching"] - prediction.energy["clock"]) * 1e15,
                          prediction.energy["clock"] * 1e15, prediction.energy["crowbar"] * 1e15]
                         for prediction in timed])
    target = np.array([case.simulated["energy_fj"] for case in found])
    return weighted_fit(features, target, latch_model.ENERGY_PARTS, "energy")


def ratios(found: list[Case], fitted: list[latch_model.Prediction]) -> dict[str, list[float]]:
    """Predicted over simulated for each figure and case."""
    return {figure: [prediction.figures[figure] / case.simulated[figure] for case, prediction in zip(found, fitted)]
            for figure in FIGURES}


def fit(found: list[Case], tables: lookup.Tables, terms: dict, run: str) -> tuple[latch_model.Calibration, dict]:
    physical = predictions(found, tables, terms, latch_model.Calibration())
    delay = fit_delay(found, physical)

    # the offset and energy parts move with the times, so they are fitted on the timed models
    timed = predictions(found, tables, terms, latch_model.Calibration(**delay))
    calibration = latch_model.Calibration(**delay, offset=fit_offset(found, timed), energy=fit_energy(found, timed),
                                          run=run)
    fitted = predictions(found, tables, terms, calibration)
    return calibration, ratios(found, fitted)


# the calibration file

def margins(found_ratios: dict[str, list[float]]) -> dict[str, float]:
    """The greatest simulated over predicted of each figure, at least 1."""
    return {figure: max(1.0, 1 / min(values)) for figure, values in found_ratios.items()}


def dump(calibration: latch_model.Calibration, found_ratios: dict, found: list[Case], command: str) -> str:
    lines = [
        f"# generated by {command}; do not edit",
        "# Factors on the sense latch models' parts, fitted to the schematic study runs below, and the",
        "# greatest simulated over predicted figure after the fit, which the sizer takes as its model margin.",
        "",
        f'run = "{calibration.run}"',
        f"cases = {len(found)}",
        "",
        "[delay]",
        *(f"{part} = {getattr(calibration, part):.4f}" for part in DELAY_PARTS),
        "",
        "[offset]",
        *(f"{group} = {calibration.offset[group]:.4f}" for group in latch_model.OFFSET_GROUPS),
        "",
        "[energy]",
        *(f"{part} = {calibration.energy[part]:.4f}" for part in latch_model.ENERGY_PARTS),
        "",
        "# predicted over simulated after the fit, least and greatest",
        "[ratio]",
        *(f"{figure} = [{min(values):.4f}, {max(values):.4f}]" for figure, values in found_ratios.items()),
        "",
        "[margin]",
        *(f"{figure} = {value:.4f}" for figure, value in margins(found_ratios).items()),
        "",
    ]
    return "\n".join(lines)


def load(path: Path = CALIBRATION) -> tuple[latch_model.Calibration, dict[str, float]]:
    """The calibration and the model margin of each fitted figure."""
    text = textfile.read(path, "calibration", "a calibration file", CalibrationError)
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CalibrationError(f"{path}: {error}") from None

    def numbers_of(section: str, keys: tuple) -> dict[str, float]:
        values = table.get(section)
        if not isinstance(values, dict):
            raise CalibrationError(f"{path}: no [{section}] table")
        found = {}
        for key in keys:
            value = values.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise CalibrationError(f"{path}: [{section}] {key} is {value!r}, not a factor of 0 or more")
            found[key] = float(value)
        return found

    if not isinstance(table.get("run"), str):
        raise CalibrationError(f"{path}: no run named")
    delay = numbers_of("delay", DELAY_PARTS)
    if not all(value > 0 for value in delay.values()):
        raise CalibrationError(f"{path}: a delay factor of 0 would remove a part of the delay")
    calibration = latch_model.Calibration(**delay, offset=numbers_of("offset", latch_model.OFFSET_GROUPS),
                                          energy=numbers_of("energy", latch_model.ENERGY_PARTS), run=table["run"])
    margin = numbers_of("margin", FIGURES)
    if not all(value >= 1 for value in margin.values()):
        raise CalibrationError(f"{path}: a margin below 1 in [margin]")
    return calibration, margin


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lynx.latch_calibrate")
    parser.add_argument("--tables", type=Path, default=latch_study.TABLES)
    parser.add_argument("--run", required=True, help="the runs fitted, named for the file")
    parser.add_argument("--study", action="append", nargs=2, metavar=("STUDY", "FOLDER"),
                        help="a study file and its run folder; the two committed studies when none is given")
    parser.add_argument("--out", type=Path, default=CALIBRATION)
    args = parser.parse_args(argv)
    studies = [(Path(study), Path(folder)) for study, folder in args.study] if args.study else STUDIES
    try:
        found = cases(studies)
        calibration, found_ratios = fit(found, lookup.Tables(args.tables), latch_model.mismatch_terms(), args.run)
    except (CalibrationError, latch_study.StudyError, latch_model.ModelError, lookup.TableError) as error:
        print(f"lynx: {error}", file=sys.stderr)
        return 1
    places = " ".join(f"--study {study.as_posix()} {folder.as_posix()}" for study, folder in studies)
    args.out.write_text(dump(calibration, found_ratios, found, f"python -m lynx.latch_calibrate {places}"))
    for figure, values in found_ratios.items():
        print(f"{figure}: predicted over simulated {min(values):.3f} to {max(values):.3f} over {len(values)} cases")
    return 0


if __name__ == "__main__":
    sys.exit(main())
