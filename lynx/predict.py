"""First-order delay and energy of the sense latch at each corner."""

import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

from lynx import energy, kit, netlist, ngspice
from lynx.design import COMMON_MODE  # noqa: F401

VDD = 1.2
OVERDRIVE = 5e-3
LOADS = {"q": 10e-15, "qb": 10e-15}

# corner name, MOS section and temperature in C
CORNERS = {
    "tt": ("tt", 27),
    "tt_cold": ("tt", -40),
    "tt_hot": ("tt", 125),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 125),
}

# devices of the model, by role
TAIL = "s1_tail"
LATCH_N = "s1_latch_n_p"
LATCH_P = "s1_latch_p_p"
# ck to ck2 through four inverters, each step by the device that drives it
CLOCK = ("ckb_n", "ck1_p", "ck1b_n", "ck2_p")
SET_UP = "s3_q_p_in"
RESET_UP = "s3_qb_p_in"
SET_DOWN = "s3_q_n_in"
ROLES = {
    TAIL: "nmos",
    LATCH_N: "nmos",
    LATCH_P: "pmos",
    CLOCK[0]: "nmos",
    CLOCK[1]: "pmos",
    CLOCK[2]: "nmos",
    CLOCK[3]: "pmos",
    SET_UP: "pmos",
    RESET_UP: "pmos",
    SET_DOWN: "nmos",
}

QUANTITIES = ("ids", "gm", "vth")
SUBCIRCUIT = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class PredictError(Exception):
    pass


def positive(name: str, value: float, where: str) -> float:
    if not value > 0:
        raise PredictError(f"{where}: {name} is {value!r}, not positive")
    return value


# equations of the model

def integration_time(capacitance: float, threshold: float, current: float) -> float:
    return capacitance * threshold / current


def integration_gain(gm: float, time: float, capacitance: float) -> float:
    return gm * time / capacitance


def time_constant(capacitance: float, gm: float) -> float:
    return capacitance / gm


def regeneration_time(tau: float, gain: float, vdd: float = VDD, overdrive: float = OVERDRIVE) -> float:
    return tau * math.log(vdd / (2 * gain * overdrive))


def step_time(capacitance: float, current: float, vdd: float = VDD) -> float:
    return capacitance * vdd / (2 * current)


def larger(rise: float, fall: float) -> float:
    return rise if rise >= fall else fall


# design point

def read_point(path: Path) -> dict:
    point = netlist.load_design(path)
    netlist.check_design(point, path)
    devices = {device["name"]: device for device in point["device"]}
    for name, kind in ROLES.items():
        if name not in devices:
            raise PredictError(f"{path}: no device {name}, which the delay model needs")
        if devices[name]["kind"] != kind:
            raise PredictError(f"{path}: device {name} is {devices[name]['kind']}, the model takes it as {kind}")
    input_sides(devices, path)
    return devices


def input_sides(devices: dict, where: Path | str) -> list[list[str]]:
    """Units of the input pair, grouped by gate net, found as the nmos sources on the stage 1 tail."""
    tail = devices[TAIL]["pins"]["d"]
    sides = defaultdict(list)
    for name, device in devices.items():
        if device["kind"] == "nmos" and device["pins"]["s"] == tail and name != TAIL:
            sides[device["pins"]["g"]].append(name)
    if len(sides) != 2:
        raise PredictError(f"{where}: expected the input pair on two gate nets over {tail}, found {sorted(sides)}")
    return [sides[gate] for gate in sorted(sides)]


# node capacitances

def load_nodes(devices: dict) -> dict[str, str]:
    return {
        "integration": devices[LATCH_N]["pins"]["s"],
        "regeneration": devices[LATCH_N]["pins"]["d"],
        **{f"clock_{index}": devices[name]["pins"]["d"] for index, name in enumerate(CLOCK)},
        "set": devices[SET_UP]["pins"]["d"],
        "reset": devices[RESET_UP]["pins"]["d"],
    }


def capacitances(wiring: dict, device_capacitance: dict, devices: dict, where: Path | str) -> dict[str, float]:
    """Wiring, device and bench load capacitance of each node that the delay model charges."""
    load = {}
    for role, node in load_nodes(devices).items():
        if node not in wiring and node not in device_capacitance:
            raise PredictError(f"{where}: node {node} is not in the extracted netlist")
        total = wiring.get(node, 0.0) + device_capacitance.get(node, 0.0) + LOADS.get(node, 0.0)
        load[role] = positive(f"capacitance of {node}", total, str(where))
    return load


# operating points

def instance(name: str, device: dict, drain: str, gate: str, source: str, body: str) -> str:
    return (f"X{name} {drain} {gate} {source} {body} {SUBCIRCUIT[device['kind']]} "
            f"w={netlist.um(device['w'])} l={netlist.um(device['l'])} ng={device['ng']}")


def diode(name: str, device: dict, node: str) -> str:
    rail = "0" if device["kind"] == "nmos" else "vdd"
    return instance(name, device, node, node, rail, rail)


