"""lynx size latch: the sense latch's sizes and structure from the device tables, against the specification."""

import hashlib
import itertools
import math
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from lynx import (design, kit, latch_accept, latch_calibrate, latch_design, latch_floorplan, latch_model, lookup,
                  numbers, textfile)

LIMITS = Path("signoff/sense_latch.limits.toml")
PENDING = Path("signoff/pending")
CELL = "sense_latch"
MARGINS = Path("designs/sizer/latch_margins.toml")
SEED = Path("designs/sizer/latch_seed.toml")
CALIBRATION = latch_calibrate.CALIBRATION
ACCEPT_FOLDER = Path("build/sizer/accept")

MARGIN_KINDS = ("extraction", "model", "samples")

# the corners the search evaluates; the chosen point is then predicted at all seven
SEARCH_CORNERS = ("ff_hot", "ss_hot", "ss_cold")

# Variables of the search: role or group of roles, what is varied, and the range. The common mode stops at
# the preamp's floor of design review R11. The stage 1 tail stops at 0.3 um long, because longer tails left q
# stuck at ff_hot on the schematic, and attempt 6's point with a 0.44 um tail gave no ones at 0.1 mV above
# its trip point in the noise bench at ff_hot.
VARIABLES = (
    ("input_w", ("s1_in",), "w", 1.0, 12.0),
    ("input_l", ("s1_in",), "l", 0.13, 1.0),
    ("latch_n_w", ("s1_latch_n",), "w", 0.5, 8.0),
    ("latch_n_l", ("s1_latch_n",), "l", 0.13, 1.0),
    ("latch_p_w", ("s1_latch_p",), "w", 0.5, 8.0),
    ("latch_p_l", ("s1_latch_p",), "l", 0.13, 1.0),
    ("tail_w", ("s1_tail",), "w", 0.5, 8.0),
    ("precharge_w", ("s1_pre_b", "s1_pre_x"), "w", 0.3, 4.0),
    ("tail_l", ("s1_tail",), "l", 0.13, 0.3),
    ("clock", "clock", "scale", 0.5, 2.0),
    ("ck2_delay", "delay", "scale", 0.3, 3.0),
    ("stage2", "stage2", "scale", 0.5, 2.0),
    ("sr", "sr", "scale", 0.5, 2.0),
    ("common_mode", None, "common_mode", 0.87, 0.9),
)
LATE_TAIL = ("late_tail_w", ("s1_tail_late",), "w", 1.0, 8.0)
CAPACITOR = ("cap_w", ("s1_cap_b",), "w", 0.3, 12.0)

# the models' rules, each a figure that must stay at 1 or below: stage 1 ahead of stage 2 when stage 2's
# clock rises, and every precharged node reset within the clock's low phase
RULES = {
    "ck2_rule": "ten times stage 2's offset sigma over stage 1's difference when stage 2's clock rises",
    "reset_rule": "2.5 half-swing times of the slowest precharge over the clock's low phase",
    "decide_rule": "the delay at 0.1 mV over the time until stage 2's clock falls",
}

# a finger of about this width, in um
FINGER = 1.5

# The kit's drawing grid and the narrowest finger the layout draws, in um: a contacted diffusion, because the
# kit's PCell draws a narrower one as a dog bone whose source and drain its LVS does not connect.
GRID = kit.GRID_NM / 1000
MIN_FINGER = 0.3

# roles the layout draws as units that start and end on a source: the input pair's units of the cross-quad
SOURCE_ENDED = ("s1_in",)

# settings of scipy's differential evolution, fixed so that the same tables give the same point: a short
# search of every structure, then a long one of the best from where the short one ended; 30 generations left the
# search short of points that 80 found, with the area and the met rows held (attempt 6)
SEARCH = {"popsize": 4, "maxiter": 10, "seed": 11, "tol": 0.0, "polish": False, "init": "sobol"}
REFINE = {**SEARCH, "popsize": 8, "maxiter": 80}
REFINED = 1

