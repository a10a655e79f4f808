# Layout of buffer, written to the GDS named by -rd output=...
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from primitives import Drawing  # noqa: E402

drawing = Drawing("buffer")
box, place, wire, via = drawing.box, drawing.place, drawing.wire, drawing.via

TRACK_PITCH = 0.8
GAP = 1.9

# Channels of Metal3 tracks; Metal2 drops from the terminals, Metal4 trunks on the left
channels = {}
drops = []


def channel(name, nets, y_first, step):
    channels[name] = {net: y_first + step * index for index, net in enumerate(nets)}
    return y_first + step * (len(nets) - 1)


def drop(channel_name, net, x, y):
    drops.append((channel_name, net, x, y))


# A row of upright units (w, l, bottom net, top net, gate net) with the gates at the top
def mos_row(kind, units, x0, y0, tap_net, tap_end, below, above):
    placed = []
    x = x0
    for w, l, bottom_net, top_net, gate_net in units:
        unit = drawing.mos(kind, w, l, x, y0, "top")
        placed.append(unit)
        drop(below, bottom_net, *unit["bottom"])
        drop(above, top_net, *unit["top"])
        drop(above, gate_net, *unit["gate"])
        x += w + GAP
    x_left = placed[0]["box"][0]
    x_right = placed[-1]["box"][2]
    y_top = max(unit["box"][3] for unit in placed)

    tap_x = x_left - 1.8
    tap_y = y0 - 2.2 if tap_end == "bottom" else y_top + 1.2
    place("ntap1" if kind == "pmosHV" else "ptap1", {"w": f"{x_right + 0.5 - tap_x:.2f}u", "l": "1u"},
          tap_x, tap_y)
    via(1, 2, tap_x + 0.6, tap_y + 0.5)
    drop(below if tap_end == "bottom" else above, tap_net, tap_x + 0.6, tap_y + 0.5)

    box("thickox", x_left - 0.4, y0 - 0.7, x_right + 0.7, y_top + 0.7)
    if kind == "pmosHV":
        box("psd", x_left - 0.2, y0 - 0.18, x_right + 0.4, y_top + 0.18)
        box("nwell", tap_x - 0.8, min(y0, tap_y) - 0.8, x_right + 1.3, max(y_top, tap_y + 1.0) + 0.8)
    return y_top, x_right


TRUNK_NETS = ["VSS", "X", "OUT", "MIR", "PBIAS", "TAIL", "VDD"]
trunk_x = {net: index * 1.0 for index, net in enumerate(TRUNK_NETS)}
X0 = len(TRUNK_NETS) * 1.0 + 3.0

# Bottom channel: the NMOS sources, and the resistor's and capacitor's ends
channel("bottom", ["VSS", "X", "Z", "OUT"], -4.0, -TRACK_PITCH)

# Row A: the mirror interleaved ABBA between the bias sink and the output device
row_a = [(1, 10, "VSS", "PBIAS", "NBIAS"),
         (4, 10, "VSS", "MIR", "MIR"), (4, 10, "VSS", "X", "MIR"),
         (4, 10, "VSS", "X", "MIR"), (4, 10, "VSS", "MIR", "MIR"),
         (10, 2.5, "VSS", "OUT", "X")]
y_top, right_a = mos_row("nmosHV", row_a, X0, 2.0, "VSS", "bottom", "bottom", "a_top")
y_last = channel("a_top", ["PBIAS", "MIR", "X", "OUT", "NBIAS"], y_top + 3.2, TRACK_PITCH)

# Row B: the input pair interleaved ABBA in its own well on TAIL, above the mirror
y_first = y_last + 1.6
y_last = channel("b_bottom", ["MIR", "X"], y_first, TRACK_PITCH)
pair = {"A": (3, 10, "MIR", "TAIL", "INN"), "B": (3, 10, "X", "TAIL", "INP")}
x_pair = X0 + 1 + GAP
y_top, _ = mos_row("pmosHV", [pair[unit] for unit in "ABBA"], x_pair, y_last + 1.6, "TAIL", "top",
                   "b_bottom", "b_top")
y_last = channel("b_top", ["TAIL", "INN", "INP"], y_top + 3.6, TRACK_PITCH)

# Row C: PMOS bias diode, tail source and the output stage's three sources in the VDD well
y_first = y_last + 3.0
y_last = channel("c_bottom", ["PBIAS", "TAIL", "OUT"], y_first, TRACK_PITCH)
row_c = [(1, 10, "PBIAS", "VDD", "PBIAS"), (3, 10, "TAIL", "VDD", "PBIAS")] + [(7, 10, "OUT", "VDD", "PBIAS")] * 3
y_top, right_c = mos_row("pmosHV", row_c, X0, y_last + 3.6, "VDD", "top", "c_bottom", "c_top")
channel("c_top", ["VDD", "PBIAS"], y_top + 3.6, TRACK_PITCH)

