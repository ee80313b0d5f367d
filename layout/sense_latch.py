"""Sense latch layout, drawn from the design point."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(ROOT))
import klayout.db as db  # noqa: E402
from lynx.design import DesignError, read  # noqa: E402
from lynx.latch_design import CLOCK_NETS, clock_stages, structure_of  # noqa: E402
from lynx.latch_floorplan import CLOCK_GAP, FRAME, GAP, LATCH_GAP, SPACE, TAP, clock_sides, twin  # noqa: E402
from placement import GRID, Device, Sheet, VIA  # noqa: E402

DESIGN = ROOT / "designs" / "sense_latch.toml"
OUTPUT = ROOT / "build" / "gds" / "sense_latch.gds"
WELLS = OUTPUT.with_suffix(".wells.toml")

PAD = VIA // 2 + 50
TRACK = 500        # pitch of Metal2 tracks that carry vias

# A refused design point leaves no layout behind. KLayout exits with 1 on sys.exit(1) but with 0 on a SystemExit
# that carries a message, so the message is printed first.
OUTPUT.unlink(missing_ok=True)
WELLS.unlink(missing_ok=True)
try:
    design = read(DESIGN)
except DesignError as error:
    print(f"layout: {error}", file=sys.stderr)
    sys.exit(1)
specs = {device["name"]: device for device in design["device"]}
for device in design["device"]:
    for key, value in (("l", device["l"]), ("finger width", device["w"] / device["ng"])):
        if abs(value * 1000 / GRID - round(value * 1000 / GRID)) > 1e-6:
            print(f"layout: {DESIGN}: {device['name']} {key} {value:g} um is off the kit's {GRID} nm grid",
                  file=sys.stderr)
            sys.exit(1)
structure = structure_of(design["device"])
if structure["sr"] != "symmetric":
    print(f"layout: {DESIGN}: the script draws the symmetric SR latch, not {structure}",
          file=sys.stderr)
    sys.exit(1)
stages, stage2_clock = clock_stages(structure)
sheet = Sheet(design["design"]["cell"])
placed = {}
ties = []


def width(name):
    spec = specs[name]
    cell = sheet.pcell(spec["kind"], w=f"{spec['w']:g}u", l=f"{spec['l']:g}u", ng=str(spec["ng"]))
    boxes = sheet.shapes_of(cell, "activ")
    return max(box.right for box in boxes) - min(box.left for box in boxes)


def row(y, gate_side, left=(), centre=(), at=None, gap=GAP):
    """Place centre devices about the axis, then left devices outwards and their twins mirrored.

    at maps a left device to the x of its centre, where it must line up with another row.
    """
    at = at or {}
    total = sum(width(name) for name in centre) + gap * max(len(centre) - 1, 0)
    x = -total // 2
    for name in centre:
        placed[name] = Device(sheet, specs[name], x, y, gate_side)
        x += width(name) + gap
    edge = -(total // 2) - (gap if centre else GAP // 2)
    for name in left:
        size = width(name)
        start = at[name] - size // 2 if name in at else edge - size
        placed[name] = Device(sheet, specs[name], start, y, gate_side)
        placed[twin(name)] = Device(sheet, specs[twin(name)], -start - size, y, gate_side, mirrored=True)
        edge = start - gap
    return [placed[name] for name in (*centre, *left)]


def height(names):
    """Height of a row: the tallest active area that the PCells draw."""
    tallest = 0
    for name in names:
        spec = specs[name]
        cell = sheet.pcell(spec["kind"], w=f"{spec['w']:g}u", l=f"{spec['l']:g}u", ng=str(spec["ng"]))
        boxes = sheet.shapes_of(cell, "activ")
        tallest = max(tallest, max(box.top for box in boxes) - min(box.bottom for box in boxes))
    return tallest


def place(name, x, y, gate_side, mirrored=False):
    """One device with its active area's left edge at x."""
    placed[name] = Device(sheet, specs[name], x, y, gate_side, mirrored=mirrored)
    return placed[name]


