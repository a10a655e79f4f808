# Layout of trim_ladder, written to the GDS named by -rd output=...
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from primitives import Drawing  # noqa: E402

drawing = Drawing("trim_ladder")
box, place = drawing.box, drawing.place
PSD, NSD = drawing.layer("psd"), drawing.layer("nsd")
SALBLOCK, EXTBLOCK = drawing.layer("salblock"), drawing.layer("extblock")
NWELL, THICKOX = drawing.layer("nwell"), drawing.layer("thickox")

TRACK_PITCH = 0.8

# Select nets of the L and H switch at each level of the tree, LSB first
SELECT = [
    ("SELB0", "SEL0"),
    ("SELB1", "SEL1"),
    ("SELB2", "SEL2"),
    ("SELB3", "SEL3"),
    ("SELB4", "SEL4"),
]


via, vwire, hwire = drawing.via_up, drawing.vwire, drawing.hwire


# Routing bookkeeping as in error_amp: Metal2 drops to Metal3 tracks, Metal4 trunks
channels = {}
drops = []


def channel(name, nets, y_first, step):
    channels.setdefault(name, {}).update({net: y_first + step * index for index, net in enumerate(nets)})
    return y_first + step * (len(nets) - 1)


def drop(channel_name, net, x, y):
    drops.append((channel_name, net, x, y))


