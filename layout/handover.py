# Layout of handover, written to the GDS named by -rd output=...
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from primitives import Drawing  # noqa: E402

drawing = Drawing("handover")
box, place = drawing.box, drawing.place
METAL = {level: drawing.metal(level) for level in range(1, 6)}
PSD, NSD = drawing.layer("psd"), drawing.layer("nsd")
SALBLOCK, EXTBLOCK = drawing.layer("salblock"), drawing.layer("extblock")
NWELL, THICKOX, POLY = drawing.layer("nwell"), drawing.layer("thickox"), drawing.layer("poly")
TOPVIA1, TOPMETAL1 = drawing.layer("topvia1"), drawing.layer("topmetal1")

TRACK_PITCH = 0.8
WIRE = 0.3


def vwire(metal, x, y1, y2, width=WIRE):
    drawing.wire(metal, x, y1, x, y2, width)


def hwire(metal, y, x1, x2, width=WIRE):
    drawing.wire(metal, x1, y, x2, y, width)


# Device lines of the schematic: MOS terminals and sizes, resistor and capacitor nets
def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


devices = {}
schematic = os.path.join(os.path.dirname(__file__), "..", "cells", "handover.spice")
for line in open(schematic):
    fields = line.split("$")[0].split()
    if not fields or not fields[0].startswith("X"):
        continue
    params = {key: value(text) for key, text in (f.split("=") for f in fields if "=" in f)}
    nets = [f for f in fields[1:] if "=" not in f]
    devices[fields[0]] = {"nets": nets[:-1], "model": nets[-1], **params}

# Routing bookkeeping: drops on Metal2 from a terminal to its net's Metal3 track in a
# channel, and Metal4 trunks join the tracks of one net across channels.
channels = {}
drops = []


def channel(name, nets, y_first, step):
    channels[name] = {net: y_first + step * index for index, net in enumerate(nets)}
    return y_first + step * (len(nets) - 1)


def drop(channel_name, net, x, y):
    drops.append((channel_name, net, x, y))


# Resistor array
# One row of straight 264 um units at a 1.2 um pitch with a shorted dummy at each end:
# the monitor string as one serpentine of 8 x 17 units, then XRT (25 units) and XRM,
# XRF and XRU (7 units each). Neighbours in a chain are joined on Metal1 at alternating ends.
R_PITCH = 1.2
R_UNIT = 264.0
R_BOTTOM_HEAD = -0.28
R_TOP_HEAD = R_UNIT + 0.28
chains = [("XRV", 136, {0: "VDD", 102: "vdiv", 136: "VSS"}),
          ("XRT", 25, {0: "VTAP", 25: "vfilt"}),
          ("XRM", 7, {0: "VDD", 7: "vmem"}),
          ("XRF", 7, {0: "fref", 7: "fgate"}),
          ("XRU", 7, {0: "uref", 7: "ugate"})]
r_count = 2 + sum(units for _, units, _ in chains)
R_RIGHT = r_count * R_PITCH


def r_center(index):
    return index * R_PITCH + 0.25


for index in range(r_count):
    place("rhigh", {"w": "0.5u", "l": f"{R_UNIT}u", "b": 0}, index * R_PITCH, 0)

# One implant and block shape over the whole array, because the units sit closer
# than the spacing rules of their own pSD, nSD, EXTBlock and SalBlock
last_unit = (r_count - 1) * R_PITCH
for layer_index in (PSD, NSD, EXTBLOCK):
    box(layer_index, -0.18, -0.61, last_unit + 0.68, R_UNIT + 0.61)
box(SALBLOCK, -0.2, 0, last_unit + 0.7, R_UNIT)

terminals = {"bottom": [], "top": []}
first = 1
for name, units, nodes in chains:
    for step in range(1, units):
        y1, y2 = (R_UNIT + 0.15, R_UNIT + 0.41) if step % 2 else (-0.41, -0.15)
        x = (first + step - 1) * R_PITCH
        box(METAL[1], x + 0.02, y1, x + R_PITCH + 0.48, y2)
    for boundary, net in nodes.items():
        index = first if boundary == 0 else first + boundary - 1
        terminals["top" if boundary % 2 else "bottom"].append((index, net))
    first += units

