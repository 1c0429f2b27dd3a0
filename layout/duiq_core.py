# ==============================================================================
# duiq_core.py : layout of the sense, quench and reset core
# ==============================================================================

import sys
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Rows from the bottom up. A row faces the channel that carries its gate
# contacts and signal tracks, and turns its back to a supply rail. Two rows
# that face each other share one channel, and two rows back to back share
# their rail where both are of one type.

ROWS = [
    # name  type  faces
    ("pa",  "p",  "up"),
    ("na",  "n",  "down"),
    ("nb",  "n",  "up"),
    ("pb",  "p",  "down"),
]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Widths and lengths are in um and w/nf must lie on the 5 nm grid. Devices sit
# in their row from left to right by order. The Schmitt trigger, M_Q and M_R,
# the sense stage, M_Q's gate and the sense enable fill the two lower rows
# around the anode channel. The reset gate, the driver and the kill latch fill
# the two upper rows, so only rst crosses between the channels.

DEVICES = [
    # name       type    w      l     nf  drain       gate        source   bulk   column    row   order
    ("XMTP1",    "pfet", 3,     0.5,    1, "sch_p",    "anode",    "vdd",   "vdd", "core",   "pa",   0),
    ("XMTP3",    "pfet", 0.42,  0.5,    1, "sch_p",    "sch",      "vss",   "vdd", "core",   "pa",   1),
    ("XMTP2",    "pfet", 3,     0.5,    1, "sch",      "anode",    "sch_p", "vdd", "core",   "pa",   2),
    ("XMSBP",    "pfet", 1,     0.5,    1, "schb",     "sch",      "vdd",   "vdd", "core",   "pa",   3),
    ("XMQ",      "pfet", 50,    0.5,   10, "anode",    "mq_g",     "vdd",   "vdd", "core",   "pa",   4),
    ("XMLOAD",   "pfet", 0.84,  2,      1, "sns",      "vss",      "load",  "vdd", "core",   "pa",   5),
    ("XMFP1",    "pfet", 8,     0.5,    2, "fp_x",     "rst",      "vdd",   "vdd", "core",   "pa",   6),
    ("XMREARM",  "pfet", 3,     0.5,    1, "sns",      "foot_en",  "vdd",   "vdd", "core",   "pa",   7),
    ("XMSP",     "pfet", 5,     0.5,    1, "senseh",   "sns",      "vdd",   "vdd", "core",   "pa",   8),
    ("XMLG",     "pfet", 1,     0.5,    1, "load",     "senseh",   "vdd",   "vdd", "core",   "pa",   9),
    ("XMFP2",    "pfet", 8,     0.5,    2, "foot_en",  "schb",     "fp_x",  "vdd", "core",   "pa",  10),
    ("XMQP1",    "pfet", 2,     0.5,    1, "mq_g",     "senseh",   "vdd",   "vdd", "core",   "pa",  11),
    ("XMQP2",    "pfet", 2,     0.5,    1, "mq_g",     "foot_en",  "vdd",   "vdd", "core",   "pa",  12),

    ("XMTN3",    "nfet", 2.4,   0.5,    1, "sch_n",    "sch",      "vdd",   "vss", "core",   "na",   0),
    ("XMTN4",    "nfet", 1.5,   0.5,    1, "sch_m",    "anode",    "vss",   "vss", "core",   "na",   1),
    ("XMTN2",    "nfet", 1.5,   0.5,    1, "sch_n",    "anode",    "sch_m", "vss", "core",   "na",   2),
    ("XMTN1",    "nfet", 1.5,   0.5,    1, "sch",      "anode",    "sch_n", "vss", "core",   "na",   3),
    ("XMSBN",    "nfet", 1.5,   0.5,    1, "schb",     "sch",      "vss",   "vss", "core",   "na",   4),
    ("XMR",      "nfet", 36,    0.5,    8, "anode",    "rst",      "vss",   "vss", "core",   "na",   5),
    ("XMS",      "nfet", 0.42,  0.5,    1, "anode",    "sns",      "s_x",   "vss", "core",   "na",   6),
    ("XMSENSE",  "nvt",  20,    0.9,    4, "sns",      "anode",    "foot",  "vss", "core",   "na",   7),
    ("XMFN1",    "nfet", 1,     0.5,    1, "foot_en",  "rst",      "vss",   "vss", "core",   "na",   8),
    ("XMSR2",    "nfet", 1,     0.5,    1, "sr_x",     "sns",      "vss",   "vss", "core",   "na",   9),
    ("XMSN",     "nfet", 0.42,  0.5,    1, "senseh",   "sns",      "vss",   "vss", "core",   "na",  10),
    ("XMSR",     "nfet", 1,     0.5,    1, "senseh",   "schb",     "sr_x",  "vss", "core",   "na",  11),
    ("XMQN1",    "nfet", 12,    0.5,    3, "mq_g",     "senseh",   "mq_x",  "vss", "core",   "na",  12),
    ("XMFN2",    "nfet", 2,     0.5,    1, "foot_en",  "schb",     "vss",   "vss", "core",   "na",  13),
    ("XMFOOT",   "nfet", 12,    0.5,    3, "foot",     "foot_en",  "vss",   "vss", "core",   "na",  14),
    ("XMQN2",    "nfet", 16,    0.5,    4, "mq_x",     "foot_en",  "vss",   "vss", "core",   "na",  15),
    ("XMS2",     "nfet", 0.42,  0.5,    1, "s_x",      "foot_en",  "rest",  "vss", "core",   "na",  16),
    ("XMT",      "nvt",  0.42,  0.9,    1, "rest",     "rest",     "vss",   "vss", "core",   "na",  17),

    ("XMGN0",    "nfet", 2,     0.5,    1, "sch_intb", "sch_int",  "vss",   "vss", "core",   "nb",   0),
    ("XMGN1",    "nfet", 2,     0.5,    1, "rg_x",     "sch_intb", "vss",   "vss", "core",   "nb",   1),
    ("XMGN2",    "nfet", 2,     0.5,    1, "rg_b",     "dly",      "rg_x",  "vss", "core",   "nb",   2),
    ("XMD1N",    "nfet", 1.5,   0.5,    1, "drv1",     "rg_b",     "vss",   "vss", "core",   "nb",   3),
    ("XMD1L",    "nfet", 6,     0.5,    1, "drv1",     "kill",     "vss",   "vss", "core",   "nb",   4),
    ("XMD2N",    "nfet", 3,     0.5,    1, "drv2",     "drv1",     "vss",   "vss", "core",   "nb",   5),
    ("XMD3N",    "nfet", 12,    0.5,    2, "rst",      "drv2",     "vss",   "vss", "core",   "nb",   6),
    ("XMKN4",    "nfet", 0.42,  0.5,    1, "killb",    "kill",     "kn_x",  "vss", "core",   "nb",   7),
    ("XMKN3",    "nfet", 3,     0.5,    1, "killb",    "rst",      "kn_x",  "vss", "core",   "nb",   8),
    ("XMKIN",    "nfet", 1,     0.5,    1, "kill",     "killb",    "vss",   "vss", "core",   "nb",   9),
    ("XMKN2",    "nfet", 3,     0.5,    1, "kn_y",     "cal_b",    "vss",   "vss", "core",   "nb",  10),
    ("XMKN1",    "nfet", 3,     0.5,    1, "kn_x",     "dly",      "kn_y",  "vss", "core",   "nb",  11),
    ("XMKCN",    "nfet", 0.42,  0.5,    1, "cal_b",    "cal33",    "vss",   "vss", "core",   "nb",  12),

    ("XMGP0",    "pfet", 3,     0.5,    1, "sch_intb", "sch_int",  "vdd",   "vdd", "core",   "pb",   0),
    ("XMGP1",    "pfet", 2,     0.5,    1, "rg_b",     "sch_intb", "vdd",   "vdd", "core",   "pb",   1),
    ("XMGP2",    "pfet", 2,     0.5,    1, "rg_b",     "dly",      "vdd",   "vdd", "core",   "pb",   2),
    ("XMD1P",    "pfet", 6,     0.5,    2, "drv1",     "rg_b",     "drv1_p", "vdd", "core",   "pb",   3),
    ("XMD1K",    "pfet", 6,     0.5,    2, "drv1_p",   "kill",     "vdd",   "vdd", "core",   "pb",   4),
    ("XMD2P",    "pfet", 7,     0.5,    2, "drv2",     "drv1",     "vdd",   "vdd", "core",   "pb",   5),
    ("XMD3P",    "pfet", 14,    0.5,    4, "rst",      "drv2",     "vdd",   "vdd", "core",   "pb",   6),
    ("XMKP4",    "pfet", 0.42,  0.5,    1, "kp_x",     "kill",     "vdd",   "vdd", "core",   "pb",   7),
    ("XMKP3",    "pfet", 0.42,  0.5,    1, "killb",    "rst",      "kp_x",  "vdd", "core",   "pb",   8),
    ("XMKIP",    "pfet", 6,     0.6,    2, "kill",     "killb",    "vdd",   "vdd", "core",   "pb",   9),
    ("XMKP1",    "pfet", 1,     0.5,    1, "killb",    "dly",      "vdd",   "vdd", "core",   "pb",  10),
    ("XMKP2",    "pfet", 1,     0.5,    1, "killb",    "cal_b",    "vdd",   "vdd", "core",   "pb",  11),
    ("XMKCP",    "pfet", 0.84,  0.5,    1, "cal_b",    "cal33",    "vdd",   "vdd", "core",   "pb",  12),
]

