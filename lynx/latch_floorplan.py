"""Outline of the sense latch that layout/sense_latch.py draws, from the device sizes alone."""

from lynx import latch_design

# rule and pitch values in nm, shared with the layout script
GAP = 500            # activ to activ inside a row
CLOCK_GAP = 300      # between clock inverters and between SR latch columns
LATCH_GAP = 900      # stage 2 input pair to its latch device
TAP = 780            # height of a tap strip

# channels between rows, bottom to top, each holding the wiring the layout script routes there
SPACE = {
    "clock_p": 800, "clock": 2650, "clock_n": 800,
    "tail": 600, "tail_quad": 1870, "quad": 650, "quad_latch": 1200, "latch1": 1650, "latch1_tap": 800,
    "stage2": 800, "stage2_rows": 2650, "stage2_tap": 700,
    "sr": 600, "sr_rows": 3150, "sr_tap": 800,
}

# diffusion of the kit's PCell along the length: each end strip and each strip between two gates
END_STRIP = 340
INNER_STRIP = 380

# the wells reach 10 nm past the tap strips' frame at each side and 240 nm past the outer tap strips
WELL_SIDE = 10
WELL_END = 240
FRAME = 300          # from the outermost activ to the frame


class FloorplanError(Exception):
    pass


def nm(microns: float) -> int:
    return int(round(microns * 1000))


def activ_width(device: dict) -> int:
    """Along the length, as the kit's PCell draws it."""
    fingers = device["ng"]
    return fingers * nm(device["l"]) + (fingers - 1) * INNER_STRIP + 2 * END_STRIP


def activ_height(device: dict) -> int:
    return nm(device["w"] / device["ng"])


def twin(name: str) -> str:
    """The right-hand twin of a left-hand device."""
    swaps = {"s1_in_n_b": "s1_in_p_b", "s1_in_p_a": "s1_in_n_a", "s1_dummy_1": "s1_dummy_2",
             "s1_dummy_3": "s1_dummy_4", "s3_xpb_n": "s3_xnb_n", "s3_xpb_p": "s3_xnb_p"}
    if name in swaps:
        return swaps[name]
    for left, right in (("_qb_", "_q_"), ("_bp", "_bn"), ("_xp", "_xn"), ("_p_p", "_p_n"), ("_n_p", "_n_n"),
                        ("_in_p", "_in_n")):
        if left in name:
            return name.replace(left, right, 1)
    raise KeyError(name)


def clock_sides(structure: dict) -> tuple[list[str], list[str]]:
    """Inverters left and right of the axis; the stages after ck2_b of a split tail go left."""
    stages = latch_design.clock_stages(structure)[0]
    right = [stage for stage in ("ck1b", "ck2", "ck2b") if stage in stages]
    left = ["ck1", "ckb"] + [stage for stage in stages if stage not in right + ["ck1", "ckb"]]
    return left, right


def sr_columns(structure: dict) -> list[tuple[str, str]]:
    """Left-hand SR latch devices from the axis out, an nmos and a pmos to a column."""
    inner = [("s3_xpb_n", "s3_xpb_p")] if structure["sr"] == "symmetric" else []
    return inner + [("s3_qb_n_in", "s3_qb_p_in"), ("s3_qb_n_fb", "s3_qb_p_fb")]


def outline(devices: dict[str, dict], structure: dict) -> tuple[int, int]:
    """Width and height of the bounding box in nm.

    The rows are those of the layout script, so every figure here follows its placement. A NAND SR latch,
    which the script does not draw, takes the symmetric latch's two rows with its two columns a side.
    """
    try:
        return _outline(devices, latch_design.checked(structure))
    except KeyError as error:
        raise FloorplanError(f"the floor plan needs device {error.args[0]}, which the point lacks") from None