# Dummies: both heads joined on Metal2 and taken to VSS
for index in (0, r_count - 1):
    drawing.via(1, 2, r_center(index), R_BOTTOM_HEAD)
    drawing.via(1, 2, r_center(index), R_TOP_HEAD)
    vwire(2, r_center(index), R_BOTTOM_HEAD, R_TOP_HEAD)
    terminals["bottom"].append((index, "VSS"))

# MIM capacitors over the resistor array, the large ones along its top and the small
# ones along its bottom, both rows against the trunks to shorten their tracks.
# Top plates leave on a TopMetal1 tab at the left, bottom plates
# on a Metal5 strap at the right, and both land on the array's channel past its heads.
CAP_GAP = 3.0
cap_rows = [("top", ["XCT2", "XCM", "XCG", "XCU", "XCV2", "XCV1"]),
            ("bottom", ["XD1C", "XD2C", "XC1", "XC2", "XC6", "XC7", "XAC",
                        "XC3", "XC4", "XC5", "XC9", "XC10"])]
cap_terminals = {"top": [], "bottom": []}
for end, names in cap_rows:
    x = R_RIGHT - 4.0 - sum(devices[name]["w"] + CAP_GAP for name in names)
    for name in names:
        cap = devices[name]
        size = cap["w"]
        cap_y = R_UNIT - 2.0 - size if end == "top" else 2.0
        edge = cap_y + size - 1.0 if end == "top" else cap_y + 1.0
        place("cmim", {"w": f"{size}u", "l": f"{cap['l']}u"}, x, cap_y)
        top_net, bottom_net = cap["nets"]
        cap_terminals[end].append((x + 1.2, top_net, edge, "tab"))
        cap_terminals[end].append((x + size + 0.2, bottom_net,
                                   cap_y + size if end == "top" else cap_y, "strap"))
        x += size + CAP_GAP

for end, head, y_first, step in (("bottom", R_BOTTOM_HEAD, -1.6, -TRACK_PITCH),
                                 ("top", R_TOP_HEAD, R_UNIT + 1.6, TRACK_PITCH)):
    nets = [net for _, net in terminals[end]] + [net for _, net, _, _ in cap_terminals[end]]
    channel("r_" + end, list(dict.fromkeys(nets)), y_first, step)
    for index, net in terminals[end]:
        y = channels["r_" + end][net]
        vwire(1, r_center(index), head, y)
        drawing.via(1, 2, r_center(index), y)
        drop("r_" + end, net, r_center(index), y)
    for x, net, edge, kind in cap_terminals[end]:
        y = channels["r_" + end][net]
        if kind == "tab":
            box(TOPMETAL1, x - 0.9, min(y - 0.9, edge), x + 0.9, max(y + 0.9, edge))
            box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            box(METAL[5], x - 0.35, y - 0.35, x + 0.35, y + 0.35)
        else:
            box(METAL[5], x - 0.4, min(y - 0.2, edge), x + 0.4, max(y + 0.2, edge))
        drawing.via(3, 5, x, y)
        drops.append(("r_" + end, net, x, y))

# MOS units, upright, source at the bottom and drain at the top
# A unit under 0.5 um wide gets its gate pad 0.2 um further out, because the primitive's
# pad sits 0.2 um from the drain's Metal2 there, under the Metal2 spacing.
def narrow_mos(kind, w, l, x, y):
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x + w, y, 90)
    bottom, top = (x + w / 2, y + 0.15), (x + w / 2, y + l + 0.53)
    for tx, ty in (bottom, top):
        drawing.via(1, 2, tx, ty)
    gate_x, gate_y = x - 0.65, y + 0.14 + l
    box(POLY, x - 0.85, gate_y - 0.2, x, gate_y + 0.2)
    drawing.contact(gate_x, gate_y)
    drawing.via(1, 2, gate_x, gate_y)
    return {"bottom": bottom, "top": top, "gate": (gate_x, gate_y),
            "box": (x - 0.85, y, x + w, y + l + 0.68)}


