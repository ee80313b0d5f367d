"""Placement of every sense latch device, which layout/sense_latch.py draws, from the device sizes alone."""

from dataclasses import dataclass

from lynx import kit, latch_design

# rule and pitch values in nm, shared with the layout script
GAP = 500            # activ to activ inside a row
CLOCK_GAP = 300      # between the inverters of the clock buffer and the devices of the SR latch
TAP = 780            # height of a tap strip

# channels above each row or tap strip, bottom to top, each holding the wiring the layout script routes there
SPACE = {
    "tail": 600, "tail_quad": 1200, "quad": 650, "quad_latch": 1200, "latch1": 1650, "latch1_tap": 600,
    "stage2": 600, "stage2_rows": 2150, "stage2_tap": 700,
    "sr": 600, "sr_rows": 2150, "sr_tap": 600,
}

# diffusion of the kit's PCell along the length: each end strip and each strip between two gates
END_STRIP = 340
INNER_STRIP = 380

# from the outermost activ to the frame, the tap strips' inset from the frame, and what the ptap and ntap
# PCells and the top well draw past the frame and the strips
FRAME = 300
PMOS_WELL = 310      # the pmos PCell's own n-well past its active area
INWARD_HEIGHT = 750  # the least b node reset device that takes the place between the latch pmos and the axis
SR_LIFT = 710        # from the lowest middle of the SR latch's nmos row to its first Metal2 track

# The vdd column runs beside the frame, 850 nm in, from the middle well tie up to the top one, and the Metal3
# columns of the stage 2 outputs and the SR latch outputs must keep clear of it.
RAIL_CLEARANCE = 850 + 100 + 210 + 145
PTAP_BELOW = 30
WELL_ABOVE = 240

# the structures the dense floor plan draws: the NAND SR latch, one stage 1 tail on ck1 and an nmos stage 2, with
# or without the capacitors on the b nodes
DRAWN = {"sr": "nand", "tail": "switch", "stage2": "nmos"}

CLOCK_N = ["ckb_n", "ck1_n", "ck1b_n", "ck2_n"]
CLOCK_P = ["ckb_p", "ck1_p", "ck1b_p", "ck2_p"]


# Wiring of a net: a capacitance per um of the half perimeter around its devices' centres and one per device
# with a terminal on it, fitted by least squares to the extracted netlist of the first dense point (signoff sim
# offset_mc of 2026-12-24, the sizing document, section Wiring)
WIRE_PER_UM = 0.196e-15
WIRE_PER_PIN = 0.486e-15
SUPPLIES = ("vdd", "vss")


class FloorplanError(Exception):
    pass


def nm(microns: float) -> int:
    return int(round(microns * 1000))


def snap(value: int) -> int:
    """To the kit's drawing grid, as the layout's helpers place every shape."""
    return int(kit.GRID_NM * round(value / kit.GRID_NM))


def activ_width(device: dict) -> int:
    """Along the length, as the kit's PCell draws it."""
    fingers = device["ng"]
    return fingers * nm(device["l"]) + (fingers - 1) * INNER_STRIP + 2 * END_STRIP


def activ_height(device: dict) -> int:
    return nm(device["w"] / device["ng"])


def strip_centre(device: dict, left: int, index: int) -> int:
    """Centre of the PCell's Metal1 strip of this index from the left, for a device whose active area starts at
    left."""
    return left + 150 + index * (nm(device["l"]) + INNER_STRIP)


def twin(name: str) -> str:
    """The right-hand twin of a left-hand device."""
    swaps = {"s1_in_n_b": "s1_in_p_b", "s1_in_p_a": "s1_in_n_a", "s1_dummy_1": "s1_dummy_2",
             "s1_dummy_3": "s1_dummy_4"}
    if name in swaps:
        return swaps[name]
    for left, right in (("_qb_", "_q_"), ("_bp", "_bn"), ("_xp", "_xn"), ("_p_p", "_p_n"), ("_n_p", "_n_n"),
                        ("_in_p", "_in_n")):
        if left in name:
            return name.replace(left, right, 1)
    raise KeyError(name)


@dataclass
class Spot:
    """Left edge and bottom of a device's active area, the side its gate bar is drawn on, and whether it is
    drawn mirrored so that its source stays on the outer side."""
    x: int
    y: int
    gate: str
    mirrored: bool = False