def deck(corner: str, devices: dict, where: Path | str = "design point") -> str:
    if corner not in CORNERS:
        raise PredictError(f"unknown corner {corner!r}, expected one of {list(CORNERS)}")
    process, temperature = CORNERS[corner]
    lines = [
        f"sense_latch first-order operating points at {corner}, generated by lynx predict",
        *kit.corner_lines(process),
        f".temp {temperature}",
        f"Vdd vdd 0 {VDD}",
        f"Vhalf half 0 {VDD / 2}",
        f"Vcommon common 0 {COMMON_MODE}",
        "",
    ]

    # input pair and tail
    units = [name for side in input_sides(devices, where) for name in side]
    for name in units:
        lines.append(instance(name, devices[name], "vdd", "common", "tail", "0"))
    lines.append(instance(TAIL, devices[TAIL], "tail", "vdd", "0", "0"))

    # latch pair at VDD/2
    lines.append(diode(LATCH_N, devices[LATCH_N], "half"))
    lines.append(diode(LATCH_P, devices[LATCH_P], "half"))

    # drivers fully on
    for name in (*CLOCK, SET_UP, RESET_UP, SET_DOWN):
        on = "vdd" if devices[name]["kind"] == "nmos" else "0"
        lines.append(diode(name, devices[name], on))

    lines += ["", ".control", "op"]
    for name in [*units, *ROLES]:
        vector = f"@n.x{name.lower()}.n{SUBCIRCUIT[devices[name]['kind']]}"
        for quantity in QUANTITIES:
            lines.append(f'echo "{quantity}_{name.lower()} = $&{vector}[{quantity}]"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_value(measures: dict, quantity: str, name: str, where: str) -> float:
    key = f"{quantity}_{name.lower()}"
    if key not in measures:
        raise PredictError(f"{where}: ngspice printed no {quantity} for {name}")
    return positive(f"{quantity} of {name}", measures[key], where)


def operating_point(measures: dict, devices: dict, where: Path | str) -> dict[str, float]:
    where = str(where)
    sides = input_sides(devices, where)
    gm_sides = [sum(read_value(measures, "gm", name, where) for name in side) for side in sides]
    for side in sides:
        for name in side:
            read_value(measures, "ids", name, where)
    return {
        "current": read_value(measures, "ids", TAIL, where) / 2,
        "threshold": read_value(measures, "vth", LATCH_N, where),
        "gm_input": sum(gm_sides) / len(gm_sides),
        "gm_latch": read_value(measures, "gm", LATCH_N, where) + read_value(measures, "gm", LATCH_P, where),
        **{f"clock_{index}": read_value(measures, "ids", name, where) for index, name in enumerate(CLOCK)},
        "set": read_value(measures, "ids", SET_UP, where),
        "reset": read_value(measures, "ids", RESET_UP, where),
        "set_down": read_value(measures, "ids", SET_DOWN, where),
    }


# prediction

def predict(bias: dict, load: dict, where: str) -> dict[str, float]:
    for name, value in [*bias.items(), *load.items()]:
        positive(name, value, where)
    terms = {}

    def term(name: str, value: float) -> float:
        terms[name] = positive(name, value, where)
        return value

    integration = term("integration", integration_time(load["integration"], bias["threshold"], bias["current"]))
    gain = term("gain", integration_gain(bias["gm_input"], integration, load["integration"]))
    tau = term("tau", time_constant(load["regeneration"], bias["gm_latch"]))
    regeneration = term("regeneration", regeneration_time(tau, gain))
    clock = sum(term(f"clock_{index}", step_time(load[f"clock_{index}"], bias[f"clock_{index}"]))
                for index in range(len(CLOCK)))
    term("clock", clock)

    # Two equal nmos in series act as one of twice the length, so the NAND pull-down is
    # taken at half the saturation current of one.
    set_rise = term("sr_rise", step_time(load["set"], bias["set"]))
    reset_rise = term("reset_rise", step_time(load["reset"], bias["reset"]))
    set_fall = term("set_fall", step_time(load["set"], bias["set_down"] / 2))
    term("sr_fall", reset_rise + set_fall)

    front = integration + clock + regeneration
    rise = term("delay_rise", front + set_rise)
    fall = term("delay_fall", front + terms["sr_fall"])
    term("delay", larger(rise, fall))
    return terms


# report

def report(results: dict, load: dict, devices: dict, energy_fj: float, design: Path, extracted: Path) -> str:
    nodes = load_nodes(devices)
    listed = ", ".join(f"`{nodes[role]}` {load[role] * 1e15:.2f} fF" for role in nodes)
    lines = [
        f"<!-- generated by lynx predict from {design} and {extracted}; do not edit -->",
        "# Sense latch, first-order delay and energy",
        "",
        f"Delay is the clock steps from `ck` to `{nodes['clock_3']}`, then integration, regeneration and the SR latch.",
        f"Integration lasts Cb VT / ID with Cb on `{nodes['integration']}`, VT of `{LATCH_N}` at VGS = VDS = VDD/2",
        f"and VSB = 0, and ID half the current of `{TAIL}` with the input pair at {COMMON_MODE:g} V and its drains at VDD.",
        f"The gain A = gm_in t_int / Cb, and regeneration lasts tau ln(VDD / (2 A Vin)) with Vin = {OVERDRIVE * 1e3:g} mV",
        f"and tau = Cx / (gm of `{LATCH_N}` + gm of `{LATCH_P}`) at VGS = VDS = VDD/2, Cx on `{nodes['regeneration']}`.",
        "Each clock and SR latch step lasts C VDD / (2 I_sat) with I_sat at |VGS| = |VDS| = VDD.",
        f"`q` rises through `{SET_UP}`. `q` falls once `qb` has risen through `{RESET_UP}`, then through",
        f"the series nmos pair, taken as half the current of `{SET_DOWN}`. Energy is C VDD squared summed over the",
        "nodes of the design point's charge table. Both use zero-bias capacitance, so energy is the same at every corner.",
        "",
        f"Node capacitance at VDD = {VDD:g} V, wiring and devices from the extracted netlist, with the bench's",
        f"10 fF on `q` and `qb`: {listed}.",
        "",
        "| Corner | ID (uA) | VT (mV) | gm_in (mS) | gm_n + gm_p (mS) "
        + "".join(f"| I_sat `{name}` (uA) " for name in CLOCK)
        + f"| I_sat `{SET_UP}` (uA) | I_sat `{RESET_UP}` (uA) | I_sat `{SET_DOWN}` (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, (bias, _) in results.items():
        lines.append(
            f"| `{corner}` | {bias['current'] * 1e6:.1f} | {bias['threshold'] * 1e3:.0f} | {bias['gm_input'] * 1e3:.3f} "
            f"| {bias['gm_latch'] * 1e3:.3f} "
            + "".join(f"| {bias[f'clock_{index}'] * 1e6:.1f} " for index in range(len(CLOCK)))
            + f"| {bias['set'] * 1e6:.1f} | {bias['reset'] * 1e6:.1f} | {bias['set_down'] * 1e6:.1f} |"
        )
    lines += [
        "",
        "| Corner | t_int (ps) | A | tau (ps) | t_regen (ps) | ck to ck2 (ps) "
        "| SR rise (ps) | SR fall (ps) | delay_rise_ps | delay_fall_ps | delay_ps | energy_fj |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, (_, terms) in results.items():
        ps = {name: value * 1e12 for name, value in terms.items()}
        lines.append(
            f"| `{corner}` | {ps['integration']:.1f} | {terms['gain']:.2f} | {ps['tau']:.1f} | {ps['regeneration']:.1f} "
            f"| {ps['clock']:.1f} | {ps['sr_rise']:.1f} | {ps['sr_fall']:.1f} "
            f"| {ps['delay_rise']:.1f} | {ps['delay_fall']:.1f} | {ps['delay']:.1f} | {energy_fj:.1f} |"
        )
    lines.append("")
    return "\n".join(lines)


def inputs(design: Path, extracted: Path) -> tuple[dict, dict[str, float], float]:
    """Devices of the design point, node capacitances and the energy in fJ."""
    devices = read_point(design)
    wiring, device_capacitance = energy.read_netlist(extracted)
    load = capacitances(wiring, device_capacitance, devices, extracted)
    charges = energy.read_charges(design)
    energy_fj = energy.hand_sum(wiring, device_capacitance, charges, LOADS, VDD)[1]
    return devices, load, positive("energy", energy_fj, str(extracted))


def run(design: Path, extracted: Path, build: Path = kit.BUILD) -> str:
    devices, load, energy_fj = inputs(design, extracted)
    jobs = [ngspice.Job(f"predict_{corner}", deck(corner, devices, design), raw=False) for corner in CORNERS]
    runs = ngspice.run_all(jobs, build)

    results = {}
    for corner, done in zip(CORNERS, runs):
        where = done.folder / ngspice.LOG
        bias = operating_point(done.measures, devices, where)
        results[corner] = (bias, predict(bias, load, f"{corner}: {where}"))
    return report(results, load, devices, energy_fj, design, extracted)


def clear(out: Path | None) -> None:
    """Remove the report of an earlier run, so that a failed run leaves none behind."""
    try:
        kit.clear_output(out)
    except OSError as error:
        raise PredictError(f"{out}: cannot remove the report of an earlier run, {error.strerror}") from error


def write(out: Path, text: str) -> None:
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        raise PredictError(f"{out}: cannot write the report, {error.strerror}") from error


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="lynx predict", description=__doc__)
    parser.add_argument("--design", required=True, help="design point of the sense latch")
    parser.add_argument("--netlist", required=True, help="extracted netlist of the sense latch")
    parser.add_argument("--out", help="write the tables here as well")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out) if arguments.out else None
    try:
        clear(out)
        text = run(Path(arguments.design), Path(arguments.netlist))
        if out:
            write(out, text)
    except (PredictError, netlist.NetlistError, energy.EnergyError, kit.KitError, ngspice.SimulationError) as error:
        print(f"lynx predict: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
