# Layout of bandgap_core: npn array, rhigh bank and PMOS sources of the ASSRA core
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from primitives import Drawing  # noqa: E402

drawing = Drawing("bandgap_core")
wire, via, label, place = drawing.wire, drawing.via, drawing.label, drawing.place
POLY, CONT = drawing.layer("poly"), drawing.layer("cont")
NWELL, TGO, NBL = drawing.layer("nwell"), drawing.layer("thickox"), drawing.layer("nbl")
METAL = {level: drawing.metal(level) for level in range(1, 5)}
rect = drawing.box


def ptap_strip(x1, y1, x2, y2):
    drawing.tap_strip("ptap1", x1, y1, x2, y2)


# Resistor bank: 40 vertical rhigh units of 200 um, outer two dummies

RES_PITCH = 1.5
RES_LENGTH = 200.0
# R1's two units are shorter than R2's: R2/R1 = 9.62 (cells/bandgap_core.spice)
R1_LENGTH = 187.18
# A is a unit of R2A, B of R2B, R of R1 and D a dummy; the row mirrors about R1
left_half = "ABBAABBAABBAABBAABR"
pattern = ["D"] + list(left_half) + list(reversed(left_half)) + ["D"]
res_x = [index * RES_PITCH + 0.25 for index in range(len(pattern))]
for index, kind in enumerate(pattern):
    length = R1_LENGTH if kind == "R" else RES_LENGTH
    place("rhigh", {"w": "0.5u", "l": "%gu" % length, "b": 0, "ps": "0.18u"}, index * RES_PITCH, 0)

BOTTOM_HEAD = -0.28
TOP_HEAD = RES_LENGTH + 0.28
track = {"A": (-1.2, RES_LENGTH + 1.2), "B": (-2.1, RES_LENGTH + 2.1)}
LINK_Y = -3.0
EXIT_Y = -3.9


def head_stub(index, y_end, top_end=False):
    x = res_x[index]
    y_head = TOP_HEAD if top_end else BOTTOM_HEAD
    wire(1, x, y_head, x, y_end)
    via(1, 2, x, y_end)


# Series chains: neighbours in x order joined at alternating ends
for name in "AB":
    members = [index for index, kind in enumerate(pattern) if kind == name]
    for step in range(len(members) - 1):
        at_top = step % 2 == 0
        y = track[name][1] if at_top else track[name][0]
        for index in members[step:step + 2]:
            head_stub(index, y, at_top)
        wire(2, res_x[members[step]], y, res_x[members[step + 1]], y)

r1_first, r1_second = [index for index, kind in enumerate(pattern) if kind == "R"]
wire(1, res_x[r1_first], R1_LENGTH + 0.28, res_x[r1_second], R1_LENGTH + 0.28, 0.26)

a_first, a_last = [index for index, kind in enumerate(pattern) if kind == "A"][::17]
b_first, b_last = [index for index, kind in enumerate(pattern) if kind == "B"][::17]

# Bank terminals
head_stub(b_first, LINK_Y)
head_stub(r1_first, LINK_Y)
wire(2, res_x[b_first], LINK_Y, res_x[r1_first], LINK_Y)
head_stub(a_first, EXIT_Y)
head_stub(r1_second, EXIT_Y)

# Ties of the bank: ptap on three sides, dummies and the VSS ends on them
BANK_LEFT = -3.5
BANK_RIGHT = res_x[-1] + 2.75
BANK_TOP = RES_LENGTH + 3.5
ptap_strip(BANK_LEFT, -4.5, BANK_LEFT + 1, BANK_TOP)
ptap_strip(BANK_RIGHT - 1, -4.5, BANK_RIGHT, BANK_TOP)
ptap_strip(BANK_LEFT + 1.5, BANK_TOP - 1, BANK_RIGHT - 1.5, BANK_TOP)
wire(1, BANK_LEFT + 0.5, BANK_TOP - 0.5, BANK_RIGHT - 0.5, BANK_TOP - 0.5, 0.8)
for y in (BOTTOM_HEAD, TOP_HEAD):
    wire(1, BANK_LEFT + 0.5, y, res_x[0], y, 0.26)
    wire(1, res_x[-1], y, BANK_RIGHT - 0.5, y, 0.26)
for index in (a_last, b_last):
    head_stub(index, LINK_Y)
