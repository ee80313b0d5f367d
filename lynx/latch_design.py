"""Sense latch design points from device sizes and the structural choices of the sizer."""

import json
import re
from dataclasses import dataclass
from pathlib import Path

from lynx import design

CELL = "sense_latch"
PORTS = ["ck", "inp", "inn", "q", "qb", "vdd", "vss"]

# The SR latch; the stage 1 tail, one clocked switch or a weak device on ck1 beside a strong one on
# ck2 with stage 2 moved to ck3; and the stage 2 input pair. A pmos stage 2 has its nodes precharged
# to ground and its tail on the inverse of its clock, and its outputs rise, so its SR latch takes
# active-high inputs: the NAND latch becomes a NOR latch.
SR_LATCHES = ("nand", "symmetric")
TAILS = ("switch", "split")
STAGE2 = ("nmos", "pmos")
# A deliberate capacitor on each stage 1 b node, an nmos whose gate is the node, lengthens the integration
CAPS = ("none", "mos")
STRUCTURE = {"sr": SR_LATCHES, "tail": TAILS, "stage2": STAGE2, "cap": CAPS}
DEFAULT = {"stage2": "nmos", "cap": "none"}

CLOCK = ("ckb", "ck1", "ck1b", "ck2")
CLOCK_NETS = {"ckb": ("ck", "ck_b"), "ck1": ("ck_b", "ck1"), "ck1b": ("ck1", "ck1_b"), "ck2": ("ck1_b", "ck2"),
              "ck2b": ("ck2", "ck2_b"), "ck3": ("ck2_b", "ck3"), "ck3b": ("ck3", "ck3_b")}
STAGE = ("tail", "in", "latch_n", "latch_p", "pre_b", "pre_x")
SR_ROLES = {
    "nand": ("s3_n_in", "s3_n_fb", "s3_p_in", "s3_p_fb"),
    "symmetric": ("s3_inv_n", "s3_inv_p", "s3_pull_n", "s3_pull_p", "s3_keep_n", "s3_keep_p"),
}

# reference names of "Samplers, Testing" that every structure keeps
NAMES = {
    "s1_ap": "inp", "s1_an": "inn", "s1_bp": "s1_bp", "s1_bn": "s1_bn", "s1_xp": "s1_xp", "s1_xn": "s1_xn",
    "s1_tail": "s1_tail", "s2_ap": "s1_xp", "s2_an": "s1_xn", "s2_bp": "s2_bp", "s2_bn": "s2_bn",
    "s2_xp": "s2_xp", "s2_xn": "s2_xn", "s2_tail": "s2_tail", "s3_s": "s2_xn", "s3_r": "s2_xp", "s3_q": "q",
    "s3_qbar": "qb",
}
PAIRS = [["s1_ap", "s1_an"], ["s1_bp", "s1_bn"], ["s1_xp", "s1_xn"], ["s2_bp", "s2_bn"], ["s2_xp", "s2_xn"],
         ["s3_q", "s3_qbar"]]


BARE_KEY = re.compile(r"[A-Za-z0-9_-]+")


class LatchDesignError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float = 0.13
    ng: int = 1


def device(name: str, kind: str, drain: str, gate: str, source: str, size: Size) -> dict:
    body = "vss" if kind == "nmos" else "vdd"
    return {"name": name, "kind": kind, "pins": {"d": drain, "g": gate, "s": source, "b": body},
            "w": size.w, "l": size.l, "ng": size.ng}


def inverter(name: str, source: str, output: str, sizes: dict) -> list[dict]:
    return [device(f"{name}_n", "nmos", output, source, "vss", sizes[f"{name}_n"]),
            device(f"{name}_p", "pmos", output, source, "vdd", sizes[f"{name}_p"])]


def clock_stages(structure: dict) -> tuple[tuple[str, ...], str]:
    """Inverters of the clock buffer, and the net that clocks stage 2."""
    structure = checked(structure)
    stages = list(CLOCK)
    clock = "ck2"
    if structure["tail"] == "split":
        stages += ["ck2b", "ck3"]
        clock = "ck3"
    if structure["stage2"] == "pmos":
        inverse = f"{clock}b"
        if inverse not in stages:
            stages.append(inverse)
        clock = CLOCK_NETS[inverse][1]
    return tuple(stages), clock


