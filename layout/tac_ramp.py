import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUT, END, HEAD_GAP, Sheet, snap  # noqa: E402

# length of the edge-cancelling device xcc
CANCEL_L = 0.15

# device sizes, um
MIRROR_W, MIRROR_L = 2, 2
CASCODE_W, CASCODE_L = 0.42, 0.5
LOGIC_W, LOGIC_PL, LOGIC_NL = 0.42, 0.35, 0.15
# the nand and inverter pfets are twice as wide, so dump rises close behind on's fall
PLOGIC_W = 0.84
LOG_W, LOG_L = 16, 0.15
CAS_W, CAS_L = 4, 0.15

STEPS = 32
FLOORS = 3
PITCH = 3.25

# ramp line on met2 at minimum width between vss shields
# Magic's sky130A met2 coefficients are 50 aF/um of sidewall over the spacing plus 0.3 um, 17.5 aF/um2
# to substrate and 37.76 aF/um of fringe, so the line alone costs 9.6 fF per 100 um with shields 1 um
# away, 8.1 fF at 1.5 um and 7.5 fF at 2 um. Every unit's drop crosses the upper gap on met1 at about
# 80 aF/um, so the upper shield sits 1 um away and the lower one 2 um.
RAMP_W = 0.14
UPPER_SPACE, LOWER_SPACE = 1.0, 2.0
SHIELD_W = 0.14

# step lines, one met2 track each
TRACK_W = 0.14
TRACK_PITCH = 0.3

sheet = Sheet("tac_ramp")
box, label, hline, vline, cuts_along = sheet.box, sheet.label, sheet.hline, sheet.vline, sheet.cuts_along
head, mcon, via, strap, tap_row = sheet.head, sheet.mcon, sheet.via, sheet.strap, sheet.tap_row


# a strip of devices with vertical gates
# segments alternate (net, length) for diffusion and a gate length; a None net is an uncontacted joint,
# contacts at the strip ends sit at the outer edge, and a third item places an inner contact
class Strip:
    def __init__(self, x, y, w, segments, implant):
        self.y0, self.y1 = y, y + w
        self.contacts, self.gates = {}, []
        pos = x
        for at, item in enumerate(segments):
            if at % 2:
                self.gates.append((round(pos, 3), round(pos + item, 3)))
                box("poly", pos, y - 0.13, pos + item, y + w + 0.13)
                pos += item
                continue
            net, length, *place = item
            if at == 0:
                xc = pos + 0.06 + CUT / 2
            elif at == len(segments) - 1:
                xc = pos + length - 0.06 - CUT / 2
            else:
                xc = pos + (place[0] if place else length / 2)
            if net:
                self.contacts.setdefault(net, []).append(self._contact(snap(xc)))
            pos += length
        self.x0, self.x1 = x, pos
        box("diff", x, y, pos, y + w)
        box(implant, x - 0.125, y - 0.125, pos + 0.125, y + w + 0.125)

    def _contact(self, xc):
        return sheet.diff_contact(xc, self.y0, self.y1)

    def contact(self, net, n=0):
        return self.contacts[net][n]

    def gate_centre(self, n):
        return snap(sum(self.gates[n]) / 2)


# li from a contact to cover a cut at height y
def li_from(contact, y):
    xc = contact["xc"]
    box("li", xc - CUT / 2, min(y - CUT / 2, contact["y0"]), xc + CUT / 2, max(y + CUT / 2, contact["y1"]))


# gate poly from the strip out to a head, which may sit off the gate's centre
def gate_head(device, n, xc, yc, metal=True):
    x0, x1 = device.gates[n]
    box("poly", x0, yc, x1, device.y0 if yc < device.y0 else device.y1)
    head(xc, yc, metal)


# rows, from the ramp channel at the bottom to the step lines at the top
# The cascodes sit between the ramp channel and the mirrors, with the nand gates behind the mirrors.
# With the cascodes behind the mirrors as well, every ramp drop crossed the mirror row and Magic gave
# the ramp 34 fF of wiring instead of 22 fF.
BOTTOM_Y = 0.2
LOWER_Y = BOTTOM_Y + 0.205
RAMP_Y = snap(LOWER_Y + SHIELD_W / 2 + LOWER_SPACE + RAMP_W / 2)
UPPER_Y = snap(RAMP_Y + RAMP_W / 2 + UPPER_SPACE + SHIELD_W / 2)
CASCODE_Y = UPPER_Y + 0.25
# cascode gate heads, raised so that the dump heads keep clear of the ramp contacts
LEVEL1 = CASCODE_Y + CASCODE_W + 0.685
LEVEL2 = LEVEL1 + 0.545
MIRROR_Y = CASCODE_Y + 2.05
NTAP_Y = MIRROR_Y + 2 * END + MIRROR_L + 0.3
PSTRIP_Y = NTAP_Y + 0.41 + 0.3
BAR_Y = PSTRIP_Y + PLOGIC_W + 0.54
NSTRIP_Y = PSTRIP_Y + PLOGIC_W + 1.1
INPUT_Y = NSTRIP_Y + LOGIC_W + HEAD_GAP + CUT / 2
PTAP_Y = INPUT_Y + 0.535
ENABLE_Y = PTAP_Y + 0.85
TRACK_Y = ENABLE_Y + 0.65
WELL_Y0, WELL_Y1 = CASCODE_Y - 0.3, PSTRIP_Y + PLOGIC_W + 0.44

