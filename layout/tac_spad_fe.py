import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUT, Sheet, snap  # noqa: E402

sheet = Sheet("tac_spad_fe")
box, label, hline, vline, strap, via = sheet.box, sheet.label, sheet.hline, sheet.vline, sheet.strap, sheet.via


def C(net):
    return ("c", net)


def G(net, length, width):
    return ("g", net, length, width)


# three inverters from NET to NET_dn, the first of the given length and the others 0.5 um long
def delay(net, first):
    return [
        (C(net + "_d1"), C(net + "_d1")),
        (G(net, first, 0.42), G(net, first, 0.42)),
        (C("vdd"), C("vss")),
        (G(net + "_d1", 0.5, 0.42), G(net + "_d1", 0.5, 0.42)),
        (C(net + "_d2"), C(net + "_d2")),
        (C(net + "_dn"), C(net + "_dn")),
        (G(net + "_d2", 0.5, 0.42), G(net + "_d2", 0.5, 0.42)),
        (C("vdd"), C("vss")),
    ]


# one row of columns, the pfet item first and the nfet item second
# Strips of devices sit on both sides of a wiring channel, n below and p above. A column holds a
# contact or a gate in each row, or nothing. Two gates next to each other in a row share an
# uncontacted joint, and two contacts next to each other end one strip and start the next.
COLUMNS = [
    # passive quench, active recharge and anode threshold
    (None, C("vss")),
    (None, G("nbias", 2, 1)),
    (None, C("spad_an")),
    (None, G("recharge", 0.15, 2)),
    (C("vdd"), C("vss")),
    (G("spad_an", 0.15, 0.42), G("spad_an", 0.15, 1)),
    (C("fire_n"), C("fire_n")),

    # fire inverter, starved hold-off and recharge inverter
    (C("fire"), C("fire")),
    (G("fire_n", 0.15, 0.42), G("fire_n", 0.15, 0.42)),
    (C("vdd"), C("vss")),
    (C("vdd"), G("nbias", 2, 2)),
    (G("fire", 0.15, 0.42), G("fire", 0.15, 0.42)),
    (C("hold"), C("hold")),
    (C("recharge"), C("recharge")),
    (G("hold", 0.5, 0.42), G("hold", 2, 0.42)),
    (C("vdd"), C("vss")),

    # photon delay
    *delay("fire", 0.15),

    # arm delay
    *delay("arm", 0.5),

    # set pulse
    (G("rst_n", 0.15, 0.42), G("rst_n", 0.15, 0.84)),
    (C("set_n"), None),
    (G("arm_dn", 0.15, 0.42), G("arm_dn", 0.15, 0.84)),
    (C("vdd"), None),
    (G("arm", 0.15, 0.42), G("arm", 0.15, 0.84)),
    (C("set_n"), C("set_n")),

    # stop delay
    *delay("stop", 0.5),

    # clear pulse
    (G("stop_dn", 0.15, 0.42), G("stop_dn", 0.15, 0.84)),
    (C("clear_n"), None),
    (G("stop", 0.15, 0.42), G("stop", 0.15, 0.84)),
    (C("vdd"), C("clear_n")),

    # enable latch, set side
    (None, C("vss")),
    (G("q_n", 0.15, 0.42), G("q_n", 0.15, 0.84)),
    (C("q"), None),
    (G("set_n", 0.15, 0.84), G("set_n", 0.15, 0.84)),
    (C("vdd"), C("q")),

    # blank, after the set side so that set_n and cal_n share a track
    (None, C("vss")),
    (G("fire_dn", 0.15, 0.42), G("fire_dn", 0.15, 0.84)),
    (C("blank"), None),
    (G("cal_n", 0.15, 0.42), G("cal_n", 0.15, 0.84)),
    (C("vdd"), C("blank")),

    # enable latch, clear side, with the blank bypass in its own strip
    (None, C("q_n")),
    (G("q", 0.15, 0.42), G("q", 0.15, 0.84)),
    (C("q_n"), None),
    (G("rst_n", 0.15, 0.42), G("rst_n", 0.15, 0.84)),
    (C("vdd"), C("q_s3")),
    (G("blank", 0.15, 1.68), None),
    (G("fire_n", 0.15, 1.68), G("fire_n", 0.15, 0.84)),
    (C("q_n"), C("q_s4")),
    (G("clear_n", 0.15, 0.84), G("clear_n", 0.15, 0.84)),
    (C("vdd"), C("vss")),
    (None, C("q_s4")),
    (None, G("blank", 0.15, 0.84)),
    (None, C("q_s3")),

    # det_en driver
    (C("vdd"), C("vss")),
    (G("q_n", 0.3, 2), G("q_n", 0.15, 1)),
    (C("det_en"), C("det_en")),

    # register clocks
    (C("q_b"), C("q_b")),
    (G("q", 0.15, 0.42), G("q", 0.15, 0.42)),
    (C("vdd"), C("vss")),
    (G("q_b", 0.15, 0.42), G("q_b", 0.15, 0.42)),
    (C("q_d"), C("q_d")),
    (C("q_bd"), C("q_bd")),
    (G("q_d", 0.15, 0.42), G("q_d", 0.15, 0.42)),
    (C("vdd"), C("vss")),

    # cal inverter and sensed input
    (G("cal", 0.15, 0.42), G("cal", 0.15, 0.42)),
    (C("cal_n"), C("cal_n")),
    (C("vdd"), C("vss")),
    (G("cal_n", 0.15, 0.42), G("cal_n", 0.15, 0.84)),
    (C("sense"), None),
    (G("fire_n", 0.15, 0.42), G("fire_n", 0.15, 0.84)),
    (C("vdd"), C("sense")),

    # master, its two gates crossed so that the p and n gates of each column are one net
    (None, C("vss")),
    (None, G("master_n", 0.15, 0.42)),
    (C("sense"), C("master_f")),
    (G("q_bd", 0.15, 0.42), G("q_bd", 0.15, 0.42)),
    (C("master"), C("master")),
    (G("q_d", 0.15, 0.42), G("q_d", 0.15, 0.42)),
    (C("master_f"), C("sense")),
    (G("master_n", 0.15, 0.42), None),
    (C("vdd"), C("vss")),
    (G("rst_n", 0.15, 0.42), G("rst_n", 0.15, 0.42)),
    (C("master_n"), None),
    (G("master", 0.15, 0.42), G("master", 0.15, 0.42)),
    (C("vdd"), C("master_n")),

    # slave
    (None, C("vss")),
    (None, G("rst_n", 0.15, 0.42)),
    (None, G("hit", 0.15, 0.42)),
    (C("master_n"), C("slave_f")),
    (G("q_d", 0.15, 0.42), G("q_d", 0.15, 0.42)),
    (C("slave"), C("slave")),
    (G("q_bd", 0.15, 0.42), G("q_bd", 0.15, 0.42)),
    (C("slave_f"), C("master_n")),
    (G("hit", 0.15, 0.42), None),
    (C("vdd"), None),
    (G("rst_n", 0.15, 0.42), None),
    (C("slave_f"), None),
    (C("vdd"), C("vss")),
    (G("slave", 0.15, 0.42), G("slave", 0.15, 0.42)),
    (C("hit"), C("hit")),
]