COLUMNS = ["core"]

CRITICAL = ["sns", "killb", "senseh", "kill", "drv1", "drv2", "anode", "mq_g", "rst", "foot_en", "schb"]
PORTS = ["anode", "sch", "sch_int", "dly", "rst", "cal33", "vdd", "vss"]
RAILS = {"p": "vdd", "n": "vss"}

MODELS = {
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "nvt":  "sky130_fd_pr__nfet_05v0_nvt",
}

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
HVI   = (75, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
HVNTM = (125, 20)
LVTN  = (125, 44)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5)}
PIN   = {MET1: (68, 16), MET2: (69, 16)}

# ------------------------------------------------------------------------------
# Dimensions in nm
# ------------------------------------------------------------------------------
# Source and drain strips are 310 nm wide, 20 nm over the minimum, so that a
# 260 nm first-metal stub on a gate keeps 145 nm from the stubs beside it.

SD          = 310      # source or drain strip between gates
CUT         = 170      # licon and mcon
CUT_PITCH   = 340
MCON_PITCH  = 360
STUB        = 260      # first-metal stub width
STUB_END    = 160      # stub past the centre of its via
GATE_CUT    = 250      # diffusion edge to the gate licon
GATE_END    = 500      # diffusion edge to the end of the gate contact
NPC_NEAR    = 150
NPC_FAR     = 550
ENDCAP      = 130
DEVICE_GAP  = 300
NATIVE_GAP  = 760
TAP_HEIGHT  = 410
DIFF_TO_TAP = 380
TAP_TO_TAP  = 760      # n-tap in the n-well to p-tap
WELL_OVER   = 330
TRACK       = 280
TRACK_PITCH = 420
CROSS_PITCH = 500      # between tracks reached from opposite sides
TRACK_START = 450      # diffusion edge to the first track
MIDDLE_TRACKS = 4
TRACK_GAP   = 600      # between two nets on one track
RISER       = 340
RISER_PITCH = 700
ANODE_PITCH = 1400     # between the anode riser and any other
VIA1_CUT    = 150
VIA2_CUT    = 200
EDGE        = 450      # cell edge to the first diffusion
GATE_STUB_FINGERS = 4  # middle gate stub up to this many fingers, end one above
STRAP_FINGERS = 8      # drain strap inside the row from this many fingers
STRAP_SKIP  = 2        # source contacts left out beside the strap

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