def _outline(devices: dict[str, dict], structure: dict) -> tuple[int, int]:
    def width(name):
        return activ_width(devices[name])

    def height(names):
        return max(activ_height(devices[name]) for name in names)

    halves = []

    # clock buffer
    left, right = clock_sides(structure)
    for side in (left, right):
        sizes = [max(width(f"{stage}_n"), width(f"{stage}_p")) for stage in side]
        halves.append(CLOCK_GAP // 2 + sum(sizes) + CLOCK_GAP * (len(sizes) - 1))
    stages = left + right

    # stage 1 tail, centred, with the late tail to its right
    tail = width("s1_tail")
    tails = ["s1_tail"]
    halves.append(-(-tail // 2))
    right = tail + -tail // 2
    if structure["tail"] == "split":
        right += GAP + width("s1_tail_late")
        tails.append("s1_tail_late")
    halves.append(right)

    # cross-quad rows, outwards from half a gap off the axis
    quad = GAP // 2 + width("s1_in_n_b") + GAP + width("s1_dummy_3")
    halves.append(max(quad, GAP // 2 + width("s1_in_p_a") + GAP + width("s1_dummy_1")))

    # stage 1 latch rows, lined up on the first drain strip of the upper input unit
    unit = devices["s1_in_p_a"]
    unit_left = -(GAP // 2 + width("s1_in_p_a"))
    x_drain = unit_left + END_STRIP + nm(unit["l"]) + INNER_STRIP // 2
    latch_n = width("s1_latch_n_p")
    halves.append(-(x_drain - latch_n // 2))
    edge = x_drain - width("s1_latch_p_p") // 2
    for name in ("s1_pre_xp", "s1_pre_bp"):
        edge -= GAP + width(name)
    halves.append(-edge)

    # stage 2: the input row, and the other row lined up on its latch device
    kind_in, kind_other = ("p", "n") if structure["stage2"] == "pmos" else ("n", "p")
    in_names = ["s2_tail", "s2_in_p", f"s2_latch_{kind_in}_p"]
    other_names = [f"s2_latch_{kind_other}_p", "s2_pre_xp", "s2_pre_bp"]
    tail2 = width("s2_tail")
    x = -tail2 // 2 - GAP
    for name, gap in (("s2_in_p", LATCH_GAP), (in_names[2], GAP)):
        size = width(name)
        start = (x - size // 2) - size // 2
        x = start - gap
    halves.append(-start)
    x_latch2 = -(tail2 // 2 + GAP + width("s2_in_p") + LATCH_GAP + width(in_names[2]) // 2)
    halves.append(-(x_latch2 - width(other_names[0]) // 2))

    # SR latch columns
    columns = sr_columns(structure)
    sizes = [max(width(n), width(p)) for n, p in columns]
    halves.append(CLOCK_GAP // 2 + sum(sizes) + CLOCK_GAP * (len(sizes) - 1))
    sr_n = [name for pair in columns for name in (pair[0], twin(pair[0]))]
    sr_p = [name for pair in columns for name in (pair[1], twin(pair[1]))]

    rows = [
        (SPACE["clock_p"], [f"{stage}_p" for stage in stages]),
        (SPACE["clock"], [f"{stage}_n" for stage in stages]),
        (SPACE["clock_n"] + TAP + SPACE["tail"], tails),
        (SPACE["tail_quad"], ["s1_in_n_b"]),
        (SPACE["quad"], ["s1_in_p_a"]),
        (SPACE["quad_latch"], ["s1_latch_n_p"]),
        (SPACE["latch1"], ["s1_latch_p_p", "s1_pre_xp", "s1_pre_bp"]),
        (SPACE["latch1_tap"] + TAP + SPACE["stage2"], other_names if kind_in == "n" else in_names),
        (SPACE["stage2_rows"], in_names if kind_in == "n" else other_names),
        (SPACE["stage2_tap"] + TAP + SPACE["sr"], sr_n),
        (SPACE["sr_rows"], sr_p),
    ]
    top = TAP + sum(space + height(names) for space, names in rows) + SPACE["sr_tap"] + TAP
    half = max(halves) + FRAME
    return 2 * (half + WELL_SIDE), top + 2 * WELL_END


def area(devices: dict[str, dict], structure: dict) -> float:
    """Bounding box in um2."""
    width, height = outline(devices, structure)
    return width * height / 1e6