def roles(structure: dict) -> list[str]:
    """Every size that a structure needs."""
    structure = checked(structure)
    found = [f"{stage}_{side}" for stage in clock_stages(structure)[0] for side in ("n", "p")]
    found += ["s1_tail", *(["s1_tail_late"] if structure["tail"] == "split" else []), "s1_in", "s1_dummy"]
    found += ["s1_cap_b"] if structure["cap"] == "mos" else []
    found += [f"s1_{role}" for role in STAGE[2:]]
    found += [f"s2_{role}" for role in STAGE]
    return found + list(SR_ROLES[structure["sr"]])


def checked(structure: dict) -> dict:
    """The structure with its defaults filled in, or an error naming the choice that is wrong."""
    structure = {**DEFAULT, **structure}
    for key, choices in STRUCTURE.items():
        if structure.get(key) not in choices:
            raise LatchDesignError(f"structure {key} is {structure.get(key)!r}, expected one of {', '.join(choices)}")
    extra = sorted(set(structure) - set(STRUCTURE))
    if extra:
        raise LatchDesignError(f"structure has unknown keys {', '.join(extra)}")
    return structure


def devices(sizes: dict[str, Size], structure: dict) -> list[dict]:
    structure = checked(structure)
    wanted = roles(structure)
    missing = [role for role in wanted if role not in sizes]
    if missing:
        raise LatchDesignError(f"no size for {', '.join(missing)}")
    extra = sorted(set(sizes) - set(wanted))
    if extra:
        raise LatchDesignError(f"sizes {', '.join(extra)} are not used by this structure")
    split = structure["tail"] == "split"
    stages, stage2_clock = clock_stages(structure)

    # clock buffer: ck -> ck_b -> ck1 (stage 1), ck1 -> ck1_b -> ck2, for a split tail ck2 -> ck2_b -> ck3,
    # and for a pmos stage 2 the inverse of its clock
    found = []
    for stage in stages:
        source, output = CLOCK_NETS[stage]
        found += inverter(stage, source, output, sizes)

    # stage 1, the input pair as a cross-quad with a dummy at each row end
    found.append(device("s1_tail", "nmos", "s1_tail", "ck1", "vss", sizes["s1_tail"]))
    if split:
        found.append(device("s1_tail_late", "nmos", "s1_tail", "ck2", "vss", sizes["s1_tail_late"]))
    for side, gate in (("p", "inp"), ("n", "inn")):
        for unit in ("a", "b"):
            found.append(device(f"s1_in_{side}_{unit}", "nmos", f"s1_b{side}", gate, "s1_tail", sizes["s1_in"]))
    for index in range(1, 5):
        found.append(device(f"s1_dummy_{index}", "nmos", "vss", "vss", "vss", sizes["s1_dummy"]))
    if structure["cap"] == "mos":
        for side in ("p", "n"):
            found.append(device(f"s1_cap_b{side}", "nmos", "vss", f"s1_b{side}", "vss", sizes["s1_cap_b"]))
    found += latch_stage("s1", "ck1", sizes)

    # stage 2 on the stage 1 outputs
    if structure["stage2"] == "nmos":
        found.append(device("s2_tail", "nmos", "s2_tail", stage2_clock, "vss", sizes["s2_tail"]))
        for side in ("p", "n"):
            found.append(device(f"s2_in_{side}", "nmos", f"s2_b{side}", f"s1_x{side}", "s2_tail", sizes["s2_in"]))
        found += latch_stage("s2", stage2_clock, sizes)
        found += sr_latch(structure["sr"], sizes)
    else:
        found.append(device("s2_tail", "pmos", "s2_tail", stage2_clock, "vdd", sizes["s2_tail"]))
        for side in ("p", "n"):
            found.append(device(f"s2_in_{side}", "pmos", f"s2_b{side}", f"s1_x{side}", "s2_tail", sizes["s2_in"]))
        found += latch_stage("s2", stage2_clock, sizes, "pmos")
        found += sr_latch(structure["sr"], sizes, rising=True)
    return found