def tap(kind, x1, x2, y):
    place(kind, {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
    via(1, x1 + 0.6, y + 0.5)
    return (x1 + 0.6, y + 0.5)


def mos_row(kind, xs, y, gate_end):
    units = [drawing.mos(kind, 0.5, 0.5, x, y, gate_end) for x in xs]
    x_left, x_right = units[0]["box"][0], units[-1]["box"][2]
    y_top = units[0]["box"][3]
    box(THICKOX, x_left - 0.4, y - 0.7, x_right + 0.7, y_top + 0.7)
    if kind == "pmosHV":
        box(PSD, x_left - 0.2, y - 0.18, x_right + 0.4, y_top + 0.18)
    return units, x_left, x_right, y_top


# Resistor string
# One row of equal 10.92 um units: a dummy, Rb as 177 units from VSS up to T0, Ru01 to
# Ru31 from T0 up to IN, and a dummy. Neighbours join at alternating heads.
R_PITCH = 1.2
R_UNIT = 10.92
RB_UNITS = 177
UNITS = 1 + RB_UNITS + 31 + 1
BOTTOM_HEAD = -0.28
TOP_HEAD = R_UNIT + 0.28


def r_center(index):
    return index * R_PITCH + 0.25


for index in range(UNITS):
    place("rhigh", {"w": "0.5u", "l": f"{R_UNIT}u", "b": 0}, index * R_PITCH, 0)

# One implant and block shape over the row, because the units sit closer than the
# spacing rules of their own pSD, nSD, EXTBlock and SalBlock
r_last = (UNITS - 1) * R_PITCH
for layer_index in (PSD, NSD, EXTBLOCK):
    box(layer_index, -0.18, -0.61, r_last + 0.68, R_UNIT + 0.61)
box(SALBLOCK, -0.2, 0, r_last + 0.7, R_UNIT)

taps = {}
for index in range(1, UNITS - 2):
    y = TOP_HEAD if index % 2 else BOTTOM_HEAD
    hwire(1, y, r_center(index), r_center(index + 1), 0.26)
    if index >= RB_UNITS:
        taps[f"T{index - RB_UNITS}"] = ((r_center(index) + r_center(index + 1)) / 2, y)
taps["IN"] = (r_center(UNITS - 2), BOTTOM_HEAD)
hwire(1, BOTTOM_HEAD, r_center(0), r_center(1), 0.26)

channel("taps", list(taps) + ["VSS"], -1.4, -TRACK_PITCH)
for net, (x, y) in taps.items():
    via(1, x, y)
    drop("taps", net, x, y)

# Dummies: both heads joined on Metal2 and taken to VSS
for index in (0, UNITS - 1):
    x = r_center(index)
    via(1, x, TOP_HEAD)
    via(1, x, BOTTOM_HEAD)
    vwire(2, x, TOP_HEAD, BOTTOM_HEAD)
    drop("taps", "VSS", x, BOTTOM_HEAD)

# Switch tree
# Level k has 32 >> k switches, each midway between the two it selects from, so the node
# between two levels is one short segment on the output track of the lower level's channel.
SW_PITCH = 2.6
ROW_STEP = 6.0
X_TREE = r_center(UNITS - 1) + 6.0
Y_TREE = 0.5
X_VSS = X_TREE - 1.55

vss_taps = []
for level in range(5):
    y = Y_TREE + level * ROW_STEP
    count = 32 >> level
    span = 1 << level
    xs = [X_TREE + (span * j + (span - 1) / 2) * SW_PITCH for j in range(count)]
    if level == 0:
        inputs, below = list(taps), "taps"
    else:
        inputs, below = [f"S{level}_{j}" for j in range(count)], f"tree{level - 1}"
    outputs = [f"S{level + 1}_{j // 2}" for j in range(count)] if level < 4 else ["TAP", "TAP"]

    units, x_left, x_right, y_top = mos_row("nmosHV", xs, y, "top")
    channel(f"tree{level}", SELECT[level], y_top + 1.0, TRACK_PITCH)
    channel(f"tree{level}", sorted(set(outputs)), y_top + 2.6, 0)
    for j, unit in enumerate(units):
        drop(below, inputs[j], *unit["bottom"])
        drop(f"tree{level}", outputs[j], *unit["top"])
        drop(f"tree{level}", SELECT[level][j % 2], *unit["gate"])
    vss_taps.append(tap("ptap1", X_VSS - 0.6, X_TREE + 32 * SW_PITCH, y - 2.2))

vwire(2, X_VSS, vss_taps[0][1], vss_taps[-1][1])
drop("taps", "VSS", *vss_taps[0])

# Select trunks between the tree and the inverters
TRUNK_NETS = [f"{name}{bit}" for bit in range(5) for name in ("SELB", "SEL")]
X_TRUNK = X_TREE + 32 * SW_PITCH + 1.5
trunk_x = {net: X_TRUNK + index * 1.0 for index, net in enumerate(TRUNK_NETS)}

# Code inverters
# Column A of each bit turns TRIM into SELB, column C turns SELB into SEL; NMOS below
# the channel, PMOS above it in the VDD well.
X_INV = X_TRUNK + len(TRUNK_NETS) + 3.0
columns = []
for bit in range(5):
    columns.append((f"TRIM{bit}", f"SELB{bit}"))
    columns.append((f"SELB{bit}", f"SEL{bit}"))
xs = [X_INV + index * SW_PITCH for index in range(len(columns))]

y_nmos = channels["taps"]["VSS"] + 3.5
nmos_units, x_left, x_right, y_top = mos_row("nmosHV", xs, y_nmos, "top")
inverter_nets = [f"TRIM{bit}" for bit in range(5)] + TRUNK_NETS
y_last = channel("inv", inverter_nets, y_top + 1.0, TRACK_PITCH)
drop("taps", "VSS", *tap("ptap1", x_left - 1.5, x_right + 0.5, y_nmos - 2.2))

y_pmos = y_last + 1.5
pmos_units, x_left, x_right, y_top = mos_row("pmosHV", xs, y_pmos, "bottom")
channel("vdd", ["VDD"], y_top + 3.2, 0)
ntap_y = y_top + 1.2
drop("vdd", "VDD", *tap("ntap1", x_left - 1.5, x_right + 0.5, ntap_y))
box(NWELL, x_left - 2.3, y_pmos - 0.8, x_right + 1.3, ntap_y + 1.8)

for (gate_net, out_net), nmos, pmos in zip(columns, nmos_units, pmos_units):
    drop("taps", "VSS", *nmos["bottom"])
    drop("inv", out_net, *nmos["top"])
    drop("inv", gate_net, *nmos["gate"])
    drop("inv", out_net, *pmos["bottom"])
    drop("inv", gate_net, *pmos["gate"])
    drop("vdd", "VDD", *pmos["top"])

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

# TRIM tracks run out to the block's right edge
for bit in range(5):
    track_span[("inv", f"TRIM{bit}")][1] = x_right + 1.0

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

# Port labels on the Metal3 tracks
ports = {"VDD": "vdd", "VSS": "taps", "IN": "taps", "TAP": "tree4"}
ports.update({f"TRIM{bit}": "inv" for bit in range(5)})
for net, channel_name in ports.items():
    drawing.label(3, net, track_span[(channel_name, net)][1], channels[channel_name][net])

drawing.write(output)