def pair(name, x, y, gate_side):
    """A left-hand device with its centre at x and its twin mirrored about the axis."""
    size = width(name)
    place(name, x - size // 2, y, gate_side)
    place(twin(name), -x - size + size // 2, y, gate_side, mirrored=True)
    return placed[name]


def tap_strip(kind, y, left, right):
    """A row of substrate or well ties with a Metal1 rail over it; returns the rail's centre."""
    cell = sheet.pcell(kind, w=f"{(right - left - 600) / 1000:g}u", l=f"{TAP / 1000:g}u")
    sheet.place(cell, left + 300, y)
    ties.append((kind, (right - left - 600) / 1000, TAP / 1000))
    sheet.box("metal1", left, y + 80, right, y + TAP - 80)
    return y + TAP // 2


def gate_block(lower, upper):
    """Join two gate bars of one net that face each other across a channel."""
    low, high = lower.draw_gate(), upper.draw_gate()
    left, right = max(low.left, high.left), min(low.right, high.right)
    sheet.box("metal1", left, low.bottom, right, high.top)
    return db.Box(left, low.bottom, right, high.top)


def to_rail(device, rail, strips=None):
    """Run source strips straight to a supply rail's Metal1."""
    for left, right in strips or device.source_strips():
        sheet.box("metal1", left, device.middle, right, rail)


def centre(strips, index=0):
    return Device.centre(strips[index])


# rows, bottom to top: the clock buffer under the stage 1 tail, stage 1, stage 2 and the SR latch

# The clock buffer's inverters sit about the axis with the gap between ck1 and ck1_b on it, where ck1 runs up
# to stage 1. The stages after ck2_b, when the tail is split, go to the far left so that both halves are about
# as wide.
left_clock, right_clock = clock_sides(structure)
clock_n = [f"{stage}_n" for stage in stages]
clock_p = [f"{stage}_p" for stage in stages]

y = 0
vdd_low = y
y += TAP + SPACE["clock_p"]
rows = {}
for kind, side in (("p", "top"), ("n", "bottom")):
    rows[kind] = y
    x = -CLOCK_GAP // 2
    for stage in left_clock:
        size = max(width(f"{stage}_n"), width(f"{stage}_p"))
        place(f"{stage}_{kind}", x - size, y, side)
        x -= size + CLOCK_GAP
    x = CLOCK_GAP // 2
    for stage in right_clock:
        size = max(width(f"{stage}_n"), width(f"{stage}_p"))
        place(f"{stage}_{kind}", x, y, side)
        x += size + CLOCK_GAP
    if kind == "p":
        y += height(clock_p) + SPACE["clock"]
y += height(clock_n) + SPACE["clock_n"]
vss_low = y
y += TAP + SPACE["tail"]

# stage 1 tail, with the late tail device beside it when the tail is split
row(y, "top", centre=["s1_tail"])
tail = placed["s1_tail"]
late = None
if structure["tail"] == "split":
    late = place("s1_tail_late", tail.right + GAP, y, "top")
y += height(["s1_tail"] + (["s1_tail_late"] if late else [])) + SPACE["tail_quad"]
row(y, "bottom", left=["s1_in_n_b", "s1_dummy_3"])
low = placed["s1_in_n_b"]
y += height(["s1_in_n_b"]) + SPACE["quad"]
row(y, "top", left=["s1_in_p_a", "s1_dummy_1"])
high = placed["s1_in_p_a"]
y += height(["s1_in_p_a"]) + SPACE["quad_latch"]
x_d = -centre(high.drain_strips())
row(y, "top", left=["s1_latch_n_p"], at={"s1_latch_n_p": -x_d})
y += height(["s1_latch_n_p"]) + SPACE["latch1"]
row(y, "bottom", left=["s1_latch_p_p", "s1_pre_xp", "s1_pre_bp"], at={"s1_latch_p_p": -x_d})
y += height(["s1_latch_p_p", "s1_pre_xp", "s1_pre_bp"]) + SPACE["latch1_tap"]
vdd_mid = y

# stage 2: the input row holds the tail, the input pair and the latch devices of the same kind, next to the rail
# their tail draws from; the other row holds the other latch devices and the reset devices. The wider gap between
# the input pair and the latch leaves room for the reset device of s2_xp, and both reset devices have their
# drains on their left strips, away from the tail's source wires.

pmos2 = structure["stage2"] == "pmos"
kind_in, kind_other = ("p", "n") if pmos2 else ("n", "p")
in_names = ["s2_tail", "s2_in_p", f"s2_latch_{kind_in}_p"]
other_names = [f"s2_latch_{kind_other}_p", "s2_pre_xp", "s2_pre_bp"]
x_latch2 = -(width("s2_tail") // 2 + GAP + width("s2_in_p") + LATCH_GAP + width(in_names[2]) // 2)


def input_row(y, side):
    row(y, side, centre=["s2_tail"])
    x = placed["s2_tail"].left - GAP
    for name, gap in (("s2_in_p", LATCH_GAP), (in_names[2], GAP)):
        pair(name, x - width(name) // 2, y, side)
        x = placed[name].left - gap


def other_row(y, side):
    pair(other_names[0], x_latch2, y, side)
    latch = placed[other_names[0]]
    place("s2_pre_xp", latch.right + GAP, y, side, mirrored=True)
    place("s2_pre_xn", -latch.right - GAP - width("s2_pre_xp"), y, side)
    place("s2_pre_bp", placed["s2_pre_xp"].right + GAP, y, side, mirrored=True)
    place("s2_pre_bn", -placed["s2_pre_xp"].right - GAP - width("s2_pre_bp"), y, side)


y += TAP + SPACE["stage2"]
lower_names, upper_names = (in_names, other_names) if pmos2 else (other_names, in_names)
(input_row if pmos2 else other_row)(y, "top")
y += height(lower_names) + SPACE["stage2_rows"]
(other_row if pmos2 else input_row)(y, "bottom")
y += height(upper_names) + SPACE["stage2_tap"]
in2, tail2 = placed["s2_in_p"], placed["s2_tail"]
latch_in2, latch_other2 = placed[in_names[2]], placed[other_names[0]]
x_x2 = centre(latch_in2.drain_strips())
rail_in, rail_other = ("vdd_mid", "vss_high") if pmos2 else ("vss_high", "vdd_mid")
vss_high = y

# SR latch: from the axis out, the inverter of the stage 2 output, the pull device and the keeper; the pull
# device's drain faces the keeper's drain

y += TAP + SPACE["sr"]
outputs_n = ["s3_xpb_n", "s3_qb_n_in", "s3_qb_n_fb"]
outputs_p = ["s3_xpb_p", "s3_qb_p_in", "s3_qb_p_fb"]
rows3 = {"n": y}
y += height(outputs_n + ["s3_q_n_in", "s3_q_n_fb", "s3_xnb_n"]) + SPACE["sr_rows"]
rows3["p"] = y
x = -CLOCK_GAP // 2
for index in range(3):
    size = max(width(outputs_n[index]), width(outputs_p[index]))
    for names, key in ((outputs_n, "n"), (outputs_p, "p")):
        name, own = names[index], width(names[index])
        left = x - size + (size - own) // 2
        side = "top" if key == "n" else "bottom"
        place(name, left, rows3[key], side, mirrored=index == 1)
        place(twin(name), -left - own, rows3[key], side, mirrored=index != 1)
    x -= size + CLOCK_GAP
y = rows3["p"] + height(outputs_p + ["s3_q_p_in", "s3_q_p_fb", "s3_xnb_p"]) + SPACE["sr_tap"]
vdd_high = y
y += TAP

# outline, rails and wells

half = max(max(-device.left, device.right) for device in placed.values()) + FRAME
x_vss, x_vdd = half - 350, half - 850
rails = {}
taps = (("vdd_low", vdd_low, "ntap1"), ("vss_low", vss_low, "ptap1"), ("vdd_mid", vdd_mid, "ntap1"),
        ("vss_high", vss_high, "ptap1"), ("vdd_high", vdd_high, "ntap1"))
for net, bottom, kind in taps:
    rails[net] = tap_strip(kind, bottom, -half + 100, half - 100)
    sheet.stack(-(x_vss if kind == "ptap1" else x_vdd), rails[net], both=True)
sheet.wire("metal3", [(-x_vss, rails["vss_low"]), (-x_vss, rails["vss_high"])], both=True)
sheet.wire("metal3", [(-x_vdd, rails["vdd_low"]), (-x_vdd, rails["vdd_high"])], both=True)
sheet.pin("metal3", "vss", -x_vss, (rails["vss_low"] + rails["vss_high"]) // 2)
sheet.pin("metal3", "vdd", -x_vdd, (rails["vdd_mid"] + rails["vdd_high"]) // 2)

pmos_rows = {
    "clock": clock_p,
    "stage 1": ["s1_latch_p_p", "s1_pre_xp", "s1_pre_bp", "s1_latch_p_n", "s1_pre_xn", "s1_pre_bn"],
    "stage 2": [name for name in placed if name.startswith("s2_") and specs[name]["kind"] == "pmos"],
    "SR latch": outputs_p + [twin(name) for name in outputs_p],
}
pmos_rows = {key: [placed[name] for name in names] for key, names in pmos_rows.items()}
for devices in pmos_rows.values():
    sheet.box("psd", min(d.left for d in devices) - 180, min(d.bottom for d in devices) - 300,
              max(d.right for d in devices) + 180, max(d.top for d in devices) + 300)
sheet.box("nwell", -half, vdd_low - 240, half, max(d.top for d in pmos_rows["clock"]) + 400)
sheet.box("nwell", -half, min(d.bottom for d in pmos_rows["stage 1"]) - 400, half,
          max(d.top for d in pmos_rows["stage 2"]) + 400)
sheet.box("nwell", -half, min(d.bottom for d in pmos_rows["SR latch"]) - 400, half, vdd_high + TAP + 240)

# clock buffer: nmos sources to vss above, pmos sources to vdd below, each output on a Metal3 column

for name in clock_n:
    to_rail(placed[name], rails["vss_low"])
for name in clock_p:
    to_rail(placed[name], rails["vdd_low"])
blocks = {stage: gate_block(placed[f"{stage}_p"], placed[f"{stage}_n"]) for stage in stages}
output = {stage: centre(placed[f"{stage}_n"].drain_strips()) for stage in stages}
y_out = rows["n"] + 180
for stage in stages:
    sheet.stack(output[stage], placed[f"{stage}_p"].middle, upright=True)
    sheet.stack(output[stage], y_out)
    sheet.wire("metal3", [(output[stage], placed[f"{stage}_p"].middle), (output[stage], y_out)])


def block_x(key):
    return (blocks[key].left + blocks[key].right) // 2


# each inverter drives the next on one of three tracks; ck1 goes to the axis, and from there up to stage 1

y_track = [blocks["ckb"].top - 145 - 500 * step for step in range(3)]
tracks = {"ckb": 0, "ck1b": 1, "ck2": 0, "ck2b": 2, "ck3": 0}
for stage, following in zip(stages, stages[1:]):
    if stage == "ck1":
        continue
    y = y_track[tracks[stage]]
    sheet.via2(output[stage], y)
    sheet.wire("metal2", [(output[stage], y), (block_x(following), y)])
    sheet.via1(block_x(following), y)
sheet.wire("metal2", [(output["ck1"], y_out), (0, y_out)], width=290)
sheet.via2(0, y_out)
sheet.via2(0, y_track[0])
sheet.wire("metal2", [(0, y_track[0]), (block_x("ck1b"), y_track[0])])
sheet.via1(block_x("ck1b"), y_track[0])

# ck2 straight up its output column to the late tail device's gate

if late:
    x_late = output["ck2"]
    late_gate = late.draw_gate(extend_left=max(0, late.fingers[0][0] - x_late + 145))
    y_late = (late_gate.bottom + late_gate.top) // 2
    sheet.wire("metal3", [(x_late, y_out), (x_late, y_late)])
    sheet.stack(x_late, y_late, upright=True)

# stage 1 tail: sources to vss, drains on a Metal2 track to two columns up to the source bar of the cross-quad

TAIL_COLUMN = 600
tails = [tail] + ([late] if late else [])
for device in tails:
    to_rail(device, rails["vss_low"])
tail_gate = tail.draw_gate()
drains = [Device.centre(strip) for device in tails for strip in device.drain_strips()]
for x in drains:
    sheet.via1(x, tail.middle)
x_t = TAIL_COLUMN
sheet.wire("metal2", [(min(drains + [-x_t]), tail.middle), (max(drains + [x_t]), tail.middle)], width=290)
sheet.via2(x_t, tail.middle, both=True)
bar = None
for name in ("s1_in_n_b", "s1_in_p_a"):
    device = placed[name]
    found = device.draw_source(extend_right=-device.source_strips()[-1][1])
    placed[twin(name)].draw_source(extend_left=placed[twin(name)].source_strips()[0][0])
    bar = found
tail_bar = (bar.bottom + bar.top) // 2
sheet.stack(x_t, tail_bar, both=True)
sheet.wire("metal3", [(x_t, tail.middle), (x_t, tail_bar)], both=True)
sheet.stack(0, tail_gate.top - 145)

# input pair drains: both nets cross the axis on Metal2 in the lower row, and twin stubs in the upper row even out
# the load. s1_bn takes the upper track in both rows, because with s1_bp there the uneven coupling to the tail bar,
# the gate bars and the stage 1 outputs gave -1.55 mV of extracted offset at tt.

y_low_hi, y_low_lo = low.middle + 250, low.middle - 250
y_high_hi, y_high_lo = high.middle + 250, high.middle - 250
inner = [-Device.centre(strip) for strip in high.drain_strips()[1:]]
sheet.via1(x_d, y_low_lo)
sheet.wire("metal2", [(x_d, y_low_lo), (-x_d, y_low_lo)])
sheet.via2(-x_d, y_low_lo)
sheet.via1(-x_d, y_low_hi)
sheet.wire("metal2", [(-x_d, y_low_hi), (x_d, y_low_hi)])
sheet.via2(x_d, y_low_hi)
sheet.stack(-x_d, y_high_lo)
sheet.wire("metal2", [(-x_d, y_high_lo), (x_d, y_high_lo)])
sheet.stack(x_d, y_high_hi)
sheet.wire("metal2", [(x_d, y_high_hi), (-x_d, y_high_hi)])
for x in inner:
    sheet.via1(x, y_low_lo)
    sheet.via1(-x, y_low_hi)
    sheet.via1(-x, y_high_lo)
    sheet.via1(x, y_high_hi)

# input gates: inp and inn come in on outer columns and cross under the lower row

x_in = -(placed["s1_dummy_1"].right + placed["s1_dummy_1"].left) // 2 - 250
high_gate = high.draw_gate()
placed["s1_in_n_a"].draw_gate()
low.draw_gate()
placed["s1_in_p_b"].draw_gate()
gate_high = (high_gate.bottom + high_gate.top) // 2
gate_low = low.bottom - Device.GATE_GAP - Device.BAR // 2
# the inputs cross over the tail device, far from the drain tracks of the pair, and rise on Metal3
y_in_a, y_in_b = tail.bottom - 500, tail.bottom
sheet.via1(-x_d, gate_high, both=True)
sheet.wire("metal2", [(-x_in, gate_high), (-x_d, gate_high)], both=True)
sheet.via2(-x_in, gate_high, both=True)
for sign, y_cross in ((1, y_in_a), (-1, y_in_b)):
    sheet.wire("metal3", [(-sign * x_in, y_cross), (-sign * x_in, gate_high)])
    sheet.via2(-sign * x_in, y_cross)
    sheet.wire("metal2", [(-sign * x_in, y_cross), (sign * x_d, y_cross)])
    sheet.via2(sign * x_d, y_cross)
    sheet.wire("metal3", [(sign * x_d, y_cross), (sign * x_d, gate_low)])
    sheet.stack(sign * x_d, gate_low)
sheet.pin("metal3", "inp", -x_in, y_in_a)
sheet.pin("metal3", "inn", x_in, y_in_b)

# dummies tied to vss

for name in ("s1_dummy_3", "s1_dummy_1"):
    for device in (placed[name], placed[twin(name)]):
        bar = device.draw_gate(extend_left=device.left + x_vss + 200 if device.left < 0 else 0,
                               extend_right=x_vss + 200 - device.right if device.left > 0 else 0)
        sheet.box("metal1", device.strips[0][0], bar.bottom, device.strips[-1][1], bar.top)
        for left, right in device.strips:
            if device.gate_side == "top":
                sheet.box("metal1", left, device.top - 10, right, bar.bottom + 10)
            else:
                sheet.box("metal1", left, bar.top - 10, right, device.bottom + 10)
    sheet.stack(-x_vss, (bar.bottom + bar.top) // 2, both=True)
sheet.wire("metal3", [(-x_vss, rails["vss_low"]), (-x_vss, high.top + 600)], both=True)


# stage 1 latch: s1_bp column on the nmos sources, drains to the s1_xp column

x_x = x_t
latch_n1 = placed["s1_latch_n_p"]
bar = latch_n1.draw_source()
placed["s1_latch_n_n"].draw_source()
bar_y = (bar.bottom + bar.top) // 2
sheet.stack(-x_d, bar_y, both=True)
drains1 = [Device.centre(strip) for strip in latch_n1.drain_strips()]
for x in drains1:
    sheet.via1(x, latch_n1.middle, both=True)
sheet.wire("metal2", [(min(drains1), latch_n1.middle), (-x_x, latch_n1.middle)], both=True)
sheet.via2(-x_x, latch_n1.middle, both=True)

# cross-coupled gates, and ck1 to the precharge gates, in the channel between the nmos and pmos rows

latch_p1 = placed["s1_latch_p_p"]
gate_block(latch_n1, latch_p1)
gate_block(placed["s1_latch_n_n"], placed["s1_latch_p_n"])
pre_x, pre_b = placed["s1_pre_xp"], placed["s1_pre_bp"]
pre_bar = pre_x.draw_gate(extend_left=pre_x.left - pre_b.left)
pre_b.draw_gate()
placed["s1_pre_xn"].draw_gate(extend_right=placed["s1_pre_bn"].right - placed["s1_pre_xn"].right)
placed["s1_pre_bn"].draw_gate()
y_gate_p = (pre_bar.bottom + pre_bar.top) // 2
y_ck1 = y_gate_p - 500
x_pre = (pre_x.left + pre_x.right) // 2
sheet.wire("metal1", [(x_pre, y_gate_p), (x_pre, y_ck1)], both=True)
sheet.via1(x_pre, y_ck1, both=True)
sheet.wire("metal2", [(x_pre, y_ck1), (-x_pre, y_ck1)])
sheet.via2(0, y_ck1)
sheet.wire("metal3", [(0, y_track[0]), (0, y_ck1)])
x_block1 = (latch_p1.fingers[0][0] + latch_p1.fingers[-1][1]) // 2
for sign, y_cross in ((1, y_ck1 + 500), (-1, y_ck1 - 500)):
    sheet.via1(sign * x_block1, y_cross)
    sheet.wire("metal2", [(sign * x_block1, y_cross), (sign * x_x, y_cross)])
    sheet.via2(sign * x_x, y_cross)

# stage 1 pmos row: sources to vdd, the s1_xp drains on the lower track and s1_bp on the upper

for device in pmos_rows["stage 1"]:
    to_rail(device, rails["vdd_mid"])
y_lo = latch_p1.middle
y_hi = y_lo + 500
x_pre_drain, x_bp_drain = centre(pre_x.drain_strips()), centre(pre_b.drain_strips())
for x in [Device.centre(strip) for strip in latch_p1.drain_strips()] + [x_pre_drain]:
    sheet.via1(x, y_lo, both=True)
sheet.wire("metal2", [(x_pre_drain, y_lo), (-x_x, y_lo)], both=True)
sheet.via2(-x_x, y_lo, both=True)
sheet.via1(x_bp_drain, y_hi, both=True)
sheet.wire("metal2", [(x_bp_drain, y_hi), (-x_d, y_hi)], both=True)
sheet.via2(-x_d, y_hi, both=True)
sheet.wire("metal3", [(-x_d, y_low_lo), (-x_d, y_hi)], both=True)

# stage 2 tail: sources to its rail on Metal2 across the source bar of the input pair, drain to that bar

in2_source = in2.draw_source()
placed["s2_in_n"].draw_source()
sheet.box("metal1", in2_source.left, in2_source.bottom, -in2_source.left, in2_source.top)
tail2_drain = tail2.drain_strips()[0]
if in2_source.top < tail2.bottom:
    sheet.box("metal1", tail2_drain[0], in2_source.top - 10, tail2_drain[1], tail2.bottom + 10)
else:
    sheet.box("metal1", tail2_drain[0], tail2.top - 10, tail2_drain[1], in2_source.bottom + 10)
x_tail2_source = centre(tail2.source_strips(), 1)
sheet.via1(x_tail2_source, tail2.middle, both=True)
sheet.via1(x_tail2_source, rails[rail_in], both=True)
sheet.wire("metal2", [(x_tail2_source, tail2.middle), (x_tail2_source, rails[rail_in])], both=True)

# s2_bp: the input drain and the latch source on one track, and a column to its reset device

reset_b2, reset_x2 = placed["s2_pre_bp"], placed["s2_pre_xp"]
x_b2 = centre(reset_b2.drain_strips())
latch_in2.draw_source()
placed[twin(in_names[2])].draw_source()
y_b2 = latch_in2.middle
x_latch_source = centre(latch_in2.source_strips(), -1)
for x in (x_latch_source, centre(in2.drain_strips())):
    sheet.via1(x, y_b2, both=True)
sheet.wire("metal2", [(x_latch_source, y_b2), (x_b2, y_b2)], both=True)
sheet.wire("metal2", [(centre(in2.drain_strips()), y_b2), (x_b2, y_b2)], width=290, both=True)
sheet.via2(x_b2, y_b2, both=True)
sheet.stack(x_b2, latch_other2.middle, both=True, upright=True)
sheet.wire("metal3", [(x_b2, y_b2), (x_b2, latch_other2.middle)], both=True)

# s2_xp: latch drains and the reset drain on one column

sheet.stack(x_x2, latch_in2.middle, both=True, upright=True)
sheet.stack(x_x2, latch_other2.middle, both=True, upright=True)
sheet.wire("metal3", [(x_x2, latch_in2.middle), (x_x2, latch_other2.middle)], both=True)
x_reset_x = centre(reset_x2.drain_strips())
sheet.via1(x_reset_x, latch_other2.middle, both=True)
sheet.wire("metal2", [(x_reset_x, latch_other2.middle), (x_x2, latch_other2.middle)], both=True)
for name in other_names:
    to_rail(placed[name], rails[rail_other])
    to_rail(placed[twin(name)], rails[rail_other])

# stage 2 channel: its clock on the reset gates and the tail gate, the stage 1 outputs on the input gates and
# the cross-coupled gates

lower_latch, upper_latch = (latch_in2, latch_other2) if pmos2 else (latch_other2, latch_in2)
gate_block(lower_latch, upper_latch)
gate_block(placed[twin(lower_latch.name)], placed[twin(upper_latch.name)])
ck2_bar = reset_x2.draw_gate()
placed["s2_pre_xn"].draw_gate()
reset_b2.draw_gate()
placed["s2_pre_bn"].draw_gate()
sheet.box("metal1", ck2_bar.left, ck2_bar.bottom, 0, ck2_bar.top, both=True)
tail2_gate = tail2.draw_gate()
sheet.box("metal1", -80, min(tail2_gate.bottom, ck2_bar.bottom), 80, max(tail2_gate.top, ck2_bar.top))
y_ck2 = (ck2_bar.bottom + ck2_bar.top) // 2
# the stage 1 output lands on the input gate bar beyond the input device, clear of the s2_bp track
x_in2_gate = in2.left - 100
in2_gate = in2.draw_gate(extend_left=in2.fingers[0][0] - x_in2_gate + 160)
placed["s2_in_n"].draw_gate(extend_right=in2.fingers[0][0] - x_in2_gate + 160)
y_s1x = (in2_gate.bottom + in2_gate.top) // 2
sheet.via2(-x_x, y_s1x, both=True)
sheet.wire("metal2", [(-x_x, y_s1x), (x_in2_gate, y_s1x)], both=True)
sheet.via1(x_in2_gate, y_s1x, both=True)
sheet.wire("metal3", [(-x_x, latch_n1.middle), (-x_x, y_s1x)], both=True)
x_block2 = (latch_in2.fingers[0][0] + latch_in2.fingers[-1][1]) // 2
toward = 1 if pmos2 else -1
y_clock2 = y_s1x + toward * 1500
for sign, y_cross in ((1, y_s1x + toward * 500), (-1, y_s1x + toward * 1000)):
    sheet.via1(sign * x_block2, y_cross)
    sheet.wire("metal2", [(sign * x_block2, y_cross), (-sign * x_x2, y_cross)])
    sheet.via2(-sign * x_x2, y_cross)

# the stage 2 clock from the last inverter of the buffer: a track in the nmos row of the buffer, two columns up
# between the s1_bp and input columns, across under the vdd rail to the axis, and up to the Metal1 that joins
# the tail gate to the reset gates

y_stage2_clock = y_out + 520
y_jog = vdd_mid - 400
x_rise = (x_d + x_in) // 2
last = stages[-1]
sheet.wire("metal3", [(output[last], y_out), (output[last], y_stage2_clock)], width=290)
sheet.via2(output[last], y_stage2_clock)
sheet.wire("metal2", [(-x_rise, y_stage2_clock), (x_rise, y_stage2_clock)])
sheet.wire("metal2", [(output[last], y_stage2_clock), (x_rise if output[last] > 0 else -x_rise, y_stage2_clock)])
sheet.via2(x_rise, y_stage2_clock, both=True)
sheet.wire("metal3", [(x_rise, y_stage2_clock), (x_rise, y_jog)], both=True)
sheet.via2(x_rise, y_jog, both=True)
sheet.wire("metal2", [(-x_rise, y_jog), (x_rise, y_jog)])
sheet.via2(0, y_jog)
sheet.wire("metal3", [(0, y_jog), (0, y_clock2)])
sheet.stack(0, y_clock2)

# SR latch: nmos sources to vss, pmos sources to vdd

inv_n, pull_n, keep_n = (placed[name] for name in outputs_n)
inv_p, pull_p, keep_p = (placed[name] for name in outputs_p)
for name in outputs_n:
    to_rail(placed[name], rails["vss_high"])
    to_rail(placed[twin(name)], rails["vss_high"])
for name in outputs_p:
    to_rail(placed[name], rails["vdd_high"])
    to_rail(placed[twin(name)], rails["vdd_high"])
inv_block = gate_block(inv_n, inv_p)
gate_block(placed["s3_xnb_n"], placed["s3_xnb_p"])
keep_block = gate_block(keep_n, keep_p)
gate_block(placed["s3_q_n_fb"], placed["s3_q_p_fb"])
pull_bars = {"n": pull_n.draw_gate(), "p": pull_p.draw_gate()}
placed["s3_q_n_in"].draw_gate()
placed["s3_q_p_in"].draw_gate()
y_nbar = (pull_bars["n"].bottom + pull_bars["n"].top) // 2
y_pbar = (pull_bars["p"].bottom + pull_bars["p"].top) // 2

# s2_xp on the inverter and on the pull device that takes it directly, through that device's gate bar

s2_xp = design["names"]["s2_xp"]
direct = "n" if pull_n.pins["g"] == s2_xp else "p"
pull_bar = pull_bars[direct]
sheet.box("metal1", pull_bar.right - 10, pull_bar.bottom, inv_block.left + 10, pull_bar.top, both=True)
y_feed = (pull_bar.bottom + pull_bar.top) // 2
x_pull = (pull_n.fingers[0][0] + pull_n.fingers[-1][1]) // 2
sheet.wire("metal3", [(x_x2, upper_latch.middle), (x_x2, y_feed)], both=True)
sheet.via2(x_x2, y_feed, both=True)
sheet.wire("metal2", [(x_x2, y_feed), (x_pull, y_feed)], both=True)
sheet.via1(x_pull, y_feed, both=True)

# outputs: pull-down and keeper drains joined on Metal1, a Metal3 column to the pmos drains

x_qb = centre(pull_n.drain_strips())
y_out3 = rows3["n"] + 170
for lower, upper in ((keep_n, pull_n), (keep_p, pull_p)):
    sheet.box("metal1", centre(lower.drain_strips()), lower.middle - 80, x_qb, lower.middle + 80, both=True)
sheet.stack(x_qb, y_out3, both=True)
sheet.stack(x_qb, pull_p.middle, both=True, upright=True)
sheet.wire("metal3", [(x_qb, y_out3), (x_qb, pull_p.middle)], both=True)
x_inv_out = centre(inv_n.drain_strips())
y_cross = [y_nbar + 500 * step for step in range(1, 5)]
sheet.stack(x_inv_out, inv_n.middle, both=True, upright=True)
sheet.stack(x_inv_out, inv_p.middle, both=True, upright=True)
sheet.wire("metal3", [(x_inv_out, inv_n.middle), (x_inv_out, max(inv_p.middle, y_cross[1]))], both=True)

# the inverted stage 2 outputs on the other pull devices across the axis, and each output on the other keeper

if direct == "n":
    sheet.wire("metal1", [(x_pull, y_cross[0]), (x_pull, y_pbar)], both=True)
else:
    sheet.wire("metal1", [(x_pull, y_nbar), (x_pull, y_cross[1])], both=True)
for sign, y_at in ((-1, y_cross[0]), (1, y_cross[1])):
    sheet.via2(sign * x_inv_out, y_at)
    sheet.wire("metal2", [(sign * x_inv_out, y_at), (-sign * x_pull, y_at)])
    sheet.via1(-sign * x_pull, y_at)
x_keep = (keep_block.left + keep_block.right) // 2
for sign, y_at in ((-1, y_cross[2]), (1, y_cross[3])):
    sheet.via2(sign * x_qb, y_at)
    sheet.wire("metal2", [(sign * x_qb, y_at), (-sign * x_keep, y_at)])
    sheet.via1(-sign * x_keep, y_at)

# ports and stage nodes, each labelled once

sheet.label("metal1", "ck", block_x("ckb"), y_track[1])
sheet.pin("metal3", "q", -x_qb, (y_out3 + pull_p.middle) // 2)
sheet.pin("metal3", "qb", x_qb, (y_out3 + pull_p.middle) // 2)
for net, metal, x, y in (("s1_tail", "metal3", x_t, (tail.middle + tail_bar) // 2),
                         ("s1_bp", "metal3", -x_d, (y_low_hi + y_hi) // 2), ("s1_bn", "metal3", x_d, (y_low_lo + y_hi) // 2),
                         ("s1_xp", "metal3", -x_x, (latch_n1.middle + y_lo) // 2), ("s1_xn", "metal3", x_x, (latch_n1.middle + y_lo) // 2),
                         ("s2_bp", "metal3", x_b2, (y_b2 + latch_other2.middle) // 2), ("s2_bn", "metal3", -x_b2, (y_b2 + latch_other2.middle) // 2),
                         ("s2_xp", "metal3", x_x2, (latch_in2.middle + latch_other2.middle) // 2),
                         ("s2_xn", "metal3", -x_x2, (latch_in2.middle + latch_other2.middle) // 2),
                         ("s2_tail", "metal1", 0, (in2_source.bottom + in2_source.top) // 2),
                         ("s3_xpb", "metal3", x_inv_out, (inv_n.middle + inv_p.middle) // 2),
                         ("s3_xnb", "metal3", -x_inv_out, (inv_n.middle + inv_p.middle) // 2),
                         ("ck1", "metal3", 0, (y_ck1 + tail_gate.top) // 2),
                         (stage2_clock, "metal3", 0, (y_jog + y_clock2) // 2)):
    sheet.label(metal, net, x, y)

# wells and their ties, for the kit's KLayout LVS, which extracts each tie as a device

wells = {
    "substrate": ("vss", "ptap1", [1, 3], [name for name, spec in specs.items() if spec["kind"] == "nmos"]),
    "nwell_clock": ("vdd", "ntap1", [0], [device.name for device in pmos_rows["clock"]]),
    "nwell_stages": ("vdd", "ntap1", [2], [device.name for device in pmos_rows["stage 1"] + pmos_rows["stage 2"]]),
    "nwell_outputs": ("vdd", "ntap1", [4], [device.name for device in pmos_rows["SR latch"]]),
}
text = [f"# wells and ties of {OUTPUT.name}, written by layout/sense_latch.py"]
for well, (supply, kind, strips, members) in wells.items():
    assert all(ties[index][0] == kind for index in strips), well
    area = sum(ties[index][1] * ties[index][2] for index in strips)
    perimeter = sum(2 * (ties[index][1] + ties[index][2]) for index in strips)
    names = ", ".join(f'"{name}"' for name in members)
    text += ["", "[[well]]", f'net = "{well}"', f'supply = "{supply}"', f'tie = "{kind}"',
             f"area_um2 = {area:.6g}", f"perimeter_um = {perimeter:.6g}", f"devices = [{names}]"]
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
WELLS.write_text("\n".join(text) + "\n")
sheet.write(str(OUTPUT))
