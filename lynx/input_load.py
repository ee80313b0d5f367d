"""Input capacitance and kickback of the sense latch at each corner, the load that the preamp drives."""

import argparse
import datetime
import hashlib
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from lynx import extraction, kit, netlist, ngspice, predict, textfile

TEMPLATE = "input_load.sp.j2"
BENCH = "input_load.sp"
SIGNS = {"up": 1, "down": -1}
SIDES = tuple(SIGNS)
INPUTS = ("inp", "inn")
PHASES = ("stopped", "reset", "held")
FREQUENCIES = ("30meg", "100meg", "300meg")
WINDOWS = ("150ps", "300ps")
NETS = ("s1_tail", "s1_bp", "s1_bn")
PROBED = (*NETS, "s1_xp", "s1_xn")

# The AC capacitance at 30 and 300 MHz may differ from the one at 100 MHz by FLAT, and the step with the
# clock stopped from the AC one by AGREE. Over the longer window a step's capacitance may move by
# SETTLED from the shorter one, and stage 1 must have split by DECIDED of vdd before the held step. Half of
# vdd in the input's direction is a decision; a pmos stage 2 leaves stage 1 held about 0.97 V apart.
FLAT = 0.02
AGREE = 0.05
SETTLED = 0.10
DECIDED = 0.5

# On an extracted netlist, inp's capacitance with the clock stopped must lie within HAND of the gate
# capacitance of the devices on inp at the operating point plus the wiring on inp, which catches a
# factor of 2 either way.
HAND = (0.75, 1.25)

LABEL = re.compile(r"^\s*(\w+)\s*=")


class InputLoadError(Exception):
    pass


@dataclass
class Load:
    corner: str
    figures: dict[str, float]
    capacitance: dict[tuple[str, str], float]
    charge: dict[tuple[str, str], float]
    differential: dict[str, float]
    peak: dict[str, float]
    period: float


@dataclass
class Device:
    name: str
    model: str


@dataclass
class Extracted:
    source: Path
    copy: Path
    digest: str
    run: str
    gates: list[Device]
    wiring: float


@dataclass
class Hand:
    corner: str
    gates: float
    wiring: float
    measured: float

    @property
    def total(self) -> float:
        return self.gates + self.wiring

    @property
    def ratio(self) -> float:
        return self.measured / self.total


def figure_names() -> list[str]:
    names = []
    for side in SIDES:
        for input_name in INPUTS:
            names += [f"c_stopped_{input_name}_{side}_{frequency}" for frequency in FREQUENCIES]
            names += [f"c_{phase}_{input_name}_{side}_{window}" for phase in PHASES for window in WINDOWS]
            names += [f"q_decision_{input_name}_{side}", f"q_period_{input_name}_{side}"]
        names += [f"dq_most_{side}", f"dq_least_{side}", f"stage1_held_{side}"]
        names += [f"{net}_reset_{side}" for net in NETS]
    return names


def greatest(values: dict, magnitude: bool = False) -> tuple:
    """The key and value of the greatest value, or of the greatest magnitude, the first listed on a tie."""
    if not values:
        raise InputLoadError("no values to pick the greatest from")
    best = None
    for key, value in values.items():
        size = abs(value) if magnitude else value
        if best is None or size > best[2]:
            best = (key, value, size)
    return best[0], best[1]


# bench and decks

def point(design_path: Path) -> dict:
    design = netlist.load_design(design_path)
    netlist.check_design(design, design_path)
    return netlist.context(design, design_path.as_posix())


def render(design_path: Path, extracted: Extracted | None = None) -> tuple[str, str, dict]:
    """The schematic and the bench of a design point, and the values they were rendered with."""
    values = {**point(design_path), "extracted": extracted}
    env = netlist.environment()
    schematic = netlist.render_template(env, f"{values['cell']}.spice.j2", values)
    bench = netlist.render_template(env, TEMPLATE, values)
    return schematic, bench, values