# A broken rule costs this much score per unit, so that the search keeps to the rules however far the rows are
# from their limits, because a point that breaks one does not work. A row that has been met (one not in
# signoff/pending) must hold again, so each unit of its share above its limit costs more than any pending row
# can gain. The area is the drawn box itself, with no margin to spend, so no point over it is traded for any
# other row.
RULE_WEIGHT = 1000.0
HELD_WEIGHT = 100.0
EXACT = {"area_um2": 1e6}


class SizeError(Exception):
    pass


# inputs

def read_toml(path: Path, name: str) -> dict:
    text = textfile.read(path, name, f"a {name}", SizeError)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None


def read_limits(path: Path = LIMITS) -> tuple[dict[str, float], list[str]]:
    """The limit of each predicted row by the model's figure, and the rows the models do not predict."""
    limits, left = {}, []
    for row in read_toml(path, "limits file").get("spec", []):
        figure = latch_model.ROWS.get(row.get("name"))
        if figure is None or "max" not in row:
            left.append(row.get("name", "?"))
            continue
        limits[figure] = numbers.number(str(row["max"]), f"{path}: row {row['name']}", SizeError, "max")
    missing = [figure for figure in latch_model.ROWS.values() if figure not in limits]
    if missing:
        raise SizeError(f"{path}: no limit for {', '.join(missing)}")
    return limits, left


def read_margins(path: Path = MARGINS, calibrated: dict[str, float] | None = None, run: str = "") -> dict:
    """Each kind of margin by figure, with the run it was measured in. The model margin of a calibrated
    figure is the calibration's own."""
    margins = read_toml(path, "margins file")
    if calibrated:
        model = margins.setdefault("model", {"run": run})
        model.update(calibrated)
        model["run"] = f"{model.get('run', '')}; {', '.join(calibrated)} from the calibration, {run}"
    for kind in MARGIN_KINDS:
        table = margins.get(kind)
        if not isinstance(table, dict) or not isinstance(table.get("run"), str):
            raise SizeError(f"{path}: [{kind}] with its run is missing")
        for figure in latch_model.ROWS.values():
            value = table.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 1.0:
                raise SizeError(f"{path}: [{kind}] {figure} is {value!r}, a margin is a number of 1 or more")
    return margins


def factor(margins: dict, figure: str) -> float:
    return math.prod(margins[kind][figure] for kind in MARGIN_KINDS)


def tables_hash(folder: Path) -> str:
    digest = hashlib.sha256()
    for path in sorted(folder.glob("sg13_lv_*.csv.gz")):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


# candidates

def variables(structure: dict) -> tuple:
    structure = latch_design.checked(structure)
    return (VARIABLES + ((LATE_TAIL,) if structure["tail"] == "split" else ())
            + ((CAPACITOR,) if structure["cap"] == "mos" else ()))