def latch_stage(prefix: str, clock: str, sizes: dict, kind: str = "nmos") -> list[dict]:
    """The latch pairs and precharge of a StrongARM. In an nmos stage the nmos pair sits on the b nodes
    and the pmos pair and the precharge go to vdd; in a pmos stage the pmos pair sits on the b nodes,
    and the nmos pair and the devices that hold every node at ground while the inverse clock is high
    go to vss."""
    inner = "latch_n" if kind == "nmos" else "latch_p"
    rail, precharge = ("vdd", "pmos") if kind == "nmos" else ("vss", "nmos")
    found = []
    for device_kind, role in (("nmos", "latch_n"), ("pmos", "latch_p")):
        for side, other in (("p", "n"), ("n", "p")):
            source = f"{prefix}_b{side}" if role == inner else rail
            found.append(device(f"{prefix}_{role}_{side}", device_kind, f"{prefix}_x{side}", f"{prefix}_x{other}",
                                source, sizes[f"{prefix}_{role}"]))
    for node in ("bp", "bn", "xp", "xn"):
        found.append(device(f"{prefix}_pre_{node}", precharge, f"{prefix}_{node}", clock, rail,
                            sizes[f"{prefix}_pre_{node[0]}"]))
    return found


def sr_latch(style: str, sizes: dict, rising: bool = False) -> list[dict]:
    """The SR latch on the stage 2 outputs. They rest high and q is set by s2_xn falling after an nmos
    stage 2, and they rest low and q is set by s2_xp rising after a pmos one."""
    found = []
    if style == "nand" and not rising:
        for out, other, inner, setter in (("q", "qb", "s3_nq", "s2_xn"), ("qb", "q", "s3_nqb", "s2_xp")):
            found += [
                device(f"s3_{out}_n_in", "nmos", out, setter, inner, sizes["s3_n_in"]),
                device(f"s3_{out}_n_fb", "nmos", inner, other, "vss", sizes["s3_n_fb"]),
                device(f"s3_{out}_p_in", "pmos", out, setter, "vdd", sizes["s3_p_in"]),
                device(f"s3_{out}_p_fb", "pmos", out, other, "vdd", sizes["s3_p_fb"]),
            ]
        return found
    if style == "nand":
        # a NOR latch, its pmos pairs in series
        for out, other, inner, resetter in (("q", "qb", "s3_nq", "s2_xn"), ("qb", "q", "s3_nqb", "s2_xp")):
            found += [
                device(f"s3_{out}_n_in", "nmos", out, resetter, "vss", sizes["s3_n_in"]),
                device(f"s3_{out}_n_fb", "nmos", out, other, "vss", sizes["s3_n_fb"]),
                device(f"s3_{out}_p_in", "pmos", inner, resetter, "vdd", sizes["s3_p_in"]),
                device(f"s3_{out}_p_fb", "pmos", out, other, inner, sizes["s3_p_fb"]),
            ]
        return found

    # Each output is pulled up and down in one gate, from a stage 2 output where that output's edge is
    # the right way and from its inverse where not, and weak keepers hold it while stage 2 rests.
    for node in ("xp", "xn"):
        found += [device(f"s3_{node}b_n", "nmos", f"s3_{node}b", f"s2_{node}", "vss", sizes["s3_inv_n"]),
                  device(f"s3_{node}b_p", "pmos", f"s3_{node}b", f"s2_{node}", "vdd", sizes["s3_inv_p"])]
    for out, other, setter, resetter in (("q", "qb", "xn", "xp"), ("qb", "q", "xp", "xn")):
        up, down = (f"s3_{resetter}b", f"s2_{setter}") if rising else (f"s2_{setter}", f"s3_{resetter}b")
        found += [
            device(f"s3_{out}_p_in", "pmos", out, up, "vdd", sizes["s3_pull_p"]),
            device(f"s3_{out}_n_in", "nmos", out, down, "vss", sizes["s3_pull_n"]),
            device(f"s3_{out}_p_fb", "pmos", out, other, "vdd", sizes["s3_keep_p"]),
            device(f"s3_{out}_n_fb", "nmos", out, other, "vss", sizes["s3_keep_n"]),
        ]
    return found


# tables of the design point beside the devices

