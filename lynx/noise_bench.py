"""Input-referred noise of the extracted sense latch, run by signoff as a command bench at each corner."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from lynx import energy, latch_model, lookup, netlist, ngspice, noise, predict

BENCHES = Path("benches")
DESIGN = Path("designs/sense_latch.toml")
REPLICA = "noise_replica.sp"
DECISIONS = "noise.sp"
OFFSET = "offset_mc.sp"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")

# A prediction far above the true sigma leaves a level with no ones or no zeros, or both levels so far
# out that the fit is loose, so the levels are moved in by half and the decisions run again, at most
# this often. Each move also centres the levels on the trip point that the run showed, because a slow
# latch can trip 0.2 mV to 0.3 mV away under this bench's clock from where offset_mc's clock puts it
# (attempt 6's point at ff_hot). A fit whose standard error is still above this share of its sigma
# fails, because its figure could lie either side of the limit.
MOVES = 2
LOOSEST = 0.3

# trnoise step, and the relative standard error the decision count is chosen for
STEP = 10e-12
RELATIVE_ERROR = 0.10
REPORT = "noise.md"


@dataclass
class Result:
    corner: str
    current_ua: float
    density: float
    density_10g: float
    amplitude: float
    integration: float
    predicted_mv: float
    offset_mv: float
    late: int
    moves: int
    fit: noise.Fit


def setting(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise noise.NoiseError(f"{name} is not set, so lynx noise is not running under signoff")
    return value


def body(name: str, benches: Path = BENCHES) -> str:
    """A bench without its title line."""
    path = benches / name
    if not path.is_file():
        raise noise.NoiseError(f"bench missing: {path}, run make netlists")
    return path.read_text().split("\n", 1)[1]


def deck(title: str, header: str, *parts: str) -> str:
    return "\n".join([title, header, *parts, ""])


def integration_time(corner: str, extracted: Path, folder: Path, design: Path = DESIGN) -> float:
    """Time for the pair's current to pull the b nodes down by VT of the latch nmos and then the x nodes
    by VT of the latch pmos, when regeneration takes over, with Cb and Cx from the extracted netlist."""
    devices = predict.read_point(design)
    run = ngspice.run(ngspice.Job("integration", predict.deck(corner, devices, design), raw=False), folder)
    bias = predict.operating_point(run.measures, devices, run.folder / ngspice.LOG)
    pmos = abs(ngspice.figure(run.measures, f"vth_{predict.LATCH_P}", run.folder / ngspice.LOG))
    wiring, device_capacitance = energy.read_netlist(extracted)
    load = predict.capacitances(wiring, device_capacitance, devices, extracted)
    charge = load["integration"] * bias["threshold"] + (load["integration"] + load["regeneration"]) * pmos
    return charge / bias["current"]


def density(header: str, folder: Path, benches: Path = BENCHES) -> tuple[float, float, float]:
    """Current of the input pair in uA and its input-referred density at 1 GHz and 10 GHz in V2/Hz."""
    replica = ngspice.run(ngspice.Job("replica", deck("noise replica", header, body(REPLICA, benches)), raw=False), folder)
    log = replica.folder / ngspice.LOG
    current = ngspice.figure(replica.measures, "current_ua", log)
    at_1g = ngspice.figure(replica.measures, "density_1g", log)
    at_10g = ngspice.figure(replica.measures, "density_10g", log)
    if not at_1g > 0 or not current > 0:
        raise noise.NoiseError(f"{log}: density {at_1g!r} V2/Hz at {current!r} uA is no bias point")
    return current, at_1g, at_10g


def offset(header: str, cell: str, folder: Path, benches: Path = BENCHES) -> float:
    found = ngspice.run(ngspice.Job("offset", deck("noise bench offset", header, cell, body(OFFSET, benches)), raw=False),
                        folder)
    return ngspice.figure(found.measures, "offset_mv", found.folder / ngspice.LOG)


def decisions(header: str, cell: str, low: float, high: float, amplitude: float, folder: Path,
              benches: Path = BENCHES, name: str = "decisions") -> tuple:
    """Decisions at the two levels in mV, with a trnoise source of the given RMS amplitude on inp."""
    parameters = (f".param noise_low={low:.6g} noise_high={high:.6g} "
                  f"noise_rms={amplitude:.6g} noise_step={STEP:.6g}")
    job = ngspice.Job(name, deck("noise bench decisions", header, cell, parameters, body(DECISIONS, benches)),
                      raw=False)
    run = ngspice.run(job, folder)
    log = run.folder / ngspice.LOG
    return counted(noise.read_levels(log)), noise.read_late(log)


def measured(header: str, cell: str, trip: float, predicted: float, amplitude: float, folder: Path,
             benches: Path = BENCHES) -> tuple:
    """Decisions at the trip point plus and minus LEVEL_Z predicted sigma, with the levels moved in by half
    while one of them gives no ones or no zeros or the fit is looser than LOOSEST, at most MOVES times.
    Returns the levels, the late cycles and the moves."""
    distance = noise.LEVEL_Z * predicted
    for moves in range(MOVES + 1):
        levels, late = decisions(header, cell, trip - distance, trip + distance, amplitude, folder, benches,
                                 f"decisions_{moves}")
        if moves == MOVES or usable(levels):
            return levels, late, moves
        trip = centred(levels)
        distance /= 2


def centred(levels: tuple) -> float:
    """The trip point that the two levels show, where the probit of the fraction of ones, read straight
    between them, crosses zero. A level with no ones or no zeros counts as half a decision from its end, and
    two levels of one kind put the trip their spacing beyond the outer one."""
    low, high = sorted(levels, key=lambda level: level.level_mv)
    spacing = high.level_mv - low.level_mv
    if low.ones == low.count and high.ones == high.count:
        return low.level_mv - spacing
    if low.ones == 0 and high.ones == 0:
        return high.level_mv + spacing

    def probit(level):
        return noise.norm.ppf(min(max(level.ones, 0.5), level.count - 0.5) / level.count)

    z_low, z_high = probit(low), probit(high)
    if z_high <= z_low:
        return (low.level_mv + high.level_mv) / 2
    return low.level_mv - z_low / (z_high - z_low) * spacing


def usable(levels: tuple) -> bool:
    if not all(0 < level.ones < level.count for level in levels):
        return False
    try:
        decided(noise.fit(*levels))
    except noise.NoiseError:
        return False
    return True


def decided(fit: noise.Fit) -> noise.Fit:
    if not fit.standard_error_mv <= LOOSEST * fit.sigma_mv:
        raise noise.NoiseError(f"sigma {fit.sigma_mv:.4g} mV with a standard error of {fit.standard_error_mv:.4g} mV, "
                               f"more than {LOOSEST * 100:g} % of it, so the figure is undecided (fractions of ones "
                               f"{fit.fractions[0]:.3f} and {fit.fractions[1]:.3f})")
    return fit


def counted(levels: tuple) -> tuple:
    wanted = noise.decisions_for(RELATIVE_ERROR)
    for level in levels:
        if level.count != wanted:
            raise noise.NoiseError(f"{level.where}: {level.count} decisions, the bench needs {wanted} "
                                   f"for a {RELATIVE_ERROR:.0%} standard error")
    return levels


def model_integration_time(corner: str, design: Path, tables: Path) -> float:
    """Integration time of the latch models, whose node capacitances come from the device tables."""
    try:
        point = latch_model.read_point(design)
        found = latch_model.predict(point, lookup.Tables(tables), (corner,))
    except (lookup.TableError, latch_model.ModelError) as error:
        raise noise.NoiseError(str(error)) from None
    return found[corner].delay["integration"]


def bench(design: Path = DESIGN, benches: Path = BENCHES, tables: Path | None = None) -> Result:
    header_path, extracted, folder = (Path(setting(name)) for name in ENVIRONMENT[:3])
    corner = setting("SIGNOFF_CORNER")
    for path in (header_path, extracted):
        if not path.is_file():
            raise noise.NoiseError(f"{path}: missing, although signoff named it")
    header = header_path.read_text()
    cell = f".include {extracted.resolve()}"

    current, at_1g, at_10g = density(header, folder, benches)
    amplitude = noise.source_amplitude(at_1g, STEP)

    # A source held over a step longer than the integration is seen whole, so the prediction takes
    # the longer of the two. It only places the levels, and the fit gives the figure.
    if tables is None:
        integration = integration_time(corner, extracted, folder, design)
    else:
        integration = model_integration_time(corner, design, tables)
    predicted = math.sqrt(at_1g / (2 * max(integration, STEP))) * 1e3

    trip = offset(header, cell, folder, benches)
    levels, late, moves = measured(header, cell, trip, predicted, amplitude, folder, benches)
    result = decided(noise.fit(*levels))
    return Result(corner, current, at_1g, at_10g, amplitude, integration, predicted, trip, late, moves, result)


def report(result: Result) -> str:
    fit = result.fit
    rows = [
        ("input pair current", f"{result.current_ua:.1f} uA"),
        ("input-referred density at 1 GHz", f"{math.sqrt(result.density) * 1e9:.3f} nV/rtHz"),
        ("input-referred density at 10 GHz", f"{math.sqrt(result.density_10g) * 1e9:.3f} nV/rtHz"),
        ("trnoise amplitude and step", f"{result.amplitude * 1e3:.4f} mV rms, {STEP * 1e12:g} ps"),
        ("integration time, b and x nodes by one VT each", f"{result.integration * 1e12:.2f} ps"),
        ("predicted sigma", f"{result.predicted_mv:.4f} mV"),
        ("offset without noise", f"{result.offset_mv:+.4f} mV"),
        ("levels", f"{fit.levels_mv[0]:+.4f} mV and {fit.levels_mv[1]:+.4f} mV"),
        ("times the levels were moved in by half", f"{result.moves}"),
        ("fractions of ones", f"{fit.fractions[0]:.4f} and {fit.fractions[1]:.4f}"),
        ("late cycles, stage 2 within 0.25 vdd of balance as ck falls", f"{result.late}"),
        ("sigma", f"{fit.sigma_mv:.4f} mV, standard error {fit.standard_error_mv:.4f} mV"),
        ("trip point of the fit", f"{fit.offset_mv:+.4f} mV"),
    ]
    lines = [f"<!-- generated by lynx noise at {result.corner} -->", "| Quantity | Value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in rows]
    return "\n".join(lines) + "\n"


def run(design: Path = DESIGN, benches: Path = BENCHES, tables: Path | None = None) -> int:
    result = bench(design, benches, tables)
    Path(setting("SIGNOFF_DIR"), REPORT).write_text(report(result))
    print(f"noise_mv = {result.fit.sigma_mv:.6g}")
    print(f"noise_se_mv = {result.fit.standard_error_mv:.6g}")
    return 0
