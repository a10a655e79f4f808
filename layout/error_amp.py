# Layout of error_amp, written to the GDS named by -rd output=...
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from primitives import Drawing  # noqa: E402

drawing = Drawing("error_amp")
box, place = drawing.box, drawing.place
METAL = {level: drawing.metal(level) for level in range(1, 6)}
PSD, NSD = drawing.layer("psd"), drawing.layer("nsd")
SALBLOCK, EXTBLOCK = drawing.layer("salblock"), drawing.layer("extblock")
NWELL, THICKOX = drawing.layer("nwell"), drawing.layer("thickox")
TOPVIA1, TOPMETAL1 = drawing.layer("topvia1"), drawing.layer("topmetal1")

TRACK_PITCH = 0.8


via, vwire, hwire = drawing.via_up, drawing.vwire, drawing.hwire


# Routing bookkeeping: drops run on Metal2 from a terminal to its net's Metal3 track
# in a channel, and Metal4 trunks join the tracks of one net across channels.
channels = {}
drops = []


def channel(name, nets, y_first, step):
    channels[name] = {net: y_first + step * index for index, net in enumerate(nets)}
    return y_first + step * (len(nets) - 1)


def drop(channel_name, net, x, y):
    drops.append((channel_name, net, x, y))


def tap(kind, x1, x2, y):
    place(kind, {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
    via(1, x1 + 0.6, y + 0.5)
    return (x1 + 0.6, y + 0.5)


# A row of units given as (w, l, bottom net, top net, gate net), with tap strips
def mos_row(kind, units, x0, y0, pitch, gate_end, taps, channel_below, channel_above):
    placed = []
    x = x0
    for w, l, bottom_net, top_net, gate_net in units:
        unit = drawing.mos(kind, w, l, x, y0, gate_end)
        placed.append(unit)
        drop(channel_below, bottom_net, *unit["bottom"])
        drop(channel_above, top_net, *unit["top"])
        drop(channel_above if gate_end == "top" else channel_below, gate_net, *unit["gate"])
        x += pitch
    x_left = min(u["box"][0] for u in placed)
    x_right = max(u["box"][2] for u in placed)
    y_top = max(u["box"][3] for u in placed)

    tap_kind = "ntap1" if kind == "pmosHV" else "ptap1"
    tap_left = x_left - 1.8
    tap_edges = []
    if "bottom" in taps:
        tx, ty = tap(tap_kind, tap_left, x_right + 0.5, y0 - 2.2)
        drop(channel_below, taps["bottom"], tx, ty)
        tap_edges.append(y0 - 2.2)
    if "top" in taps:
        tx, ty = tap(tap_kind, tap_left, x_right + 0.5, y_top + 1.2)
        drop(channel_above, taps["top"], tx, ty)
        tap_edges.append(y_top + 2.2)

    # Thick oxide over every gate and gate pad; pSD and NWell over the whole PMOS row
    box(THICKOX, x_left - 0.4, y0 - 0.7, x_right + 0.7, y_top + 0.7)
    if kind == "pmosHV":
        box(PSD, x_left - 0.2, y0 - 0.18, x_right + 0.4, y_top + 0.18)
        well_bottom = min([y0] + tap_edges) - 0.8
        well_top = max([y_top] + tap_edges) + 0.8
        box(NWELL, tap_left - 0.8, well_bottom, x_right + 1.3, well_top)
    return y_top


# Resistor array
# XR3 to XR8 (A to F) as eight straight 229.75 um units each, in the order
# ABCDEF FEDCBA four times, a shorted dummy at each end, and XRZ past the right dummy
# as four 200 um units. Both ends of XR3 to XR8 come out at the bottom, both ends of
# XRZ at the top.
R_PITCH = 1.2
R_UNIT = 229.75
R_ZERO = 200.0
resistors = {"A": ("S3", "VSS"), "B": ("S4", "VSS"), "C": ("S5", "VSS"),
             "D": ("S6", "VSS"), "E": ("VDD", "S7"), "F": ("VDD", "S8")}
sequence = ["DUMMY"] + list(("ABCDEF" + "FEDCBA") * 4) + ["DUMMY"] + ["RZ"] * 4
lengths = [R_ZERO if name == "RZ" else R_UNIT for name in sequence]


def r_center(index):
    return index * R_PITCH + 0.25


for index, length in enumerate(lengths):
    place("rhigh", {"w": "0.5u", "l": f"{length}u", "b": 0}, index * R_PITCH, 0)

# One implant and block shape over the whole array, because the units sit closer
# than the spacing rules of their own pSD, nSD, EXTBlock and SalBlock
rz_first = sequence.index("RZ")
rz_last = len(sequence) - 1
last_unit = (rz_first - 1) * R_PITCH
rz_x = rz_last * R_PITCH
for layer_index in (PSD, NSD, EXTBLOCK):
    box(layer_index, -0.18, -0.61, last_unit + 0.68, R_UNIT + 0.61)
    box(layer_index, last_unit + 0.5, -0.61, rz_x + 0.68, R_ZERO + 0.61)
box(SALBLOCK, -0.2, 0, last_unit + 0.7, R_UNIT)
box(SALBLOCK, last_unit + 0.5, 0, rz_x + 0.7, R_ZERO)

R_BOTTOM_HEAD = -0.28
joins = {"top": [], "bottom": []}
terminals = []
for name, (first_net, last_net) in resistors.items():
    positions = [i for i, n in enumerate(sequence) if n == name]
    terminals.append((positions[0], first_net))
    terminals.append((positions[-1], last_net))
    for step in range(len(positions) - 1):
        end = "top" if step % 2 == 0 else "bottom"
        joins[end].append((positions[step], positions[step + 1]))
for index in range(rz_first, rz_last):
    end = "bottom" if (index - rz_first) % 2 == 0 else "top"
    joins[end].append((index, index + 1))


def assign_tracks(intervals):
    tracks = []
    result = []
    for start, stop in sorted(intervals):
        for number, last in enumerate(tracks):
            if last < start:
                tracks[number] = stop
                break
        else:
            number = len(tracks)
            tracks.append(stop)
        result.append((start, stop, number))
    return result, len(tracks)


top_joins, top_count = assign_tracks(joins["top"])
bottom_joins, bottom_count = assign_tracks(joins["bottom"])
for start, stop, number in top_joins:
    head = lengths[start] + 0.28
    y = lengths[start] + 1.45 + TRACK_PITCH * number
    for index in (start, stop):
        vwire(1, r_center(index), head, y)
        via(1, r_center(index), y)
    hwire(2, y, r_center(start), r_center(stop))
for start, stop, number in bottom_joins:
    y = -1.2 - TRACK_PITCH * number
    for index in (start, stop):
        vwire(1, r_center(index), R_BOTTOM_HEAD, y)
        via(1, r_center(index), y)
    hwire(2, y, r_center(start), r_center(stop))

# Dummies: both heads joined on Metal2 and taken to VSS
for index, name in enumerate(sequence):
    if name == "DUMMY":
        via(1, r_center(index), R_BOTTOM_HEAD)
        via(1, r_center(index), R_UNIT + 0.28)
        vwire(2, r_center(index), R_BOTTOM_HEAD, R_UNIT + 0.28)
        terminals.append((index, "VSS"))

y_channel = -1.2 - TRACK_PITCH * bottom_count - 0.8
bottom_nets = ["VSS", "S3", "S4", "S5", "S6", "S7", "S8", "VDD"]
channel("bottom", bottom_nets, y_channel, -TRACK_PITCH)
for index, net in terminals:
    y = channels["bottom"][net]
    vwire(1, r_center(index), R_BOTTOM_HEAD, y)
    via(1, r_center(index), y)
    drop("bottom", net, r_center(index), y)

# XRZ ends: OUT to its trunk, CZ to the Miller capacitor's bottom plate
cz_y = R_UNIT + 1.45 + TRACK_PITCH * top_count + 1.8
channel("cz", ["OUT", "CZ"], cz_y - TRACK_PITCH, TRACK_PITCH)
for index, net in ((rz_first, "OUT"), (rz_last, "CZ")):
    y = channels["cz"][net]
    vwire(1, r_center(index), R_ZERO + 0.28, y)
    via(1, r_center(index), y)
    drop("cz", net, r_center(index), y)

# Transistor column
X_TRUNK = len(sequence) * R_PITCH + 2.0
TRUNK_NETS = ["VSS", "VDD", "S7", "S8", "OUT", "D1", "D2", "OUT1", "D6", "HOLD", "IBIAS", "PKA"]
trunk_x = {net: X_TRUNK + index * 1.0 for index, net in enumerate(TRUNK_NETS)}
X0 = X_TRUNK + len(TRUNK_NETS) * 1.0 + 3.0

# Row A: NMOS loads and fold, two units each, interdigitated
y_row = 2.0
row_a = [(3, 30, f"S{n}", d, g) for n, d, g in
         [(3, "D1", "D1"), (4, "D2", "D2"), (5, "OUT1", "D1"), (6, "D6", "D2"),
          (6, "D6", "D2"), (5, "OUT1", "D1"), (4, "D2", "D2"), (3, "D1", "D1")]]
y_top = mos_row("nmosHV", row_a, X0, y_row, 5.0, "top", {"bottom": "VSS", "top": "VSS"},
                "bottom", "a_top")
y_last = channel("a_top", ["VSS", "D1", "D2", "OUT1", "D6"], y_top + 3.2, TRACK_PITCH)

# Row B: input pair, four units each as ABBAABBA in the IBIAS well
y_first = y_last + 1.6
y_last = channel("b_bottom", ["D1", "D2"], y_first, TRACK_PITCH)
y_row = y_last + 1.6
pair = {"A": ("D1", "INN"), "B": ("D2", "INP")}
row_b = [(4, 16, pair[u][0], "IBIAS", pair[u][1]) for u in "ABBAABBA"]
y_top = mos_row("pmosHV", row_b, X0, y_row, 6.0, "top", {"top": "IBIAS"},
                "b_bottom", "b_top")
y_last = channel("b_top", ["IBIAS", "INN", "INP"], y_top + 3.6, TRACK_PITCH)

# Row C: PMOS mirror, second stage, hold and keep-alive devices in the VDD well
y_first = y_last + 3.0
y_last = channel("c_bottom", ["S7", "S8", "VDD", "HOLD"], y_first, TRACK_PITCH)
y_row = y_last + 3.6
row_c = [(4, 30, "S7", "D6", "D6"), (4, 30, "S8", "OUT1", "D6"),
         (2, 2, "VDD", "OUT", "OUT1"), (2, 2, "VDD", "HOLD", "HOLD"),
         (0.5, 0.5, "HOLD", "OUT1", "EN"), (1, 10, "VDD", "PKA", "PKA"),
         (1, 10, "VDD", "IBIAS", "PKA")]
y_top = mos_row("pmosHV", row_c, X0, y_row, 6.0, "top", {"bottom": "VDD", "top": "VDD"},
                "c_bottom", "c_top")
y_last = channel("c_top", ["VDD", "D6", "OUT1", "OUT", "HOLD", "EN", "PKA", "IBIAS"], y_top + 3.6,
                 TRACK_PITCH)

# Row D: second-stage, hold and keep-alive sinks on NBIAS
y_first = y_last + 3.0
y_last = channel("d_bottom", ["VSS"], y_first, TRACK_PITCH)
y_row = y_last + 3.0
row_d = ([(1, 10, "VSS", "OUT", "NBIAS")] * 3 + [(1, 10, "VSS", "HOLD", "NBIAS")] * 3
         + [(1, 10, "VSS", "PKA", "NBIAS")])
y_top = mos_row("nmosHV", row_d, X0, y_row, 3.0, "top", {"bottom": "VSS"},
                "d_bottom", "d_top")
y_last = channel("d_top", ["OUT", "HOLD", "NBIAS", "PKA"], y_top + 3.2, TRACK_PITCH)

# Miller capacitor: MIM top plate (TopMetal1) is OUT1, bottom plate (Metal5) is CZ
CAP = 32.0
cap_y = cz_y - 1.6 - CAP - 0.6
place("cmim", {"w": "32u", "l": "32u"}, X0, cap_y)
plate_x = X0 + 10.0
box(METAL[5], plate_x - 0.5, cap_y + CAP, plate_x + 0.5, cz_y + 0.5)
via(4, plate_x, cz_y)
via(3, plate_x, cz_y)

out1_x = trunk_x["OUT1"]
tab_y = cap_y + CAP / 2
box(TOPMETAL1, out1_x - 0.7, tab_y - 1.0, X0 + 1.0, tab_y + 1.0)
box(TOPVIA1, out1_x - 0.21, tab_y - 0.21, out1_x + 0.21, tab_y + 0.21)
box(METAL[5], out1_x - 0.35, tab_y - 0.35, out1_x + 0.35, tab_y + 0.35)
via(4, out1_x, tab_y)
channels["cap"] = {"OUT1": tab_y}

# Drops, tracks and trunks
track_span = {}
for channel_name, net, x, y in drops:
    track_y = channels[channel_name][net]
    if abs(track_y - y) > 1e-6:
        vwire(2, x, y, track_y)
    via(2, x, track_y)
    span = track_span.setdefault((channel_name, net), [x, x])
    span[0] = min(span[0], x)
    span[1] = max(span[1], x)

cz_span = track_span[("cz", "CZ")]
cz_span[1] = max(cz_span[1], plate_x)

for (channel_name, net), (x1, x2) in track_span.items():
    if net in trunk_x:
        x1 = min(x1, trunk_x[net])
        x2 = max(x2, trunk_x[net])
        via(3, trunk_x[net], channels[channel_name][net])
    hwire(3, channels[channel_name][net], x1, x2)

for net, x in trunk_x.items():
    ys = [channels[name][net] for name, track in track_span if track == net]
    if net == "OUT1":
        ys.append(tab_y)
    vwire(4, x, min(ys), max(ys), 0.4)

# OUT1 must follow VDD, the gate of the second stage: a Metal1 VDD strip under each of its
# tracks and its trunk keeps the substrate off it (1.7 dB of supply rejection at 10 kHz at
# slow_cold with every block extracted)
out1_ys = [channels[name]["OUT1"] for name, net in track_span if net == "OUT1"]
for (channel_name, net), (x1, x2) in track_span.items():
    if net == "OUT1":
        y = channels[channel_name][net]
        hwire(1, y, trunk_x["VDD"] - 0.5, x2 + 0.5, 1.2)
        drawing.via(1, 4, trunk_x["VDD"], y)
vwire(1, out1_x, min(out1_ys), max(out1_ys + [tab_y]), 1.2)

# Port labels on the Metal3 tracks
ports = {"VDD": "bottom", "VSS": "bottom", "OUT": "d_top", "INP": "b_top", "INN": "b_top",
         "IBIAS": "b_top", "NBIAS": "d_top", "EN": "c_top"}
for net, channel_name in ports.items():
    drawing.label(3, net, track_span[(channel_name, net)][1], channels[channel_name][net])

drawing.write(output)