def deck(bench: str, cell: Path, corner: str) -> str:
    if corner not in predict.CORNERS:
        raise InputLoadError(f"unknown corner {corner!r}, expected one of {', '.join(predict.CORNERS)}")
    process, temperature = predict.CORNERS[corner]
    title, body = bench.split("\n", 1)
    return "\n".join([
        title,
        f"* {corner}: mos_{process}, {temperature} C, {predict.VDD:g} V",
        *kit.corner_lines(process),
        f".temp {temperature}",
        f".param vdd={predict.VDD:g}",
        f".include {cell.resolve()}",
        body,
    ])


def corners_of(text: str) -> list[str]:
    if text == "all":
        return list(predict.CORNERS)
    corners = [corner for corner in text.split(",") if corner]
    unknown = [corner for corner in corners if corner not in predict.CORNERS]
    if unknown or not corners:
        raise InputLoadError(f"--corners takes all or some of {', '.join(predict.CORNERS)}, not {text!r}")
    if len(set(corners)) != len(corners):
        raise InputLoadError(f"--corners names a corner twice: {text!r}")
    return corners


# extracted netlist

def node_names(path: Path) -> set[str]:
    """Every node of the netlist as written, before its pieces are merged into nets."""
    names = set()
    for _, line in extraction.logical_lines(path):
        fields = line.split()
        if fields[0].lower() == ".subckt" or fields[0][0].lower() in "rcx":
            names.update(field for field in fields[1:] if "=" not in field)
    return names


def take_extracted(source: Path, values: dict, folder: Path, run: str) -> Extracted:
    """The extracted netlist, checked against the design point and copied into the run folder."""
    text = textfile.read(source, "extracted netlist", "a SPICE netlist", InputLoadError)
    try:
        cell = extraction.read(source)
        nodes = node_names(source)
    except extraction.ExtractedError as error:
        raise InputLoadError(str(error)) from None

    # the bench connects the ports in the design point's order
    design = values["source"]
    if cell.name != values["cell"]:
        raise InputLoadError(f"{source}: no subcircuit {values['cell']}, which {design} names, only {cell.name}")
    if cell.ports != list(values["ports"]):
        raise InputLoadError(f"{source}: subcircuit {cell.name} has the ports {' '.join(cell.ports)}, "
                             f"and {design} has {' '.join(values['ports'])}")

    # nets that the bench probes inside each copy
    for role in PROBED:
        node = values["names"].get(role)
        if node is None:
            raise InputLoadError(f"{design}: [names] has no {role}, which the bench probes")
        if node not in nodes:
            raise InputLoadError(f"{source}: subcircuit {cell.name} has no node {node}, which the bench probes "
                                 f"as {role}")

    # devices and wiring on inp, for the hand check
    gates = []
    for instance in cell.instances:
        if "inp" not in instance.nodes:
            continue
        if len(instance.nodes) != 4 or instance.nodes.count("inp") != 1 or instance.nodes[1] != "inp":
            raise InputLoadError(f"{instance.where}: inp reaches a terminal other than a gate, which the hand "
                                 f"check leaves out: {instance.text!r}")
        gates.append(Device(instance.text.split()[0].lower(), instance.model.lower()))
    if not gates:
        raise InputLoadError(f"{source}: no device has its gate on inp")
    wiring = sum(capacitor.value for capacitor in cell.capacitors
                 if capacitor.first != capacitor.second and "inp" in (capacitor.first, capacitor.second))

    copy = folder / "extracted" / f"{cell.name}.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text, encoding="utf-8")
    digest = hashlib.sha256(text.encode("utf-8")).hexdigest()
    return Extracted(source, copy, digest, run, gates, wiring)


def gate_names(extracted: Extracted | None) -> list[str]:
    return [f"gate_{device.name}" for device in extracted.gates] if extracted else []


# figures