def fingers(width: float, role: str = "") -> int:
    """Fingers of about FINGER each; a source-ended unit takes an even count of at least FINGER each."""
    if role in SOURCE_ENDED:
        return 2 * max(1, int(width // (2 * FINGER)))
    return max(1, round(width / FINGER))


def on_grid(size: latch_design.Size) -> latch_design.Size:
    """The size with its length and finger width on the kit's drawing grid, so that the layout can draw it."""
    finger = max(MIN_FINGER, round(size.w / size.ng / GRID) * GRID)
    length = round(size.l / GRID) * GRID
    return latch_design.Size(round(finger * size.ng, 3), round(length, 3), size.ng)


def delaying(structure: dict) -> list[str]:
    """Roles that drive the clock edges between ck1 and stage 2's clock."""
    stages = latch_design.clock_stages(structure)[0]
    return [latch_model.driver(stage) for stage in stages[stages.index("ck1") + 1:]]


def common_mode_at(x: np.ndarray, structure: dict) -> float:
    for value, (_, _, key, _, _) in zip(x, variables(structure)):
        if key == "common_mode":
            return round(float(value), 4)
    raise SizeError("the search has no common mode variable")


def sizes_at(x: np.ndarray, structure: dict, seed: dict[str, latch_design.Size]) -> dict[str, latch_design.Size]:
    roles = latch_design.roles(structure)
    missing = [role for role in roles if role not in seed]
    if missing:
        raise SizeError(f"the seed sizes lack {', '.join(missing)}")
    sizes = {role: seed[role] for role in roles}
    groups = {"clock": [role for role in roles if role.startswith("ck")],
              "delay": delaying(structure),
              "stage2": [role for role in roles if role.startswith("s2_")],
              "sr": [role for role in roles if role.startswith("s3_")]}
    for value, (_, targets, key, _, _) in zip(x, variables(structure)):
        value = float(value)
        if key == "common_mode":
            continue
        if key == "scale":
            for role in groups[targets]:
                size = sizes[role]
                width = max(size.w * value, MIN_FINGER * size.ng)
                sizes[role] = latch_design.Size(round(width, 3), size.l, size.ng)
            continue
        for role in targets:
            size = sizes[role]
            if key == "w":
                sizes[role] = latch_design.Size(round(value, 3), size.l, fingers(value, role))
            else:
                sizes[role] = latch_design.Size(size.w, round(value, 3), size.ng)

    sizes = {role: on_grid(size) for role, size in sizes.items()}

    # the row-end dummies of the cross-quad take one finger of the input units
    unit = sizes["s1_in"]
    sizes["s1_dummy"] = latch_design.Size(round(unit.w / unit.ng, 3), unit.l, 1)
    return sizes


def build(x: np.ndarray, structure: dict, seed: dict, note: str, tables: str) -> dict:
    return latch_design.point(sizes_at(x, structure, seed), structure, "lynx size latch", note, tables,
                              common_mode_at(x, structure))


@dataclass
class Outcome:
    structure: dict
    x: np.ndarray
    score: float
    worst: dict[str, tuple[str, float]]
    point: dict
    acceptance: object = None
    refusal: str | None = None


def read_pending(path: Path = PENDING, cell: str = CELL) -> set[str]:
    """The rows of the specification that the pending list holds open for the cell; '*' stands for every row."""
    text = textfile.read(path, "pending list", "a pending list", SizeError)
    rows = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        parts = fields[0].split(":")
        if len(parts) < 2 or not all(parts) or len(fields) < 2:
            raise SizeError(f"{path}:{number}: a row is a key such as {cell}:spec:delay and its reason, "
                            f"not {line.strip()!r}")
        if len(parts) == 3 and parts[0] == cell and parts[1] == "spec":
            rows.add(parts[2])
    return rows


def pending_figures(rows: set[str]) -> set[str]:
    """The model figures of the pending rows."""
    if "*" in rows:
        return set(latch_model.ROWS.values())
    return {figure for row, figure in latch_model.ROWS.items() if row in rows}


def judge(predictions: dict, limits: dict, margins: dict, pending: set[str] = frozenset()) -> tuple[float, dict]:
    """The largest share of its limit that any row takes, with its margins, and each row's worst corner. Each
    rule counts as a row whose limit is 1, with no margin. A row that is not pending, and every rule, adds a
    weighted cost for each unit of share above its limit."""
    worst = {}
    for figure in limits:
        worst[figure] = latch_model.worst(predictions, figure)
    shares = {figure: value * factor(margins, figure) / limits[figure] for figure, (_, value) in worst.items()}
    for rule in RULES:
        worst[rule] = latch_model.worst(predictions, rule)
    broken = sum(max(0.0, worst[rule][1] - 1.0) for rule in RULES)
    excess = sum(EXACT.get(figure, HELD_WEIGHT) * max(0.0, taken - 1.0)
                 for figure, taken in shares.items() if figure not in pending)
    return max(*shares.values(), *(worst[rule][1] for rule in RULES)) + RULE_WEIGHT * broken + excess, worst


def share(worst: dict, limits: dict, margins: dict, figure: str) -> float:
    if figure in RULES:
        return worst[figure][1]
    return worst[figure][1] * factor(margins, figure) / limits[figure]


def binding(worst: dict, limits: dict, margins: dict) -> str:
    """The row that takes the largest share of its limit, the first in the limits file on a tie, and the
    rules after every row."""
    shares = [(figure, share(worst, limits, margins, figure)) for figure in [*limits, *RULES] if figure in worst]
    best = shares[0]
    for figure, taken in shares[1:]:
        if taken > best[1]:
            best = (figure, taken)
    return best[0]


def search(structure: dict, seed: dict, tables: lookup.Tables, limits: dict, margins: dict, terms: dict,
           settings: dict, calibration: latch_model.Calibration, start: np.ndarray | None = None,
           pending: set[str] = frozenset()) -> Outcome:
    bounds = [(low, high) for _, _, _, low, high in variables(structure)]

    def score(x: np.ndarray) -> float:
        built = build(x, structure, seed, "search", "search")
        point = latch_model.from_design(built, "search")
        try:
            predictions = latch_model.predict(point, tables, SEARCH_CORNERS, latch_model.floorplan_wiring(point),
                                              terms=terms, calibration=calibration)
        except (latch_model.BiasError, latch_model.PlaceError):
            # a point the models cannot bias, or the layout cannot draw, scores as if it missed every row by far
            return 1e6
        return judge(predictions, limits, margins, pending)[0]

    found = differential_evolution(score, bounds, x0=start, **settings)
    return Outcome(structure, found.x, float(found.fun), {}, {})


def structures() -> list[dict]:
    """Every structure that the layout script draws."""
    found = [dict(zip(latch_design.STRUCTURE, choice)) for choice in itertools.product(*latch_design.STRUCTURE.values())]
    return [structure for structure in found if latch_floorplan.drawn(structure)]


def seed_sizes(path: Path = SEED) -> dict[str, latch_design.Size]:
    table = read_toml(path, "seed sizes").get("sizes")
    if not isinstance(table, dict) or not table:
        raise SizeError(f"{path}: no [sizes] table")
    sizes = {}
    for role, size in table.items():
        try:
            sizes[role] = latch_design.Size(**size)
        except TypeError as error:
            raise SizeError(f"{path}: size {role}: {error}") from None
    return sizes


# the whole search

@dataclass
class Result:
    best: Outcome
    searched: list[Outcome]
    limits: dict
    left: list[str]
    margins: dict
    tables: str
    settings: dict
    calibration: latch_model.Calibration
    refused: list[Outcome]
    pending: set[str] = frozenset()

    @property
    def meets(self) -> bool:
        return self.best.score <= 1.0

    @property
    def binding(self) -> str:
        return binding(self.best.worst, self.limits, self.margins)

    def misses(self) -> list[str]:
        return [figure for figure in self.best.worst if share(self.best.worst, self.limits, self.margins, figure) > 1]


def name_of(structure: dict) -> str:
    structure = {**latch_design.DEFAULT, **structure}
    return "/".join(structure[key] for key in latch_design.STRUCTURE)


# tables and mismatch terms of each process, read once
LOADED = {}


def loaded(folder: Path) -> tuple[lookup.Tables, dict]:
    key = Path(folder).resolve()
    if key not in LOADED:
        LOADED[key] = (lookup.Tables(folder), latch_model.mismatch_terms())
    return LOADED[key]


def search_structure(task: tuple) -> Outcome:
    """One structure's search and its point predicted at every corner; a process of its own runs it."""
    structure, tables_folder, limits, margins, seed, settings, calibration, digest, start, pending = task
    tables, terms = loaded(tables_folder)
    outcome = search(structure, seed, tables, limits, margins, terms, settings, calibration, start, pending)
    built = build(outcome.x, structure, seed, "", digest)
    point = latch_model.from_design(built, "search")
    predictions = latch_model.predict(point, tables, wiring=latch_model.floorplan_wiring(point), terms=terms,
                                      calibration=calibration)
    outcome.score, outcome.worst = judge(predictions, limits, margins, pending)
    outcome.point = {"design": built, "predictions": predictions}
    return outcome


def in_processes(tasks: list[tuple], cores: int) -> list[Outcome]:
    if cores > 1 and len(tasks) > 1:
        with ProcessPoolExecutor(max_workers=min(cores, len(tasks))) as pool:
            return list(pool.map(search_structure, tasks))
    return [search_structure(task) for task in tasks]


def run(tables_folder: Path, limits_path: Path = LIMITS, margins_path: Path = MARGINS, seed_path: Path = SEED,
        choices: list[dict] | None = None, settings: dict | None = None, calibration_path: Path = CALIBRATION,
        accept=None, accept_folder: Path = ACCEPT_FOLDER, cores: int = 1, refine: dict | None = None,
        pending_path: Path = PENDING) -> Result:
    limits, left = read_limits(limits_path)
    pending = pending_figures(read_pending(pending_path))
    calibration, calibrated = latch_calibrate.load(calibration_path)
    margins = read_margins(margins_path, calibrated, f"{calibration_path.as_posix()} ({calibration.run})")
    seed = seed_sizes(seed_path)
    # a missing table folder fails here, before any process starts
    lookup.Tables(tables_folder)
    digest = tables_hash(tables_folder)
    settings = settings or SEARCH
    refine = REFINE if refine is None else refine

    tasks = [(structure, tables_folder, limits, margins, seed, settings, calibration, digest, None, pending)
             for structure in choices or structures()]
    searched = in_processes(tasks, cores)

    # the best few again, longer, each from its own best point
    if refine:
        order = sorted(range(len(searched)), key=lambda index: (searched[index].score, index))[:REFINED]
        again = in_processes([(searched[index].structure, tables_folder, limits, margins, seed, refine, calibration,
                               digest, searched[index].x, pending) for index in order], cores)
        for index, outcome in zip(order, again):
            if outcome.score < searched[index].score:
                searched[index] = outcome

    accept = accept or latch_accept.accept
    best, refused = choose(searched, accept, accept_folder, margins["model"]["delay_ps"])
    return Result(best, searched, limits, left, margins, digest, settings, calibration, refused, pending)


def beyond_model(outcome: Outcome, tolerance: float) -> str | None:
    """Where an acceptance run's delay is above the point's predicted delay times the model's margin,
    the models do not hold at that point, and the reason; None where they do."""
    for corner, found in outcome.acceptance.record().items():
        if not isinstance(found, dict) or "delay_ps" not in found:
            continue
        predicted = outcome.point["predictions"][corner].figures["delay_ps"]
        if found["delay_ps"] > predicted * tolerance:
            return (f"{corner}: the delay bench gave {found['delay_ps']:.1f} ps against {predicted:.1f} ps predicted, "
                    f"more than the model margin of {tolerance:.3g}, so the models do not hold at this point")
    return None


def refusal(outcome: Outcome) -> str:
    return outcome.refusal or outcome.acceptance.reason()


def choose(searched: list[Outcome], accept, folder: Path, tolerance: float) -> tuple[Outcome, list[Outcome]]:
    """The least score first, the first structure on a tie. Each point is simulated before it is taken, and
    one that fails its acceptance runs, or whose delay there lies beyond its prediction by more than the
    model's margin, is refused and the next structure's point tried."""
    ranked = sorted(range(len(searched)), key=lambda index: (searched[index].score, index))
    refused = []
    for index in ranked:
        outcome = searched[index]
        outcome.acceptance = accept(outcome.point["design"], folder / name_of(outcome.structure).replace("/", "_"))
        broken = outcome.acceptance.broken()
        if broken:
            raise SizeError(f"the acceptance runs could not run: {broken}")
        if outcome.acceptance.accepted:
            outcome.refusal = beyond_model(outcome, tolerance)
            if outcome.refusal is None:
                return outcome, refused
        refused.append(outcome)
    raise SizeError("every structure's point failed its acceptance runs: "
                    + "; ".join(f"{name_of(outcome.structure)}: {refusal(outcome)}" for outcome in refused))


def design_point(result: Result, tables_folder: Path, margins_path: Path) -> dict:
    best = result.best
    built = best.point["design"]
    predictions = best.point["predictions"]
    misses = result.misses()
    note = (f"Chosen by lynx size latch from the tables in {tables_folder.as_posix()} (hash {result.tables}). "
            + ("Its models say it meets every row they predict with the margins below."
               if not misses else f"Its models say it MISSES {', '.join(misses)}, so it is the best point found, "
               f"written on request, and no candidate."))
    built["design"]["note"] = note + "\n"
    built["sizer"] = {
        "structure": dict(best.structure),
        "meets": not misses,
        "misses": misses,
        "binding": result.binding,
        "score": round(best.score, 4),
        "limits": {figure: limit for figure, limit in result.limits.items()},
        "not_predicted": result.left,
        "held": [figure for figure in result.limits if figure not in result.pending],
        "pending": [figure for figure in result.limits if figure in result.pending],
        "margins": {figure: round(factor(result.margins, figure), 4) for figure in result.limits},
        "margin_runs": {kind: result.margins[kind]["run"] for kind in MARGIN_KINDS},
        "margins_file": margins_path.as_posix(),
        "calibration": result.calibration.run,
        "common_mode": built["design"]["common_mode"],
        "tables": result.tables,
        "search": f"scipy differential_evolution {result.settings} for every structure, then {REFINE} for the best "
                  f"{REFINED} from their points, corners {', '.join(SEARCH_CORNERS)}",
        "searched": {name_of(outcome.structure): round(outcome.score, 4) for outcome in result.searched},
        "predicted": {corner: {figure: round(found.figures[figure], 4) for figure in [*result.limits, *RULES]}
                      for corner, found in predictions.items()},
        "acceptance": best.acceptance.record(),
        "refused": {name_of(outcome.structure): {**outcome.acceptance.record(), "refused": refusal(outcome)}
                    for outcome in result.refused},
    }
    try:
        design.check(built, "lynx size latch")
    except design.DesignError as error:
        raise SizeError(str(error)) from None
    return built


def summary(result: Result) -> list[str]:
    lines = [f"{name_of(outcome.structure)}: largest share of a limit {outcome.score:.3f}"
             for outcome in result.searched]
    lines.append(f"best: {name_of(result.best.structure)}, {result.best.score:.3f} of a limit at its binding row "
                 f"{result.binding} ({result.best.worst[result.binding][0]})")
    for figure, (corner, value) in result.best.worst.items():
        if figure in RULES:
            lines.append(f"  {figure}: {value:.3g} at {corner}, {RULES[figure]}, at most 1")
            continue
        lines.append(f"  {figure}: {value:.4g} at {corner}, with margins {value * factor(result.margins, figure):.4g} "
                     f"against {result.limits[figure]:g}")
    for outcome in result.refused:
        lines.append(f"refused by its acceptance runs: {name_of(outcome.structure)}, {refusal(outcome)}")
    lines.append(f"accepted: {name_of(result.best.structure)}, " + ", ".join(
        f"{corner} {figures}" for corner, figures in result.best.acceptance.record().items()))
    if result.left:
        lines.append(f"rows the models do not predict: {', '.join(result.left)}")
    return lines