# how each net is wired: li along the low or the high lane, or a met2 track in the channel
# A lone contact on the far lane's net takes li straight across the channel, so no segment of the
# other lane may pass over its column (q at the set side, master_f and slave_f).
LOW = ("spad_an", "fire_d1", "fire_d2", "hold", "arm_d1", "arm_d2", "stop_d1", "stop_d2", "q_s3", "det_en", "q_b",
       "master_f", "slave")
HIGH = ("recharge", "arm_dn", "stop_dn", "q", "slave_f")
# q_n must run above q_s4, because the two share a column
TRACK = {
    "nbias": 0, "arm": 0, "stop": 0, "q_s4": 0, "cal": 0, "sense": 0, "hit": 0,
    "fire_n": 1, "master": 1,
    "fire": 2, "rst_n": 2,
    "set_n": 3, "cal_n": 3, "master_n": 3,
    "clear_n": 4, "q_d": 4,
    "q_n": 5, "q_bd": 5,
    "fire_dn": 6, "blank": 6,
}
SUPPLIES = ("vdd", "vss")

# vertical plan, um
RAIL_Y = 0.2
N_TOP = snap(RAIL_Y + 0.41 + 0.4 + 2)
LANE_LOW = snap(N_TOP + 0.385)
PITCH = 0.46
TRACKS = max(TRACK.values()) + 1
LANE_HIGH = snap(LANE_LOW + (TRACKS + 1) * PITCH)
P_BOTTOM = snap(LANE_HIGH + 0.385)
VDD_Y = snap(P_BOTTOM + 2 + 0.4)