# log stage inside its ring at the near end
LOG_Y = RAMP_Y + HEAD_GAP + CUT / 2
RING_X1, RING_Y1 = 4.3, snap(LOG_Y + LOG_W / 2 + 0.8)

# columns: end dummy, floor units, step units, end dummy
FIRST_X = RING_X1 + 0.9
COLUMNS = FIRST_X + (FLOORS + STEPS + 2) * PITCH
END_X = COLUMNS + 0.6


def column(n):
    return round(FIRST_X + n * PITCH, 3)


def step_column(k):
    return column(1 + FLOORS + k)


# substrate row under the lower shield, the whole length
tap_row(BOTTOM_Y, END_X, BOTTOM_Y, "psdm")
label("met1_label", "vss", 1.0, LOWER_Y)

# ramp channel
hline("met2", LOWER_Y, BOTTOM_Y, END_X, SHIELD_W)
for n in range(int((END_X - 1.0) / 2.0) + 1):
    via(1.0 + 2.0 * n, LOWER_Y)
hline("met2", UPPER_Y, RING_X1 - 0.335, END_X, SHIELD_W)
via(RING_X1 - 0.205, UPPER_Y)
vline("met2", END_X - 0.15, LOWER_Y, UPPER_Y, SHIELD_W)


# mirror, gate on the pbias line, drain below and source above
def mirror(x, source_to_drain=False):
    x0, x1 = x + 0.5, x + 0.5 + MIRROR_W
    box("diff", x0, MIRROR_Y, x1, MIRROR_Y + 2 * END + MIRROR_L)
    box("psdm", x0 - 0.125, MIRROR_Y - 0.125, x1 + 0.125, MIRROR_Y + 2 * END + MIRROR_L + 0.125)
    rows = []
    for yc in (MIRROR_Y + 0.06 + CUT / 2, MIRROR_Y + 2 * END + MIRROR_L - 0.06 - CUT / 2):
        cuts_along("licon", yc, x0 + 0.06, x1 - 0.06, CUT, 0.34)
        box("li", x0 - 0.015, yc - CUT / 2, x1 + 0.015, yc + CUT / 2)
        rows.append(yc)
    box("li", x0, rows[1], x1, NTAP_Y + 0.2)
    if source_to_drain:
        box("li", x0, rows[0], x0 + CUT, rows[1])
    return rows[0]


# drops from the cascode row, on li to a cut under the upper shield and then on met1 to the ramp line
def ramp_drop(contact):
    li_from(contact, UPPER_Y)
    mcon(contact["xc"], UPPER_Y)
    vline("met1", contact["xc"], RAMP_Y, UPPER_Y, 0.14)
    via(contact["xc"], RAMP_Y)


def vss_drop(xc):
    via(xc, UPPER_Y)