@dataclass
class Plan:
    spots: dict[str, Spot]
    rails: dict[str, int]          # bottom of each tap strip
    half: int                      # the frame's half width
    top: int                       # top of the highest tap strip
    inward: bool                   # the stage 1 reset devices of the b nodes sit between the latch pmos and the axis

    @property
    def outline(self) -> tuple[int, int]:
        """Width and height of the bounding box."""
        return 2 * self.half, self.top + WELL_ABOVE + PTAP_BELOW


def drawn(structure: dict) -> bool:
    checked = latch_design.checked(structure)
    return all(checked[key] == value for key, value in DRAWN.items())


def place(devices: dict[str, dict], structure: dict) -> Plan:
    """Every device's spot, the tap strips and the frame."""
    if not drawn(structure):
        raise FloorplanError(f"the layout draws only the structure {DRAWN}, not {latch_design.checked(structure)}")
    try:
        return _place(devices)
    except KeyError as error:
        raise FloorplanError(f"the floor plan needs device {error.args[0]}, which the point lacks") from None


def _place(devices: dict[str, dict]) -> Plan:
    spots = {}

    def width(name):
        return activ_width(devices[name])

    def height(names):
        return max(activ_height(devices[name]) for name in names)

    def put(name, x, y, gate, mirrored=False):
        spots[name] = Spot(snap(x), snap(y), gate, mirrored)

    def pair(name, left, y, gate):
        """A left-hand device from its left edge, and its twin mirrored about the axis."""
        put(name, left, y, gate)
        put(twin(name), -snap(left) - width(name), y, gate, True)

    def centred(names, y, gate, gap):
        """Devices side by side about the axis, in order from the left."""
        x = -(sum(width(name) for name in names) + gap * (len(names) - 1)) // 2
        for name in names:
            put(name, x, y, gate)
            x += width(name) + gap
        return spots[names[0]].x

    def outwards(names, edge, y, gate, gap):
        """Left-hand devices from an edge outwards, each with its twin."""
        for name in names:
            left = edge - width(name)
            pair(name, left, y, gate)
            edge = left - gap
        return edge + gap

    rails = {"vss_low": 0}
    y = TAP + SPACE["tail"]

    # stage 1: the tail, the two rows of the cross-quad, the latch nmos and the latch pmos with the reset devices
    centred(["s1_tail"], y, "top", GAP)
    y += height(["s1_tail"]) + SPACE["tail_quad"]
    outwards(["s1_in_n_b", "s1_dummy_3"], -GAP // 2, y, "bottom", GAP)
    y += height(["s1_in_n_b", "s1_dummy_3"]) + SPACE["quad"]
    outwards(["s1_in_p_a", "s1_dummy_1"], -GAP // 2, y, "top", GAP)
    y += height(["s1_in_p_a", "s1_dummy_1"]) + SPACE["quad_latch"]

    # the latch rows line up on the first drain strip of the upper input unit, where the b node rises
    unit = devices["s1_in_p_a"]
    x_drain = spots["s1_in_p_a"].x + END_STRIP + nm(unit["l"]) + INNER_STRIP // 2
    latch_n = width("s1_latch_n_p")
    pair("s1_latch_n_p", x_drain - latch_n // 2, y, "top")
    row = ["s1_latch_n_p"]

    # the b node capacitors beyond the latch nmos, their gates facing its source bar, which is the b node
    if "s1_cap_bp" in devices:
        outwards(["s1_cap_bp"], x_drain - latch_n // 2 - GAP, y, "bottom", GAP)
        row.append("s1_cap_bp")
    y += height(row) + SPACE["latch1"]
    latch_p = width("s1_latch_p_p")
    left = x_drain - latch_p // 2
    pair("s1_latch_p_p", left, y, "bottom")
    # Inward, the s1_xp track crosses the reset device of s1_bp, whose drain must reach a track a pitch higher
    inward = (left + latch_p + GAP + width("s1_pre_bp") <= -GAP // 2
              and activ_height(devices["s1_pre_bp"]) >= INWARD_HEIGHT)
    if inward:
        pair("s1_pre_bp", left + latch_p + GAP, y, "bottom")
        outwards(["s1_pre_xp"], left - GAP, y, "bottom", GAP)
    else:
        outwards(["s1_pre_xp", "s1_pre_bp"], left - GAP, y, "bottom", GAP)
    y += height(["s1_latch_p_p", "s1_pre_xp", "s1_pre_bp"]) + SPACE["latch1_tap"]
    rails["vdd_mid"] = y
    y += TAP + SPACE["stage2"]

    # stage 2: the pmos row from the axis out (reset devices, then the latch pmos over its nmos twin), the nmos
    # row with the tail on the axis
    inner = -GAP // 2
    for name in ("s2_pre_bp", "s2_pre_xp"):
        pair(name, inner - width(name), y, "top")
        inner = spots[name].x - GAP
    x_latch2 = -(width("s2_tail") // 2 + GAP + width("s2_in_p") + GAP + width("s2_latch_n_p") // 2)
    left = x_latch2 - width("s2_latch_p_p") // 2
    if left + width("s2_latch_p_p") > inner:
        raise FloorplanError("the stage 2 reset devices reach the stage 2 latch pmos; the pmos row is too narrow "
                             "for them")
    pair("s2_latch_p_p", left, y, "top")
    y += height(["s2_latch_p_p", "s2_pre_xp", "s2_pre_bp"]) + SPACE["stage2_rows"]
    start = centred(["s2_tail"], y, "bottom", GAP)
    outwards(["s2_in_p", "s2_latch_n_p"], start - GAP, y, "bottom", GAP)
    y += height(["s2_tail", "s2_in_p", "s2_latch_n_p"]) + SPACE["stage2_tap"]
    rails["vss_high"] = y
    y += TAP + SPACE["sr"]

    # the clock buffer about the axis, each inverter a column of its nmos under its pmos, and the halves of the
    # SR latch beyond it
    columns = [max(width(n), width(p)) for n, p in zip(CLOCK_N, CLOCK_P)]
    rows = {"n": y}
    # In a short row the first track must clear the output pads that rise from the row's lowest middle, and the
    # channel grows by as much
    lowest = min(activ_height(devices[name]) for name in CLOCK_N + ["s3_qb_n_in", "s3_qb_n_fb"]) // 2
    tallest = height(CLOCK_N + ["s3_qb_n_in", "s3_qb_n_fb"])
    lift = max(0, lowest + SR_LIFT - tallest - 325)
    rows["p"] = y + tallest + SPACE["sr_rows"] + lift
    for kind, gate, names, sr in (("n", "top", CLOCK_N, ["s3_qb_n_in", "s3_qb_n_fb"]),
                                  ("p", "bottom", CLOCK_P, ["s3_qb_p_in", "s3_qb_p_fb"])):
        x = -(sum(columns) + CLOCK_GAP * (len(columns) - 1)) // 2
        for name, column in zip(names, columns):
            put(name, x + (column - width(name)) // 2, rows[kind], gate)
            x += column + CLOCK_GAP
        edge = -(sum(columns) + CLOCK_GAP * (len(columns) - 1)) // 2 - CLOCK_GAP
        outwards(sr, edge, rows[kind], gate, CLOCK_GAP)
    y = rows["p"] + height(CLOCK_P + ["s3_qb_p_in", "s3_qb_p_fb"]) + SPACE["sr_tap"]
    rails["vdd_high"] = y

    half = max(max(-spot.x, spot.x + width(name)) + (PMOS_WELL if devices[name]["kind"] == "pmos" else FRAME)
               for name, spot in spots.items())
    for name in ("s2_latch_p_p", "s3_qb_n_in"):
        half = max(half, -strip_centre(devices[name], spots[name].x, 1) + RAIL_CLEARANCE)
    return Plan(spots, rails, max(FRAME, half), y + TAP, inward)


def wiring(devices: dict[str, dict], structure: dict) -> dict[str, float]:
    """Estimated wiring capacitance of every net but the supplies, in farads."""
    plan = place(devices, structure)
    pins = {}
    for name, spot in plan.spots.items():
        device = devices[name]
        centre = (spot.x + activ_width(device) / 2, spot.y + activ_height(device) / 2)
        for terminal in ("d", "g", "s"):
            net = device["pins"][terminal]
            if net not in SUPPLIES:
                pins.setdefault(net, set()).add(centre)
    found = {}
    for net, points in pins.items():
        xs, ys = zip(*points)
        half_perimeter = (max(xs) - min(xs) + max(ys) - min(ys)) / 1000
        found[net] = WIRE_PER_UM * half_perimeter + WIRE_PER_PIN * len(points)
    return found


def outline(devices: dict[str, dict], structure: dict) -> tuple[int, int]:
    """Width and height of the bounding box in nm."""
    return place(devices, structure).outline


def area(devices: dict[str, dict], structure: dict) -> float:
    """Bounding box in um2."""
    width, height = outline(devices, structure)
    return width * height / 1e6
