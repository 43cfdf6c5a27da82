import os
import sys

import klayout.db as db

# device sizes, um
SWITCH_W, SWITCH_L = 0.84, 0.25
DUMMY_W, DUMMY_L = 0.42, 0.25
HOLD_W, HOLD_L = 4.2, 4.2
LINEAR_W, LINEAR_L = 0.42, 4
STEER_W, STEER_L = 0.84, 1
FOLLOWER_W, FOLLOWER_L = 8, 0.5
SINK_W, SINK_L = 1, 2

# series units of the linear stack, drawn in two strips
LINEAR_UNITS = 7

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "li_label": (67, 5), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5),
    "via": (68, 44), "met2": (69, 20), "met2_label": (69, 5), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvi": (75, 20), "lvtn": (125, 44), "lvid": (81, 60),
}

# drawn spacings, um
END = 0.29
SHARED = 0.31
PLAIN = 0.30
CUT = 0.17
HEAD_GAP = 0.30

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tac_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(layer, text, x, y):
    top.shapes(index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def cuts(layer, xc, y0, y1, size, pitch):
    count = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    centres = [round(start + n * pitch, 3) for n in range(count)]
    for yc in centres:
        box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)
    return centres


def cuts_along(layer, yc, x0, x1, size, pitch):
    count = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for n in range(count):
        xc = start + n * pitch
        box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


# pattern alternates S/D nets and gate lengths, None for a joint with no contact
class Mos:
    def __init__(self, x, y, w, pattern, implant):
        self.y0, self.y1 = y, y + w
        self.sd, self.gates = [], []
        pos = x
        for at, item in enumerate(pattern):
            if at % 2:
                self.gates.append((pos, pos + item))
                box("poly", pos, y - 0.13, pos + item, y + w + 0.13)
                pos += item
                continue
            outer = at in (0, len(pattern) - 1)
            length = END if outer else SHARED if item else PLAIN
            if not item:
                self.sd.append(None)
            elif not outer:
                self.sd.append(self._contacts(round(pos + length / 2, 3)))
            elif at == 0:
                self.sd.append(self._contacts(round(pos + 0.06 + CUT / 2, 3)))
            else:
                self.sd.append(self._contacts(round(pos + length - 0.06 - CUT / 2, 3)))
            pos += length
        self.x0, self.x1 = x, pos
        box("diff", x, y, pos, y + w)
        box(implant, x - 0.125, y - 0.125, pos + 0.125, y + w + 0.125)

    def _contacts(self, xc):
        rows = cuts("licon", xc, self.y0 + 0.06, self.y1 - 0.06, CUT, 0.34)
        box("li", xc - CUT / 2, rows[0] - CUT / 2 - 0.08, xc + CUT / 2, rows[-1] + CUT / 2 + 0.08)
        return {"xc": xc, "y0": rows[0] - CUT / 2, "y1": rows[-1] + CUT / 2}

    def gate_centre(self, n):
        return round(sum(self.gates[n]) / 2, 3)


def strap(sd, y0=None, y1=None):
    xc = sd["xc"]
    rows = cuts("mcon", xc, sd["y0"], sd["y1"], CUT, 0.36)
    low = rows[0] - CUT / 2 - 0.06
    high = rows[-1] + CUT / 2 + 0.06
    if high - low < 0.35:
        low, high = (low + high) / 2 - 0.175, (low + high) / 2 + 0.175
    low = min(low, y0) if y0 is not None else low
    high = max(high, y1) if y1 is not None else high
    box("met1", xc - 0.13, low, xc + 0.13, high)


