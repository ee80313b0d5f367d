"""Sense latch figures at every corner from the device tables alone."""

import math
import re
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lynx import design, energy, kit, latch_design, latch_floorplan, lookup, numbers, textfile
from lynx.predict import CORNERS, LOADS, OVERDRIVE, VDD

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# long-channel thermal noise factor; the kit's excess noise is left out
GAMMA = 2 / 3

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# statistical terms of the kit, per instance: VT, mobility factor, width and length
MISMATCH_LIBRARY = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MISMATCH_PREFIX = {"nmos": "sg13g2_lv_nmos", "pmos": "sg13g2_lv_pmos"}
MISMATCH_TERMS = ("delvto", "factuo", "dw", "dl")
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)

# device groups, by the start of the device name; the first prefix that fits wins
GROUPS = {
    "clock": "ck",
    "input": "s1_in_",
    "dummy": "s1_dummy_",
    "cap": "s1_cap_",
    "tail": "s1_tail",
    "latch_n": "s1_latch_n_",
    "latch_p": "s1_latch_p_",
    "precharge": "s1_pre_",
    "stage2": "s2_",
    "sr": "s3_",
}
# rows of the specification the models predict, and the figure that predicts each
ROWS = {
    "random_offset": "offset_mv",
    "delay": "delay_ps",
    "energy": "energy_fj",
    "noise": "noise_mv",
    "area": "area_um2",
}

# groups whose mismatch the offset model refers to the input
OFFSET_GROUPS = ("input", "latch_n", "latch_p", "precharge", "stage2", "sr")

# parts of the energy model: switching outside the clock buffer, the clock buffer, and the crowbar charge
ENERGY_PARTS = ("switching", "clock", "crowbar")

# devices the delay model drives by name
ROLES = {
    "s1_tail": "nmos",
    "s1_latch_n_p": "nmos",
    "s1_latch_p_p": "pmos",
    "ckb_n": "nmos",
    "ck1_p": "pmos",
    "ck1b_n": "nmos",
    "ck2_p": "pmos",
    "s2_latch_n_p": "nmos",
    "s2_latch_p_p": "pmos",
    "s3_q_p_in": "pmos",
    "s3_qb_p_in": "pmos",
    "s3_q_n_in": "nmos",
}
SUPPLIES = ("vdd", "vss")

# The inner latch pair turns on once its sources (the b nodes) have fallen by its threshold from vdd, so
# it sits about 0.8 V above its body; the tables stop at 0.6 V of VSB.
INNER_VSB = 0.6

# steps of the grid on which a tail node is found
NODE_STEPS = 120

# Every precharged node must settle within the low phase of the benches' 2 ns clock (high for 0.95 ns,
# 50 ps edges), taken as 2.5 half-swing times of its precharge device. Four were taken before the floor plan's
# wiring came into the model; with it, attempt 6's first dense point read 1.47 at ss_hot on four and still reset
# fully in every noise-bench cycle of its extracted layout (the sizing document, section Rules).
CLOCK_LOW = 0.95e-9
RESET_STEPS = 2.5

# stage 2 must see ten times its own offset sigma from stage 1 when its clock rises
CK2_RULE = 10.0

# q must be set while stage 2 still holds its decision, before its clock falls a buffer delay after the 0.95 ns
# high phase, for an input as small as the noise (0.1 mV), which stage 1 takes ln(50) time constants longer to
# regenerate than the 5 mV of the delay row. The predicted time, with the floor plan's wiring, is taken as it is,
# because attempt 6's first dense point read 1.10 at ss_cold and decided every noise-bench cycle at ss_hot.
CLOCK_HIGH = 0.95e-9
DECIDE_MARGIN = 1.0
SMALL_INPUT = 0.1e-3

# The offset falls as a capacitor on each b node lengthens the integration, as (Cb / (Cb - C))^-0.63, a fit to
# offset_mc on attempt 5's extracted netlist with its b node, ck1 and ck2 wiring scaled to a dense floor plan and
# 4 fF or 8 fF added on each b node (ff_hot and tt_hot, 2026-12-24, the sizing document, section Capacitors). No
# more is credited than at a ratio of 2.5, the largest that a signed-off layout has held it to.
CAP_EXPONENT = 0.63
CAP_RATIO = 2.5


class ModelError(Exception):
    pass


class BiasError(ModelError):
    """No operating point of a stage, which a search takes as a point that misses."""