cell = gdstk.Cell("duiq_core")


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                             (max(x0, x1) / 1000, max(y0, y1) / 1000),
                             layer=layer[0], datatype=layer[1]))


def centred(layer, x, y, width, height):
    box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def cuts(start, stop, pitch):
    count = max(1, (stop - start - CUT) // pitch + 1)
    first = (start + stop) // 10 * 5 - (count - 1) * pitch // 2
    return [first + i * pitch for i in range(count)]


def nm(value):
    result = round(value * 1000)
    if result % 5:
        sys.exit(f"{value} um is off the 5 nm grid")
    return result


# ------------------------------------------------------------------------------
# Placement along each row
# ------------------------------------------------------------------------------

row_kind = {name: kind for name, kind, _ in ROWS}
side = {name: 1 if faces == "up" else -1 for name, _, faces in ROWS}
rows = {name: [] for name, _, _ in ROWS}
for name, kind, w, l, nf, drain, gate, source, bulk, column, row, order in DEVICES:
    if (kind == "pfet") != (row_kind[row] == "p"):
        sys.exit(f"{name}: wrong row type")
    if bulk != RAILS[row_kind[row]]:
        sys.exit(f"{name}: bulk {bulk} is not the rail of row {row}")
    if nm(w / nf) < 420:
        sys.exit(f"{name}: fingers under 0.42 um")
    rows[row].append(dict(name=name, kind=kind, w=w, l=nm(l), nf=nf,
                          finger=nm(w / nf), drain=drain, gate=gate,
                          source=source, column=COLUMNS.index(column), order=order))
for row in rows.values():
    row.sort(key=lambda device: (device["column"], device["order"]))


def strips(device, mirrored):
    even, odd = ("drain", "source") if mirrored else ("source", "drain")
    return [device[even if j % 2 == 0 else odd] for j in range(device["nf"] + 1)]


# A device shares its first strip with the last strip of its left neighbour
# where both carry the same net and have the same finger height. Native and
# thick-oxide devices never share, to keep the threshold implant off the
# neighbour's gate. Either device may be mirrored to find a shared net.
# Every column starts at one x in all rows, and nothing is shared across it.
ends = {key: (EDGE, None) for key in rows}
for column in range(len(COLUMNS)):
    start = max(x for x, _ in ends.values())
    for key, row in rows.items():
        x, last = ends[key]
        members = [device for device in row if device["column"] == column]
        if not members:
            continue
        if last:
            x = start
            if members[0]["kind"] == "nvt" or last["kind"] == "nvt":
                x = max(x, last["x"] + last["length"] + NATIVE_GAP)
        last = None
        for device in members:
            device["length"] = device["nf"] * device["l"] + (device["nf"] + 1) * SD
            device["shared"] = False
            device["nets"] = strips(device, False)
            alike = last and (last["kind"] == "nvt") == (device["kind"] == "nvt") and last["finger"] == device["finger"]
            if alike:
                for last_turn in ([False] if last["shared"] else [False, True]):
                    for mirrored in (False, True):
                        left = strips(last, last["mirrored"] ^ last_turn)
                        if not device["shared"] and left[-1] == strips(device, mirrored)[0]:
                            last["mirrored"] ^= last_turn
                            last["nets"] = left
                            device.update(nets=strips(device, mirrored), shared=True, mirrored=mirrored)
            device.setdefault("mirrored", False)
            if device["shared"]:
                x -= DEVICE_GAP + SD
            elif last and (device["kind"] == "nvt" or last["kind"] == "nvt"):
                x += NATIVE_GAP - DEVICE_GAP
            device["x"] = x
            x += device["length"] + DEVICE_GAP
            last = device
        ends[key] = (x, last)

for row in rows.values():
    for left, right in zip(row, row[1:]):
        left["right_shared"] = right["shared"]

height = {key: max(device["finger"] for device in row) for key, row in rows.items()}
width = max(row[-1]["x"] + row[-1]["length"] for row in rows.values()) + EDGE

# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------
# Each stub is (net, x, reach), where reach is how far its far end lies from
# the channel edge of the row, into the row, so that the stub covers every
# contact of its strip. Strips on the row's own rail run in local
# interconnect straight to the tap behind the row and carry no first metal,
# except on a strapped device, whose source current needs a first-metal stub.

stubs = {key: [] for key in rows}
rail_stubs = {key: [] for key in rows}

for key, row in rows.items():
    for device in row:
        x0, finger, l, nf = device["x"], device["finger"], device["l"], device["nf"]
        device["gates"] = [x0 + SD + i * (l + SD) + l // 2 for i in range(nf)]
        # The gate bar carries a wide device's gate to a single stub at its
        # right end, next to the gate stack and the reset driver, to keep the
        # quench gate and rst tracks off the anode.
        if nf <= GATE_STUB_FINGERS:
            device["gate_stubs"] = [device["gates"][nf // 2]]
        else:
            device["gate_stubs"] = [device["gates"][-1]]
        for middle in device["gate_stubs"]:
            stubs[key].append((device["gate"], middle, -(GATE_CUT - 60)))

        # A wide device on its rail joins its drain strips with a first-metal
        # strap along the channel edge of the row, and the source strips give
        # up their contacts beside it. One stub then leaves the first drain
        # strip for the channel, instead of a stub beside every source strip.
        strapped = nf >= STRAP_FINGERS and device["source"] == RAILS[row_kind[key]]
        device["strap"] = None
        device["strips"] = []
        for j, net in enumerate(device["nets"]):
            middle = x0 + j * (l + SD) + SD // 2
            if j == 0 and device["shared"]:
                continue
            licons = cuts(60, finger - 60, CUT_PITCH)
            bottom, top = licons[0] - 170, licons[-1] + 170
            mcons = cuts(bottom, top, MCON_PITCH)
            if strapped:
                mcons = mcons[STRAP_SKIP:] if net == device["source"] else mcons[:1]
            elif net == RAILS[row_kind[key]]:
                mcons = []
            device["strips"].append((middle, licons, (bottom, top), mcons))
            if net == RAILS[row_kind[key]]:
                rail_stubs[key].append((middle, mcons[0] - 145 if mcons else bottom, MET1 if mcons else LI))
            elif strapped:
                if device["strap"] is None:
                    stubs[key].append((net, middle, mcons[0] + 145))
                    device["strap"] = [middle, middle, mcons[0]]
                device["strap"][1] = middle
            else:
                stubs[key].append((net, middle, mcons[-1] + 145))

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# A channel lies between two rows that face each other. Nets reached from one
# side only keep to that side's half. A net reached from both sides gets a
# track in the middle band, where a stub from below must never pass a stub
# from above at the same x, so the band is ordered to keep every such pair
# apart and a net that cannot be placed keeps one track in each half.

names = [name for name, _, _ in ROWS]
channels = []
for lower, upper in zip(names, names[1:]):
    if side[lower] == 1 and side[upper] == -1:
        channels.append((lower, upper))


def net_xs(key, net):
    return [x for name, x, _ in stubs[key] if name == net] if key else []


def near(xs, others):
    return any(abs(a - b) < STUB + 140 for a in xs for b in others)


def pack(nets, spans, after=None):
    order = nets if after is not None else sorted(nets, key=lambda net: spans[net][0])
    ends, index = [], {}
    for net in order:
        left, right = spans[net]
        floor = max([index[other] + 1 for other in (after or {}).get(net, [])], default=0)
        for track in range(floor, len(ends) + 1):
            if track == len(ends):
                ends.append([])
            if all(right + TRACK_GAP <= start or end + TRACK_GAP <= left for start, end in ends[track]):
                break
        ends[track].append((left, right))
        index[net] = track
    return index, len(ends)


def crossing_order(lower, upper, nets):
    """Bottom-up order of a middle band, or None where stubs would cross."""
    order, pending = [], list(nets)
    while pending:
        for candidate in pending:
            if not any(near(net_xs(lower, other), net_xs(upper, candidate))
                       for other in pending if other != candidate):
                break
        else:
            return None
        order.append(candidate)
        pending.remove(candidate)
    return order


def after_of(lower, upper, order):
    return {net: [other for other in order[:i] if near(net_xs(lower, other), net_xs(upper, net))]
            for i, net in enumerate(order)}


def stub_spans(lower, upper, nets, extra=None):
    result = {}
    for net in nets:
        xs = net_xs(lower, net) + net_xs(upper, net) + ([extra[net]] if extra and net in extra else [])
        result[net] = (min(xs) - 200, max(xs) + 200)
    return result


# Nets reached from both sides join the middle band while it stays within
# MIDDLE_TRACKS tracks, the critical nets first. The rest are split and joined
# by a riser.
bands = {}
for lower, upper in channels:
    below = {net for net, _, _ in stubs[lower]}
    above = {net for net, _, _ in stubs[upper]}
    both = sorted(sorted(below & above), key=lambda net: (net not in CRITICAL, CRITICAL.index(net) if net in CRITICAL else 0,
                                                 -len(net_xs(lower, net) + net_xs(upper, net))))
    middle = []
    for net in both:
        order = crossing_order(lower, upper, middle + [net])
        if order is None:
            continue
        _, count = pack(order, stub_spans(lower, upper, order), after_of(lower, upper, order))
        if count <= MIDDLE_TRACKS:
            middle = order
    bands[lower, upper] = dict(
        lower=sorted(below - set(middle)),
        middle=middle,
        upper=sorted(above - set(middle)),
    )

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------
# A net in more than one channel band, or in a band and on a rail, gets one
# third-metal riser across the rows. Risers whose spans overlap keep a pitch.

places = {}
for (lower, upper), band in bands.items():
    for part in ("lower", "middle", "upper"):
        for net in band[part]:
            places.setdefault(net, []).append(((lower, upper), part))

rail_rows = {}
for key in rows:
    rail_rows.setdefault(RAILS[row_kind[key]], []).append(key)

wanted = []
for net in sorted(set(places) | {"vdd", "vss"}):
    count = len(places.get(net, [])) + (1 if net in rail_rows else 0)
    if net == "vdd" or count > 1:
        xs = sorted(x for key in rows for name, x, _ in stubs[key] if name == net)
        wanted.append((xs[len(xs) // 2] if xs else width // 2, net))
wanted.sort()

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

edge = {}
rail_y = {}
taps = []
wells = []
track_y = {}
risers = {}


def spans_for(key, nets):
    return stub_spans(key[0], key[1], nets, risers)


# Risers need x before the tracks are packed, so they are placed first, each
# as near its stubs as the others allow.
# The anode riser keeps a wider pitch, so that it runs beside no supply riser
# over the full height of the cell.
def pitch(net, other):
    return ANODE_PITCH if "anode" in (net, other) else RISER_PITCH


placed = []
for preferred, net in wanted:
    x = preferred
    for step in range(0, 200):
        for candidate in (preferred + step * 50, preferred - step * 50):
            if EDGE <= candidate <= width - EDGE and all(abs(candidate - other) >= pitch(net, name) for other, name in placed):
                x = candidate
                break
        else:
            continue
        break
    else:
        sys.exit(f"no room for the riser of {net}")
    placed.append((x, net))
    risers[net] = x

packed = {}
for key, band in bands.items():
    lower_index, lower_count = pack(band["lower"], spans_for(key, band["lower"]))
    upper_index, upper_count = pack(band["upper"], spans_for(key, band["upper"]))
    after = after_of(key[0], key[1], band["middle"])
    middle_index, middle_count = pack(band["middle"], spans_for(key, band["middle"]), after)
    packed[key] = (lower_index, lower_count, middle_index, middle_count, upper_index, upper_count)


def channel_height(key):
    lower_index, lower_count, middle_index, middle_count, upper_index, upper_count = packed[key]
    heights = []
    if lower_count:
        heights.append((lower_count - 1) * TRACK_PITCH)
    if middle_count:
        heights.append((middle_count - 1) * CROSS_PITCH)
    if upper_count:
        heights.append((upper_count - 1) * TRACK_PITCH)
    return 2 * TRACK_START + sum(heights) + CROSS_PITCH * (len(heights) - 1)


def place_tracks(key, start):
    lower_index, lower_count, middle_index, middle_count, upper_index, upper_count = packed[key]
    y = start + TRACK_START
    for net, track in lower_index.items():
        track_y[key, "lower", net] = y + track * TRACK_PITCH
    if lower_count:
        y += (lower_count - 1) * TRACK_PITCH + CROSS_PITCH
    for net, track in middle_index.items():
        track_y[key, "middle", net] = y + track * CROSS_PITCH
    if middle_count:
        y += (middle_count - 1) * CROSS_PITCH + CROSS_PITCH
    top = y + (upper_count - 1) * TRACK_PITCH if upper_count else y - CROSS_PITCH
    for net, track in upper_index.items():
        track_y[key, "upper", net] = top - track * TRACK_PITCH
    return top + TRACK_START


def add_tap(kind, bottom):
    taps.append((kind, bottom))
    rail_y.setdefault(RAILS[kind], []).append(bottom + TAP_HEIGHT // 2)
    return bottom + TAP_HEIGHT


# ------------------------------------------------------------------------------
# Vertical stack
# ------------------------------------------------------------------------------

if side[names[0]] != 1 or side[names[-1]] != -1:
    sys.exit("the bottom row must face up and the top row down")
y = WELL_OVER if row_kind[names[0]] == "p" else 200
y = add_tap(row_kind[names[0]], y) + DIFF_TO_TAP

for index, name in enumerate(names):
    if side[name] == 1:
        edge[name] = y + height[name]
        y = edge[name]
    else:
        edge[name] = y
        y += height[name]

    following = names[index + 1] if index + 1 < len(names) else None
    if side[name] == 1:
        y = place_tracks((name, following), y)
    elif following is not None:
        kind, next_kind = row_kind[name], row_kind[following]
        y = add_tap(kind, y + DIFF_TO_TAP)
        if next_kind != kind:
            y = add_tap(next_kind, y + TAP_TO_TAP)
        y += DIFF_TO_TAP
    else:
        y = add_tap(row_kind[name], y + DIFF_TO_TAP) + (WELL_OVER if row_kind[name] == "p" else 200)

cell_top = y

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

for key, row in rows.items():
    e, s = edge[key], side[key]
    for device in row:
        x0, finger, l, nf = device["x"], device["finger"], device["l"], device["nf"]
        far = e - s * finger
        box(DIFF, x0, e, x0 + device["length"], far)

        # Gates, contacted on the channel side. A first-interconnect bar joins
        # the gate contacts of a device, so that only one or two first-metal
        # stubs run beside the drain stubs into the channel.
        for middle in device["gates"]:
            left = middle - l // 2
            box(POLY, left, far - s * ENDCAP, left + l, e + s * GATE_END)
            centred(LICON, middle, e + s * (GATE_CUT + CUT // 2), CUT, CUT)
            box(LI, middle - CUT // 2, e + s * (GATE_CUT - 85), middle + CUT // 2, e + s * (GATE_CUT + CUT + 85))
            if middle in device["gate_stubs"]:
                centred(MCON, middle, e + s * (GATE_CUT + CUT // 2), CUT, CUT)
        box(LI, device["gates"][0] - CUT // 2, e + s * (GATE_CUT + CUT + 85 - CUT),
            device["gates"][-1] + CUT // 2, e + s * (GATE_CUT + CUT + 85))
        box(NPC, x0 + SD, e + s * NPC_NEAR, x0 + device["length"] - SD, e + s * NPC_FAR)

        # Source and drain strips, measured from the channel edge
        for middle, licons, (bottom, top), mcons in device["strips"]:
            for depth in licons:
                centred(LICON, middle, e - s * depth, CUT, CUT)
            box(LI, middle - CUT // 2, e - s * bottom, middle + CUT // 2, e - s * top)
            for depth in mcons:
                centred(MCON, middle, e - s * depth, CUT, CUT)

        # Junctions follow Magic's extraction: the whole perimeter of each
        # strip, gate edges included, with a shared strip split in two.
        area = {"source": 0, "drain": 0}
        perimeter = {"source": 0, "drain": 0}
        for j, net in enumerate(device["nets"]):
            terminal = "source" if net == device["source"] else "drain"
            share = 2 if (j == 0 and device["shared"]) or (j == nf and device.get("right_shared")) else 1
            area[terminal] += SD * finger / share
            perimeter[terminal] += 2 * (SD + finger) / share
        device["junction"] = (area, perimeter)

        if device["strap"]:
            first, last, depth = device["strap"]
            box(MET1, first - STUB // 2, e - s * (depth - 145), last + STUB // 2, e - s * (depth + 145))

        # Native devices carry their own threshold implant
        if device["kind"] == "nvt":
            box(LVTN, x0 - 180, e + 180 * s, x0 + device["length"] + 180, far - 180 * s)

# ------------------------------------------------------------------------------
# Wells, implants and rails
# ------------------------------------------------------------------------------

left_edge, right_edge = EDGE, width - EDGE
for key in rows:
    e, s = edge[key], side[key]
    far = e - s * height[key]
    low, high = min(e, far), max(e, far)
    # Implant reaches half way to the rail, and 125 nm past the channel edge
    if s == 1:
        low -= DIFF_TO_TAP // 2
        high += 125
    else:
        high += DIFF_TO_TAP // 2
        low -= 125
    implant = PSDM if row_kind[key] == "p" else NSDM
    box(implant, left_edge - 125, low, right_edge + 125, high)
    if row_kind[key] == "p":
        wells.append((min(e, far) - WELL_OVER, max(e, far) + WELL_OVER))
    else:
        box(HVNTM, rows[key][0]["x"] - 185, min(e, far) - 185,
            rows[key][-1]["x"] + rows[key][-1]["length"] + 185, max(e, far) + 185)

for kind, bottom in taps:
    top = bottom + TAP_HEIGHT
    box(TAP, left_edge, bottom, right_edge, top)
    for x in cuts(left_edge + 60, right_edge - 60, CUT_PITCH):
        centred(LICON, x, bottom + TAP_HEIGHT // 2, CUT, CUT)
    box(LI, left_edge, bottom, right_edge, top)
    for x in cuts(left_edge + 60, right_edge - 60, MCON_PITCH):
        centred(MCON, x, bottom + TAP_HEIGHT // 2, CUT, CUT)
    box(MET1, left_edge, bottom - 35, right_edge, top + 35)
    implant = NSDM if kind == "p" else PSDM
    box(implant, left_edge - 125, bottom - DIFF_TO_TAP // 2, right_edge + 125, top + DIFF_TO_TAP // 2)
    if kind == "p":
        wells.append((bottom - WELL_OVER, top + WELL_OVER))

# Wells that touch or nearly touch are drawn as one
wells.sort()
merged = []
for low, high in wells:
    if merged and low <= merged[-1][1] + 100:
        merged[-1] = (merged[-1][0], max(merged[-1][1], high))
    else:
        merged.append((low, high))
for low, high in merged:
    box(NWELL, left_edge - WELL_OVER, low, right_edge + WELL_OVER, high)

for key in rows:
    rail = RAILS[row_kind[key]]
    e, s = edge[key], side[key]
    target = min(rail_y[rail], key=lambda y: abs(y - (e - s * height[key])))
    for middle, depth, layer in rail_stubs[key]:
        half = STUB // 2 if layer == MET1 else CUT // 2
        box(layer, middle - half, e - s * depth, middle + half, target)

# ------------------------------------------------------------------------------
# Tracks and stubs
# ------------------------------------------------------------------------------

vias = []
for key, band in bands.items():
    spans = spans_for(key, band["lower"] + band["middle"] + band["upper"])
    for part in ("lower", "middle", "upper"):
        for net in band[part]:
            y = track_y[key, part, net]
            left, right = spans[net]
            box(MET2, left, y - TRACK // 2, right, y + TRACK // 2)
    for row_key, from_side in ((key[0], "lower"), (key[1], "upper")):
        if row_key is None:
            continue
        e, s = edge[row_key], side[row_key]
        for net, x, reach in stubs[row_key]:
            part = "middle" if net in band["middle"] else from_side
            y = track_y[key, part, net]
            box(MET1, x - STUB // 2, e - s * reach, x + STUB // 2, y + s * STUB_END)
            # Stubs of one net that meet from both sides share one cut
            if not any(other_y == y and abs(other_x - x) < VIA1_CUT + 170 for other_x, other_y in vias):
                centred(VIA1, x, y, VIA1_CUT, VIA1_CUT)
                vias.append((x, y))

for net, x in risers.items():
    ys = [y for (key, part, name), y in track_y.items() if name == net]
    for y in ys:
        centred(VIA2, x, y, VIA2_CUT, VIA2_CUT)
    for y in rail_y.get(net, []):
        centred(VIA1, x, y, VIA1_CUT, VIA1_CUT)
        centred(MET2, x, y, 320, 370)
        centred(VIA2, x, y, VIA2_CUT, VIA2_CUT)
        ys.append(y)
    box(MET3, x - RISER // 2, min(ys) - 165, x + RISER // 2, max(ys) + 165)

# ------------------------------------------------------------------------------
# Ports, marker and boundary
# ------------------------------------------------------------------------------

box(HVI, 0, 0, width, cell_top)
box(BOUNDARY, 0, 0, width, cell_top)
for net in PORTS:
    if net in rail_y:
        layer, x, y = MET1, left_edge + 300, rail_y[net][0]
    else:
        (key, part, _), y = next(item for item in track_y.items() if item[0][2] == net)
        layer = MET2
        x = spans_for(key, [net])[net][0] + 100
    centred(PIN[layer], x, y, 140, 140)
    cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/duiq_core.gds")
out.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library("duiq_core", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(out)

area_um2 = width * cell_top / 1e6
print(f"duiq_core: {width / 1000:.2f} x {cell_top / 1000:.2f} um = {area_um2:.1f} um2, written to {out}")
for key in rows:
    row = rows[key]
    print(f"  row {key}: {(row[-1]['x'] + row[-1]['length'] - EDGE) / 1000:.2f} um long, {height[key] / 1000:.2f} um high")
print()
print(f"{'device':10s} {'model':30s} {'w':>6s} {'l':>5s} {'nf':>3s} {'ad':>7s} {'as':>7s} {'pd':>7s} {'ps':>7s}")
for key in rows:
    for device in rows[key]:
        area, perimeter = device["junction"]
        print(f"{device['name']:10s} {MODELS[device['kind']]:30s} {device['w']:6g} {device['l'] / 1000:5g} "
              f"{device['nf']:3d} {area['drain'] / 1e6:7.3f} {area['source'] / 1e6:7.3f} "
              f"{perimeter['drain'] / 1000:7.2f} {perimeter['source'] / 1000:7.2f}")