wire(2, res_x[b_last], LINK_Y, BANK_RIGHT - 0.5, LINK_Y)
via(1, 2, BANK_RIGHT - 0.5, LINK_Y)

# npn array: 17 x 17 units, Q1 the centre 5 x 5, Q8 the 200 around it, a ring of dummies outside

NPN_X = 78.5
NPN_Y = 5.5
NPN_PITCH_X = 7.1
NPN_PITCH_Y = 7.5
SIDE = 17
LAST = SIDE - 1
Q1_FIRST, Q1_LAST = 6, 10
STRAP_X = 1.3
VA_BUS = NPN_X + LAST * NPN_PITCH_X + 5.0
E8_BUS = NPN_X - 5.0
VSS_LEFT = NPN_X - 8.0
VSS_RIGHT = NPN_X + LAST * NPN_PITCH_X + 8.0
NPN_BOTTOM = NPN_Y - 5.5
NPN_TOP = NPN_Y + LAST * NPN_PITCH_Y + 5.5

for row in range(SIDE):
    y0 = NPN_Y + row * NPN_PITCH_Y

    # Emitter rail of the row, VSS
    wire(2, VSS_LEFT, y0, VSS_RIGHT, y0, 1.5)
    for column in range(SIDE):
        x0 = NPN_X + column * NPN_PITCH_X
        place("npn13G2", {"Nx": 1}, x0, y0)
        xs = x0 + STRAP_X

        # Collector and base joined beside the device
        rect(METAL[1], x0 + 0.9, y0 + 1.01, xs + 0.15, y0 + 1.25)
        rect(METAL[1], x0 + 0.9, y0 - 1.26, xs + 0.15, y0 - 1.02)
        rect(METAL[1], xs - 0.15, y0 - 1.26, xs + 0.15, y0 + 1.25)

        # Dummies onto the rail, Q1 down to a VA track, Q8 up to an E8 track
        if row in (0, LAST) or column in (0, LAST):
            via(1, 2, xs, y0)
        elif Q1_FIRST <= row <= Q1_LAST and Q1_FIRST <= column <= Q1_LAST:
            wire(1, xs, y0 - 1.2, xs, y0 - 2.0)
            via(1, 3, xs, y0 - 2.0)
        else:
            wire(1, xs, y0 + 1.2, xs, y0 + 2.0)
            via(1, 3, xs, y0 + 2.0)
    if 1 <= row <= LAST - 1:
        wire(3, E8_BUS, y0 + 2.0, NPN_X + (LAST - 1) * NPN_PITCH_X + STRAP_X, y0 + 2.0, 0.5)
    if Q1_FIRST <= row <= Q1_LAST:
        wire(3, NPN_X + Q1_FIRST * NPN_PITCH_X + STRAP_X, y0 - 2.0, VA_BUS, y0 - 2.0, 0.5)

# Ties of the array: a ptap ring under the VSS buses
ptap_strip(VSS_LEFT - 0.5, NPN_BOTTOM, VSS_LEFT + 0.5, NPN_TOP)
ptap_strip(VSS_RIGHT - 0.5, NPN_BOTTOM, VSS_RIGHT + 0.5, NPN_TOP)
ptap_strip(VSS_LEFT + 1.0, NPN_BOTTOM, VSS_RIGHT - 1.0, NPN_BOTTOM + 1)
ptap_strip(VSS_LEFT + 1.0, NPN_TOP - 1, VSS_RIGHT - 1.0, NPN_TOP)
for x in (VSS_LEFT, VSS_RIGHT):
    wire(2, x, NPN_BOTTOM + 0.5, x, NPN_TOP - 0.5, 0.8)
    y = NPN_BOTTOM + 1.0
    while y < NPN_TOP - 1.0:
        via(1, 2, x, y)
        y += 2.0
wire(1, VSS_LEFT, NPN_BOTTOM + 0.5, VSS_RIGHT, NPN_BOTTOM + 0.5, 0.8)
wire(1, VSS_LEFT, NPN_TOP - 0.5, VSS_RIGHT, NPN_TOP - 0.5, 0.8)
wire(1, BANK_RIGHT - 0.5, 40.0, VSS_LEFT, 40.0, 2.0)

# PMOS sources: nine rows, the matched branches in the order 1A 2A 3A 3B 2B 1B