def read(text: str, where: Path | str, extra: list[str] | None = None) -> dict[str, float]:
    """Every figure of the bench from its log, or an error naming the first one missing or unreadable."""
    ngspice.check_log(text, Path(where))
    measures = ngspice.parse_measures(text, where)
    wanted = figure_names() + (extra or [])
    known = set(wanted)
    for number, line in enumerate(text.splitlines(), 1):
        label = LABEL.match(line)
        if label and label.group(1).lower() in known and not ngspice.MEASURE.match(line):
            raise InputLoadError(f"{where}:{number}: cannot read {line.strip()!r}")
    return {name: ngspice.figure(measures, name, where) for name in wanted}


def near(value: float, reference: float, share: float) -> bool:
    return abs(value - reference) <= share * abs(reference)


def judge(corner: str, figures: dict[str, float], where: Path | str) -> Load:
    """The corner's load from its figures, after the checks that make them trustworthy."""
    capacitance = {}
    for input_name in INPUTS:
        for side in SIDES:
            middle = figures[f"c_stopped_{input_name}_{side}_100meg"]
            if not middle > 0:
                raise InputLoadError(f"{where}: {input_name} with inp {side} at 100meg is {middle:g} fF, "
                                     "not a capacitance")
            for frequency in ("30meg", "300meg"):
                value = figures[f"c_stopped_{input_name}_{side}_{frequency}"]
                if not near(value, middle, FLAT):
                    raise InputLoadError(f"{where}: {input_name} with inp {side} takes {value:g} fF at {frequency} "
                                         f"and {middle:g} fF at 100meg, more than {FLAT:.0%} apart")
            stepped = figures[f"c_stopped_{input_name}_{side}_150ps"]
            if not near(stepped, middle, AGREE):
                raise InputLoadError(f"{where}: {input_name} with inp {side} and the clock stopped takes "
                                     f"{stepped:g} fF from the step and {middle:g} fF at 100meg, "
                                     f"more than {AGREE:.0%} apart")
            for phase in PHASES:
                short, long = (figures[f"c_{phase}_{input_name}_{side}_{window}"] for window in WINDOWS)
                if not short > 0:
                    raise InputLoadError(f"{where}: {input_name} {phase} with inp {side} is {short:g} fF, "
                                         "not a capacitance")
                if not near(long, short, SETTLED):
                    raise InputLoadError(f"{where}: {input_name} {phase} with inp {side} moves from {short:g} fF to "
                                         f"{long:g} fF between the windows, more than {SETTLED:.0%}")

        # the greater of the two input signs
        capacitance[("stopped", input_name)] = greatest(
            {side: figures[f"c_stopped_{input_name}_{side}_100meg"] for side in SIDES})[1]
        for phase in ("reset", "held"):
            capacitance[(phase, input_name)] = greatest(
                {side: figures[f"c_{phase}_{input_name}_{side}_150ps"] for side in SIDES})[1]

    for side in SIDES:
        split = SIGNS[side] * figures[f"stage1_held_{side}"]
        if not split >= DECIDED * predict.VDD:
            raise InputLoadError(f"{where}: stage 1 with inp {side} is {figures[f'stage1_held_{side}']:+.3f} V apart "
                                 f"at the held step, so it has not decided for that input")

    charge = {(side, input_name): figures[f"q_decision_{input_name}_{side}"] for side in SIDES for input_name in INPUTS}
    differential = {side: charge[(side, "inp")] - charge[(side, "inn")] for side in SIDES}
    peak = {side: greatest({"most": figures[f"dq_most_{side}"], "least": figures[f"dq_least_{side}"]},
                           magnitude=True)[1] for side in SIDES}
    period = greatest({(side, input_name): figures[f"q_period_{input_name}_{side}"]
                       for side in SIDES for input_name in INPUTS}, magnitude=True)[1]
    return Load(corner, figures, capacitance, charge, differential, peak, period)