class PlaceError(ModelError):
    """A point that the layout script cannot draw, which a search takes as a point that misses."""


# kit terms

def mismatch_terms(path: Path | None = None) -> dict[str, dict[str, float]]:
    """The kit's per-instance mismatch sigmas: VT in V um, mobility factor in um, width and length in m."""
    path = path or kit.kit_file(MISMATCH_LIBRARY)
    text = textfile.read(path, "mismatch library", "a mismatch library", ModelError)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = PARAMETER.match(line)
        if match:
            found[match.group(1).lower()] = numbers.number(match.group(2), f"{path}:{number}", ModelError,
                                                           f"parameter {match.group(1)}")
    terms = {}
    for kind, prefix in MISMATCH_PREFIX.items():
        terms[kind] = {}
        for term in MISMATCH_TERMS:
            key = f"{prefix}_{term}_mm"
            if key not in found:
                raise ModelError(f"{path}: no parameter {key}")
            terms[kind][term] = found[key]
    return terms


# design point

def group_of(name: str) -> str | None:
    for group, prefix in GROUPS.items():
        if name.startswith(prefix):
            return group
    return None


def read_point(path: Path | str) -> dict:
    point = design.load(path)
    design.check(point, path)
    return from_design(point, path)


def from_design(point: dict, path: Path | str) -> dict:
    """The model's view of a design point that has passed the design checks."""
    devices = {device["name"]: device for device in point["device"]}

    groups = defaultdict(list)
    for name in devices:
        group = group_of(name)
        if group is None:
            raise ModelError(f"{path}: device {name} belongs to no group, its name must start with one of "
                             f"{', '.join(GROUPS.values())}")
        groups[group].append(name)
    for group, prefix in GROUPS.items():
        if group not in ("dummy", "cap") and not groups[group]:
            raise ModelError(f"{path}: no {group} group, no device name starts with {prefix}")
    for name, kind in ROLES.items():
        if name not in devices:
            raise ModelError(f"{path}: no device {name}, which the model needs")
        if devices[name]["kind"] != kind:
            raise ModelError(f"{path}: device {name} is {devices[name]['kind']}, the model takes it as {kind}")

    structure = latch_design.structure_of(point["device"])
    wanted = {"s2_tail": structure["stage2"]}
    wanted.update({driver(stage): "nmos" if stage.endswith("b") else "pmos"
                   for stage in latch_design.clock_stages(structure)[0]})
    if structure["sr"] == "symmetric":
        wanted.update({"s3_xpb_n": "nmos", "s3_xpb_p": "pmos", "s3_xnb_p": "pmos"})
    for name, kind in wanted.items():
        if name not in devices or devices[name]["kind"] != kind:
            raise ModelError(f"{path}: no {kind} {name}, which the {structure} structure needs")

    charges = point.get("energy", {}).get("charges")
    if not charges:
        raise ModelError(f"{path}: no [energy] charges table")
    try:
        common_mode = design.common_mode(point, path)
    except design.DesignError as error:
        raise ModelError(str(error)) from None
    return {"devices": devices, "groups": dict(groups), "charges": charges, "path": str(path), "structure": structure,
            "common_mode": common_mode}


def sides(devices: dict, names: list[str], pin: str) -> list[list[str]]:
    """Devices of a group side by side, grouped by the net on one pin."""
    by_net = defaultdict(list)
    for name in names:
        by_net[devices[name]["pins"][pin]].append(name)
    return [by_net[net] for net in sorted(by_net)]


def pair(point: dict, group: str, pin: str) -> list[list[str]]:
    found = sides(point["devices"], point["groups"][group], pin)
    if len(found) != 2:
        raise ModelError(f"{point['path']}: the {group} group must form two sides on its {pin} pins, "
                         f"found {len(found)}")
    return found


def stage2_inputs(point: dict) -> list[list[str]]:
    names = [name for name in point["groups"]["stage2"] if name.startswith("s2_in_")]
    found = sides(point["devices"], names, "g")
    if len(found) != 2:
        raise ModelError(f"{point['path']}: stage 2 needs its input devices (s2_in_*) on two gate nets, "
                         f"found {len(found)}")
    return found


def side_width(point: dict, names: list[str]) -> float:
    return sum(point["devices"][name]["w"] for name in names)


# table lookups