def track_y(net):
    if net in LOW:
        return LANE_LOW
    if net in HIGH:
        return LANE_HIGH
    return snap(LANE_LOW + (TRACK[net] + 1) * PITCH)


# centre-to-centre distance between neighbours in one row
# A narrower gate next to a wider contact keeps its end cap 0.075 um off the wider diffusion, and
# at a joint between unequal widths the wider diffusion runs 0.25 um past its gate.
def spacing(left, right):
    if left[0] == "c" and right[0] == "c":
        return 0.56
    if left[0] == "g" and right[0] == "g":
        step = 0.33 if left[3] != right[3] else 0.21
        return max(0.54, left[2] / 2 + right[2] / 2 + step)
    gate = left if left[0] == "g" else right
    return max(0.42, 0.22 + gate[2] / 2)


xs = []
last = [None, None]
for k, column in enumerate(COLUMNS):
    x = xs[-1] + 0.42 if xs else 0.8
    for row, item in enumerate(column):
        if item is None:
            continue
        if last[row] is not None:
            x = max(x, xs[last[row]] + spacing(COLUMNS[last[row]][row], item))
        last[row] = k
    xs.append(snap(x))
X_END = snap(xs[-1] + 0.8)


# strips of one row, each a list of column numbers from contact to contact
def strips(row):
    found, current = [], []
    for k, column in enumerate(COLUMNS):
        item = column[row]
        if item is None:
            continue
        if item[0] == "c" and current and COLUMNS[current[-1]][row][0] == "c":
            found.append(current)
            current = []
        current.append(k)
    found.append(current)
    return found


# row 0 is p above the channel, row 1 is n below it
def span(row, width):
    return (P_BOTTOM, P_BOTTOM + width) if row == 0 else (N_TOP - width, N_TOP)


contacts = {}
for row in (0, 1):
    implant = "psdm" if row == 0 else "nsdm"
    for strip in strips(row):
        items = [COLUMNS[k][row] for k in strip]
        for at, (k, item) in enumerate(zip(strip, items)):
            if item[0] == "c":
                widths = [items[j][3] for j in (at - 1, at + 1) if 0 <= j < len(items) and items[j][0] == "g"]
                y0, y1 = span(row, max(widths))
                contacts[(k, row)] = sheet.diff_contact(xs[k], y0, y1)
                continue
            length, width = item[2], item[3]
            edges = []
            for side in (-1, 1):
                near = strip[at + side]
                other = COLUMNS[near][row]
                if other[0] == "c":
                    edges.append(xs[near] + side * 0.145)
                elif other[3] == width:
                    edges.append((xs[k] + xs[near]) / 2)
                elif other[3] < width:
                    edges.append(xs[k] + side * (length / 2 + 0.25))
                else:
                    edges.append(xs[near] - side * other[2] / 2)
            y0, y1 = span(row, width)
            box("diff", edges[0], y0, edges[1], y1)
            box(implant, edges[0] - 0.125, y0 - 0.125, edges[1] + 0.125, y1 + 0.125)
            box("poly", xs[k] - length / 2, y0 - 0.13, xs[k] + length / 2, y1 + 0.13)


