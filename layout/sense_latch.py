"""Sense latch layout, drawn from the design point."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(ROOT))
import klayout.db as db  # noqa: E402
from lynx.design import DesignError, read  # noqa: E402
from lynx.latch_design import structure_of  # noqa: E402
from lynx.latch_floorplan import CLOCK_N, CLOCK_P, SR_LIFT, TAP, FloorplanError, place, twin  # noqa: E402
from placement import GRID, Device, Sheet  # noqa: E402

DESIGN = ROOT / "designs" / "sense_latch.toml"
OUTPUT = ROOT / "build" / "gds" / "sense_latch.gds"
WELLS = OUTPUT.with_suffix(".wells.toml")

TRACK = 500          # pitch of Metal2 tracks that carry vias
TAIL_COLUMN = 600    # the stage 1 tail's two Metal3 columns, either side of ck1 on the axis


def fail(message):
    # KLayout exits with 1 on sys.exit(1) but with 0 on a SystemExit that carries a message, so the message is
    # printed first
    print(f"layout: {DESIGN}: {message}", file=sys.stderr)
    sys.exit(1)


# A refused design point leaves no layout behind.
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
            fail(f"{device['name']} {key} {value:g} um is off the kit's {GRID} nm grid")
try:
    plan = place(specs, structure_of(design["device"]))
except FloorplanError as error:
    fail(str(error))
sheet = Sheet(design["design"]["cell"])
ties = []

# every device where the floor plan puts it; the PCell's active area must be the one the floor plan assumed
placed = {}
for name, spot in plan.spots.items():
    device = Device(sheet, specs[name], spot.x, spot.y, spot.gate, mirrored=spot.mirrored)
    if (device.left, device.bottom) != (spot.x, spot.y):
        fail(f"{name}: the PCell's active area starts at {device.left}, {device.bottom}, not at the floor plan's "
             f"{spot.x}, {spot.y}")
    placed[name] = device
half = plan.half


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
        edge = device.top if rail > device.top else device.bottom
        sheet.box("metal1", left, edge, right, rail)


def centre(strips, index=0):
    return Device.centre(strips[index])


def within(device, y):
    """The nearest height to y at which a via pad still lands on the device's strips."""
    return min(max(y, device.bottom + 145), device.top - 145) if device.top - device.bottom >= 290 else device.middle


def drain_via(device, x, y, both=False):
    """A Via1 on a drain strip, with a Metal2 jog up or down to the track at y where the device is short."""
    landing = within(device, y)
    sheet.via1(x, landing, both=both)
    if landing != y:
        sheet.wire("metal2", [(x, landing), (x, y)], both=both)


# outline, rails and wells

x_vss, x_vdd = half - 350, half - 850
rails = {}
kinds = {"vss_low": "ptap1", "vdd_mid": "ntap1", "vss_high": "ptap1", "vdd_high": "ntap1"}
for net, bottom in plan.rails.items():
    rails[net] = tap_strip(kinds[net], bottom, -half + 100, half - 100)
    sheet.stack(-(x_vss if kinds[net] == "ptap1" else x_vdd), rails[net], both=True)