def tap(kind, x1, x2, y):
    place(kind, {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
    drawing.via(1, 2, x1 + 0.6, y + 0.5)
    return (x1 + 0.6, y + 0.5)


# A group is one well (PMOS) or one ptap strip (NMOS) of units in a row; a device named
# k times in a group is drawn as k parallel units of w/k.
def mos_group(kind, tap_net, names, x0, y0, band):
    units = []
    x = x0
    for name in names:
        device = devices[name]
        drain, gate, source, bulk = device["nets"]
        assert bulk == (tap_net if kind == "pmosHV" else "VSS"), name
        w = round(device["w"] / names.count(name), 3)
        if w < 0.5:
            unit = narrow_mos(kind, w, device["l"], x + 0.2, y0)
        else:
            unit = drawing.mos(kind, w, device["l"], x, y0, "top")
        units.append(unit)
        drop(band + "_below", source, *unit["bottom"])
        drop(band + "_above", drain, *unit["top"])
        drop(band + "_above", gate, *unit["gate"])
        x = unit["box"][2] + 1.0 + 0.65
    x_left = min(u["box"][0] for u in units)
    x_right = max(u["box"][2] for u in units)
    y_top = max(u["box"][3] for u in units)

    tap_left = x_left - 1.8
    tap_kind = "ntap1" if kind == "pmosHV" else "ptap1"
    drop(band + "_below", tap_net, *tap(tap_kind, tap_left, x_right + 0.5, y0 - 2.2))

    # Thick oxide over every gate and gate pad; pSD and NWell over the whole PMOS group
    box(THICKOX, x_left - 0.4, y0 - 0.7, x_right + 0.7, y_top + 0.7)
    if kind == "pmosHV":
        box(PSD, x_left - 0.2, y0 - 0.18, x_right + 0.4, y_top + 0.18)
        box(NWELL, tap_left - 0.8, y0 - 3.0, x_right + 1.3, y_top + 0.8)
    return x_right + 1.3, y_top


# Bands of groups, bottom to top; wells of neighbouring groups sit 2.4 um apart, which keeps
# their taps' nBuLay 3.2 um apart
bands = [
    ("nmosHV", [("VSS", ["XNB1", "XNB2", "XAB1", "XAB2", "XAB3", "XAB4", "XAD", "XAO", "XFB",
                         "XFK1", "XFK2", "XUB", "XUK1", "XUK2", "XUK3", "XD1K", "XT1N", "XT2N",
                         "XT3N", "XC3N", "XS3N"])]),
    ("nmosHV", [("VSS", ["XCD", "XCO", "XCH", "XCS", "XC2N", "XSD", "XSO", "XSH", "XSS", "XS2N",
                         "XAF", "XNT", "XMP", "XMT", "XFA", "XUA", "XFR", "XUR", "XOUN"])]),
    ("nmosHV", [("VSS", ["XC4N", "XBN", "XEN1", "XEN2", "XENN", "XE1N1", "XE1N2", "XE1N3",
                         "XD1R", "XD1Z", "XT1H", "XT1E", "XLN", "XLIN", "XD2R", "XD2B", "XT2H",
                         "XT2E", "XT2G", "XT2IN", "XGPN1", "XGPN2", "XGTN1", "XGTN2", "XS4N",
                         "XON1", "XON2", "XON3", "XON4"])]),
    # Comparator 6:1 and monitor 3:1 pairs in common centroid, the monitor's in half units
    ("pmosHV", [("ctail", ["XCI1", "XCI2", "XCI3", "XCR", "XCI4", "XCI5", "XCI6"]),
                ("stail", ["XSI1", "XSI1", "XSR", "XSI2", "XSI2", "XSR", "XSI3", "XSI3"]),
                ("VDD", ["XAP", "XAM"])]),
    ("pmosHV", [("copy", ["XDH"]),
                ("half", ["XDL"]),
                ("VSEL", ["XMPP"])]),
    ("pmosHV", [("vmem", ["XFG", "XFD", "XFD", "XFG"]),
                ("VDD", ["XUG", "XUD", "XUD", "XUG"])]),
    ("pmosHV", [("VDD", ["XPB", "XAT", "XCT", "XST", "XC2P", "XS2P", "XFL", "XT1L", "XT2L",
                         "XD1I1", "XD1I2", "XD1I3", "XD1I4", "XD2I1", "XD2I2", "XD2I3",
                         "XC3P", "XS3P", "XT3P"])]),
    ("pmosHV", [("VDD", ["XC4P", "XBP", "XEP1", "XEP2", "XENP", "XE1P1", "XE1P2", "XE1P3",
                         "XD1S", "XT1R", "XLP", "XLIP", "XD2S", "XT2R", "XT2B", "XT2IP",
                         "XGPP1", "XGPP2", "XGTP1", "XGTP2", "XS4P", "XOP1", "XOP2", "XOP3",
                         "XOP4", "XOUP"])]),
]
placed = [name for _, groups in bands for _, names in groups for name in names]
missing = [name for name, device in devices.items()
           if device["model"].startswith("sg13_hv") and name not in placed]
assert not missing, f"MOS not drawn: {missing}"

X_BANDS = R_RIGHT + 6.0
y = max(channels["r_bottom"].values()) + 2.4
for number, (kind, groups) in enumerate(bands):
    band = f"band{number}"
    below = [net for tap_net, names in groups
             for net in [tap_net] + [devices[name]["nets"][2] for name in names]]
    y_last = channel(band + "_below", list(dict.fromkeys(below)), y, TRACK_PITCH)
    y0 = y_last + 3.4
    x = X_BANDS + 2.6
    y_top = y0
    for tap_net, names in groups:
        x_right, top = mos_group(kind, tap_net, names, x + 2.45, y0, band)
        x = x_right + 3.2
        y_top = max(y_top, top)
    above = [net for _, names in groups for name in names
             for net in devices[name]["nets"][:2]]
    y = channel(band + "_above", list(dict.fromkeys(above)), y_top + 1.5, TRACK_PITCH) + 1.6

# Drops, tracks and trunks; a net found in more than one channel gets a Metal4 trunk
track_span = {}
for channel_name, net, x, y in drops:
    track_y = channels[channel_name][net]
    if abs(track_y - y) > 1e-6:
        vwire(2, x, y, track_y)
    drawing.via(2, 3, x, track_y)
    span = track_span.setdefault((channel_name, net), [x, x])
    span[0] = min(span[0], x)
    span[1] = max(span[1], x)

net_channels = {}
for channel_name, net in track_span:
    net_channels.setdefault(net, []).append(channel_name)
trunk_nets = [net for net, names in net_channels.items() if len(names) > 1]
trunk_x = {net: X_BANDS + 1.0 + index * TRACK_PITCH for index, net in enumerate(trunk_nets)}

for (channel_name, net), (x1, x2) in track_span.items():
    y = channels[channel_name][net]
    if net in trunk_x:
        x1 = min(x1, trunk_x[net])
        x2 = max(x2, trunk_x[net])
        drawing.via(3, 4, trunk_x[net], y)
    hwire(3, y, x1, x2, 0.4)

for net, x in trunk_x.items():
    ys = [channels[name][net] for name in net_channels[net]]
    vwire(4, x, min(ys), max(ys))

# Port labels on the trunks, or on the one track of a port that has none
for net in ("VDD", "VSS", "VPRE", "VTAP", "NBIAS", "CORE_OK", "VSEL", "REF_OK"):
    if net in trunk_x:
        drawing.label(4, net, trunk_x[net], max(channels[name][net] for name in net_channels[net]))
    else:
        name = net_channels[net][0]
        drawing.label(3, net, track_span[(name, net)][1], channels[name][net])

drawing.write(output)