# gate head with its licon, li, mcon and met1, and a via where it meets a track
def head(xc, yc, track):
    box("poly", xc - 0.135, yc - 0.165, xc + 0.135, yc + 0.165)
    box("licon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
    box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box("li", xc - CUT / 2, yc - 0.18, xc + CUT / 2, yc + 0.18)
    if track:
        box("mcon", xc - CUT / 2, yc - CUT / 2, xc + CUT / 2, yc + CUT / 2)
        via(xc, yc)


# gates out to their heads in the channel
for k, (p, n) in enumerate(COLUMNS):
    gates = [(row, item) for row, item in ((0, p), (1, n)) if item and item[0] == "g"]
    if not gates:
        continue
    net = gates[0][1][1]
    yc = track_y(net)
    for row, item in gates:
        width = min(item[2], 0.33)
        edge = P_BOTTOM - 0.13 if row == 0 else N_TOP + 0.13
        box("poly", xs[k] - width / 2, min(edge, yc), xs[k] + width / 2, max(edge, yc))
    head(xs[k], yc, net not in LOW and net not in HIGH)


# contacts to rails, lanes and tracks
def li_to(contact, y):
    xc = contact["xc"]
    box("li", xc - CUT / 2, min(y - CUT / 2, contact["y0"]), xc + CUT / 2, max(y + CUT / 2, contact["y1"]))


for k, (p, n) in enumerate(COLUMNS):
    pair = p and n and p[0] == n[0] == "c" and p[1] == n[1]
    for row, item in ((0, p), (1, n)):
        if not item or item[0] != "c":
            continue
        contact, net = contacts[(k, row)], item[1]
        if net == "vdd":
            li_to(contact, VDD_Y + 0.205)
        elif net == "vss":
            li_to(contact, RAIL_Y + 0.205)
        elif net in LOW or net in HIGH:
            if pair:
                strap(contact)
            if not pair or (row == 1) == (net in LOW):
                li_to(contact, track_y(net))
        elif not pair:
            yc = track_y(net)
            if row == 0:
                strap(contact, y0=yc - 0.16)
            else:
                strap(contact, y1=yc + 0.16)
            via(xs[k], yc)
        else:
            strap(contact)
    if pair:
        top, bottom = contacts[(k, 0)], contacts[(k, 1)]
        vline("met1", xs[k], bottom["y0"], top["y1"], 0.26)
        if p[1] not in LOW and p[1] not in HIGH:
            via(xs[k], track_y(p[1]))


# lanes and tracks along the channel
ends = {}
for k, column in enumerate(COLUMNS):
    for item in column:
        if item and item[1] not in SUPPLIES:
            low, high = ends.get(item[1], (xs[k], xs[k]))
            ends[item[1]] = (min(low, xs[k]), max(high, xs[k]))
for net, (x0, x1) in ends.items():
    if net in LOW or net in HIGH:
        hline("li", track_y(net), x0 - CUT / 2, x1 + CUT / 2, CUT)
    else:
        hline("met2", track_y(net), x0 - 0.13, x1 + 0.13, 0.14)

# rails and well
sheet.tap_row(0.2, X_END - 0.2, RAIL_Y, "psdm")
sheet.tap_row(0.2, X_END - 0.2, VDD_Y, "nsdm")
box("nwell", 0.0, P_BOTTOM - 0.3, X_END, VDD_Y + 0.71)
label("met1_label", "vss", 0.6, RAIL_Y + 0.205)
label("met1_label", "vdd", 0.6, VDD_Y + 0.205)

# ports
for net in ("nbias", "arm", "stop", "cal", "rst_n"):
    label("met2_label", net, ends[net][0], track_y(net))
anode = contacts[(2, 1)]
strap(anode)
label("met1_label", "spad_an", anode["xc"], (anode["y0"] + anode["y1"]) / 2)
for net in ("det_en", "hit"):
    k = max(k for k, (p, n) in enumerate(COLUMNS) if p == n == C(net))
    label("met1_label", net, xs[k], (LANE_LOW + LANE_HIGH) / 2)

# implants and npc merged across gaps under their spacing
for layer, gap in (("nsdm", 0.38), ("psdm", 0.38), ("npc", 0.27)):
    sheet.close(layer, gap)

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/tac_spad_fe.gds")