def hand_check(extracted: Extracted, load: Load) -> Hand:
    """inp's capacitance with the clock stopped against its gates at the operating point and its wiring."""
    hand = Hand(load.corner, sum(load.figures[name] for name in gate_names(extracted)), extracted.wiring * 1e15,
                load.figures["c_stopped_inp_up_100meg"])
    if not hand.gates > 0:
        raise InputLoadError(f"{load.corner}: the gates on inp take {hand.gates:g} fF at the operating point, "
                             "not a capacitance")
    lowest, highest = HAND
    if not lowest <= hand.ratio <= highest:
        raise InputLoadError(f"{load.corner}: inp takes {hand.measured:.2f} fF with the clock stopped, and its gates "
                             f"and wiring make {hand.total:.2f} fF by hand, a ratio of {hand.ratio:.3f}, "
                             f"outside {lowest} to {highest}")
    return hand


# runs

def simulate(design_path: Path, corners: list[str], folder: Path, cores: int, source: Path | None = None,
             run: str = "") -> tuple[dict, list[Load]]:
    """The load at each corner, on the schematic of the design point or on the extracted netlist source."""
    extracted = None if source is None else take_extracted(source, point(design_path), folder, run)
    schematic_text, bench, values = render(design_path, extracted)
    bench_path = folder / "benches" / BENCH
    written = [(bench_path, bench)]
    if extracted is None:
        cell = folder / "cells" / f"{values['cell']}.spice"
        written.append((cell, schematic_text))
    else:
        cell = extracted.copy
    for path, text in written:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)

    jobs = [ngspice.Job(corner, deck(bench, cell, corner), raw=False) for corner in corners]
    runs = ngspice.run_all(jobs, folder, workers=cores)
    loads = []
    for corner, result in zip(corners, runs):
        where = result.folder / ngspice.LOG
        loads.append(judge(corner, read(result.log, where, gate_names(extracted)), where))
    return values, loads


def signed(value: float) -> str:
    return f"{value:+.2f}"