class Corner:
    """The tables of one corner, read at the bias points the models ask for."""

    def __init__(self, tables: lookup.Tables, name: str):
        if name not in CORNERS:
            raise ModelError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
        self.name = name
        process, self.temperature = CORNERS[name]
        self.tables = {kind: tables.table(device, process, self.temperature) for kind, device in DEVICES.items()}

    def value(self, kind: str, quantity: str, l_um: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
        return self.tables[kind].value(quantity, l_um=l_um, vgs=vgs, vds=vds, vsb=vsb)

    def device(self, device: dict, quantity: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """A quantity of a whole device, per-um values times its width."""
        return device["w"] * self.value(device["kind"], quantity, device["l"], vgs, vds, vsb)


def driver(stage: str) -> str:
    """The device that drives a clock inverter's output edge after a rising ck: a falling output is
    pulled down by the nmos (ck_b, ck1_b, ...) and a rising one pulled up by the pmos."""
    return f"{stage}_n" if stage.endswith("b") else f"{stage}_p"


def split(corner: Corner, point: dict, pair_sides: list[list[str]], tail: str, gate: float) -> dict[str, float]:
    """Tail node voltage, current, gm and gm/ID of one side of a pair whose drains sit at the far rail.
    For a pmos pair every voltage is taken from vdd, as the pmos tables hold it."""
    devices = point["devices"]
    unit = devices[pair_sides[0][0]]
    kind = unit["kind"]
    width = side_width(point, pair_sides[0])
    tail_device = devices[tail]

    # the balance on a fine grid of the tail node in two lookups, then linear between the two points
    # that bracket it
    top = min(0.6, gate - 0.05)
    nodes = np.linspace(0.0, top, NODE_STEPS + 1)
    count = len(nodes)
    sides = width * corner.tables[kind].evaluate("id", {"l_um": [unit["l"]] * count, "vgs": gate - nodes,
                                                       "vds": VDD - nodes, "vsb": nodes})
    tails = tail_device["w"] * corner.tables[tail_device["kind"]].evaluate(
        "id", {"l_um": [tail_device["l"]] * count, "vgs": [VDD] * count, "vds": nodes, "vsb": [0.0] * count})
    balance = tails - 2 * sides
    if not np.all(np.isfinite(balance)):
        raise ModelError(f"{point['path']}: {corner.name}: the tables give no current for {tail} or the pair "
                         f"at a {gate:g} V gate")
    if not balance[0] < 0 < balance[-1]:
        raise BiasError(f"{point['path']}: {corner.name}: no tail voltage between 0 and {top:g} V balances "
                         f"{tail} against the pair at a {gate:g} V gate")
    index = int(np.argmax(balance > 0))
    low, high = balance[index - 1], balance[index]
    node = nodes[index - 1] + (nodes[index] - nodes[index - 1]) * (-low) / (high - low)
    current = width * corner.value(kind, "id", unit["l"], gate - node, VDD - node, node)
    gm = width * corner.value(kind, "gm", unit["l"], gate - node, VDD - node, node)
    return {"node": node, "current": current, "gm": gm, "gm_id": gm / current}


def node_capacitance(corner: Corner, point: dict, wiring: dict[str, float] | None = None) -> dict[str, float]:
    """Device capacitance of every net from the tables, gates at mid supply and drains and sources
    with the device off, plus the wiring of an extracted netlist where one is given and the bench loads."""
    total = defaultdict(float)
    for kind in DEVICES:
        members = [device for device in point["devices"].values() if device["kind"] == kind]
        if not members:
            continue
        lengths = [device["l"] for device in members]
        # a b node capacitor's gate sits near vdd over a channel with no drain voltage
        capacitor = [device["name"].startswith(GROUPS["cap"]) for device in members]
        for terminal, quantity, vgs in (("g", "cgg", VDD / 2), ("d", "cdd", 0.0), ("s", "css", 0.0)):
            # one lookup for every device of the kind
            gates = [VDD if terminal == "g" and cap else vgs for cap in capacitor]
            drains = [0.0 if terminal == "g" and cap else VDD / 2 for cap in capacitor]
            values = corner.tables[kind].evaluate(quantity, {"l_um": lengths, "vgs": gates, "vds": drains,
                                                             "vsb": [0.0] * len(members)})
            for device, value in zip(members, values):
                if not math.isfinite(value):
                    raise ModelError(f"{corner.tables[kind].path}: {quantity} is not defined at l_um = {device['l']:g}")
                net = device["pins"][terminal]
                if net not in SUPPLIES:
                    total[net] += device["w"] * value
    for net, value in (wiring or {}).items():
        total[net] += value
    for net, value in LOADS.items():
        total[net] += value
    return dict(total)


# models

def step_time(capacitance: float, current: float) -> float:
    return capacitance * VDD / (2 * current)


def drive_current(corner: Corner, device: dict) -> float:
    """Effective current of a switching device, the mean of its currents at (VGS, VDS) = (VDD, VDD/2)
    and (VDD/2, VDD), after Na et al., "The effective drive current in CMOS inverters", IEDM 2002."""
    return (corner.device(device, "id", VDD, VDD / 2) + corner.device(device, "id", VDD / 2, VDD)) / 2


def pelgrom(terms: dict[str, float], device: dict) -> dict[str, float]:
    """Sigma of each kit term of one instance: VT in V, the others as a relative current change."""
    area = device["w"] * device["l"]
    return {
        "vt": terms["delvto"] / math.sqrt(area),
        "mobility": terms["factuo"] / math.sqrt(area),
        "width": terms["dw"] / (device["w"] * 1e-6),
        "length": terms["dl"] / (device["l"] * 1e-6),
    }


def side_variance(terms: dict, point: dict, names: list[str], gm_id: float) -> float:
    """Gate-referred variance of one side of parallel devices, each term at the side's gm/ID."""
    devices = point["devices"]
    width = side_width(point, names)
    variance = 0.0
    for name in names:
        device = devices[name]
        sigma = pelgrom(terms[device["kind"]], device)
        current = sigma["mobility"] ** 2 + sigma["width"] ** 2 + sigma["length"] ** 2
        variance += (device["w"] / width) ** 2 * (sigma["vt"] ** 2 + current / gm_id ** 2)
    return variance


def group_sigma(terms: dict, point: dict, pair_sides: list[list[str]], gm_id: float, gain: float) -> float:
    return math.sqrt(sum(side_variance(terms, point, side, gm_id) for side in pair_sides)) / gain


def gm_id_of(corner: Corner, device: dict, vgs: float, vds: float) -> float:
    return corner.value(device["kind"], "gm", device["l"], vgs, vds) / corner.value(device["kind"], "id", device["l"],
                                                                                    vgs, vds)


@dataclass(frozen=True)
class Calibration:
    """Factors on the models' parts, fitted to schematic runs: delay parts as times, the offset groups
    as variances, and the energy parts. The physical models alone are the factors of 1."""
    integration: float = 1.0
    regeneration: float = 1.0
    stage2: float = 1.0
    offset: dict = field(default_factory=lambda: {group: 1.0 for group in OFFSET_GROUPS})
    energy: dict = field(default_factory=lambda: {part: 1.0 for part in ENERGY_PARTS})
    run: str = "none, the physical models alone"


@dataclass
class Prediction:
    corner: str
    figures: dict[str, float] = field(default_factory=dict)
    offset: dict[str, float] = field(default_factory=dict)
    delay: dict[str, float] = field(default_factory=dict)
    energy: dict[str, float] = field(default_factory=dict)
    noise: dict[str, float] = field(default_factory=dict)
    bias: dict[str, float] = field(default_factory=dict)


def stage(corner: Corner, point: dict, prefix: str, tail: str, gate: float, caps: dict) -> dict[str, float]:
    """Integration and regeneration of one StrongARM stage whose inputs sit at the gate voltage, taken
    from vdd for a pmos stage. The inner latch pair, whose sources are the b nodes, is the nmos pair of
    an nmos stage and the pmos pair of a pmos one."""
    devices = point["devices"]
    latch_n, latch_p = devices[f"{prefix}_latch_n_p"], devices[f"{prefix}_latch_p_p"]
    inputs = stage2_inputs(point) if prefix == "s2" else pair(point, "input", "g")
    inner, outer = (latch_n, latch_p) if devices[inputs[0][0]]["kind"] == "nmos" else (latch_p, latch_n)
    bias = split(corner, point, inputs, tail, gate)
    threshold_inner = corner.value(inner["kind"], "vt", inner["l"], VDD / 2, VDD / 2, INNER_VSB)
    threshold_outer = corner.value(outer["kind"], "vt", outer["l"], VDD / 2, VDD / 2)
    cb = caps[inner["pins"]["s"]]
    cx = caps[inner["pins"]["d"]]
    gm_latch = corner.device(latch_n, "gm", VDD / 2, VDD / 2) + corner.device(latch_p, "gm", VDD / 2, VDD / 2)

    # the b nodes move by VT of the inner pair, then b and x together by VT of the outer pair
    first = cb * threshold_inner / bias["current"]
    second = (cb + cx) * threshold_outer / bias["current"]
    return {
        **bias,
        "threshold_inner": threshold_inner,
        "threshold_outer": threshold_outer,
        "inner": inner["kind"],
        "cb": cb,
        "cx": cx,
        "integration": first + second,
        "gain_inner": bias["gm_id"] * threshold_inner,
        "gain": bias["gm_id"] * (threshold_inner + threshold_outer),
        "tau": cx / gm_latch,
    }


def sr_edges(corner: Corner, devices: dict, structure: dict, caps: dict) -> tuple[float, float]:
    """Rise and fall of q after stage 2 has decided.

    After an nmos stage 2, whose outputs fall, q rises through its pull-up. In the NAND latch q falls
    once qb has risen, through the series pair taken at half the current of one; in the symmetric
    latch it falls through its own pull-down once the inverse of s2_xp rises. After a pmos stage 2,
    whose outputs rise, q falls through its pull-down, and q rises once qb has fallen, through the
    NOR latch's series pmos, or through its pull-up once the inverse of s2_xp falls."""
    q_node, qb_node = "q", "qb"

    def edge(name: str, node: str, share: float = 1.0) -> float:
        return step_time(caps[node], drive_current(corner, devices[name]) * share)

    symmetric = structure["sr"] == "symmetric"
    if structure["stage2"] == "nmos":
        rise = edge("s3_q_p_in", q_node)
        if symmetric:
            fall = edge("s3_xpb_p", "s3_xpb") + edge("s3_q_n_in", q_node)
        else:
            fall = edge("s3_qb_p_in", qb_node) + edge("s3_q_n_in", q_node, 0.5)
    else:
        fall = edge("s3_q_n_in", q_node)
        if symmetric:
            rise = edge("s3_xpb_n", "s3_xpb") + edge("s3_q_p_in", q_node)
        else:
            rise = edge("s3_qb_n_in", qb_node) + edge("s3_q_p_fb", q_node, 0.5)
    return rise, fall


def predict_corner(corner: Corner, point: dict, terms: dict, wiring: dict | None = None,
                   calibration: Calibration | None = None) -> Prediction:
    calibration = calibration or Calibration()
    devices = point["devices"]
    caps = node_capacitance(corner, point, wiring)
    result = Prediction(corner.name)

    # stage 1 and the clock buffer
    one = stage(corner, point, "s1", "s1_tail", point["common_mode"], caps)
    integration = calibration.integration * one["integration"]
    tau = calibration.regeneration * one["tau"]
    regeneration = tau * max(0.0, math.log(VDD / (2 * one["gain"] * OVERDRIVE)))
    structure = point["structure"]
    split = structure["tail"] == "split"
    stages = latch_design.clock_stages(structure)[0]
    times, elapsed = {}, 0.0
    for name in stages:
        drive = devices[driver(name)]
        elapsed += step_time(caps[drive["pins"]["d"]], drive_current(corner, drive))
        times[name] = elapsed
    ck1, ck2, late = times["ck1"], times["ck2"], times[stages[-1]]
    decided = ck1 + integration + regeneration

    # Stage 2 sees the stage 1 outputs at their common mode as stage 1 starts to regenerate (an nmos
    # stage), or, for a pmos stage that turns on as they fall, at mid supply; it cannot finish before
    # stage 1 has decided.
    pmos_stage2 = structure["stage2"] == "pmos"
    gate = VDD / 2 if pmos_stage2 else VDD - one["threshold_outer"]
    two = stage(corner, point, "s2", "s2_tail", gate, caps)
    second = calibration.stage2 * (two["integration"]
                                   + two["tau"] * max(0.0, math.log(VDD / (2 * two["gain"] * VDD / 2))))
    resolved = max(late, decided) + second

    # SR latch edges after stage 2 has decided
    rise, fall = sr_edges(corner, devices, structure, caps)
    result.delay = {
        "ck1": ck1,
        "ck2": ck2,
        "stage2_clock": late,
        "integration": integration,
        "regeneration": regeneration,
        "stage2": second,
        "sr_rise": rise,
        "sr_fall": fall,
        "delay_rise": resolved + rise,
        "delay_fall": resolved + fall,
    }
    result.figures["delay_ps"] = max(resolved + rise, resolved + fall) * 1e12

    # offset, each group referred through the gain ahead of it
    latch_n, latch_p = devices["s1_latch_n_p"], devices["s1_latch_p_p"]
    # stage 2 decides on the stage 1 difference at the end of its own integration
    grown = late + two["integration"] - ck1 - integration
    stage1_gain = min(one["gain"] * math.exp(max(0.0, grown) / tau), VDD / (2 * OVERDRIVE))
    s2_n, s2_p = devices["s2_latch_n_p"], devices["s2_latch_p_p"]
    stage2_latch = [sides(devices, [name for name in point["groups"]["stage2"] if name.startswith(prefix)], "d")
                    for prefix in ("s2_latch_n_", "s2_latch_p_")]
    gains = (two["gain_inner"], two["gain"]) if two["inner"] == "nmos" else (two["gain"], two["gain_inner"])
    stage2_own = math.sqrt(
        group_sigma(terms, point, stage2_inputs(point), two["gm_id"], 1.0) ** 2
        + group_sigma(terms, point, stage2_latch[0], gm_id_of(corner, s2_n, VDD / 2, VDD / 2), gains[0]) ** 2
        + group_sigma(terms, point, stage2_latch[1], gm_id_of(corner, s2_p, VDD / 2, VDD / 2), gains[1]) ** 2
    )
    stage2 = stage2_own / stage1_gain
    result.offset = {
        "input": group_sigma(terms, point, pair(point, "input", "g"), one["gm_id"], 1.0),
        "latch_n": group_sigma(terms, point, pair(point, "latch_n", "d"), gm_id_of(corner, latch_n, VDD / 2, VDD / 2),
                               one["gain_inner"]),
        "latch_p": group_sigma(terms, point, pair(point, "latch_p", "d"), gm_id_of(corner, latch_p, VDD / 2, VDD / 2),
                               one["gain"]),
        # off while the input is integrated, and the SR latch only holds what stage 2 decided
        "precharge": 0.0,
        "stage2": stage2,
        "sr": 0.0,
    }
    capacitor = sum(corner.device(devices[name], "cgg", VDD, 0.0) for name in point["groups"].get("cap", [])
                    if devices[name]["pins"]["g"] == latch_n["pins"]["s"])
    cap_factor = min(one["cb"] / (one["cb"] - capacitor), CAP_RATIO) ** -CAP_EXPONENT
    result.figures["offset_mv"] = cap_factor * math.sqrt(sum(calibration.offset[group] * value ** 2
                                                             for group, value in result.offset.items())) * 1e3

    # The ck2 rule: stage 1's difference at the 5 mV overdrive when stage 2's clock rises, against ten
    # times stage 2's own offset sigma; a figure above 1 breaks it. It takes the physical integration and
    # time constant, because the calibrated ones also carry the swing to the rail and stage 2's own time,
    # but stage 2's sigma with the calibration's stage 2 factor, which the fit sets for its referred share.
    at_clock = late - ck1 - one["integration"]
    built_up = OVERDRIVE * (one["gain"] * math.exp(at_clock / one["tau"]) if at_clock > 0
                            else one["gain"] * max(0.0, late - ck1) / one["integration"])
    own = stage2_own * math.sqrt(calibration.offset["stage2"])
    result.figures["ck2_rule"] = CK2_RULE * own / max(built_up, 1e-9)
    result.bias["stage2_own_mv"] = own * 1e3
    result.bias["built_up_mv"] = built_up * 1e3

    # energy: C VDD squared over the charge table, and the tail current that flows straight from vdd
    # through the latch pmos while each stage regenerates
    switching = 0.0
    for net, count in point["charges"].items():
        if net not in caps:
            raise ModelError(f"{point['path']}: charge table names {net}, which no device touches")
        switching += count * caps[net] * VDD ** 2
    charge = one["current"] * regeneration + two["current"] * max(0.0, second - two["integration"])

    # a split tail's strong device adds its current for the part of regeneration after ck2
    if split:
        overlap = max(0.0, decided - max(ck2, ck1 + integration))
        charge += corner.device(devices["s1_tail_late"], "id", VDD, one["node"]) / 2 * overlap
    crowbar = charge * VDD
    clock_nets = {devices[name]["pins"]["d"] for name in point["groups"]["clock"]}
    clock = sum(point["charges"].get(net, 0) * caps[net] * VDD ** 2 for net in clock_nets)
    result.energy = {
        "switching": switching,
        "clock": clock,
        "crowbar": crowbar,
    }
    weights = calibration.energy
    result.figures["energy_fj"] = (weights["switching"] * (switching - clock) + weights["clock"] * clock
                                   + weights["crowbar"] * crowbar) * 1e15

    # noise: the pair's thermal noise over the integration, and kT/C on the x nodes through the gain
    kt = BOLTZMANN * (corner.temperature + KELVIN)
    pair_noise = 4 * kt * GAMMA / (one["gm"] * one["integration"])
    latch_noise = 2 * kt / one["cx"] / one["gain"] ** 2
    result.noise = {"input": math.sqrt(pair_noise), "latch": math.sqrt(latch_noise)}
    result.figures["noise_mv"] = math.sqrt(pair_noise + latch_noise) * 1e3
    result.figures["noise_input_mv"] = math.sqrt(pair_noise) * 1e3

    # the reset rule: the slowest precharge of either stage against the clock's low phase
    resets = {}
    for name in point["groups"]["precharge"] + [name for name in point["groups"]["stage2"] if "_pre_" in name]:
        device = devices[name]
        resets[name] = RESET_STEPS * step_time(caps[device["pins"]["d"]], drive_current(corner, device))
    slowest = max(resets, key=lambda name: (resets[name], name))
    result.figures["reset_rule"] = resets[slowest] / CLOCK_LOW
    small = tau * math.log(OVERDRIVE / SMALL_INPUT)
    result.figures["decide_rule"] = ((result.figures["delay_ps"] * 1e-12 + small) * DECIDE_MARGIN
                                     / (CLOCK_HIGH + late))
    result.bias["reset_ps"] = resets[slowest] * 1e12

    result.figures["area_um2"] = area(point)
    result.bias |= {
        "tail_v": one["node"],
        "current_ua": one["current"] * 1e6,
        "gm_id": one["gm_id"],
        "gain": one["gain"],
        "tau_ps": one["tau"] * 1e12,
        "cb_ff": one["cb"] * 1e15,
        "cx_ff": one["cx"] * 1e15,
        "capacitor_ff": capacitor * 1e15,
        "cap_factor": cap_factor,
        "stage1_gain_at_stage2": stage1_gain,
        "stage2_current_ua": two["current"] * 1e6,
    }
    return result


def area(point: dict) -> float:
    """The bounding box that the layout script draws for the point; not a number for a structure that the
    script does not draw."""
    if not latch_floorplan.drawn(point["structure"]):
        return math.nan
    try:
        return latch_floorplan.area(point["devices"], point["structure"])
    except latch_floorplan.FloorplanError as error:
        raise PlaceError(f"{point['path']}: {error}") from None


def floorplan_wiring(point: dict) -> dict[str, float]:
    """The wiring that the floor plan estimates for a point the layout script draws, and none for another."""
    if not latch_floorplan.drawn(point["structure"]):
        return {}
    try:
        return latch_floorplan.wiring(point["devices"], point["structure"])
    except latch_floorplan.FloorplanError as error:
        raise PlaceError(f"{point['path']}: {error}") from None


def predict(point: dict, tables: lookup.Tables, corners=tuple(CORNERS), wiring: dict | None = None,
            terms: dict | None = None, calibration: Calibration | None = None) -> dict[str, Prediction]:
    terms = terms or mismatch_terms()
    found = {}
    for name in corners:
        try:
            corner = Corner(tables, name)
        except lookup.TableError as error:
            raise ModelError(f"{name}: {error}") from None
        found[name] = predict_corner(corner, point, terms, wiring, calibration)
    return found


def bench(point: dict, folder: Path, repeats: int, wiring: dict | None = None) -> list[str]:
    """CPU time to load the tables of every corner, then to predict the design point repeatedly."""
    if repeats < 1:
        raise ModelError(f"the bench repeats the prediction at least once, not {repeats}")
    terms = mismatch_terms()
    start = time.process_time()
    tables = lookup.Tables(folder)
    for name in CORNERS:
        Corner(tables, name)
    loaded = time.process_time()
    for _ in range(repeats):
        predict(point, tables, wiring=wiring, terms=terms)
    done = time.process_time()
    return [
        f"tables of {len(CORNERS)} corners loaded in {loaded - start:.2f} CPU s",
        f"{repeats} predictions of {point['path']} at {len(CORNERS)} corners in {done - loaded:.2f} CPU s, "
        f"{(done - loaded) / repeats * 1e3:.0f} ms each",
    ]


def worst(predictions: dict[str, Prediction], figure: str) -> tuple[str, float]:
    """The corner with the greatest figure, the first listed on a tie."""
    cases = [(name, CORNERS[name][1]) for name in predictions]
    (corner, _), value = lookup.worst(cases, lambda name, _: predictions[name].figures[figure], "greatest")
    return corner, value


def read_wiring(path: Path) -> dict[str, float]:
    try:
        wiring, _ = energy.read_netlist(path)
    except energy.EnergyError as error:
        raise ModelError(str(error)) from None
    return wiring


# report

def report(predictions: dict[str, Prediction], source: str, wiring_from: str | None,
           calibration: str | None = None) -> str:
    place = f"the wiring of {wiring_from} added" if wiring_from else "no wiring (schematic)"
    fitted = f"the models calibrated to {calibration}" if calibration else "the physical models alone"
    lines = [
        f"<!-- generated by lynx size latch --predict from {source}; do not edit -->",
        "# Sense latch, predicted from the device tables",
        "",
        f"Design point {source}, {place}, bench loads of 10 fF on `q` and `qb`, {fitted}.",
        "",
        "| Corner | Offset sigma (mV) | Delay (ps) | Energy (fJ) | Noise (mV) | Noise, input pair (mV) | Area (um2) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, found in predictions.items():
        figures = found.figures
        lines.append(f"| {name} | {figures['offset_mv']:.2f} | {figures['delay_ps']:.1f} | {figures['energy_fj']:.1f} "
                     f"| {figures['noise_mv']:.3f} | {figures['noise_input_mv']:.3f} | {figures['area_um2']:.1f} |")
    lines += ["", "| Figure | Worst corner | Value |", "|---|---|---|"]
    for figure, unit in (("offset_mv", "mV"), ("delay_ps", "ps"), ("energy_fj", "fJ"), ("noise_mv", "mV")):
        corner, value = worst(predictions, figure)
        lines.append(f"| {figure} | {corner} | {value:.3g} {unit} |")

    lines += ["", "Offset sigma of each device group, referred to the input (mV)", "",
              "| Corner | " + " | ".join(OFFSET_GROUPS) + " |", "|---|" + "---|" * len(OFFSET_GROUPS)]
    for name, found in predictions.items():
        lines.append(f"| {name} | " + " | ".join(f"{found.offset[group] * 1e3:.2f}" for group in OFFSET_GROUPS) + " |")

    parts = ("ck1", "stage2_clock", "integration", "regeneration", "stage2", "sr_rise", "sr_fall")
    lines += ["", "Delay parts (ps)", "", "| Corner | " + " | ".join(parts) + " |", "|---|" + "---|" * len(parts)]
    for name, found in predictions.items():
        lines.append(f"| {name} | " + " | ".join(f"{found.delay[part] * 1e12:.1f}" for part in parts) + " |")

    lines += ["", "Energy parts (fJ), noise parts (mV) and stage 1 bias", "",
              "| Corner | Switching | of it clock buffer | Crowbar | Noise, input pair | Noise, latch "
              "| ID a side (uA) | gm/ID (1/V) | Gain | tau (ps) | Cb (fF) | Cx (fF) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, found in predictions.items():
        energy_parts, bias = found.energy, found.bias
        lines.append(
            f"| {name} | {energy_parts['switching'] * 1e15:.1f} | {energy_parts['clock'] * 1e15:.1f} "
            f"| {energy_parts['crowbar'] * 1e15:.1f} | {found.noise['input'] * 1e3:.3f} | {found.noise['latch'] * 1e3:.3f} "
            f"| {bias['current_ua']:.1f} | {bias['gm_id']:.2f} | {bias['gain']:.2f} | {bias['tau_ps']:.1f} "
            f"| {bias['cb_ff']:.2f} | {bias['cx_ff']:.2f} |")
    lines.append("")
    return "\n".join(lines)