sheet.wire("metal3", [(-x_vss, rails["vss_low"]), (-x_vss, rails["vss_high"])], both=True)
sheet.wire("metal3", [(-x_vdd, rails["vdd_mid"]), (-x_vdd, rails["vdd_high"])], both=True)
sheet.pin("metal3", "vss", -x_vss, (rails["vss_low"] + rails["vss_high"]) // 2)
sheet.pin("metal3", "vdd", -x_vdd, (rails["vdd_mid"] + rails["vdd_high"]) // 2)

pmos_rows = [[placed[name] for name in names] for names in
             (["s1_latch_p_p", "s1_pre_xp", "s1_pre_bp", "s1_latch_p_n", "s1_pre_xn", "s1_pre_bn"],
              ["s2_latch_p_p", "s2_pre_xp", "s2_pre_bp", "s2_latch_p_n", "s2_pre_xn", "s2_pre_bn"],
              CLOCK_P + ["s3_qb_p_in", "s3_qb_p_fb", "s3_q_p_in", "s3_q_p_fb"])]
for devices in pmos_rows:
    sheet.box("psd", min(d.left for d in devices) - 180, min(d.bottom for d in devices) - 300,
              max(d.right for d in devices) + 180, max(d.top for d in devices) + 300)
sheet.box("nwell", -half, min(d.bottom for d in pmos_rows[0]) - 400, half, max(d.top for d in pmos_rows[1]) + 400)
sheet.box("nwell", -half, min(d.bottom for d in pmos_rows[2]) - 400, half, plan.rails["vdd_high"] + TAP + 240)

# stage 1 tail: sources to vss, drains on a Metal2 track to two columns up to the source bar of the cross-quad

tail = placed["s1_tail"]
to_rail(tail, rails["vss_low"])
tail_gate = tail.draw_gate()
drains = [Device.centre(strip) for strip in tail.drain_strips()]
for x in drains:
    sheet.via1(x, tail.middle)
x_t = TAIL_COLUMN
sheet.wire("metal2", [(min(drains + [-x_t]), tail.middle), (max(drains + [x_t]), tail.middle)], width=290)
sheet.via2(x_t, tail.middle, both=True)
low, high = placed["s1_in_n_b"], placed["s1_in_p_a"]
bar = None
for name in ("s1_in_n_b", "s1_in_p_a"):
    device = placed[name]
    bar = device.draw_source(extend_right=-device.source_strips()[-1][1])
    placed[twin(name)].draw_source(extend_left=placed[twin(name)].source_strips()[0][0])
tail_bar = (bar.bottom + bar.top) // 2
sheet.stack(x_t, tail_bar, both=True)
sheet.wire("metal3", [(x_t, tail.middle), (x_t, tail_bar)], both=True)
sheet.stack(0, tail_gate.top - 145)

# input pair drains: both nets cross the axis on Metal2 in the lower row, and twin stubs in the upper row even out
# the load. s1_bn takes the upper track in both rows, because with s1_bp there the uneven coupling to the tail bar,
# the gate bars and the stage 1 outputs gave -1.55 mV of extracted offset at tt.

x_d = -centre(high.drain_strips())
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

# input gates: inp and inn come in on outer columns, and cross under the tail over the substrate rail

x_in = -(placed["s1_dummy_1"].right + placed["s1_dummy_1"].left) // 2 - 250
high_gate = high.draw_gate()
placed["s1_in_n_a"].draw_gate()
low.draw_gate()
placed["s1_in_p_b"].draw_gate()
gate_high = (high_gate.bottom + high_gate.top) // 2
gate_low = low.bottom - Device.GATE_GAP - Device.BAR // 2
y_in_a, y_in_b = tail.bottom - 450, tail.bottom - 950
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

# stage 1 latch: s1_bp column on the nmos sources, drains to the s1_xp column

x_x = x_t
latch_n1 = placed["s1_latch_n_p"]
bar = latch_n1.draw_source()
placed["s1_latch_n_n"].draw_source()
sheet.stack(-x_d, (bar.bottom + bar.top) // 2, both=True)

# b node capacitors: the gate bar joins the source bar of the latch nmos, every strip goes to vss on a Metal1 bar
# out to the vss column

if "s1_cap_bp" in placed:
    capacitor = placed["s1_cap_bp"]
    gate = capacitor.draw_gate()
    placed["s1_cap_bn"].draw_gate()
    sheet.box("metal1", gate.right - 10, gate.bottom, bar.left + 10, gate.top, both=True)
    y_vss = capacitor.top + Device.GATE_GAP + Device.BAR // 2
    for left, right in capacitor.strips:
        sheet.box("metal1", left, capacitor.top - 10, right, y_vss, both=True)
    sheet.box("metal1", -x_vss, y_vss - Device.BAR // 2, capacitor.strips[-1][1], y_vss + Device.BAR // 2, both=True)
    sheet.stack(-x_vss, y_vss, both=True)

drains1 = [Device.centre(strip) for strip in latch_n1.drain_strips()]
for x in drains1:
    sheet.via1(x, latch_n1.middle, both=True)
sheet.wire("metal2", [(min(drains1), latch_n1.middle), (-x_x, latch_n1.middle)], both=True)
sheet.via2(-x_x, latch_n1.middle, both=True)

# cross-coupled gates, and ck1 to the reset gates, in the channel between the nmos and pmos rows

latch_p1 = placed["s1_latch_p_p"]
gate_block(latch_n1, latch_p1)
gate_block(placed["s1_latch_n_n"], placed["s1_latch_p_n"])
pre_x, pre_b = placed["s1_pre_xp"], placed["s1_pre_bp"]
y_gate_p = latch_p1.bottom - Device.GATE_GAP - Device.BAR // 2
y_ck1 = y_gate_p - TRACK
if plan.inward:
    # the b reset devices meet on the axis, where ck1 comes down; the x reset devices take it on a track
    bar = pre_b.draw_gate(extend_right=-pre_b.fingers[-1][1])
    placed["s1_pre_bn"].draw_gate(extend_left=placed["s1_pre_bn"].fingers[0][0])
    pre_x.draw_gate()
    placed["s1_pre_xn"].draw_gate()
else:
    pre_x.draw_gate(extend_left=pre_x.left - pre_b.left)
    pre_b.draw_gate()
    placed["s1_pre_xn"].draw_gate(extend_right=placed["s1_pre_bn"].right - placed["s1_pre_xn"].right)
    placed["s1_pre_bn"].draw_gate()
x_pre = (pre_x.left + pre_x.right) // 2
sheet.wire("metal1", [(x_pre, y_gate_p), (x_pre, y_ck1)], both=True)
sheet.via1(x_pre, y_ck1, both=True)
sheet.wire("metal2", [(x_pre, y_ck1), (-x_pre, y_ck1)])
sheet.via2(0, y_ck1)
if plan.inward:
    sheet.wire("metal1", [(0, y_gate_p), (0, y_ck1)])
    sheet.via1(0, y_ck1)
sheet.wire("metal3", [(0, tail_gate.top - 145), (0, y_ck1)])
x_block1 = (latch_p1.fingers[0][0] + latch_p1.fingers[-1][1]) // 2
for sign, y_cross in ((1, y_ck1 + TRACK), (-1, y_ck1 - TRACK)):
    sheet.via1(sign * x_block1, y_cross)
    sheet.wire("metal2", [(sign * x_block1, y_cross), (sign * x_x, y_cross)])
    sheet.via2(sign * x_x, y_cross)

# stage 1 pmos row: sources to vdd, the s1_xp drains on a track low in the row and s1_bp on one a pitch above it,
# which may lie above a short row

for device in pmos_rows[0]:
    to_rail(device, rails["vdd_mid"])
y_lo = y_gate_p + TRACK + 5
y_hi = y_lo + TRACK
x_pre_drain, x_bp_drain = centre(pre_x.drain_strips()), centre(pre_b.drain_strips())
for x in [Device.centre(strip) for strip in latch_p1.drain_strips()]:
    drain_via(latch_p1, x, y_lo, both=True)
drain_via(pre_x, x_pre_drain, y_lo, both=True)
sheet.wire("metal2", [(x_pre_drain, y_lo), (-x_x, y_lo)], both=True)
sheet.via2(-x_x, y_lo, both=True)
drain_via(pre_b, x_bp_drain, y_hi, both=True)
sheet.wire("metal2", [(x_bp_drain, y_hi), (-x_d, y_hi)], both=True)
sheet.via2(-x_d, y_hi, both=True)
sheet.wire("metal3", [(-x_d, y_low_lo), (-x_d, y_hi)], both=True)

# stage 2 pmos row: sources to vdd, and the drains on one track low enough for the shortest device, s2_xp from the
# latch and reset device to its column, s2_bp from its reset device to the column at that device's left edge

latch_p2, pre_x2, pre_b2 = placed["s2_latch_p_p"], placed["s2_pre_xp"], placed["s2_pre_bp"]
for device in pmos_rows[1]:
    to_rail(device, rails["vdd_mid"])
x_x2 = centre(latch_p2.drain_strips())
x_b2 = pre_b2.left
y_p2 = latch_p2.bottom + min(device.top - device.bottom for device in (latch_p2, pre_x2, pre_b2)) // 2
for x in [Device.centre(strip) for strip in latch_p2.drain_strips()]:
    sheet.via1(x, y_p2, both=True)
sheet.via2(x_x2, y_p2, both=True)
x_pre_x2 = centre(pre_x2.drain_strips())
sheet.via1(x_pre_x2, y_p2, both=True)
sheet.wire("metal2", [(min(x_x2, *[Device.centre(s) for s in latch_p2.drain_strips()]), y_p2), (x_pre_x2, y_p2)],
           both=True)
x_pre_b2 = centre(pre_b2.drain_strips())
sheet.via1(x_pre_b2, y_p2, both=True)
sheet.wire("metal2", [(x_pre_b2, y_p2), (x_b2, y_p2)], both=True)
sheet.via2(x_b2, y_p2, both=True)

# stage 2 channel: ck2 on one Metal1 net, cross-coupled gates, and the stage 1 outputs on the middle track
# between the two cross-coupling tracks, so that s2_xp and s2_xn see them alike

latch_n2, in2, tail2 = placed["s2_latch_n_p"], placed["s2_in_p"], placed["s2_tail"]
gate_block(latch_p2, latch_n2)
gate_block(placed["s2_latch_p_n"], placed["s2_latch_n_n"])
ck2_bar = pre_x2.draw_gate()
placed["s2_pre_xn"].draw_gate()
sheet.box("metal1", ck2_bar.right - 10, ck2_bar.bottom, 0, ck2_bar.top, both=True)
pre_b2.draw_gate()
placed["s2_pre_bn"].draw_gate()
tail2_gate = tail2.draw_gate()
sheet.box("metal1", -80, ck2_bar.bottom, 80, tail2_gate.top)
y_ck2 = (ck2_bar.bottom + ck2_bar.top) // 2
in2_gate = in2.draw_gate()
placed["s2_in_n"].draw_gate()
y_in2 = (in2_gate.bottom + in2_gate.top) // 2
y_s1x = y_ck2 + 2 * TRACK
x_block2 = (latch_p2.fingers[0][0] + latch_p2.fingers[-1][1]) // 2
for sign, y_cross in ((1, y_s1x - TRACK), (-1, y_s1x + TRACK)):
    sheet.via1(sign * x_block2, y_cross)
    sheet.wire("metal2", [(sign * x_block2, y_cross), (-sign * x_x2, y_cross)])
    sheet.via2(-sign * x_x2, y_cross)
x_in2 = (in2.fingers[0][0] + in2.fingers[-1][1]) // 2
sheet.via2(-x_x, y_s1x, both=True)
sheet.wire("metal2", [(-x_x, y_s1x), (x_in2, y_s1x)], both=True)
sheet.via1(x_in2, y_s1x, both=True)
sheet.wire("metal1", [(x_in2, y_s1x), (x_in2, y_in2)], both=True)
sheet.wire("metal3", [(-x_x, latch_n1.middle), (-x_x, y_s1x)], both=True)

# stage 2 nmos row: the input sources and the tail drains on one Metal1 bar across the axis, the tail sources up to
# vss on Metal2, and s2_bp and s2_xp on one track low enough for the shorter of the input and latch devices

if latch_n2.fingers[0][1] - latch_n2.fingers[0][0] != latch_p2.fingers[0][1] - latch_p2.fingers[0][0] \
        or len(latch_n2.fingers) != len(latch_p2.fingers):
    fail("the stage 2 latch nmos and pmos need the same fingers and length, so that their drains line up")
in2_source = in2.draw_source()
placed["s2_in_n"].draw_source()
sheet.box("metal1", in2_source.left, in2_source.bottom, -in2_source.left, in2_source.top)
for strip in tail2.drain_strips():
    sheet.box("metal1", strip[0], tail2.top - 10, strip[1], in2_source.bottom + 10)
for strip in tail2.source_strips():
    x = Device.centre(strip)
    sheet.via1(x, tail2.middle)
    sheet.via1(x, rails["vss_high"])
    sheet.wire("metal2", [(x, tail2.middle), (x, rails["vss_high"])])
latch_n2.draw_source()
placed["s2_latch_n_n"].draw_source()
y_b2 = latch_n2.bottom + min(device.top - device.bottom for device in (latch_n2, in2)) // 2
inner_source = centre(latch_n2.source_strips(), -1)
for x in [inner_source] + [Device.centre(strip) for strip in in2.drain_strips()]:
    sheet.via1(x, y_b2, both=True)
sheet.wire("metal2", [(inner_source, y_b2), (max(x_b2, *[Device.centre(s) for s in in2.drain_strips()]), y_b2)],
           both=True)
sheet.via2(x_b2, y_b2, both=True)
sheet.wire("metal3", [(x_b2, y_p2), (x_b2, y_b2)], both=True)
for x in [Device.centre(strip) for strip in latch_n2.drain_strips()]:
    sheet.via1(x, y_b2, both=True)
sheet.stack(x_x2, y_b2, both=True, toward="left")
sheet.wire("metal3", [(x_x2, y_p2), (x_x2, y_b2)], both=True)

# SR latch and clock buffer: nmos sources to vss, pmos sources to vdd, and the series node of each NAND

nand_n_in, nand_n_fb = placed["s3_qb_n_in"], placed["s3_qb_n_fb"]
nand_p_in, nand_p_fb = placed["s3_qb_p_in"], placed["s3_qb_p_fb"]
for name in CLOCK_N + ["s3_qb_n_fb", "s3_q_n_fb"]:
    to_rail(placed[name], rails["vss_high"])
for name in CLOCK_P + ["s3_qb_p_in", "s3_qb_p_fb", "s3_q_p_in", "s3_q_p_fb"]:
    to_rail(placed[name], rails["vdd_high"])
jumper = (nand_n_fb.drain_strips()[-1][0], nand_n_in.source_strips()[0][1])
y_jumper = min(nand_n_in.middle, nand_n_fb.middle)
sheet.box("metal1", jumper[0], y_jumper - 80, jumper[1], y_jumper + 80, both=True)

blocks = {}
for lower, upper in zip(CLOCK_N + ["s3_qb_n_in", "s3_qb_n_fb", "s3_q_n_in", "s3_q_n_fb"],
                        CLOCK_P + ["s3_qb_p_in", "s3_qb_p_fb", "s3_q_p_in", "s3_q_p_fb"]):
    blocks[lower] = gate_block(placed[lower], placed[upper])
clock3 = placed["ckb_n"]
rows_n = [placed[name] for name in CLOCK_N + ["s3_qb_n_in", "s3_qb_n_fb"]]
y_out = min(device.middle for device in rows_n)
# the tracks above the gate bars, and clear of the output pads that rise from y_out in a short row
y3 = max(max(device.top for device in rows_n) + Device.GATE_GAP + Device.BAR // 2, y_out + SR_LIFT)
y4, y_q, y_qb = y3 + TRACK, y3 + 2 * TRACK, y3 + 3 * TRACK
y_p = max(y_qb + TRACK, min(placed[name].middle for name in CLOCK_P + ["s3_qb_p_in", "s3_qb_p_fb"]))


def output_column(device_n, device_p, upright=False):
    """An inverter's or a NAND's output: the nmos drains, the pmos drains and the Metal3 between them."""
    x = centre(device_n.drain_strips())
    for strip in device_n.drain_strips():
        drain_via(device_n, Device.centre(strip), y_out)
    sheet.stack(x, y_out, toward="up", lower=False)
    if len(device_n.drain_strips()) > 1:
        sheet.wire("metal2", [(centre(device_n.drain_strips()), y_out), (centre(device_n.drain_strips(), -1), y_out)])
    for strip in device_p.drain_strips():
        drain_via(device_p, Device.centre(strip), y_p)
    if device_p.drain_strips()[0] != device_n.drain_strips()[0] or len(device_p.drain_strips()) > 1:
        points = [Device.centre(strip) for strip in device_p.drain_strips()] + [x]
        sheet.wire("metal2", [(min(points), y_p), (max(points), y_p)])
    sheet.stack(x, y_p, toward="up", lower=False)
    sheet.wire("metal3", [(x, y_out), (x, y_p)], width=290)
    return x


def block_x(name):
    return (blocks[name].left + blocks[name].right) // 2


outputs = {name: output_column(placed[name], placed[name.replace("_n", "_p", 1)]) for name in CLOCK_N}
x_ckb, x_ck1, x_ck1b, x_ck2 = (outputs[name] for name in CLOCK_N)

# ck_b and ck1 to the next inverters, ck1 down the axis, ck1_b on its own track

sheet.via2(x_ckb, y3)
sheet.wire("metal2", [(x_ckb, y3), (block_x("ck1_n"), y3)])
sheet.via1(block_x("ck1_n"), y3)
sheet.wire("metal2", [(x_ck1, y_out), (0, y_out)], width=290)
sheet.via2(0, y_out)
sheet.via2(0, y3)
sheet.wire("metal2", [(0, y3), (block_x("ck1b_n"), y3)])
sheet.via1(block_x("ck1b_n"), y3)
sheet.via2(x_ck1b, y4)
sheet.wire("metal2", [(x_ck1b, y4), (block_x("ck2_n"), y4)])
sheet.via1(block_x("ck2_n"), y4)
sheet.wire("metal3", [(0, y_ck1), (0, y3)])

# ck2 from its inverter down both stage 2 columns to the reset gate bars

y_ck2_track = y_out - TRACK
sheet.via2(-x_ck2, y_ck2_track)
sheet.via2(x_ck2, y_ck2_track)
sheet.wire("metal2", [(-x_ck2, y_ck2_track), (x_ck2, y_ck2_track)])
sheet.wire("metal3", [(x_ck2, y_ck2), (x_ck2, y_out)])
sheet.wire("metal3", [(-x_ck2, y_ck2), (-x_ck2, y_ck2_track)])
sheet.box("metal1", -x_ck2 - 145, ck2_bar.bottom, ck2_bar.left + 10, ck2_bar.top, both=True)
sheet.stack(-x_ck2, y_ck2, both=True)

# SR latch: outputs, inputs from stage 2 and the cross-coupled feedback

x_qb = output_column(nand_n_in, nand_p_in)
output_column(placed["s3_q_n_in"], placed["s3_q_p_in"])
for strip in nand_p_fb.drain_strips():
    drain_via(nand_p_fb, Device.centre(strip), y_p, both=True)
sheet.wire("metal2", [(centre(nand_p_fb.drain_strips()), y_p), (x_qb, y_p)], both=True)
sheet.wire("metal3", [(x_x2, y_b2), (x_x2, y3)], both=True)
sheet.via2(x_x2, y3, both=True)
sheet.wire("metal2", [(x_x2, y3), (block_x("s3_qb_n_in"), y3)], both=True)
sheet.via1(block_x("s3_qb_n_in"), y3, both=True)
for sign, y_cross in ((1, y_q), (-1, y_qb)):
    sheet.via2(-sign * x_qb, y_cross)
    sheet.wire("metal2", [(-sign * x_qb, y_cross), (sign * block_x("s3_qb_n_fb"), y_cross)])
    sheet.via1(sign * block_x("s3_qb_n_fb"), y_cross)

# ports and stage nodes, each labelled once

sheet.label("metal1", "ck", block_x("ckb_n"), y4)
sheet.pin("metal3", "q", -x_qb, (y_out + y_p) // 2)
sheet.pin("metal3", "qb", x_qb, (y_out + y_p) // 2)
for net, metal, x, y in (("s1_tail", "metal3", x_t, (tail.middle + tail_bar) // 2),
                         ("s1_bp", "metal3", -x_d, (y_low_hi + y_hi) // 2),
                         ("s1_bn", "metal3", x_d, (y_low_lo + y_hi) // 2),
                         ("s1_xp", "metal3", -x_x, (latch_n1.middle + y_lo) // 2),
                         ("s1_xn", "metal3", x_x, (latch_n1.middle + y_lo) // 2),
                         ("s2_bp", "metal3", x_b2, (y_p2 + y_b2) // 2),
                         ("s2_bn", "metal3", -x_b2, (y_p2 + y_b2) // 2),
                         ("s2_xp", "metal3", x_x2, (y_p2 + y_b2) // 2),
                         ("s2_xn", "metal3", -x_x2, (y_p2 + y_b2) // 2),
                         ("s2_tail", "metal1", 0, (in2_source.bottom + in2_source.top) // 2),
                         ("ck1", "metal3", 0, (y_ck1 + tail_gate.top) // 2),
                         ("ck2", "metal2", 0, y_ck2_track),
                         ("s3_nqb", "metal1", (jumper[0] + jumper[1]) // 2, y_jumper),
                         ("s3_nq", "metal1", -(jumper[0] + jumper[1]) // 2, y_jumper)):
    sheet.label(metal, net, x, y)

# wells and their ties, for the kit's KLayout LVS, which extracts each tie as a device

wells = {
    "substrate": ("vss", "ptap1", [0, 2], [name for name, spec in specs.items() if spec["kind"] == "nmos"]),
    "nwell_stages": ("vdd", "ntap1", [1], [device.name for device in pmos_rows[0] + pmos_rows[1]]),
    "nwell_outputs": ("vdd", "ntap1", [3], [device.name for device in pmos_rows[2]]),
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
