# Layout of prereference, written to the GDS named by -rd output=...
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from primitives import Drawing  # noqa: E402

drawing = Drawing("prereference")
box, place = drawing.box, drawing.place
METAL = {level: drawing.metal(level) for level in range(1, 6)}
PSD, NSD = drawing.layer("psd"), drawing.layer("nsd")
SALBLOCK, EXTBLOCK = drawing.layer("salblock"), drawing.layer("extblock")
NWELL, THICKOX = drawing.layer("nwell"), drawing.layer("thickox")
POLY, CONT = drawing.layer("poly"), drawing.layer("cont")
TOPVIA1, TOPMETAL1 = drawing.layer("topvia1"), drawing.layer("topmetal1")

TRACK_PITCH = 0.8
WIRE = 0.3


def via(level, x, y):
    drawing.via(level, level + 1, x, y)


def vwire(metal, x, y1, y2, width=WIRE):
    drawing.wire(metal, x, y1, x, y2, width)


def hwire(metal, y, x1, x2, width=WIRE):
    drawing.wire(metal, x1, y, x2, y, width)


# Drops on Metal2 (Metal4 from the capacitors) to a net's Metal3 track in a channel,
# and Metal4 trunks that join the tracks of one net across channels
channels = {}
drops = []
wells = []


def channel(name, nets, y_first, step):
    channels[name] = {net: y_first + step * index for index, net in enumerate(nets)}
    return y_first + step * (len(nets) - 1)


def drop(channel_name, net, x, y, metal=2):
    drops.append((channel_name, net, x, y, metal))


