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

TRACK_PITCH = 1.0
TRUNK_PITCH = 2.0
SLOT = 3.4


via, vwire, hwire = drawing.via_up, drawing.vwire, drawing.hwire


# Drops on Metal2 (Metal4 from the capacitors) to a net's Metal3 track in a channel,
# and Metal4 trunks that join the tracks of one net across channels
channels = {}
drops = []


def channel(name, levels, y_first, pitch=TRACK_PITCH):
    """Tracks from y_first on; a tuple puts nets whose spans never meet on one level."""
    channels[name] = {}
    for index, level in enumerate(levels):
        for net in level if isinstance(level, tuple) else (level,):
            channels[name][net] = y_first + pitch * index
    return y_first + pitch * (len(levels) - 1)


def drop(channel_name, net, x, y, metal=2):
    drops.append((channel_name, net, x, y, metal))


def gate_offset(w):
    return -0.55 if w < 0.5 else -0.45


def unit(kind, w, l, x, y, gate_end):
    """An upright MOS with its gate pad near the end named; w = 0.3 gets its pad 0.1 um further out."""
    if w >= 0.5:
        return drawing.mos(kind, w, l, x, y, gate_end)
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x + w, y, 90)
    bottom = (x + w / 2, y + 0.15)
    top = (x + w / 2, y + l + 0.53)
    for tx, ty in (bottom, top):
        via(1, tx, ty)
    gate_x = x - 0.55
    gate_y = y + 0.14 + l if gate_end == "top" else y + 0.54
    box(POLY, x - 0.75, gate_y - 0.2, x, gate_y + 0.2)
    box(CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    via(1, gate_x, gate_y)
    return {"bottom": bottom, "top": top, "gate": (gate_x, gate_y),
            "box": (x - 0.75, y, x + w, y + l + 0.68)}


def tap(kind, x1, x2, y):
    place(kind, {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
    via(1, x1 + 0.6, y + 0.5)
    return (x1 + 0.6, y + 0.5)


# A row of units given as (slot, w, l, bottom net, top net, gate net, gate end), with tap
# strips. A unit's gate pad and its middle contact sit either side of x0 + slot * SLOT, so
# that an NMOS row on whole slots and a PMOS row on half slots never drop to a shared
# channel at the same x.
def mos_row(kind, units, x0, y0, taps, channel_below, channel_above):
    placed = []
    for slot, w, l, bottom_net, top_net, gate_net, gate_end in units:
        center = x0 + slot * SLOT
        x = round(center - (gate_offset(w) + w / 2) / 2, 3)
        placed.append(unit(kind, w, l, x, y0, gate_end))
        drop(channel_below, bottom_net, *placed[-1]["bottom"])
        drop(channel_above, top_net, *placed[-1]["top"])
        drop(channel_above if gate_end == "top" else channel_below, gate_net, *placed[-1]["gate"])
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
    # A third tie at the right end, because long units reach past 20 um from the strips
    if y_top - y0 > 18:
        drawing.tap_strip(tap_kind, x_right + 1.2, y0 - 0.8, x_right + 2.2, y_top + 0.8)
        via(1, x_right + 1.7, y0 - 0.3)
        drop(channel_below, "VDD" if kind == "pmosHV" else "VSS", x_right + 1.7, y0 - 0.3)
    if kind == "pmosHV":
        box(PSD, x_left - 0.2, y0 - 0.18, x_right + 0.4, y_top + 0.18)
        box(NWELL, tap_left - 0.8, min([y0] + tap_edges) - 0.8, x_right + 3.0,
            max([y_top] + tap_edges) + 0.8)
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

# Array channel, the bias tracks kept from ISENSE by VDD
channel("array", ["VSS", "VPRE", "VTOP", "NDEG", "VDD", "ISENSE"], -2.0, -1.2)
for index, net in terminals:
    y = channels["array"][net]
    vwire(1, r_center(index), R_HEAD, y)
    via(1, r_center(index), y)
    drop("array", net, r_center(index), y)


# Capacitors: MIM top plate through a TopMetal1 tab below it and a Metal5 pad to a Metal4
# drop, the bottom plate through a via at its left edge (right edge for VDD) to another one
def capacitor(size, top_net, bottom_net, x, y, top_channel, bottom_channel, tab_shift=0.0):
    place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    tab_x, tab_y = x + 1.5 + tab_shift, y - 1.25
    box(TOPMETAL1, tab_x - 0.82, tab_y - 0.82, tab_x + 0.82, y + 1.5)
    box(TOPVIA1, tab_x - 0.21, tab_y - 0.21, tab_x + 0.21, tab_y + 0.21)
    box(METAL[5], tab_x - 0.35, tab_y - 0.35, tab_x + 0.35, tab_y + 0.35)
    via(4, tab_x, tab_y)
    drop(top_channel, top_net, tab_x, tab_y, 4)
    if bottom_channel:
        bottom_x = x + size + 0.3 if bottom_net == "VDD" else x - 0.3
        via(4, bottom_x, y + size / 2)
        drop(bottom_channel, bottom_net, bottom_x, y + size / 2, 4)


# The two large capacitors over the array
capacitor(35, "VPRE", "VSS", 3.0, 4.0, "array", "array")
capacitor(20, "VDD", "VSS", 3.0, 43.0, "array", "array", 1.0)

# XNV beside the array, 100 um long
X_LONG = array_right + 3.5
y_top = mos_row("nmosHV", [(0, 0.5, 100, "VSS", "VTOP", "VTOP", "top")],
                X_LONG + 0.7, 4.0, {"bottom": "VSS"}, "array", "long")
channel("long", ["VTOP"], y_top + 2.0)

# Trunks: bias nets on the left with the supplies between them and ISENSE, the logic nets
# that pass from the start-up group to the detector group on the right. PBIAS has a VDD
# shield trunk on its left and the VDD trunk on its right.
LEFT_TRUNKS = ["VTOP", "NDEG", "NREF", "NBIAS", "SHIELD", "PBIAS", "VDD", "VSS", "ISENSE"]
X_TRUNK = X_LONG + 4.0
trunk_x = {net: X_TRUNK + index * TRUNK_PITCH for index, net in enumerate(LEFT_TRUNKS)}
shield_x = trunk_x.pop("SHIELD")
X0 = trunk_x["ISENSE"] + 10.0

# Transistor rows in three groups, each an NMOS row under a PMOS row that share the channel
# between them. Units as (slot, w, l, bottom net, top net, gate net, gate end).
DUMMY = (1, 10, "VSS", "VSS", "VSS", "top")
N_UNIT = (1, 10, "NDEG", "PBIAS", "NREF", "top")
bias_nmos = [(slot,) + unit_spec for slot, unit_spec in enumerate(
    [DUMMY] + [N_UNIT] * 4 + [(1, 10, "VSS", "NREF", "NREF", "top")] + [N_UNIT] * 4
    + [DUMMY, (1, 10, "VSS", "NBIAS", "NBIAS", "top"), DUMMY])]
bias_pmos = [(slot + 0.5,) + unit_spec for slot, unit_spec in enumerate(
    [(1, 10, "PBIAS", "VDD", "PBIAS", "bottom"), (1, 10, "NREF", "VDD", "PBIAS", "bottom")]
    + [(1, 10, "VTOP", "VDD", "PBIAS", "bottom")] * 4
    + [(1, 10, "NBIAS", "VDD", "PBIAS", "bottom")])]

# NBIAS reaches the kick sinks from below, away from KICKR
start_nmos = [(0, 1, 10, "VSS", "STARTING", "NBIAS", "bottom")] + [
    (slot, 1, 10, "KICKS", "KICKR", "NBIAS", "bottom") for slot in range(1, 9)] + [
    (9, 1, 1, "KICKS", "VSS", "KICKEN", "top"), (10, 0.3, 10, "VSS", "RUN", "STARTING", "top")]
start_pmos = [
    (-1.0, 4, 10, "STARTN", "VDD", "PBIAS", "top"), (0.5, 0.3, 10, "VDD", "NREF", "STARTN", "bottom"),
    (1.5, 1.2, 10, "STARTING", "VDD", "STARTN", "bottom"),
    (2.5, 0.5, 40, "KICKR", "KICKM", "KICKR", "bottom"), (3.5, 0.5, 40, "KICKR", "KICKM", "KICKR", "bottom"),
    (4.5, 0.5, 40, "VDD", "KICKM", "KICKR", "bottom"), (5.5, 0.5, 40, "VDD", "KICKM", "KICKR", "bottom"),
    (6.5, 1, 1, "KICKR", "KICK", "KICKENB", "bottom"),
    (7.5, 0.3, 10, "RUN", "VDD", "STARTING", "bottom")]

detector_nmos = [(slot,) + unit_spec for slot, unit_spec in enumerate([
    (0.3, 10, "DS3", "VSS", "ISENSE", "bottom"), (0.3, 10, "DS3", "DS2", "ISENSE", "bottom"),
    (0.3, 10, "DS1", "DS2", "ISENSE", "bottom"), (0.3, 10, "DS1", "DET", "ISENSE", "bottom"),
    (0.3, 10, "VSS", "ABOVE", "DET", "top"), (0.3, 1, "VSS", "BELOW", "ABOVE", "top"),
    (0.3, 1, "VSS", "ABOVED", "BELOW", "top"), (0.3, 10, "VSS", "BELOWD", "ABOVED", "top"),
    (0.3, 1, "NAND", "CORE_OKB", "ABOVED", "top"), (0.3, 1, "NAND", "VSS", "RUN", "top"),
    (0.3, 1, "VSS", "CORE_OK", "CORE_OKB", "top"), (0.3, 1, "KNAND", "KICKENB", "BELOWD", "top"),
    (0.3, 1, "KNAND", "VSS", "RUN", "top"), (0.3, 1, "VSS", "KICKEN", "KICKENB", "top")])]
detector_pmos = [(slot + 0.5,) + unit_spec for slot, unit_spec in enumerate([
    (0.5, 10, "VDD", "HYS", "PBIAS", "top"), (0.3, 1, "DET", "HYS", "CORE_OK", "bottom"),
    (1, 10, "DET", "VDD", "PBIAS", "top"), (0.3, 10, "ABOVE", "VDD", "DET", "bottom"),
    (0.3, 1, "BELOW", "VDD", "ABOVE", "bottom"), (1, 10, "VDD", "ABOVEDS", "PBIAS", "top"),
    (0.3, 1, "ABOVED", "ABOVEDS", "BELOW", "bottom"), (0.3, 10, "BELOWD", "VDD", "ABOVED", "bottom"),
    (0.3, 1, "CORE_OKB", "VDD", "ABOVED", "bottom"), (0.3, 1, "CORE_OKB", "VDD", "RUN", "bottom"),
    (0.3, 1, "CORE_OK", "VDD", "CORE_OKB", "bottom"), (0.3, 1, "KICKENB", "VDD", "BELOWD", "bottom"),
    (0.3, 1, "KICKENB", "VDD", "RUN", "bottom"), (0.3, 1, "KICKEN", "VDD", "KICKENB", "bottom")])]

# Channels bottom to top, then the rows between them. The start-up group sits above the
# detector, so that RUN and the kick enables have short trunks. In the detector's shared
# channel DET takes the level next to its PMOS, and no track that shares x with DET lies
# next to it.
GROUPS = [
    ("a", ["VSS", "NDEG"], bias_nmos, {"bottom": "VSS"},
     ["VSS", "NBIAS", "NREF", "SHIELD_A1", "PBIAS", "SHIELD_A2", "VTOP"], bias_pmos, {"top": "VDD"},
     ["VDD"]),
    ("c", ["VSS", "ISENSE", "KNAND", "NAND", "DS1", "DS3"], detector_nmos, {"bottom": "VSS"},
     ["VSS", ("VDD", "BELOWD", "KICKEN"), ("CORE_OK", "KICKENB"), ("DS2", "ABOVE", "ABOVED", "RUN"),
      ("DET", "BELOW", "CORE_OKB")], detector_pmos, {"top": "VDD"},
     ["HYS", "ABOVEDS", "VDD", "PBIAS", "SHIELD_C", "VSS"]),
    # The kick sinks' ptap is on top and their NBIAS track runs across the row through
    # the gate pads, so that no NBIAS drop runs beside a KICKS drop
    ("b", ["KICKS", "VSS"], start_nmos, {"top": "VSS"},
     ["KICKR", "RUN", "VSS", "KICKEN", "VDD", "KICKENB", "STARTING", "STARTN"],
     start_pmos, {"bottom": "VDD", "top": "VDD"},
     ["KICKM", "KICK", "VDD", "PBIAS", "SHIELD_B", "NREF"]),
]
GROUP_GAP = 4.0
rows_y = {}
y = 0.0
for name, below, n_units, n_taps, shared, p_units, p_taps, above in GROUPS:
    y_last = channel(f"{name}1b", below, y)
    rows_y[f"{name}1"] = y_last + (3.6 if "bottom" in n_taps else 1.6)
    y_top = mos_row("nmosHV", n_units, X0, rows_y[f"{name}1"], n_taps, f"{name}1b", f"{name}1t")
    y_last = channel(f"{name}1t", shared, y_top + (3.6 if "top" in n_taps else 1.0))
    rows_y[f"{name}2"] = y_last + (3.6 if "bottom" in p_taps else 1.0)
    y_top = mos_row("pmosHV", p_units, X0, rows_y[f"{name}2"], p_taps, f"{name}1t", f"{name}2t")
    y_last = channel(f"{name}2t", above, y_top + 3.6)
    y = y_last + GROUP_GAP
channels["b1b"]["NBIAS"] = rows_y["b1"] + 0.54

# Small capacitors over their own group, each drop a few um to its track
b1, b2 = rows_y["b1"], rows_y["b2"]
capacitor(8, "KICKS", "VSS", X0 + 24.0, b1 + 1.5, "b1b", "b1b")
for x_offset, caps in [(12.0, [(8, "STARTN", "VSS")]),
                       (24.0, [(8, "KICKEN", "VSS"), (8, "STARTING", "VDD")])]:
    for level, (size, top_net, bottom_net) in enumerate(caps):
        capacitor(size, top_net, bottom_net, X0 + x_offset, b2 + 2.0 + 12.0 * level,
                  "b1t", "b1t", level)

c1 = rows_y["c1"]
det_track = channels["c1t"]["DET"]
aboveds_track = channels["c2t"]["ABOVEDS"]
capacitor(3, "DET", "VSS", X0 + 1.4 * SLOT, det_track + 1.25, "c1t", None)
capacitor(3, "ABOVEDS", "VSS", X0 + 6.2 * SLOT, aboveds_track + 1.25, "c2t", "c2t")

# Plates in columns over the detector at four levels, kept off the two small ones. A tab
# that lands on a shared level is shifted into its own net's stretch of it.
LEVELS = [1.0, 13.0, 25.0, 37.0]
for x_offset, level, net, channel_name, tab_shift in [
        (-2.0, 0, "DS3", "c1b", 0), (-2.0, 2, "DS2", "c1t", 2), (-2.0, 3, "HYS", "c2t", 3),
        (10.0, 0, "DS1", "c1b", 0), (10.0, 1, "ABOVE", "c1t", 3.5), (10.0, 2, "BELOW", "c1t", 5),
        (22.0, 0, "NAND", "c1b", 0), (22.0, 1, "ABOVED", "c1t", 1),
        (34.0, 0, "KNAND", "c1b", 0), (34.0, 1, "CORE_OKB", "c1t", 1),
        (34.0, 2, "BELOWD", "c1t", 2),
        (46.0, 1, "KICKENB", "c1t", 0), (46.0, 2, "RUN", "c1t", 1)]:
    capacitor(8, net, "VSS", X0 + x_offset, c1 + LEVELS[level], channel_name, channel_name,
              tab_shift)

# DET's plate reaches VSS over the Metal5 of the plate beside it, with no drop near DET
box(METAL[5], X0 + 1.4 * SLOT + 3.0, det_track + 2.25, X0 + 10.0, det_track + 3.25)

# Right trunks
right_edge = X0 + 14 * SLOT + 6.0
for index, net in enumerate(["RUN", "KICKENB", "KICKEN"]):
    trunk_x[net] = right_edge + index * 3.0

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
    hwire(3, y, x1, x2, 0.4)

# VDD shields beside the PBIAS tracks, because PBIAS must follow VDD: its wiring
# capacitance to VSS and the bias nets cost 5 dB of supply rejection at 10 kHz
shields = [(name, y) for name, levels in channels.items() for net, y in levels.items()
           if net.startswith("SHIELD")]
for name, y in shields:
    hwire(3, y, shield_x, track_span[(name, "PBIAS")][1] + 0.5, 0.4)
    via(3, shield_x, y)
    via(3, trunk_x["VDD"], y)
shield_ys = [y for name, y in shields]
vwire(4, shield_x, min(shield_ys), max(shield_ys), 0.4)

# A Metal1 VDD strip under every PBIAS track and under its trunk, so that the tracks face
# VDD and not the substrate
for (name, net), (x1, x2) in track_span.items():
    if net == "PBIAS":
        y = channels[name][net]
        hwire(1, y, shield_x - 0.3, x2 + 0.5, 1.2)
        drawing.via(1, 4, shield_x, y)
pbias_ys = [channels[name]["PBIAS"] for name, net in track_span if net == "PBIAS"]
vwire(1, trunk_x["PBIAS"], min(pbias_ys), max(pbias_ys), 1.2)

for net, x in trunk_x.items():
    ys = [channels[name][net] for name, track in track_span if track == net]
    if net == "VDD":
        ys += shield_ys
    vwire(4, x, min(ys), max(ys), 0.4)

# Ports on their Metal3 tracks
ports = {"VDD": "a2t", "VSS": "array", "VPRE": "array", "NBIAS": "b1b", "KICK": "b2t",
         "ISENSE": "array", "CORE_OK": "c1t"}
for net, channel_name in ports.items():
    drawing.label(3, net, track_span[(channel_name, net)][1], channels[channel_name][net])

drawing.write(output)