# step unit: mirror, ramp and dump cascodes with xcc, and the nand and inverter behind
def step_unit(x):
    drain_y = mirror(x)

    cascode = Strip(x + 0.315, CASCODE_Y, CASCODE_W,
                    [("vss", END), CASCODE_L, ("unit", 0.45, 0.29), CASCODE_L, ("ramp", 0.31),
                     CANCEL_L, ("ramp", END)], "psdm")
    unit = cascode.contact("unit")
    li_from(unit, drain_y)
    near, far = cascode.contact("ramp", 0), cascode.contact("ramp", 1)
    ramp_drop(near)
    li_from(far, UPPER_Y)
    hline("li", UPPER_Y, near["xc"] - CUT / 2, far["xc"] + CUT / 2, CUT)
    dump_cascode = cascode.contact("vss")
    li_from(dump_cascode, UPPER_Y)
    mcon(dump_cascode["xc"], UPPER_Y)
    vss_drop(dump_cascode["xc"])

    # dump reaches both outer gates over a met2 bar, on reaches the middle gate a level higher
    # The dump gate rises after on has fallen, and what it then couples into the unit node goes on
    # into the ramp as an overshoot of the step. The dump riser on the far side of its gate, the dump
    # line between the columns, the met2 bar and the unit contact set toward the on gate keep that
    # coupling under the on gate's.
    dump_x = x + PITCH
    on_x = unit["xc"] + 0.445
    dump_head = x + 0.5
    x0, x1 = cascode.gates[0]
    box("poly", x0, cascode.y1, x0 + 0.17, LEVEL1)
    head(dump_head, LEVEL1)
    via(dump_head, LEVEL1)
    cancel_x = snap(max(cascode.gate_centre(2), cascode.gates[1][1] + 0.25 + 0.165))
    gate_head(cascode, 2, cancel_x, LEVEL1)
    via(cancel_x, LEVEL1)
    hline("met2", LEVEL1, dump_head, dump_x + 0.07, 0.32)
    gate_head(cascode, 1, on_x, LEVEL2)
    via(on_x, LEVEL2)

    # nand and inverter, gates aligned across the well edge
    pstrip = Strip(x, PSTRIP_Y, PLOGIC_W,
                   [("vdd", END), LOGIC_PL, ("on", 0.45), LOGIC_PL, ("vdd", 0.6), LOGIC_NL,
                    ("dump", 0.45)], "psdm")
    nstrip = Strip(x, NSTRIP_Y, LOGIC_W,
                   [("on", 0.39), LOGIC_NL, (None, 0.65), LOGIC_NL, ("vss", 0.65), LOGIC_NL,
                    ("dump", 0.50)], "nsdm")
    shoulder = BAR_Y + 0.165
    for (p0, p1), (n0, n1) in zip(pstrip.gates, nstrip.gates):
        box("poly", p0, pstrip.y1, p1, shoulder)
        box("poly", n0, shoulder, n1, nstrip.y0)
    for contact in pstrip.contacts["vdd"]:
        li_from(contact, NTAP_Y + 0.2)
    li_from(nstrip.contact("vss"), PTAP_Y + 0.2)

    # on: nand output to the inverter's gate, and down to the ramp cascode
    li_from(pstrip.contact("on"), BAR_Y)
    li_from(nstrip.contact("on"), BAR_Y)
    inverter_x = nstrip.gate_centre(2)
    head(inverter_x, BAR_Y, metal=False)
    hline("li", BAR_Y, nstrip.contact("on")["xc"] - CUT / 2, inverter_x, CUT)
    mcon(on_x, BAR_Y)
    via(on_x, BAR_Y)
    vline("met2", on_x, LEVEL2, BAR_Y, 0.14)

    # dump: inverter output down to the dump cascode and xcc
    li_from(pstrip.contact("dump"), nstrip.contact("dump")["y0"] + CUT / 2)
    dump_contact = pstrip.contact("dump")["xc"]
    mcon(dump_contact, BAR_Y)
    hline("met1", BAR_Y, dump_contact, dump_x, 0.29)
    via(dump_x, BAR_Y)
    vline("met2", dump_x, LEVEL1, BAR_Y, 0.14)

    # inputs above the nand
    step_x = nstrip.gate_centre(0)
    enable_x = x + 1.2
    gate_head(nstrip, 0, step_x, INPUT_Y)
    gate_head(nstrip, 1, enable_x, INPUT_Y)
    via(step_x, INPUT_Y)
    via(enable_x, INPUT_Y)
    vline("met2", enable_x, INPUT_Y, ENABLE_Y, 0.14)
    via(enable_x, ENABLE_Y)
    return step_x


# floor unit: mirror and its ramp cascode, gate on vss
def floor_unit(x):
    drain_y = mirror(x)
    cascode = Strip(x + 1.125, CASCODE_Y, CASCODE_W,
                    [("floor", END), CASCODE_L, ("ramp", END)], "psdm")
    li_from(cascode.contact("floor"), drain_y)
    ramp_drop(cascode.contact("ramp"))
    ground_y = CASCODE_Y - HEAD_GAP - CUT / 2
    gate_head(cascode, 0, x + 1.6, ground_y)
    vss_drop(x + 1.6)


mirror(column(0), source_to_drain=True)
for n in range(FLOORS):
    floor_unit(column(1 + n))
step_x = [step_unit(step_column(k)) for k in range(STEPS)]
mirror(column(FLOORS + STEPS + 1), source_to_drain=True)

# pbias line, one poly gate along the row, contacted at both ends
# A vdd plate on met1 covers the gates, because the on and dump lines cross them on met2 and
# their unequal coupling walked pbias up by about 2.5 mV over the log window.
gate_y = MIRROR_Y + END + MIRROR_L / 2
box("poly", FIRST_X - 0.2, MIRROR_Y + END, COLUMNS + 0.2, MIRROR_Y + END + MIRROR_L)
for xc in (FIRST_X, COLUMNS):
    head(xc, gate_y)