PMOS_Y = NPN_TOP + 39.6
ROW_PITCH = 3.6
contact_x = [0.15, 40.53, 80.91]
spine = {"P1": 30.0, "P2": 31.5, "P3": 33.0, "IOUT": 75.5, "VB": 77.0, "VA": 78.5,
         "ISENSE": -3.0, "IBIAS": -3.8}
VDD_X = 84.5
PG_X = -1.5
PMOS_X = VA_BUS - spine["VA"]
rows = [("half", "ISENSE", None, "VDD"),
        ("full", "P1", "VA", "P1"),
        ("full", "P2", "VB", "P2"),
        ("full", "P3", "IOUT", "P3"),
        ("full", "VDD", "P3", "VDD"),
        ("full", "VDD", "P2", "VDD"),
        ("full", "VDD", "P1", "VDD"),
        ("long", "IBIAS", None, "P5"),
        ("long", "VDD", None, "P5")]
first_row = {}
last_row = {}
for number, (kind, outer_left, middle, outer_right) in enumerate(rows):
    y0 = PMOS_Y - number * ROW_PITCH
    contacts = contact_x
    if kind == "full":
        place("pmosHV", {"w": "1u", "l": "40u", "ng": 2}, PMOS_X, y0)
    elif kind == "half":
        # Two ng=1 devices that share their middle diffusion, the series node
        place("pmosHV", {"w": "0.5u", "l": "40u", "ng": 1}, PMOS_X, y0)
        place("pmosHV", {"w": "0.5u", "l": "40u", "ng": 1}, PMOS_X + 40.38, y0)
    else:
        # One l=80u device a row, so the row is as long as the others
        place("pmosHV", {"w": "0.5u", "l": "80u", "ng": 1}, PMOS_X, y0)
        contacts = [contact_x[0], None, 80.53]

    # Gate contacts on poly beyond the channel, one strip to the PG spine
    for start, stop in ((2.0, 38.0), (43.0, 79.0)):
        rect(POLY, PMOS_X + start, y0 + 0.6, PMOS_X + stop, y0 + 1.1)
        x = start + 0.2
        while x + 0.16 <= stop - 0.2:
            rect(CONT, PMOS_X + x, y0 + 0.8, PMOS_X + x + 0.16, y0 + 0.96)
            x += 0.36
    rect(METAL[1], PMOS_X + PG_X - 0.15, y0 + 0.75, PMOS_X + 79.2, y0 + 1.01)
    if kind == "half":
        rect(METAL[1], PMOS_X + contact_x[1] - 0.15, y0, PMOS_X + contact_x[1] + 0.15, y0 + 0.5)

    # Drain and source stubs: outer pairs and VDD on the upper track, the rest below
    level_a = y0 - 0.9
    level_b = y0 - 1.8
    nets = [outer_left, middle, outer_right]
    joined = outer_left == outer_right and outer_left != "VDD"
    for position, net in enumerate(nets):
        if net is None or net == "P5":
            continue
        x = PMOS_X + contacts[position]
        on_pair = joined and position != 1
        y = level_a if (on_pair or net == "VDD") else level_b
        wire(1, x, y0 + 0.4, x, y)
        via(1, 2, x, y)
        if net == "VDD":
            wire(2, x, y, PMOS_X + VDD_X, y)
        elif not on_pair:
            wire(2, x, y, PMOS_X + spine[net], y)
            via(2, 3, PMOS_X + spine[net], y)
            first_row.setdefault(net, y)
            last_row[net] = y
    if joined:
        wire(2, PMOS_X + contacts[0], level_a, PMOS_X + contacts[2], level_a)
        via(2, 3, PMOS_X + spine[outer_left], level_a)
        first_row.setdefault(outer_left, level_a)
        last_row[outer_left] = level_a

LAST_ROW = PMOS_Y - (len(rows) - 1) * ROW_PITCH
PMOS_BOTTOM = LAST_ROW - 4.6
PMOS_TOP = PMOS_Y + 3.3
# Net spines on Metal3, PG on Metal1
for net in ("P1", "P2", "P3"):
    wire(3, PMOS_X + spine[net], first_row[net], PMOS_X + spine[net], last_row[net], 0.5)
for net in ("IOUT", "ISENSE", "IBIAS"):
    wire(3, PMOS_X + spine[net], first_row[net], PMOS_X + spine[net], PMOS_BOTTOM, 0.5)