def report(values: dict, loads: list[Load], design_path: Path, folder: Path, command: str,
           day: datetime.date, hand: Hand | None = None) -> str:
    method = values["design"].get("method", "")
    design = f"`{design_path.as_posix()}`" + (f" ({method})" if method else "")
    bench = (folder / "benches" / BENCH).as_posix()
    extracted = values["extracted"]
    if extracted is None:
        lines = [
            f"<!-- generated by lynx.input_load from {design_path.as_posix()}; do not edit -->",
            "# Sense latch input load",
            "",
            f"Schematic of {design}, run on {day.isoformat()} with `{command}`.",
            f"The bench is `{bench}`.",
        ]
    else:
        source = extracted.source.as_posix()
        lines = [
            f"<!-- generated by lynx.input_load from {design_path.as_posix()} and {source}; do not edit -->",
            "# Sense latch input load, extracted",
            "",
            f"Extracted netlist `{source}` (sha256 {extracted.digest[:12]}) from {extracted.run},",
            f"with the common mode and net names of {design}, run on {day.isoformat()} with `{command}`.",
            f"The bench is `{bench}`, on the copy of the netlist in `{extracted.copy.as_posix()}`.",
        ]
    lines += [
        "",
        f"The inputs sit at a common mode of {float(values['common_mode']):g} V with inp 5 mV above or below inn,",
        "on the clock of the delay bench. Capacitance is the charge that a 2 mV step of one input draws within",
        "150 ps, late in the reset phase and late in the held phase after the decision, with the other input",
        "held. Each is the greater of the two input signs. With the clock stopped low, the AC capacitance at",
        "100 MHz is given. Charge is what each input source delivers from the start of the clock's rising edge",
        "to the start of its falling edge (one decision). The differential is inp's charge less inn's, at the",
        "end of the decision and at its largest within it.",
        "",
        "| Corner | C reset, inp / inn (fF) | C held, inp / inn (fF) | C clock stopped, inp / inn (fF) "
        "| Q, inp high: inp / inn (fC) | Q, inp low: inp / inn (fC) | Differential at the end, inp high / low (fC) "
        "| Differential peak, inp high / low (fC) | Q over a period, largest (fC) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for load in loads:
        cells = [f"{load.capacitance[(phase, 'inp')]:.2f} / {load.capacitance[(phase, 'inn')]:.2f}"
                 for phase in ("reset", "held", "stopped")]
        cells += [f"{load.charge[(side, 'inp')]:.2f} / {load.charge[(side, 'inn')]:.2f}" for side in SIDES]
        cells.append(" / ".join(signed(load.differential[side]) for side in SIDES))
        cells.append(" / ".join(signed(load.peak[side]) for side in SIDES))
        cells.append(signed(load.period))
        lines.append(f"| {load.corner} | " + " | ".join(cells) + " |")

    def across(pick) -> tuple[str, float]:
        return greatest({load.corner: pick(load) for load in loads}, magnitude=True)

    items = [
        ("reset capacitance", across(lambda load: max(load.capacitance[("reset", name)] for name in INPUTS)), "fF"),
        ("held capacitance", across(lambda load: max(load.capacitance[("held", name)] for name in INPUTS)), "fF"),
        ("charge per decision", across(lambda load: greatest(load.charge, magnitude=True)[1]), "fC"),
        ("differential peak", across(lambda load: greatest(load.peak, magnitude=True)[1]), "fC"),
    ]
    lines += ["", "Greatest over the corners: " + ", ".join(
        f"{name} {value:.2f} {unit} at {corner}" for name, (corner, value), unit in items) + ".", ""]

    if hand is not None:
        lowest, highest = HAND
        lines += [
            "## Hand check",
            "",
            f"At {hand.corner}, inp's capacitance with the clock stopped is held against the gate capacitance of the "
            f"{len(extracted.gates)} devices",
            "whose gate is on inp, at the operating point of the bench (cgg with both overlaps), plus every wiring",
            f"capacitor on inp in the extracted netlist. The ratio must lie between {lowest} and {highest}.",
            "",
            "| Corner | Gates on inp (fF) | Wiring on inp (fF) | Hand sum (fF) | Clock stopped (fF) | Ratio |",
            "|---|---|---|---|---|---|",
            f"| {hand.corner} | {hand.gates:.2f} | {hand.wiring:.2f} | {hand.total:.2f} | {hand.measured:.2f} "
            f"| {hand.ratio:.2f} |",
            "",
        ]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m lynx.input_load", description=__doc__)
    parser.add_argument("--design", required=True, help="design point of the sense latch")
    parser.add_argument("--netlist", help="extracted netlist, simulated in place of the design point's schematic")
    parser.add_argument("--run", help="the run that made the extracted netlist, named in the report")
    parser.add_argument("--corners", default="all", help="all, or corners with commas between them")
    parser.add_argument("--folder", default="build/input_load", help="run folder")
    parser.add_argument("--out", help="write the table here as well")
    parser.add_argument("--cores", type=int, default=2, help="ngspice runs side by side")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out) if arguments.out else None
    command = shlex.join(["python", "-m", "lynx.input_load", *argv])
    try:
        kit.clear_output(out)
        if arguments.cores < 1:
            raise InputLoadError(f"--cores must be 1 or more, not {arguments.cores}")
        if arguments.netlist and not arguments.run:
            raise InputLoadError("--netlist needs --run, naming the run that made the extracted netlist")
        if arguments.run and not arguments.netlist:
            raise InputLoadError("--run names the run that made the extracted netlist, and no --netlist is given")
        design_path, folder = Path(arguments.design), Path(arguments.folder)
        source = Path(arguments.netlist) if arguments.netlist else None
        values, loads = simulate(design_path, corners_of(arguments.corners), folder, arguments.cores, source,
                                 arguments.run or "")
        hand = None if source is None else hand_check(values["extracted"], loads[0])
        text = report(values, loads, design_path, folder, command, datetime.date.today(), hand)
        if out:
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
    except (InputLoadError, netlist.NetlistError, ngspice.SimulationError, kit.KitError, OSError) as error:
        print(f"lynx.input_load: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