def head(xc, yc):
    box("poly", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
    box("licon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
    box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box("li", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
    box("mcon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
    box("met1", xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)


def head_below(device, n):
    (x0, x1), yc = device.gates[n], device.y0 - HEAD_GAP - CUT / 2
    box("poly", x0, yc, x1, device.y0)
    head(device.gate_centre(n), yc)
    return device.gate_centre(n), yc


def joined_gates(device, yc):
    above = yc > device.y1
    for x0, x1 in device.gates:
        box("poly", x0, device.y1 if above else yc, x1, yc if above else device.y0)
    box("poly", device.gates[0][0], yc - 0.165, device.gates[-1][1], yc + 0.165)
    xc = round((device.gates[0][0] + device.gates[-1][1]) / 2, 3)
    head(xc, yc)
    return xc, yc


def via(xc, yc):
    box("via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
    box("met1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
    box("met2", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)


def via2(xc, yc):
    box("via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
    box("met2", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box("met3", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)


def via3(xc, yc):
    box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
    box("met3", xc - 0.19, yc - 0.19, xc + 0.19, yc + 0.19)
    box("met4", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)


def via_stack(xc, yc):
    via(xc, yc)
    via2(xc, yc)
    via3(xc, yc)
    box("met3", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)


def hline(layer, y, x0, x1, width):
    box(layer, x0, y - width / 2, x1, y + width / 2)


def vline(layer, x, y0, y1, width):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def tap_ring(x0, y0, x1, y1, width, metal_sides):
    region = db.DBox(x0, y0, x1, y1)
    inner = db.DBox(x0 + width, y0 + width, x1 - width, y1 - width)
    ring = db.Region(region.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    top.shapes(index["tap"]).insert(ring)
    top.shapes(index["psdm"]).insert(ring.sized(125))
    half = width / 2
    sides = {
        "bottom": (x0, y0, x1, y0 + width, True), "top": (x0, y1 - width, x1, y1, True),
        "left": (x0, y0 + width, x0 + width, y1 - width, False),
        "right": (x1 - width, y0 + width, x1, y1 - width, False),
    }
    for name, (a, b, c, d, across) in sides.items():
        if across:
            cuts_along("licon", b + half, a + 0.2, c - 0.2, CUT, 0.34)
            box("li", a, b + 0.07, c, d - 0.07)
        else:
            cuts("licon", a + half, b + 0.3, d - 0.3, CUT, 0.34)
            box("li", a + 0.07, y0, c - 0.07, y1)
        if name in metal_sides:
            if across:
                cuts_along("mcon", b + half, a + 0.3, c - 0.3, CUT, 0.36)
            else:
                cuts("mcon", a + half, b + 0.3, d - 0.3, CUT, 0.36)
            box("met1", a, b, c, d)


def close(layer, gap):
    half = int(gap * 500)
    region = db.Region(top.shapes(index[layer])).merged()
    top.shapes(index[layer]).clear()
    top.shapes(index[layer]).insert(region.sized(half).sized(-half))


# steering pair, hold riser and linear stack, one n-well row
row_y = 13.0
pair = Mos(3.1, row_y, STEER_W, ["ramp", STEER_L, "lsrc", STEER_L, "hold"], "psdm")
hold_x = round(pair.x1 + 0.95, 3)


def stack(x, y, count, first, last):
    pattern = [first]
    for n in range(count):
        pattern += [LINEAR_L, None if n < count - 1 else last]
    return Mos(x, y, LINEAR_W, pattern, "psdm")


# linear stack, lsrc at the lower strip's left end and vdd at the upper strip's
# the upper strip takes the smaller half, and both strips end flush on the right,
# where a straight li link joins them
bar_gap = 0.35
upper_units = LINEAR_UNITS // 2
lower_y = row_y + STEER_W - LINEAR_W
upper_y = lower_y + LINEAR_W + 2 * bar_gap + 0.5
lower = stack(hold_x + 0.65, lower_y, LINEAR_UNITS - upper_units, "lsrc", "link")
upper_length = 2 * END + upper_units * LINEAR_L + (upper_units - 1) * PLAIN
upper = stack(round(lower.x1 - upper_length, 3), upper_y, upper_units, "vdd", "link")

# gate bar between the strips
bar_y0, bar_y1 = lower.y1 + bar_gap, upper.y0 - bar_gap
box("poly", lower.gates[0][0], bar_y0, lower.gates[-1][1], bar_y1)
for gate in lower.gates:
    box("poly", gate[0], lower.y1, gate[1], bar_y0)
for gate in upper.gates:
    box("poly", gate[0], bar_y1, gate[1], upper.y0)

plin_x = round(lower.gates[-1][1] - 0.6, 3)
plin_y = round((bar_y0 + bar_y1) / 2, 3)
head(plin_x, plin_y)
edge_x = lower.x1 + 0.8
hline("met1", plin_y, plin_x, edge_x, 0.26)
label("met1_label", "plin", edge_x - 0.2, plin_y)

link = lower.sd[-1]
box("li", link["xc"] - CUT / 2, link["y0"], link["xc"] + CUT / 2, upper.sd[-1]["y1"])

# n-tap row on vdd
tap_y = upper.y1 + 0.42
tap_x0, tap_x1 = pair.x0, lower.x1
box("tap", tap_x0, tap_y, tap_x1, tap_y + 0.41)
box("nsdm", tap_x0 - 0.125, tap_y - 0.125, tap_x1 + 0.125, tap_y + 0.535)
cuts_along("licon", tap_y + 0.205, tap_x0 + 0.15, tap_x1 - 0.15, CUT, 0.34)
box("li", tap_x0 + 0.07, tap_y + 0.07, tap_x1 - 0.07, tap_y + 0.34)
cuts_along("mcon", tap_y + 0.205, tap_x0 + 0.3, tap_x1 - 0.3, CUT, 0.36)
box("met1", tap_x0, tap_y, tap_x1, tap_y + 0.41)
label("met1_label", "vdd", tap_x0 + 0.3, tap_y + 0.2)
vdd_end = upper.sd[0]
box("li", vdd_end["xc"] - CUT / 2, vdd_end["y0"], vdd_end["xc"] + CUT / 2, tap_y + 0.2)
box("nwell", tap_x0 - 0.4, row_y - 0.3, tap_x1 + 0.4, tap_y + 0.7)

# lsrc, pair centre to the stack
# lsrc runs on met2 well above the pair's hold drain and gdump stays left of the pair,
# because gdump and lsrc drift while a value is held
lsrc_y = row_y + STEER_W + 0.92
for sd in (pair.sd[1], lower.sd[0]):
    strap(sd, y1=lsrc_y + 0.16)
    via(sd["xc"], lsrc_y)
hline("met2", lsrc_y, pair.sd[1]["xc"] - 0.13, lower.sd[0]["xc"] + 0.13, 0.26)
label("met2_label", "lsrc", (pair.sd[1]["xc"] + lower.sd[0]["xc"]) / 2, lsrc_y)

# hold side of the pair out to the riser
# the drain leaves sideways on li, so no met1 strap runs beside the ghold gate
hold_top = pair.sd[2]
riser_top = round((hold_top["y0"] + hold_top["y1"]) / 2, 3)
hline("li", riser_top, hold_top["xc"], hold_x + 0.085, 0.17)
box("mcon", hold_x - CUT / 2, riser_top - CUT / 2, hold_x + CUT / 2, riser_top + CUT / 2)
via_stack(hold_x, riser_top)

# steering gates, gdump and ghold out to the left
gdump_pair = head_below(pair, 0)
ghold_head = head_below(pair, 1)
gdump_y = gdump_pair[1]
hline("met1", gdump_y, 0.8, gdump_pair[0], 0.26)
label("met1_label", "gdump", 1.0, gdump_y)
ghold_y = gdump_y - 0.45
vline("met1", ghold_head[0], ghold_y - 0.13, ghold_head[1], 0.26)
hline("met1", ghold_y, 0.8, ghold_head[0] + 0.13, 0.26)
label("met1_label", "ghold", 1.0, ghold_y)

# sample switch between its dummies, ramp on the left and hold on the right
switch_y = 10.6
dummy_log = Mos(pair.x0, switch_y - DUMMY_W / 2, DUMMY_W, ["ramp", DUMMY_L, "ramp"], "nsdm")
switch = Mos(dummy_log.x1 + 0.4, switch_y - SWITCH_W / 2, SWITCH_W, ["ramp", SWITCH_L, "hold"], "nsdm")
dummy_hold = Mos(switch.x1 + 0.4, switch_y - DUMMY_W / 2, DUMMY_W, ["hold", DUMMY_L, "hold"], "nsdm")
head_y = switch.y0 - HEAD_GAP - CUT / 2
heads = []
for device in (dummy_log, switch, dummy_hold):
    xc = device.gate_centre(0)
    box("poly", device.gates[0][0], head_y, device.gates[0][1], device.y0)
    head(xc, head_y)
    heads.append(xc)
over_y = round(dummy_hold.y1 + 0.33, 3)
for sd in (*dummy_log.sd, switch.sd[0], switch.sd[1]):
    strap(sd)
for sd in dummy_hold.sd:
    strap(sd, y1=over_y + 0.13)

# ramp, dump side of the pair straight down to the switch row
# ramp is the log node shared along the column, so its wiring here is held to one met2 drop
# and one met1 span, with the ramp dummy placed right under the pair's dump side
ramp_top = pair.sd[0]
strap(ramp_top)
via(ramp_top["xc"], ramp_top["y0"] + 0.2)
via(ramp_top["xc"], switch_y)
vline("met2", ramp_top["xc"], switch_y - 0.16, ramp_top["y0"] + 0.36, 0.26)
hline("met1", switch_y, dummy_log.sd[0]["xc"] - 0.13, switch.sd[0]["xc"] + 0.13, 0.3)
label("met1_label", "ramp", (dummy_log.sd[1]["xc"] + switch.sd[0]["xc"]) / 2, switch_y)

# hold across the switch row and up to the pair on met4
# the riser is on met4, where no other net runs, because on met2 it picked up trackb
# and ramp through Magic's long sidewall halo
# the dummy's two sides join above its gate end rather than across the gate
hline("met1", switch_y, switch.sd[1]["xc"] - 0.13, dummy_hold.sd[0]["xc"] + 0.13, 0.3)
hline("met1", over_y, dummy_hold.sd[0]["xc"] - 0.13, hold_x + 0.13, 0.26)
via_stack(hold_x, over_y)
vline("met4", hold_x, 5.4, riser_top + 0.165, 0.3)

# hold capacitor, bottom plate on met3 to vss
ring_y = 0.2
cap_x, cap_y = round(hold_x - 0.7 - HOLD_W, 3), 3.0
box("capm", cap_x, cap_y, cap_x + HOLD_W, cap_y + HOLD_L)
box("met3", cap_x - 0.14, cap_y - 1.2, cap_x + HOLD_W + 0.14, cap_y + HOLD_L + 0.14)
count_x = int((HOLD_W - 0.4) / 0.4) + 1
count_y = int((HOLD_L - 0.4) / 0.4) + 1
for i in range(count_x):
    for j in range(count_y):
        xc = cap_x + HOLD_W / 2 + (i - (count_x - 1) / 2) * 0.4
        yc = cap_y + HOLD_L / 2 + (j - (count_y - 1) / 2) * 0.4
        box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
box("met4", cap_x, cap_y, cap_x + HOLD_W, cap_y + HOLD_L)
for xc in (cap_x + HOLD_W - 0.64, cap_x + HOLD_W - 0.24):
    for yc in (cap_y - 0.95, cap_y - 0.55):
        via2(xc, yc)
plate_x = cap_x + HOLD_W - 0.44
box("met2", plate_x - 0.4, cap_y - 1.15, plate_x + 0.4, cap_y - 0.35)
vline("met2", plate_x, ring_y, cap_y - 1.15, 0.6)
for xc in (plate_x - 0.16, plate_x + 0.16):
    box("via", xc - 0.075, ring_y + 0.13, xc + 0.075, ring_y + 0.28)

# track and trackb down to the bottom of the block
# both drop to the ports left of the capacitor, because Magic counts the capm tile
# as the top plate and reads any line under it as coupled to hold
port_y = 1.2
trackb_x = round(cap_x - 0.59, 3)
track_x = round(trackb_x - 0.5, 3)
trackb_y = head_y - 0.7
track_y = trackb_y - 0.6
vline("met1", heads[1], track_y - 0.145, head_y, 0.29)
hline("met1", track_y, track_x - 0.145, heads[1] + 0.145, 0.29)
vline("met1", track_x, port_y, track_y, 0.29)
label("met1_label", "track", track_x, port_y + 0.2)
for xc in (heads[0], heads[2]):
    via(xc, head_y)
    vline("met2", xc, trackb_y - 0.13, head_y, 0.26)
hline("met2", trackb_y, trackb_x - 0.13, heads[2] + 0.13, 0.26)
vline("met2", trackb_x, port_y, trackb_y, 0.26)
label("met2_label", "trackb", trackb_x, port_y + 0.2)

# met2 guard on vss round the plate's left and top sides and up beside the hold riser
# Magic spreads the plate's fringe over 8 um onto the nearest lower shapes, so this
# keeps it off the track and trackb lines
guard_x0 = trackb_x + 0.4
guard_x1 = hold_x - 0.5
guard_y = cap_y + HOLD_L + 0.4
feed_y = cap_y - 1.45
vline("met2", guard_x0, feed_y - 0.13, guard_y + 0.13, 0.26)
hline("met2", guard_y, guard_x0 - 0.13, guard_x1 + 0.13, 0.26)
vline("met2", guard_x1, guard_y - 0.13, head_y, 0.26)
hline("met2", feed_y, guard_x0 - 0.13, plate_x, 0.26)

# top plate out to a met3 island past the 1.34 um keep-out round capm, then down to met2
island_x = cap_x + HOLD_W + 0.14 + 1.32 + 0.3
box("met4", cap_x + HOLD_W, 5.4, island_x + 0.3, 6.4)
box("met3", island_x - 0.3, 5.3, island_x + 0.3, 6.5)
via3(island_x, 6.15)
via2(island_x, 5.65)
hold_bottom = 5.115
vline("met2", island_x, hold_bottom, 5.65, 0.26)
via(island_x, hold_bottom)

# native follower, drain on vdd, sources on out
# two fingers of 4, because the kit bins nfet_03v3_nvt at w=4 and has no bin at w=8,
# and lvtn with lvid inside hvi is what makes Magic read the device as native
follower = Mos(island_x + 1.4, 5.5, FOLLOWER_W / 2, ["out", FOLLOWER_L, "vdd", FOLLOWER_L, "out"], "nsdm")
box("hvi", follower.x0 - 0.5, 4.5, follower.x1 + 0.5, follower.y1 + 0.5)
box("lvtn", follower.x0 - 0.18, follower.y0 - 0.18, follower.x1 + 0.18, follower.y1 + 0.18)
box("lvid", follower.x0 - 0.18, follower.y0 - 0.18, follower.x1 + 0.18, follower.y1 + 0.18)
follower_head = joined_gates(follower, follower.y0 - HEAD_GAP - CUT / 2)
hline("met1", hold_bottom, island_x - 0.13, follower_head[0], 0.26)
label("met1_label", "hold", island_x + 0.6, hold_bottom)
out_y = follower.y1 + 0.53
strap(follower.sd[0], y1=out_y + 0.13)
strap(follower.sd[2], y1=out_y + 0.13)
strap(follower.sd[1])
vdd_via_y = follower.y1 - 0.3
via(follower.sd[1]["xc"], vdd_via_y)
via(follower.sd[1]["xc"], tap_y + 0.2)
vline("met2", follower.sd[1]["xc"], vdd_via_y - 0.16, tap_y + 0.36, 0.26)

# current sinks, two nbias fingers sharing out
sink = Mos(follower.x1 + 1.0, 7.0, SINK_W, ["vss", SINK_L, "out", SINK_L, "vss"], "nsdm")
sink_head = joined_gates(sink, sink.y0 - HEAD_GAP - CUT / 2)
vline("met1", sink_head[0], sink_head[1] - 1.2, sink_head[1], 0.29)
label("met1_label", "nbias", sink_head[0], sink_head[1] - 1.0)
strap(sink.sd[0], y0=ring_y)
strap(sink.sd[2], y0=ring_y)
strap(sink.sd[1], y1=out_y + 0.13)
hline("met1", out_y, follower.sd[0]["xc"] - 0.13, sink.sd[1]["xc"] + 0.13, 0.26)
label("met1_label", "out", sink.sd[1]["xc"] - 1.0, out_y)

# substrate ring round the n-channel devices
ring_x1 = sink.x1 + 0.5 + 0.41
tap_ring(0.2, ring_y, ring_x1, switch.y1 + 0.45 + 0.41, 0.41, ("bottom", "top", "left", "right"))
label("met1_label", "vss", 1.0, ring_y + 0.2)

# implants and npc merged across gaps under their spacing
for layer, gap in (("nsdm", 0.38), ("psdm", 0.38), ("npc", 0.27)):
    close(layer, gap)

output = sys.argv[1] if len(sys.argv) > 1 else "build/tac_core.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