# Miller resistor: 1.35 MOhm as eight straight 62 um units in series, both ends at the bottom
R_UNITS = 8
R_LENGTH = 62.0
R_PITCH = 1.2
R_X = max(right_a, right_c) + 4.0
R_Y = 2.0
r_x = [R_X + index * R_PITCH + 0.25 for index in range(R_UNITS)]
for index in range(R_UNITS):
    place("rhigh", {"w": "0.5u", "l": f"{R_LENGTH}u", "b": 0}, R_X + index * R_PITCH, R_Y)
for layer in ("psd", "nsd", "extblock"):
    box(layer, R_X - 0.18, R_Y - 0.61, R_X + (R_UNITS - 1) * R_PITCH + 0.68, R_Y + R_LENGTH + 0.61)
box("salblock", R_X - 0.2, R_Y, R_X + (R_UNITS - 1) * R_PITCH + 0.7, R_Y + R_LENGTH)

head = {"bottom": R_Y - 0.28, "top": R_Y + R_LENGTH + 0.28}
join_y = {"bottom": R_Y - 1.2, "top": R_Y + R_LENGTH + 1.2}
for index in range(R_UNITS - 1):
    end = "top" if index % 2 == 0 else "bottom"
    for x in (r_x[index], r_x[index + 1]):
        wire(1, x, head[end], x, join_y[end])
        via(1, 2, x, join_y[end])
    wire(2, r_x[index], join_y[end], r_x[index + 1], join_y[end])
for x, net in ((r_x[0], "X"), (r_x[-1], "Z")):
    wire(1, x, head["bottom"], x, R_Y - 2.0)
    via(1, 2, x, R_Y - 2.0)
    drop("bottom", net, x, R_Y - 2.0)

# Miller capacitor: top plate (TopMetal1) on Z, bottom plate (Metal5) on OUT
CAP = 19.0
cap_x = r_x[-1] + 6.0
cap_y = R_Y + 4.0
place("cmim", {"w": "19u", "l": "19u"}, cap_x, cap_y)
z_x = cap_x - 3.0
z_y = cap_y + CAP / 2
box("topmetal1", z_x - 0.7, z_y - 1.0, cap_x + 1.0, z_y + 1.0)
box("topvia1", z_x - 0.21, z_y - 0.21, z_x + 0.21, z_y + 0.21)
box(drawing.metal(5), z_x - 0.35, z_y - 0.35, z_x + 0.35, z_y + 0.35)
via(4, 5, z_x, z_y)
out_x = cap_x + CAP / 2
out_y = cap_y - 2.0
box(drawing.metal(5), out_x - 0.5, out_y, out_x + 0.5, cap_y + 1.0)
via(4, 5, out_x, out_y)

# Drops, tracks and trunks
track_span = {}
for channel_name, net, x, y in drops:
    track_y = channels[channel_name][net]
    if abs(track_y - y) > 1e-6:
        wire(2, x, y, x, track_y)
    via(2, 3, x, track_y)
    span = track_span.setdefault((channel_name, net), [x, x])
    span[0] = min(span[0], x)
    span[1] = max(span[1], x)

# The capacitor's plates come down to the bottom channel on Metal4
for x, y, net in ((z_x, z_y, "Z"), (out_x, out_y, "OUT")):
    track_y = channels["bottom"][net]
    wire(4, x, y, x, track_y, 0.4)
    via(3, 4, x, track_y)
    span = track_span.setdefault(("bottom", net), [x, x])
    span[0] = min(span[0], x)
    span[1] = max(span[1], x)

for net, x in trunk_x.items():
    ys = [channels[name][net] for name, track in track_span if track == net]
    if len(ys) < 2:
        continue
    wire(4, x, min(ys), x, max(ys), 0.4)
    for y in ys:
        via(3, 4, x, y)
    for name, track in list(track_span):
        if track == net:
            track_span[(name, track)][0] = min(track_span[(name, track)][0], x)

for (channel_name, net), (x1, x2) in track_span.items():
    wire(3, x1, channels[channel_name][net], x2, channels[channel_name][net])

# Ports on their Metal3 tracks
ports = {"VDD": "c_top", "VSS": "bottom", "OUT": "a_top", "INP": "b_top", "INN": "b_top",
         "NBIAS": "a_top"}
for net, channel_name in ports.items():
    drawing.label(3, net, track_span[(channel_name, net)][1], channels[channel_name][net])

drawing.write(output)