def tables(structure: dict) -> dict:
    structure = checked(structure)
    names = dict(NAMES)
    pairs = [list(pair) for pair in PAIRS]
    if structure["sr"] == "nand":
        names.update({"s3_nq": "s3_nq", "s3_nqbar": "s3_nqb"})
        pairs.append(["s3_nq", "s3_nqbar"])
    else:
        names.update({"s3_xpb": "s3_xpb", "s3_xnb": "s3_xnb"})
        pairs.append(["s3_xpb", "s3_xnb"])
    names.update({"clk": "ck", "Vdd": "vdd", "GND": "vss"})

    clocks = ["ck", *(CLOCK_NETS[stage][1] for stage in clock_stages(structure)[0])]
    self_nets = ["vdd", "vss", *clocks, "s1_tail", "s2_tail"]

    # A pair of which one side falls in each decision counts a half each, and the tails swing about half of vdd.
    charges = {net: 1 for net in clocks[1:]}
    charges.update({"s1_bp": 1, "s1_bn": 1, "s1_xp": 0.5, "s1_xn": 0.5, "s1_tail": 0.5, "s2_bp": 1, "s2_bn": 1,
                    "s2_xp": 0.5, "s2_xn": 0.5, "s2_tail": 0.5, "q": 0.5, "qb": 0.5})
    inner = ("s3_nq", "s3_nqb") if structure["sr"] == "nand" else ("s3_xpb", "s3_xnb")
    charges.update({net: 0.5 for net in inner})
    return {"names": names, "mirror": {"pairs": pairs, "self": self_nets}, "energy": {"charges": charges}}


def point(sizes: dict[str, Size], structure: dict, method: str, note: str, tables_used: str = "none",
          common_mode: float | None = None) -> dict:
    header = {"cell": CELL, "ports": list(PORTS), "method": method, "tool": "lynx 0.1.0", "tables": tables_used,
              "note": note}
    if common_mode is not None:
        header["common_mode"] = round(common_mode, 4)
    built = {
        "design": header,
        **tables(structure),
        "device": devices(sizes, structure),
    }
    try:
        design.check(built, "generated design point")
    except design.DesignError as error:
        raise LatchDesignError(str(error)) from None
    return built


def sizes_of(point_devices: list[dict], structure: dict) -> dict[str, Size]:
    """The sizes of each role, read back from the devices of a design point of this structure."""
    by_name = {entry["name"]: entry for entry in point_devices}
    found = {}
    for role in roles(structure):
        name = representative(role)
        if name not in by_name:
            raise LatchDesignError(f"no device {name} for the size {role}")
        entry = by_name[name]
        found[role] = Size(entry["w"], entry["l"], entry["ng"])
    return found


def representative(role: str) -> str:
    """The device whose size stands for a role."""
    special = {
        "s1_in": "s1_in_p_a", "s1_dummy": "s1_dummy_1", "s2_in": "s2_in_p",
        "s1_pre_b": "s1_pre_bp", "s1_pre_x": "s1_pre_xp", "s2_pre_b": "s2_pre_bp", "s2_pre_x": "s2_pre_xp",
        "s1_cap_b": "s1_cap_bp",
        "s3_n_in": "s3_q_n_in", "s3_n_fb": "s3_q_n_fb", "s3_p_in": "s3_q_p_in", "s3_p_fb": "s3_q_p_fb",
        "s3_inv_n": "s3_xpb_n", "s3_inv_p": "s3_xpb_p", "s3_pull_n": "s3_q_n_in", "s3_pull_p": "s3_q_p_in",
        "s3_keep_n": "s3_q_n_fb", "s3_keep_p": "s3_q_p_fb",
    }
    if role in special:
        return special[role]
    for stage in ("s1", "s2"):
        for kind in ("latch_n", "latch_p"):
            if role == f"{stage}_{kind}":
                return f"{stage}_{kind}_p"
    return role


def structure_of(point_devices: list[dict]) -> dict:
    by_name = {entry["name"]: entry for entry in point_devices}
    stage2 = by_name["s2_tail"]["kind"] if "s2_tail" in by_name else "nmos"
    return {"sr": "symmetric" if "s3_xpb_n" in by_name else "nand",
            "tail": "split" if "s1_tail_late" in by_name else "switch", "stage2": stage2,
            "cap": "mos" if "s1_cap_bp" in by_name else "none"}


# writing

def toml_key(key: str) -> str:
    return key if BARE_KEY.fullmatch(key) else json.dumps(key)


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return repr(value)
    if isinstance(value, float):
        # numpy's floats are floats too, and their repr names numpy
        return repr(float(value))
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise LatchDesignError(f"cannot write {value!r} as TOML")


def dump(built: dict, title: str) -> str:
    lines = [f"# {title}"]
    for table in ("design", "names", "mirror", "energy", "sizer"):
        if table in built:
            lines += ["", f"[{table}]"]
            lines += [f"{key} = {toml_value(value)}" for key, value in built[table].items()]
    for entry in built["device"]:
        lines += ["", "[[device]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def write(built: dict, path: Path, title: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dump(built, title))