rect(METAL[1], PMOS_X + PG_X - 0.15, LAST_ROW + 0.75, PMOS_X + PG_X + 0.15, PMOS_Y + 1.01)

# P5, the middle node of the two long rows, joined on Metal1 at their right ends
wire(1, PMOS_X + 80.53, LAST_ROW + ROW_PITCH + 0.25, PMOS_X + 80.53, LAST_ROW + 0.25)

# One NWell, tied above and below the rows (every P+ within 20 um of a tie) and
# at the right end under the VDD spine
tie_top = PMOS_Y + 1.6
tie_bottom = LAST_ROW - 3.6
for y in (tie_top, tie_bottom):
    place("ntap1", {"w": "1u", "l": "83.2u"}, PMOS_X + 83.4, y, 90)
    rect(METAL[1], PMOS_X + 83.2, y + 0.16, PMOS_X + VDD_X + 0.42, y + 0.84)
    rect(NBL, PMOS_X + 83.0, y - 0.24, PMOS_X + 84.5, y + 1.24)
place("ntap1", {"w": "1u", "l": "%gu" % round(tie_top - tie_bottom + 1, 2)},
      PMOS_X + VDD_X - 0.5, tie_bottom)
well = (PMOS_X - 0.62, tie_bottom - 0.62, PMOS_X + VDD_X + 1.3, tie_top + 1.62)
rect(NWELL, *well)
rect(TGO, *well)
wire(2, PMOS_X + VDD_X, tie_bottom + 0.5, PMOS_X + VDD_X, tie_top + 0.5, 0.6)
y = tie_bottom + 0.5
while y < tie_top + 0.6:
    via(1, 2, PMOS_X + VDD_X, y)
    y += 2.0

# Nets between the blocks: drops on Metal3, runs on Metal4 below the bank and array.
# VB leaves the PMOS rows on Metal4 because the array's VA and E8 tracks are on Metal3.
VB_RUN = -10.0
VA_RUN = -12.0
E8_RUN = -14.0
va_x = PMOS_X + spine["VA"]
vb_x = PMOS_X + spine["VB"]
wire(3, va_x, first_row["VA"], va_x, VA_RUN, 0.5)
via(3, 4, va_x, VA_RUN)
via(3, 4, vb_x, first_row["VB"] - 0.6)
wire(3, vb_x, first_row["VB"], vb_x, first_row["VB"] - 0.6, 0.5)
wire(4, vb_x, first_row["VB"] - 0.6, vb_x, VB_RUN, 0.5)

bank_vb_x = res_x[10]
via(2, 3, bank_vb_x, LINK_Y)
wire(3, bank_vb_x, LINK_Y, bank_vb_x, VB_RUN, 0.5)
via(3, 4, bank_vb_x, VB_RUN)
wire(4, bank_vb_x, VB_RUN, vb_x, VB_RUN, 0.5)

via(2, 3, res_x[a_first], EXIT_Y)
wire(3, res_x[a_first], EXIT_Y, res_x[a_first], VA_RUN, 0.5)
via(3, 4, res_x[a_first], VA_RUN)
wire(4, res_x[a_first], VA_RUN, va_x, VA_RUN, 0.5)

via(2, 3, res_x[r1_second], EXIT_Y)
wire(3, res_x[r1_second], EXIT_Y, res_x[r1_second], E8_RUN, 0.5)
via(3, 4, res_x[r1_second], E8_RUN)
wire(3, E8_BUS, NPN_Y + (LAST - 1) * NPN_PITCH_Y + 2.0, E8_BUS, E8_RUN, 0.5)
via(3, 4, E8_BUS, E8_RUN)
wire(4, res_x[r1_second], E8_RUN, E8_BUS, E8_RUN, 0.5)

# Ports
label(2, "VDD", PMOS_X + VDD_X, PMOS_TOP - 1.0)
label(1, "VSS", BANK_LEFT + 0.5, BANK_TOP - 0.5)
label(1, "PG", PMOS_X + PG_X, PMOS_Y + 0.88)
label(4, "VA", va_x, VA_RUN)
label(4, "VB", vb_x, VB_RUN)
for net in ("IOUT", "ISENSE", "IBIAS"):
    label(3, net, PMOS_X + spine[net], PMOS_BOTTOM)

drawing.write(output)