def unit(kind, w, l, x, y):
    """An upright MOS with its gate pad at the top; w = 0.3 gets its pad 0.1 um further out."""
    if w >= 0.5:
        return drawing.mos(kind, w, l, x, y, "top")
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x + w, y, 90)
    bottom = (x + w / 2, y + 0.15)
    top = (x + w / 2, y + l + 0.53)
    for tx, ty in (bottom, top):
        via(1, tx, ty)
    gate_x, gate_y = x - 0.55, y + 0.14 + l
    box(POLY, x - 0.75, gate_y - 0.2, x, gate_y + 0.2)
    box(CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    via(1, gate_x, gate_y)
    return {"bottom": bottom, "top": top, "gate": (gate_x, gate_y),
            "box": (x - 0.75, y, x + w, y + l + 0.68)}


def tap(kind, x1, x2, y):
    place(kind, {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
    via(1, x1 + 0.6, y + 0.5)
    return (x1 + 0.6, y + 0.5)


# A row of units given as (w, l, bottom net, top net, gate net), with tap strips
def mos_row(kind, units, x0, y0, taps, channel_below, channel_above):
    placed = []
    x = x0
    for w, l, bottom_net, top_net, gate_net in units:
        if w < 0.5:
            x += 0.1
        placed.append(unit(kind, w, l, x, y0))
        drop(channel_below, bottom_net, *placed[-1]["bottom"])
        drop(channel_above, top_net, *placed[-1]["top"])
        drop(channel_above, gate_net, *placed[-1]["gate"])
        x += w + (1.6 if w < 0.5 else 2.0)
    x_left = min(u["box"][0] for u in placed)
    x_right = max(u["box"][2] for u in placed)
    y_top = max(u["box"][3] for u in placed)

    tap_kind = "ntap1" if kind == "pmosHV" else "ptap1"
    tap_left = x_left - 1.8
    tap_edges = []
    if "bottom" in taps:
        drop(channel_below, taps["bottom"], *tap(tap_kind, tap_left, x_right + 0.5, y0 - 2.2))
        tap_edges.append(y0 - 2.2)
    if "top" in taps:
        drop(channel_above, taps["top"], *tap(tap_kind, tap_left, x_right + 0.5, y_top + 1.2))
        tap_edges.append(y_top + 2.2)

    box(THICKOX, x_left - 0.4, y0 - 0.7, x_right + 0.7, y_top + 0.7)
    if kind == "pmosHV":
        # A third tie at the right end, because long units reach past 20 um from the strips
        if y_top - y0 > 18:
            drawing.tap_strip("ntap1", x_right + 1.2, y0 - 0.8, x_right + 2.2, y_top + 0.8)
            via(1, x_right + 1.7, y0 - 0.3)
            drop(channel_below, "VDD", x_right + 1.7, y0 - 0.3)
        box(PSD, x_left - 0.2, y0 - 0.18, x_right + 0.4, y_top + 0.18)
        well = (tap_left - 0.8, min([y0] + tap_edges) - 0.8, x_right + 3.0, max([y_top] + tap_edges) + 0.8)
        box(NWELL, *well)
        wells.append(well)
    return y_top

# Resistor array
# Each string is one serpentine of straight units, the strings side by side between two
# dummies: VTOP to VPRE (XRV1, XRV2), VPRE to VSS (XRV3 to XRV8), NDEG to VSS (XRD1, XRD2),
# all in 212 um units, five to each 1060 um resistor, then ISENSE to VSS (XRS1 to XRS6) in
# 200 um units, nine to each 1800 um resistor. Both ends of every string come out at the bottom.
R_PITCH = 1.2
DIVIDER_UNIT = 212.0
SENSE_UNIT = 200.0
R_HEAD = -0.28
strings = [("VTOP", "VSS", 40, DIVIDER_UNIT), ("NDEG", "VSS", 10, DIVIDER_UNIT),
           ("ISENSE", "VSS", 54, SENSE_UNIT)]
lengths = [DIVIDER_UNIT]
for first_net, last_net, count, length in strings:
    lengths += [length] * count
lengths.append(SENSE_UNIT)


def r_center(index):
    return index * R_PITCH + 0.25


for index, length in enumerate(lengths):
    place("rhigh", {"w": "0.5u", "l": f"{length}u", "b": 0}, index * R_PITCH, 0)

# One implant and block shape over the array, because the units sit closer than the
# spacing rules of their own pSD, nSD, EXTBlock and SalBlock
sense_first = 1 + 40 + 10
divider_right = (sense_first - 1) * R_PITCH + 0.5
array_right = (len(lengths) - 1) * R_PITCH + 0.5
for layer_index in (PSD, NSD, EXTBLOCK):
    box(layer_index, -0.18, -0.61, divider_right + 0.18, DIVIDER_UNIT + 0.61)
    box(layer_index, divider_right, -0.61, array_right + 0.18, SENSE_UNIT + 0.61)
box(SALBLOCK, -0.2, 0, divider_right + 0.2, DIVIDER_UNIT)
box(SALBLOCK, divider_right, 0, array_right + 0.2, SENSE_UNIT)

# Units joined on Metal1 at alternating ends, VPRE taken between the tenth and eleventh
terminals = []
first = 1
for first_net, last_net, count, length in strings:
    for step in range(count - 1):
        y = length + 0.28 if step % 2 == 0 else R_HEAD
        hwire(1, y, r_center(first + step), r_center(first + step + 1), 0.26)
    terminals += [(first, first_net), (first + count - 1, last_net)]
    first += count
terminals.append((1 + 9, "VPRE"))

# Dummies: both heads joined on Metal2 and taken to VSS
for index in (0, len(lengths) - 1):
    via(1, r_center(index), R_HEAD)
    via(1, r_center(index), lengths[index] + 0.28)
    vwire(2, r_center(index), R_HEAD, lengths[index] + 0.28)
    terminals.append((index, "VSS"))

# Capacitors over the array: MIM top plates through a TopMetal1 tab and a Metal5 pad to a
# Metal4 drop, the VSS bottom plates of a column joined by a Metal5 spine on its left
CAP_GAP = 4.0
CAP_BOTTOM = 4.0
cap_columns = [
    (3.0, [(35, "VPRE", "VSS"), (20, "VDD", "VSS")]),
    (43.0, [(8, "STARTN", "VSS"), (8, "ABOVE", "VSS"), (8, "CORE_OKB", "VSS"), (8, "NAND", "VSS"),
            (8, "STARTING", "VDD")]),
    (55.0, [(8, "RUN", "VSS"), (8, "KICKS", "VSS"), (8, "HYS", "VSS"), (8, "DS1", "VSS"),
            (8, "DS2", "VSS")]),
    (67.0, [(8, "DS3", "VSS"), (8, "BELOW", "VSS"), (8, "ABOVED", "VSS"), (8, "BELOWD", "VSS"),
            (8, "KICKENB", "VSS")]),
    (79.0, [(3, "DET", "VSS"), (3, "ABOVEDS", "VSS"), (8, "KNAND", "VSS"), (8, "KICKEN", "VSS")]),
]
for x, caps in cap_columns:
    y = CAP_BOTTOM
    spine_top = y
    for number, (size, top_net, bottom_net) in enumerate(caps):
        place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
        tab_x, tab_y = x + 1.5 + number, y - 1.25
        box(TOPMETAL1, tab_x - 0.82, tab_y - 0.82, tab_x + 0.82, y + 1.5)
        box(TOPVIA1, tab_x - 0.21, tab_y - 0.21, tab_x + 0.21, tab_y + 0.21)
        box(METAL[5], tab_x - 0.35, tab_y - 0.35, tab_x + 0.35, tab_y + 0.35)
        via(4, tab_x, tab_y)
        drop("array", top_net, tab_x, tab_y, 4)
        if bottom_net == "VSS":
            spine_top = y + size
        else:
            via(4, x - 0.3, y + size / 2)
            drop("array", bottom_net, x - 0.3, y + size / 2, 4)
        y += size + CAP_GAP
    box(METAL[5], x - 1.6, CAP_BOTTOM - 0.6, x - 0.5, spine_top + 0.6)
    via(4, x - 1.1, CAP_BOTTOM)
    drop("array", "VSS", x - 1.1, CAP_BOTTOM, 4)

array_nets = ["VSS", "VDD", "VTOP", "VPRE", "NDEG", "ISENSE"] + [
    net for x, caps in cap_columns for size, net, bottom in caps if net not in ("VPRE", "VDD")]
channel("array", array_nets, -2.0, -TRACK_PITCH)
for index, net in terminals:
    y = channels["array"][net]
    vwire(1, r_center(index), R_HEAD, y)
    via(1, r_center(index), y)
    drop("array", net, r_center(index), y)

# XNV beside the array, 100 um long
X_LONG = array_right + 3.5
y_top = mos_row("nmosHV", [(0.5, 100, "VSS", "VTOP", "VTOP")], X_LONG, 4.0, {"bottom": "VSS"},
                "array", "long")
channel("long", ["VTOP"], y_top + 2.0, TRACK_PITCH)

# Transistor rows, each unit as (w, l, source net, drain net, gate net)
MULTIPLIER = [(1, 10, "NDEG", "PBIAS", "NREF")] * 4 + [(1, 10, "VSS", "NREF", "NREF")] + [
    (1, 10, "NDEG", "PBIAS", "NREF")] * 4
DUMMY = (1, 10, "VSS", "VSS", "VSS")
rows = [
    ("nmosHV", [DUMMY] + MULTIPLIER + [DUMMY], {"bottom": "VSS"}),
    ("nmosHV", [(1, 10, "VSS", "NBIAS", "NBIAS"), (1, 10, "VSS", "STARTING", "NBIAS")]
     + [(1, 10, "KICKS", "KICKR", "NBIAS")] * 8 + [(1, 1, "VSS", "KICKS", "KICKEN")],
     {"bottom": "VSS"}),
    ("nmosHV", [(0.3, 10, "VSS", "RUN", "STARTING"), (0.3, 10, "VSS", "DS3", "ISENSE"),
                (0.3, 10, "DS3", "DS2", "ISENSE"), (0.3, 10, "DS2", "DS1", "ISENSE"),
                (0.3, 10, "DS1", "DET", "ISENSE"), (0.3, 10, "VSS", "ABOVE", "DET"),
                (0.3, 10, "VSS", "BELOWD", "ABOVED"), (0.3, 1, "VSS", "BELOW", "ABOVE"),
                (0.3, 1, "VSS", "ABOVED", "BELOW"), (0.3, 1, "VSS", "NAND", "RUN"),
                (0.3, 1, "NAND", "CORE_OKB", "ABOVED"), (0.3, 1, "VSS", "CORE_OK", "CORE_OKB"),
                (0.3, 1, "VSS", "KNAND", "RUN"), (0.3, 1, "KNAND", "KICKENB", "BELOWD"),
                (0.3, 1, "VSS", "KICKEN", "KICKENB")],
     {"bottom": "VSS"}),
    ("pmosHV", [(1, 10, "VDD", "PBIAS", "PBIAS"), (1, 10, "VDD", "NREF", "PBIAS")]
     + [(1, 10, "VDD", "VTOP", "PBIAS")] * 4 + [(1, 10, "VDD", "NBIAS", "PBIAS")],
     {"bottom": "VDD"}),
    ("pmosHV", [(1, 10, "VDD", "DET", "PBIAS"), (1, 10, "VDD", "ABOVEDS", "PBIAS"),
                (4, 10, "VDD", "STARTN", "PBIAS"), (1.2, 10, "VDD", "STARTING", "STARTN"),
                (0.5, 10, "VDD", "HYS", "PBIAS"), (0.3, 10, "VDD", "NREF", "STARTN"),
                (0.3, 10, "VDD", "RUN", "STARTING"), (0.3, 10, "VDD", "ABOVE", "DET"),
                (0.3, 10, "VDD", "BELOWD", "ABOVED")],
     {"bottom": "VDD"}),
    ("pmosHV", [(0.3, 1, "HYS", "DET", "CORE_OK"), (0.3, 1, "VDD", "BELOW", "ABOVE"),
                (0.3, 1, "ABOVEDS", "ABOVED", "BELOW"), (0.3, 1, "VDD", "CORE_OKB", "ABOVED"),
                (0.3, 1, "VDD", "CORE_OKB", "RUN"), (0.3, 1, "VDD", "CORE_OK", "CORE_OKB"),
                (0.3, 1, "VDD", "KICKENB", "BELOWD"), (0.3, 1, "VDD", "KICKENB", "RUN"),
                (0.3, 1, "VDD", "KICKEN", "KICKENB"), (1, 1, "KICKR", "KICK", "KICKENB")]
     + [(0.5, 40, "KICKM", "KICKR", "KICKR")] * 2 + [(0.5, 40, "VDD", "KICKM", "KICKR")] * 2,
     {"bottom": "VDD", "top": "VDD"}),
]


# Channel nets of every row, bottom then top, so that the trunks are known before placing
def row_nets(units, taps):
    below = [u[2] for u in units] + [taps.get("bottom")]
    above = [n for u in units for n in u[3:]] + [taps.get("top")]
    return ([n for n in dict.fromkeys(below) if n], [n for n in dict.fromkeys(above) if n])


row_channels = [row_nets(units, taps) for kind, units, taps in rows]
net_channels = {}
for name, nets in [("array", array_nets), ("long", ["VTOP"])] + [
        (f"{number}{side}", nets) for number, pair in enumerate(row_channels)
        for side, nets in zip("bt", pair)]:
    for net in nets:
        net_channels.setdefault(net, set()).add(name)
TRUNK_NETS = ["VTOP"] + [net for net in net_channels if len(net_channels[net]) > 1 and net != "VTOP"]
X_TRUNK = X_LONG + 3.0
trunk_x = {net: X_TRUNK + index * TRACK_PITCH for index, net in enumerate(TRUNK_NETS)}
X0 = X_TRUNK + len(TRUNK_NETS) * TRACK_PITCH + 3.0

y_last = channels["array"]["VSS"]
for number, ((kind, units, taps), (below, above)) in enumerate(zip(rows, row_channels)):
    y_first = y_last + (1.6 if number == 0 else 3.0)
    y_last = channel(f"{number}b", below, y_first, TRACK_PITCH)
    y_row = y_last + 3.6
    y_top = mos_row(kind, units, X0, y_row, taps, f"{number}b", f"{number}t")
    y_last = channel(f"{number}t", above, y_top + (3.6 if "top" in taps else 1.6), TRACK_PITCH)

# One NWell over the PMOS rows and the channels between them
box(NWELL, min(w[0] for w in wells), wells[0][1], max(w[2] for w in wells), wells[-1][3])

# Drops, tracks and trunks
track_span = {}
for channel_name, net, x, y, metal in drops:
    track_y = channels[channel_name][net]
    if abs(track_y - y) > 1e-6:
        vwire(metal, x, y, track_y)
    if metal == 2:
        via(2, x, track_y)
    else:
        via(3, x, track_y)
    span = track_span.setdefault((channel_name, net), [x, x])
    span[0] = min(span[0], x)
    span[1] = max(span[1], x)

for (channel_name, net), (x1, x2) in track_span.items():
    y = channels[channel_name][net]
    if net in trunk_x:
        x1 = min(x1, trunk_x[net])
        x2 = max(x2, trunk_x[net])
        via(3, trunk_x[net], y)
    hwire(3, y, x1, x2)

for net, x in trunk_x.items():
    ys = [channels[name][net] for name, track in track_span if track == net]
    vwire(4, x, min(ys), max(ys), 0.4)

# Ports on their Metal3 tracks
ports = {"VDD": "3b", "VSS": "array", "VPRE": "array", "NBIAS": "1t", "KICK": "5t",
         "ISENSE": "array", "CORE_OK": "2t"}
for net, channel_name in ports.items():
    drawing.label(3, net, track_span[(channel_name, net)][1], channels[channel_name][net])

drawing.write(output)