label("met1_label", "pbias", FIRST_X, gate_y)
box("met1", FIRST_X + 0.45, MIRROR_Y + 0.05, COLUMNS - 0.45, NTAP_Y + 0.41)

# n-well with its vdd row between the mirrors and the nand gates
box("nwell", FIRST_X - 0.3, WELL_Y0, COLUMNS + 0.4, WELL_Y1)
tap_row(FIRST_X - 0.1, COLUMNS + 0.2, NTAP_Y, "nsdm")
label("met1_label", "vdd", FIRST_X + 0.3, NTAP_Y + 0.205)

# vss row above the nand gates, tied to the ring and to the shields at the far end
tap_row(RING_X1 - 0.41, END_X, PTAP_Y, "psdm")
vline("met2", RING_X1 - 0.205, RING_Y1 - 0.205, PTAP_Y + 0.205, 0.26)
via(RING_X1 - 0.205, RING_Y1 - 0.205)
via(RING_X1 - 0.205, PTAP_Y + 0.205)
vline("met2", END_X - 0.15, UPPER_Y, PTAP_Y + 0.205, 0.26)
via(END_X - 0.15, PTAP_Y + 0.205)

# ramp_en along the row on met1, under the step lines
hline("met1", ENABLE_Y, step_column(0), END_X, 0.3)
label("met1_label", "ramp_en", END_X - 0.3, ENABLE_Y)

# step lines, each a track to the pins at the far end and one drop to its unit
# step 0 runs highest, so a drop crosses no track that reaches its column
lines = list(range(STEPS))
for k, line in enumerate(lines):
    vline("met2", step_x[k], INPUT_Y, TRACK_Y + (STEPS - 1 - line) * TRACK_PITCH + TRACK_W / 2, TRACK_W)
for line in range(STEPS):
    track_y = TRACK_Y + (STEPS - 1 - line) * TRACK_PITCH
    start = min(step_x[k] for k in range(STEPS) if line in (k, lines[k]))
    hline("met2", track_y, start - TRACK_W / 2, END_X, TRACK_W)
    label("met2_label", f"step{line}", END_X - 0.3, track_y)

# log device, two fingers sharing the drain, and its cascode, gates joined on the ramp line
log = Strip(1.0, LOG_Y, LOG_W / 2, [("vss", END), LOG_L, ("mid", 0.31), LOG_L, ("vss", END)], "nsdm")
cascode = Strip(log.x1 + 0.5, LOG_Y, CAS_W, [("mid", END), CAS_L, ("ramp", END)], "nsdm")
for x0, x1 in log.gates:
    box("poly", x0, RAMP_Y, x1, log.y0)
box("poly", log.gates[0][0], RAMP_Y - 0.165, log.gates[-1][1], RAMP_Y + 0.165)
log_x = log.contact("mid")["xc"]
head(log_x, RAMP_Y)
via(log_x, RAMP_Y)
for contact in log.contacts["vss"]:
    strap(contact, y0=BOTTOM_Y)
strap(log.contact("mid"))
strap(cascode.contact("mid"))
mid_y = log.y0 + 2.0
via(log_x, mid_y)
via(cascode.contact("mid")["xc"], mid_y)
hline("met2", mid_y, log_x, cascode.contact("mid")["xc"], 0.26)
ramp_x = cascode.contact("ramp")["xc"]
ramp_bottom = cascode.contact("ramp")["y0"] + CUT / 2
mcon(ramp_x, ramp_bottom)
vline("met1", ramp_x, RAMP_Y, ramp_bottom, 0.26)
via(ramp_x, RAMP_Y)

# vbnc out to the left edge over the log device
vbnc_y = cascode.y1 + HEAD_GAP + CUT / 2
gate_head(cascode, 0, cascode.gate_centre(0), vbnc_y)
via(cascode.gate_centre(0), vbnc_y)
hline("met2", vbnc_y, BOTTOM_Y, cascode.gate_centre(0), 0.26)
label("met2_label", "vbnc", BOTTOM_Y + 0.2, vbnc_y)

# substrate ring round the log stage
sheet.tap_ring(BOTTOM_Y, BOTTOM_Y, RING_X1, RING_Y1, 0.41, ("top", "left", "right"))

# ramp line from the log stage to the last unit
hline("met2", RAMP_Y, log_x - 0.13, column(FLOORS + STEPS + 1), RAMP_W)
label("met2_label", "ramp", ramp_x + 1.0, RAMP_Y)

# implants and npc merged across gaps under their spacing
for layer, gap in (("nsdm", 0.38), ("psdm", 0.38), ("npc", 0.27)):
    sheet.close(layer, gap)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/tac_ramp.gds")
