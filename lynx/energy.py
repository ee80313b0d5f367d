"""Energy per decision from the node capacitances of an extracted netlist."""

import csv
import re
import tomllib
from collections import defaultdict
from pathlib import Path

EPSILON_OXIDE = 3.9 * 8.8542e-12

# toxo, lov after layout, cjorbot and cjorsti of the kit's sg13_lv models, in SI units
DEVICES = {
    "sg13_lv_nmos": {"oxide": 2.2404e-9, "overlap": 2.9423e-8 - 9e-9, "bottom": 9.7636e-4, "side": 2.5279e-11},
    "sg13_lv_pmos": {"oxide": 1.9704e-9, "overlap": 2.5254e-8 - 8.85e-9, "bottom": 8.6306e-4, "side": 3.1915e-11},
}

# the hand sum must land within these ratios of the bench, which catches a factor of 2 either way
LOWEST, HIGHEST = 0.7, 1.4

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)$")


class EnergyError(Exception):
    pass


def value(text: str, where: str) -> float:
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise EnergyError(f"{where}: cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net(piece: str) -> str:
    return piece.split("__")[0]


def logical_lines(path: Path) -> list[tuple[int, str]]:
    """Lines of a SPICE netlist with their numbers, continuations joined and comments dropped."""
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise EnergyError(f"extracted netlist missing: {path}") from error

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise EnergyError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))
    return lines


def read_netlist(path: Path) -> tuple[dict[str, float], dict[str, float]]:
    """Wiring and device capacitance of every net, merged over its extracted pieces.

    Device capacitance is taken at zero bias (gate with overlaps, drain and source junctions),
    so it is an upper estimate.
    """
    lines = logical_lines(path)
    wiring, devices = defaultdict(float), defaultdict(float)
    subcircuits = 0
    for number, line in lines:
        where = f"{path}:{number}"
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            subcircuits += 1
        elif head in (".ends", ".end"):
            continue
        elif head.startswith("c"):
            if len(fields) != 4:
                raise EnergyError(f"{where}: a capacitor needs two nodes and a value: {line!r}")
            first, second = net(fields[1]), net(fields[2])
            capacitance = value(fields[3], where)
            if first != second:
                wiring[first] += capacitance
                wiring[second] += capacitance
        elif head.startswith("r"):
            if len(fields) != 4:
                raise EnergyError(f"{where}: a resistor needs two nodes and a value: {line!r}")
            value(fields[3], where)
        elif head.startswith("x"):
            add_device(fields, where, devices)
        else:
            raise EnergyError(f"{where}: unexpected line {line!r}")
    if subcircuits != 1:
        raise EnergyError(f"{path}: expected one subcircuit, found {subcircuits}")
    return dict(wiring), dict(devices)


def add_device(fields: list[str], where: str, devices: dict[str, float]) -> None:
    if len(fields) < 6 or fields[5] not in DEVICES:
        raise EnergyError(f"{where}: not an sg13_lv_nmos or sg13_lv_pmos instance: {' '.join(fields)!r}")
    drain, gate, source = net(fields[1]), net(fields[2]), net(fields[3])
    model = DEVICES[fields[5]]
    parameters = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals:
            raise EnergyError(f"{where}: cannot read the parameter {field!r}")
        parameters[key.lower()] = text
    for key in ("w", "l", "ad", "pd", "as", "ps"):
        if key not in parameters:
            raise EnergyError(f"{where}: device has no {key}")
    width, length = value(parameters["w"], where), value(parameters["l"], where)
    oxide = EPSILON_OXIDE / model["oxide"]

    devices[gate] += oxide * width * (length + 2 * model["overlap"])
    devices[drain] += model["bottom"] * value(parameters["ad"], where) + model["side"] * value(parameters["pd"], where)
    devices[source] += model["bottom"] * value(parameters["as"], where) + model["side"] * value(parameters["ps"], where)


def read_charges(design: Path) -> dict[str, float]:
    try:
        with open(design, "rb") as file:
            point = tomllib.load(file)
    except FileNotFoundError as error:
        raise EnergyError(f"design point missing: {design}") from error
    except tomllib.TOMLDecodeError as error:
        raise EnergyError(f"{design}: {error}") from error
    charges = point.get("energy", {}).get("charges")
    if not isinstance(charges, dict) or not charges:
        raise EnergyError(f"{design}: no [energy] charges table")
    for node, count in charges.items():
        if not isinstance(count, (int, float)) or isinstance(count, bool) or not 0 < count <= 1:
            raise EnergyError(f"{design}: charges of {node} must be a number above 0 and at most 1, not {count!r}")
    return charges


def read_bench(values: Path, corner: str) -> float:
    """energy_fj at one corner from signoff's values.csv."""
    try:
        with open(values, newline="") as file:
            rows = list(csv.DictReader(file))
    except FileNotFoundError as error:
        raise EnergyError(f"bench values missing: {values}") from error
    found = [row for row in rows if row.get("row") == "energy" and row.get("where") == corner]
    if len(found) != 1:
        raise EnergyError(f"{values}: expected one energy value at {corner}, found {len(found)}")
    if found[0].get("unit") != "fJ":
        raise EnergyError(f"{values}: energy at {corner} is in {found[0].get('unit')!r}, not fJ")
    try:
        return float(found[0]["value"])
    except (TypeError, ValueError) as error:
        raise EnergyError(f"{values}: cannot read the energy at {corner}: {found[0].get('value')!r}") from error


def hand_sum(wiring, devices, charges, loads, vdd):
    """Rows of (node, wiring F, device F, load F, charges) and the energy in fJ."""
    rows = []
    total = 0.0
    for node, count in charges.items():
        if node not in wiring and node not in devices:
            raise EnergyError(f"node {node} is not in the extracted netlist")
        load = loads.get(node, 0.0)
        capacitance = wiring.get(node, 0.0) + devices.get(node, 0.0) + load
        rows.append((node, wiring.get(node, 0.0), devices.get(node, 0.0), load, count))
        total += count * capacitance * vdd * vdd
    for node in loads:
        if node not in charges:
            raise EnergyError(f"load on {node}, which has no charge count")
    return rows, total * 1e15


def judge(hand: float, bench: float) -> tuple[bool, float]:
    if not hand > 0 or not bench > 0:
        raise EnergyError(f"energies must be positive: hand {hand!r} fJ, bench {bench!r} fJ")
    ratio = bench / hand
    return LOWEST <= ratio <= HIGHEST, ratio


def report(rows, hand, bench, ratio, ok, run, vdd) -> str:
    lines = [
        "<!-- generated by lynx energy from the extracted netlist and the energy bench; do not edit -->",
        "# Energy hand check",
        "",
        f"Bench: `energy_fj` of {run}. Hand sum: C VDD squared at {vdd:g} V over the nodes below,",
        "with each node's charges from vdd per decision taken from the design point.",
        "",
        "| Node | Wiring (fF) | Devices (fF) | Load (fF) | Charges | Energy (fJ) |",
        "|---|---|---|---|---|---|",
    ]
    for node, wiring, devices, load, count in rows:
        energy = count * (wiring + devices + load) * vdd * vdd * 1e15
        lines.append(f"| `{node}` | {wiring * 1e15:.2f} | {devices * 1e15:.2f} | {load * 1e15:.1f} | {count:g} | {energy:.1f} |")
    verdict = "agrees" if ok else "DISAGREES"
    lines += [
        "",
        f"Hand sum {hand:.1f} fJ, bench {bench:.1f} fJ, ratio {ratio:.2f}. "
        f"The check {verdict} (ratio between {LOWEST} and {HIGHEST}).",
        "",
    ]
    return "\n".join(lines)
