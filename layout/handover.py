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

ARRAY_PITCH = 0.8
TRUNK_PITCH = 1.2


via, vwire, hwire = drawing.via_up, drawing.vwire, drawing.hwire


# Drops on Metal2 (Metal4 from the capacitors) to a net's Metal3 track in a channel;
# Metal4 trunks and jumpers join the tracks of one net across channels
channels = {}
drops = []


def channel(name, levels, y_first, step):
    """Tracks from y_first on; a tuple puts nets whose spans never meet on one level."""
    channels[name] = {}
    for index, level in enumerate(levels):
        for net in level if isinstance(level, tuple) else (level,):
            channels[name][net] = y_first + step * index
    return y_first + step * (len(levels) - 1)


def drop(channel_name, net, x, y, metal=2):
    drops.append((channel_name, net, x, y, metal))


# Resistor array
# One row of straight 264 um units at a 1.2 um pitch with a shorted dummy at each end:
# the monitor string as one serpentine of 8 x 17 units, then XRM, XRF and XRU (7 units
# each) and XRT (25 units) next to the trunks, so that VTAP and vfilt leave the array over
# XRT's own heads. Neighbours in a chain are joined on Metal1 at alternating ends.
R_PITCH = 1.2
R_UNIT = 264.0
R_BOTTOM_HEAD = -0.28
R_TOP_HEAD = R_UNIT + 0.28
chains = [(136, {0: "VDD", 102: "vdiv", 136: "VSS"}),
          (7, {0: "VDD", 7: "vmem"}),
          (7, {0: "fref", 7: "fgate"}),
          (7, {0: "uref", 7: "ugate"}),
          (25, {0: "VTAP", 25: "vfilt"})]
r_count = 2 + sum(units for units, _ in chains)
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
for units, nodes in chains:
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

# The large capacitors over the array's top half, their plates on the array's top channel:
# top plates on a TopMetal1 tab, bottom plates on a Metal5 strap at the other side. The
# filter's capacitor sits last, 10 um from the others and its tab next to the trunks,
# because every other plate here follows the supply, which would bypass the filter. For the
# same reason VTAP and vfilt take the levels next to the array, each with VSS beside it.
array_caps = [(26, "vmem", "VSS", 3.0, "left"), (21, "fgate", "VDD", 3.0, "left"),
              (21, "ugate", "VSS", 3.0, "left"), (18, "vdiv", "VSS", 3.0, "left"),
              (16, "VDD", "vdiv", 10.0, "left"), (45, "vfilt", "VSS", 0.0, "right")]
cap_terminals = []
x = R_RIGHT - 4.0 - sum(size + gap for size, _, _, gap, _ in array_caps)
for size, top_net, bottom_net, gap, tab_side in array_caps:
    cap_y = R_UNIT - 2.0 - size
    place("cmim", {"w": f"{size:.1f}u", "l": f"{size:.1f}u"}, x, cap_y)
    tab_x, strap_x = (x + 1.2, x + size + 0.2) if tab_side == "left" else (x + size - 1.2, x - 0.2)
    cap_terminals.append((tab_x, top_net, cap_y + size - 1.0, "tab"))
    cap_terminals.append((strap_x, bottom_net, cap_y + size, "strap"))
    x += size + gap

channel("r_bottom", ["VTAP", "VSS", "VDD", "vdiv", "fref", "uref"], -1.6, -ARRAY_PITCH)
channel("r_top", ["vfilt", "VSS", "vmem", "fgate", "ugate", "VDD", "vdiv"],
        R_UNIT + 1.6, ARRAY_PITCH)
for end, head in (("bottom", R_BOTTOM_HEAD), ("top", R_TOP_HEAD)):
    for index, net in terminals[end]:
        y = channels["r_" + end][net]
        vwire(1, r_center(index), head, y)
        via(1, r_center(index), y)
        drop("r_" + end, net, r_center(index), y)
for x, net, edge, kind in cap_terminals:
    y = channels["r_top"][net]
    if kind == "tab":
        box(TOPMETAL1, x - 0.9, min(y - 0.9, edge), x + 0.9, max(y + 0.9, edge))
        box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box(METAL[5], x - 0.35, y - 0.35, x + 0.35, y + 0.35)
    else:
        box(METAL[5], x - 0.4, min(y - 0.2, edge), x + 0.4, max(y + 0.2, edge))
    drawing.via(3, 5, x, y)
    drop("r_top", net, x, y, 3)

# Analog trunks between the array and the transistors: the nets that follow the supply at
# the left, then pbias, VDD, VSS and NBIAS, then the quiet ones, VSEL nearest the transistors.
# NBIAS is kept from pbias by both supplies: 1.5 fF between them cost 1.3 dB of supply
# rejection at 10 kHz at slow_cold, for REF_OK about 4 us earlier.
LEFT_TRUNKS = ["vdiv", "vmem", "fgate", "ugate", "fref", "uref", "pbias", "VDD", "VSS", "NBIAS",
               "VPRE", "VTAP", "vfilt", "VSEL"]
X_TRUNK = R_RIGHT + 3.0
trunk_x = {net: X_TRUNK + index * TRUNK_PITCH for index, net in enumerate(LEFT_TRUNKS)}
X0 = trunk_x["VSEL"] + 5.0


# MOS units, upright. A unit under 0.5 um wide gets its gate pad 0.2 um further out,
# because the primitive's pad sits 0.2 um from the drain's Metal2 there.
def unit(kind, w, l, x, y, gate_end):
    if w >= 0.5:
        return drawing.mos(kind, w, l, x, y, gate_end)
    x += 0.2
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x + w, y, 90)
    bottom, top = (x + w / 2, y + 0.15), (x + w / 2, y + l + 0.53)
    for tx, ty in (bottom, top):
        via(1, tx, ty)
    gate_x = x - 0.65
    gate_y = y + 0.14 + l if gate_end == "top" else y + 0.54
    box(POLY, x - 0.85, gate_y - 0.2, x, gate_y + 0.2)
    drawing.contact(gate_x, gate_y)
    via(1, gate_x, gate_y)
    return {"bottom": bottom, "top": top, "gate": (gate_x, gate_y),
            "box": (x - 0.85, y, x + w, y + l + 0.68)}


def tap(kind, x1, x2, y):
    place(kind, {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
    via(1, x1 + 0.6, y + 0.5)
    return (x1 + 0.6, y + 0.5)


def bus_or(channel_name, net):
    return redirect.get((channel_name, net), channel_name)


def m2_clear(channel_name, net, x, y):
    """True if a Metal2 drop from (x, y) to its track clears all drops but its own net's at x."""
    channel_name = bus_or(channel_name, net)
    track = channels[channel_name][net]
    low, high = min(y, track) - 0.4, max(y, track) + 0.4
    for other_channel, other, other_x, other_y, metal in drops:
        if other_channel != channel_name or metal != 2 or abs(other_x - x) > 0.65:
            continue
        if other == net and abs(other_x - x) < 0.01:
            continue
        other_track = channels[other_channel][other]
        if min(other_y, other_track) < high and max(other_y, other_track) > low:
            return False
    return True


# A row of segments, each one well (PMOS) or one ptap strip (NMOS), of units given as
# (w, l, bottom net, top net, gate net, gate end[, x from X0]). The NMOS row has its tap
# below and its units flush with its top, the PMOS row its tap above and its units flush
# with its bottom, so that every unit meets the shared channel with short drops. Segment
# options are "at" (else 2.4 um of well spacing after the last) and "gap" between outlines.
# Neighbours with one net at the same end are joined on Metal1 past the contacts, and a
# terminal on the tap's net runs to the strip on Metal1, along the unit's right side from
# the far end. Only the first unit of a joined run drops, and only if the channel lists it.
def mos_row(segments, y0, tap_end, channel_below, channel_above, listed):
    height = max(spec[1] for segment in segments for spec in segment[2]) + 0.68
    x_next = X0
    rows = []
    for segment in segments:
        kind, tap_net, specs = segment[:3]
        options = segment[3] if len(segment) > 3 else {}
        x = X0 + options["at"] if "at" in options else x_next
        placed = []
        for w, l, bottom_net, top_net, gate_net, gate_end, *at in specs:
            if at:
                assert X0 + at[0] >= x - 0.35, f"unit at {at[0]} overlaps the one before"
                x = X0 + at[0]
            y = y0 + height - l - 0.68 if tap_end == "bottom" else y0
            # In the upper row, step right until the drops into the shared channel clear those below
            while tap_end == "top":
                checks = [(bottom_net, x + w / 2 + (0.2 if w < 0.5 else 0), y + 0.15)]
                if gate_end == "bottom":
                    checks.append((gate_net, x - 0.45, y + 0.54))
                if all(net == tap_net or net not in channels[bus_or(channel_below, net)]
                       or m2_clear(channel_below, net, px, py) for net, px, py in checks):
                    break
                x += 0.05
            placed.append((unit(kind, w, l, x, y, gate_end), bottom_net, top_net, gate_net, gate_end))
            x = placed[-1][0]["box"][2] + 0.65 + options.get("gap", 1.0)
        x_left = min(u["box"][0] for u, *_ in placed)
        x_right = max(u["box"][2] for u, *_ in placed)
        rows.append((kind, tap_net, placed, x_left, x_right))
        x_next = x_right + 2.0 + 3.2 + 2.45

    row_top = y0 + height
    for kind, tap_net, placed, x_left, x_right in rows:
        tap_kind = "ntap1" if kind == "pmosHV" else "ptap1"
        tap_left = x_left - 1.8
        tap_y = y0 - 2.2 if tap_end == "bottom" else row_top + 1.2
        tap_channel = channel_below if tap_end == "bottom" else channel_above
        drop(tap_channel, tap_net, *tap(tap_kind, tap_left, x_right + 1.2, tap_y))
        tap_edge = tap_y + 1.0 if tap_end == "bottom" else tap_y

        for index, (u, bottom_net, top_net, gate_net, gate_end) in enumerate(placed):
            for end, net in (("bottom", bottom_net), ("top", top_net)):
                tx, ty = u[end]
                net_of = {"bottom": 1, "top": 2}[end]
                joined_before = index > 0 and placed[index - 1][net_of] == net
                joined_after = index + 1 < len(placed) and placed[index + 1][net_of] == net
                if net == tap_net and end == tap_end:
                    vwire(1, tx, ty, tap_edge)
                    continue
                if net == tap_net and not joined_after:
                    near = 3 - net_of
                    assert not (index + 1 < len(placed) and placed[index + 1][near] == placed[index][near]
                                != tap_net), f"{net} crosses a strap at {tx - X0:.2f}"
                    side = u["box"][2] + 0.45
                    hwire(1, ty, tx, side)
                    vwire(1, side, ty, tap_edge)
                if joined_after:
                    other_x, other_y = placed[index + 1][0][end]
                    reach = max(ty, other_y) + 0.65 if end == "top" else min(ty, other_y) - 0.65
                    vwire(1, tx, ty, reach)
                    vwire(1, other_x, other_y, reach)
                    hwire(1, reach, tx, other_x)
                if net == tap_net or joined_before:
                    continue
                name = channel_below if end == "bottom" else channel_above
                if joined_after and net not in listed[name]:
                    continue
                drop(bus_or(name, net) if tap_end == "top" else name, net, tx, ty)
            name = channel_above if gate_end == "top" else channel_below
            drop(bus_or(name, gate_net) if tap_end == "top" else name, gate_net, *u["gate"])

        # Thick oxide over every gate and gate pad; pSD and NWell over the whole PMOS segment
        box(THICKOX, x_left - 0.4, y0 - 0.7, x_right + 0.7, row_top + 0.7)
        if kind == "pmosHV":
            box(PSD, x_left - 0.2, y0 - 0.18, x_right + 0.4, row_top + 0.18)
            box(NWELL, tap_left - 0.8, y0 - 0.8, x_right + 2.0, tap_y + 1.8)
    return row_top, max(x_right for *_, x_right in rows)


# MIM capacitor over its devices: the top plate through a TopMetal1 tab above it at the
# left or below it at the right (tab_end) and a Metal4 drop to its net's track or bus, the
# bottom plate on VSS through a Metal4 drop at its left edge
def capacitor(size, net, x, y, tab_end, tab_channel, vss_channel):
    place("cmim", {"w": f"{size:.1f}u", "l": f"{size:.1f}u"}, x, y)
    tab_x = x + 1.5 if tab_end == "top" else x + size - 1.5
    if tab_end == "top":
        tab_y = y + size + 1.25
        box(TOPMETAL1, tab_x - 0.82, y + size - 1.5, tab_x + 0.82, tab_y + 0.82)
    else:
        tab_y = y - 1.25
        box(TOPMETAL1, tab_x - 0.82, tab_y - 0.82, tab_x + 0.82, y + 1.5)
    box(TOPVIA1, tab_x - 0.21, tab_y - 0.21, tab_x + 0.21, tab_y + 0.21)
    box(METAL[5], tab_x - 0.35, tab_y - 0.35, tab_x + 0.35, tab_y + 0.35)
    via(4, tab_x, tab_y)
    drop(tab_channel, net, tab_x, tab_y, 4)
    via(4, x - 0.3, y + size / 2)
    drop(vss_channel, "VSS", x - 0.3, y + size / 2, 4)


# Tiers, bottom to top. Each is a channel below, an NMOS row, a shared channel, a PMOS
# row and a channel above, with the capacitors of its nodes over the rows. NMOS units
# keep their VSS end down and PMOS units their supply end up. The bias and well nets
# stay in the outer channels, the logic in the shared one.
tiers = []

# Bias, copy of VPRE and half of it
tiers.append(dict(
    name="bias",
    below=["copy", "pbias", "VSS", "NBIAS"],
    lower=[("nmosHV", "VSS", [
        (1, 10, "VSS", "nb1", "NBIAS", "bottom"), (1, 10, "pbias", "nb1", "NBIAS", "bottom"),
        (1, 10, "VSS", "adiode", "adiode", "top"), (1, 10, "VSS", "aout", "adiode", "top"),
        (4, 1, "copy", "VDD", "aout", "top"),
        (1, 10, "copy", "ab1", "NBIAS", "bottom"), (1, 10, "ab2", "ab1", "NBIAS", "bottom"),
        (1, 10, "ab2", "ab3", "NBIAS", "bottom"), (1, 10, "VSS", "ab3", "NBIAS", "bottom")])],
    shared=["VDD", "adiode", "aout", "pbias", "half", "VSS"],
    upper=[("pmosHV", "VDD", [
               (1, 10, "pbias", "VDD", "pbias", "bottom"), (2, 4, "adiode", "atail", "VPRE", "top"),
               (2, 4, "aout", "atail", "copy", "top"), (1, 10, "VDD", "atail", "pbias", "bottom")]),
           ("pmosHV", "copy", [(10, 0.5, "half", "copy", "half", "bottom")]),
           ("pmosHV", "half", [(10, 0.5, "VSS", "half", "VSS", "bottom")])],
    above=["atail", "copy", "half", "VPRE", "VDD"],
    caps=[(5, "aout", 12.0, "lower")],
))

# Comparator, its 6:1 pair common-centroid in its own well on ctail
pair_i = (2, 2, "cout", "ctail", "VTAP", "top")
pair_r = (2, 2, "cdiode", "ctail", "half", "top")
tiers.append(dict(
    name="comparator",
    below=["VSS"],
    lower=[("nmosHV", "VSS", [
               (0.5, 2, "VSS", "cmp", "cmpb", "top"), (0.3, 10, "VSS", "cmpb", "cstage", "top")]),
           ("nmosHV", "VSS", [
               (0.5, 2, "VSS", "cstage", "cout", "top"),
               (0.7, 4, "chyst", "cout", "cdiode", "top"), (1, 2, "chyst", "VSS", "cmp", "top"),
               (1, 4, "VSS", "cdiode", "cdiode", "top"), (1, 4, "VSS", "cout", "cdiode", "top")],
            {"at": 15.0})],
    shared=[("cmpb", "cout"), "cmp", ("cstage", "cdiode")],
    upper=[("pmosHV", "VDD", [
               (0.5, 2, "cmp", "VDD", "cmpb", "bottom"), (0.3, 10, "cmpb", "VDD", "cstage", "bottom"),
               (1, 10, "cstage", "VDD", "pbias", "top"), (1, 10, "VDD", "ctail", "pbias", "top")]),
           ("pmosHV", "ctail", [pair_i, pair_i, pair_i, pair_r, pair_i, pair_i, pair_i], {"gap": 0.4})],
    above=["ctail", "VTAP", "half", "pbias", "VDD"],
    caps=[],
))

# Filter bypass, first delay's switch and threshold, enable and the supply monitor, in
# that order along the chain from the monitor's pair to the delay's switch. The monitor's
# 3:1 pair is common-centroid in half units in its own well on stail, over its mirror.
mon_i = (1, 2, "sout", "stail", "VPRE", "top")
mon_r = (1, 2, "sdiode", "stail", "vdiv", "top")
tiers.append(dict(
    name="monitor",
    below=[("vfilt", "shyst"), "VSS", "NBIAS"],
    lower=[("nmosHV", "VSS", [
        (0.5, 0.5, "vfilt", "VTAP", "t3b", "top", 0.0),
        (0.3, 10, "VSS", "t3b", "delay1", "top", 2.15), (1, 10, "VSS", "t1b", "delay1", "top", 4.3),
        (0.5, 2, "VSS", "delay1", "okb", "top", 6.95), (0.5, 2, "d1k", "delay1", "run1b", "top", 9.1),
        (1, 10, "d1k", "VSS", "NBIAS", "bottom", 11.25),
        (0.5, 2, "VSS", "enable", "okb", "top", 17.3), (0.5, 2, "en1", "okb", "CORE_OK", "top", 19.45),
        (0.5, 2, "en1", "VSS", "supply_ok", "top", 21.6),
        (0.5, 2, "VSS", "supply_bad", "supply_ok", "top", 23.75),
        (1, 2, "shyst", "VSS", "supply_bad", "top", 25.9),
        (0.3, 10, "VSS", "supply_ok", "sstage", "top", 28.55), (0.5, 2, "VSS", "sstage", "sout", "top", 30.7),
        (0.35, 4, "shyst", "sout", "sdiode", "top", 41.275), (1, 4, "VSS", "sout", "sdiode", "top", 45.25),
        (1, 4, "VSS", "sdiode", "sdiode", "top", 49.35)])],
    shared=[("VTAP", "okb", "sout"), ("supply_bad", "sdiode"), ("t1b", "CORE_OK"),
            ("t3b", "supply_ok"), ("run1b", "enable", "sstage")],
    bus=["delay1"],
    bus_up={"delay1": 11.6},
    upper=[("pmosHV", "VDD", [
               (1, 10, "d1a", "VDD", "pbias", "top", 0.0), (1, 10, "d1a", "d1c", "pbias", "top", 2.65),
               (1, 10, "d1d", "d1c", "pbias", "top", 5.3), (1, 10, "d1d", "d1b", "pbias", "top", 7.95),
               (0.5, 2, "delay1", "d1b", "run1b", "bottom", 10.6),
               (0.3, 10, "t3b", "VDD", "delay1", "bottom", 12.75), (1, 10, "t1b", "VDD", "pbias", "top", 14.9),
               (0.5, 2, "enable", "VDD", "okb", "bottom", 17.3),
               (0.5, 2, "okb", "VDD", "CORE_OK", "bottom", 19.45),
               (0.5, 2, "okb", "VDD", "supply_ok", "bottom", 21.6),
               (0.5, 2, "supply_bad", "VDD", "supply_ok", "bottom", 23.75),
               (1, 10, "VDD", "stail", "pbias", "top", 25.9),
               (0.3, 10, "supply_ok", "VDD", "sstage", "bottom", 28.55),
               (1, 10, "sstage", "VDD", "pbias", "top", 30.45)]),
           ("pmosHV", "stail", [mon_i, mon_i, mon_r, mon_i, mon_i, mon_r, mon_i, mon_i], {"gap": 0.4})],
    above=["stail", "VPRE", "vdiv", "pbias", "VDD"],
    caps=[(8.9, "delay1", 8.25, "lower"), (3, "supply_ok", 24.15, "lower"),
          (8, "t1b", 0.0, "upper", "logic_below"), (3, "okb", 18.0, "upper", "logic_below"),
          (3, "supply_bad", 23.0, "upper", "logic_below"), (3, "sstage", 28.0, "upper", "logic_below")],
))

# Run logic, first threshold's snap, latch and REF_OK
tiers.append(dict(
    name="logic",
    below=["VSS"],
    lower=[("nmosHV", "VSS", [
        (0.5, 2, "e1n", "run1b", "enable", "top", 0.0), (0.5, 2, "e1n", "VSS", "latch", "top", 2.15),
        (0.5, 2, "e1n", "VSS", "cmp", "top", 4.3),
        (0.5, 2, "t1h", "t1b", "latch", "top", 6.45), (0.5, 2, "t1h", "VSS", "enable", "top", 8.6),
        (0.5, 2, "VSS", "latch", "t1b", "top", 10.75), (0.5, 2, "VSS", "latchb", "latch", "top", 12.9),
        (0.5, 2, "on1", "okn", "enable", "top", 15.05), (0.5, 2, "on1", "on2", "latch", "top", 17.2),
        (0.5, 2, "on3", "on2", "cmp", "top", 19.35), (0.5, 2, "on3", "VSS", "done", "top", 21.5),
        (1, 2, "VSS", "REF_OK", "okn", "top", 24.15)])],
    shared=[("run1b", "okn"), ("t1b", "latchb", "REF_OK"), ("cmp", "done"), "enable", "latch"],
    upper=[("pmosHV", "VDD", [
        (0.5, 2, "run1b", "VDD", "enable", "bottom", 0.0), (0.5, 2, "run1b", "e1p", "latch", "bottom", 2.15),
        (0.5, 2, "VDD", "e1p", "cmp", "bottom", 4.3), (0.5, 2, "t1b", "VDD", "enable", "bottom", 8.6),
        (0.5, 2, "latch", "VDD", "t1b", "bottom", 10.75), (0.5, 2, "latchb", "VDD", "latch", "bottom", 12.9),
        (0.5, 2, "okn", "VDD", "enable", "bottom", 15.05), (0.5, 2, "okn", "VDD", "latch", "bottom", 17.2),
        (0.5, 2, "okn", "VDD", "cmp", "bottom", 19.35), (0.5, 2, "okn", "VDD", "done", "bottom", 21.5),
        (2, 2, "REF_OK", "VDD", "okn", "bottom", 25.85)])],
    above=["VDD"],
    caps=[(8, "latch", 11.0, "lower"), (8, "done", 13.5, "upper", "delay2_below")],
))

# Mux switches and gates, second threshold and done, second delay and the blank inverter
tiers.append(dict(
    name="delay2",
    below=["VSEL", "VSS"],
    lower=[("nmosHV", "VSS", [
        (1, 1, "VSEL", "VPRE", "gpre", "top", 0), (1, 1, "VSEL", "vfilt", "gtap", "top", 2.65),
        (0.5, 2, "VSS", "gtap", "latchb", "top", 7.45), (0.5, 2, "VSS", "gtap", "gpre", "top", 9.6),
        (0.5, 2, "VSS", "gpre", "latch", "top", 11.75), (0.5, 2, "VSS", "gpre", "gtap", "top", 13.9),
        (0.5, 2, "VSS", "t2g", "blankb", "top", 16.05), (0.5, 2, "t2h", "t2g", "latch", "top", 18.2),
        (0.5, 2, "t2h", "t2b", "done", "top", 20.35), (0.5, 2, "VSS", "done", "t2b", "top", 22.5),
        (1, 10, "VSS", "t2b", "delay2", "top", 24.65),
        (0.5, 2, "VSS", "delay2", "latchb", "top", 27.3), (0.5, 2, "VSS", "delay2", "blank", "top", 29.45),
        (0.5, 2, "VSS", "blank", "blankb", "top", 33.75)])],
    shared=[("VPRE", "done"), ("vfilt", "t2b"), ("gpre", "blank"), ("gtap", "blankb"), "latch",
            "latchb"],
    bus=["delay2"],
    upper=[("pmosHV", "VSEL", [(1, 1, "VSEL", "VPRE", "gtap", "bottom", 0)]),
           ("pmosHV", "VDD", [
               (0.5, 2, "gtap", "gt1", "gpre", "bottom", 9.6), (0.5, 2, "VDD", "gt1", "latchb", "bottom", 11.75),
               (0.5, 2, "gpre", "gp1", "gtap", "bottom", 13.9), (0.5, 2, "VDD", "gp1", "latch", "bottom", 16.05),
               (0.5, 2, "t2b", "VDD", "latch", "bottom", 18.2), (0.5, 2, "t2b", "VDD", "blankb", "bottom", 20.35),
               (0.5, 2, "done", "VDD", "t2b", "bottom", 22.5), (1, 10, "t2b", "VDD", "pbias", "top", 24.65),
               (0.5, 2, "delay2", "d2b", "latchb", "bottom", 30.75),
               (0.5, 2, "blank", "VDD", "blankb", "bottom", 33.75),
               (1, 10, "d2c", "d2b", "pbias", "top", 35.9), (1, 10, "d2c", "d2a", "pbias", "top"),
               (1, 10, "VDD", "d2a", "pbias", "top")])],
    above=["d2b", "VPRE", "VSEL", "pbias", "VDD"],
    caps=[(8.4, "delay2", 28.5, "lower"), (8, "t2b", 14.0, "upper", "detectors_below"),
          (3, "blank", 31.0, "upper", "detectors_below")],
))

# Fast supply drop and rise detectors and the blank sources
# XFG/XFD share one well on vmem and XUG/XUD one on VDD, side by side, each pair ABBA.
drop_ref = (4, 1, "fref", "vmem", "fref", "bottom")
drop_det = (4, 1, "fdrop", "vmem", "fgate", "top")
rise_ref = (4, 1, "uref", "VDD", "uref", "bottom")
rise_det = (4, 1, "frise", "VDD", "ugate", "top")
tiers.append(dict(
    name="detectors",
    below=["NBIAS", "VSS"],
    lower=[("nmosHV", "VSS", [
        (1, 10, "VSS", "fref", "NBIAS", "bottom"), (1, 10, "VSS", "fdrop", "NBIAS", "bottom"),
        (1, 10, "VSS", "fdrop", "NBIAS", "bottom"), (1, 1, "VSS", "blankb", "fdrop", "top"),
        (2, 0.5, "VSS", "REF_OK", "fdrop", "top"), (2, 0.5, "VSS", "REF_OK", "frise", "top"),
        (1, 1, "VSS", "blankb", "frise", "top"), (1, 10, "VSS", "frise", "NBIAS", "bottom"),
        (1, 10, "VSS", "frise", "NBIAS", "bottom"), (1, 10, "VSS", "frise", "NBIAS", "bottom"),
        (1, 10, "VSS", "uref", "NBIAS", "bottom")])],
    shared=[("fdrop", "frise"), "REF_OK", "blankb", "fref", "uref"],
    upper=[("pmosHV", "vmem", [drop_ref, drop_det, drop_det, drop_ref]),
           ("pmosHV", "VDD", [(1, 10, "blankb", "VDD", "pbias", "top"),
                              rise_ref, rise_det, rise_det, rise_ref])],
    above=["vmem", "fgate", "ugate", "pbias", "VDD"],
    caps=[],
))

# Tier stack
# A net given as a tier's bus runs on Metal1 just above the NMOS row instead of on a track,
# and with bus_up also just below the PMOS row, the two linked once on Metal2. The delay
# nodes run so, because every fF on them lengthens the power-up by about 1 us at slow_cold.
TRACK_PITCH = 1.4
TIER_GAP = 2.0
BUS_RISE = 1.1
buses = set()
redirect = {}
# The first tier's outer channel starts under the array's, so that no level of the two meets
y = channels["r_bottom"]["uref"] - 0.8 - TRACK_PITCH * (len(tiers[0]["below"]) - 1)
tier_rows = {}
for tier in tiers:
    name = tier["name"]
    listed = {name + "_" + part: set(net for level in tier[part] for net in
                                     (level if isinstance(level, tuple) else (level,)))
              for part in ("below", "shared", "above")}
    listed[name + "_shared"] |= set(tier.get("bus", ()))
    y0 = y + TRACK_PITCH * (len(tier["below"]) - 1) + 3.4
    channel(name + "_below", tier["below"], y0 - 3.4, -TRACK_PITCH)
    lower_top, lower_right = mos_row(tier["lower"], y0, "bottom", name + "_below", name + "_shared",
                                       listed)
    y_last = channel(name + "_shared", tier["shared"], lower_top + (2.1 if "bus" in tier else 1.6),
                     TRACK_PITCH)
    for net in tier.get("bus", ()):
        channels[name + "_shared"][net] = lower_top + BUS_RISE
        buses.add((name + "_shared", net))
    y1 = y_last + 1.6
    for net, link_x in tier.get("bus_up", {}).items():
        channels[name + "_up"] = {net: y1 - BUS_RISE}
        buses.add((name + "_up", net))
        redirect[(name + "_shared", net)] = name + "_up"
        drops.append((name + "_up", net, X0 + link_x, y1 - BUS_RISE, 2))
        drops.append((name + "_shared", net, X0 + link_x, y1 - BUS_RISE, 2))
    upper_top, upper_right = mos_row(tier["upper"], y1, "top", name + "_shared", name + "_above",
                                       listed)
    tier_rows[name] = (y0, lower_top, y1, upper_top, max(lower_right, upper_right))

    # Capacitors over the rows, their tabs on the shared channel, or on a bus right above it
    for size, net, x_offset, band, *vss_channel in tier["caps"]:
        vss_channel = vss_channel[0] if vss_channel else name + "_below"
        if band == "lower":
            rise = BUS_RISE if net in tier.get("bus", ()) else 0.0
            capacitor(size, net, X0 + x_offset, lower_top - size - 1.25 + rise, "top",
                      name + "_shared", vss_channel)
        else:
            capacitor(size, net, X0 + x_offset, y1 + 1.0, "bottom", name + "_shared", vss_channel)
    y = channel(name + "_above", tier["above"], upper_top + 3.6, TRACK_PITCH) + TIER_GAP


# Drops, tracks, trunks and jumpers
# A net in more than one channel is joined on Metal4: the analog nets and supplies on their
# trunk left of the transistors, any other net on a jumper at the x given here (from X0) or
# else at its leftmost drop in its highest channel. The logic jumpers sit about 3 um apart
# and clear of the delay nodes' buses and capacitors.
JUMPER_X = {"run1b": 9.4, "t1b": 7.5, "enable": 16.5, "cmp": 13.5, "latch": 14.5, "latchb": 11.5,
            "done": 20.0, "blankb": 35.0, "REF_OK": 17.5}
track_span = {}
metal2_runs = []
metal4_runs = []
for channel_name, net, x, y, metal in drops:
    track_y = channels[channel_name][net]
    if abs(track_y - y) > 1e-6:
        vwire(metal, x, y, track_y)
    if (channel_name, net) in buses:
        drawing.via(1, metal, x, track_y)
        metal2_runs.append((x, track_y, track_y, net))
    else:
        via(2 if metal == 2 else 3, x, track_y)
    runs = metal2_runs if metal == 2 else metal4_runs
    runs.append((x, min(y, track_y), max(y, track_y), net))
    span = track_span.setdefault((channel_name, net), [x, x])
    span[0] = min(span[0], x)
    span[1] = max(span[1], x)

net_channels = {}
for channel_name, net in track_span:
    net_channels.setdefault(net, []).append(channel_name)
joins = {}
for net, names in net_channels.items():
    if len(names) < 2 or all((name, net) in buses for name in names):
        continue
    if net in trunk_x:
        joins[net] = trunk_x[net]
    elif net in JUMPER_X:
        joins[net] = X0 + JUMPER_X[net]
    else:
        highest = max(names, key=lambda name: channels[name][net])
        joins[net] = min(x for name, other, x, y, metal in drops
                         if name == highest and other == net and metal == 2)

tracks = []
for (channel_name, net), span in track_span.items():
    y = channels[channel_name][net]
    if (channel_name, net) in buses:
        assert net not in joins, net
        hwire(1, y, span[0], span[1])
        continue
    if net in joins:
        span[0] = min(span[0], joins[net])
        span[1] = max(span[1], joins[net])
        via(3, joins[net], y)
    hwire(3, y, span[0], span[1], 0.4)
    tracks.append((y, span[0], span[1], net))

for net, x in joins.items():
    ys = [channels[name][net] for name in net_channels[net]]
    vwire(4, x, min(ys), max(ys), 0.4)
    metal4_runs.append((x, min(ys), max(ys), net))


# No two nets' runs may come closer than the metal's spacing
def clashes(runs, space, reach=0.3):
    found = []
    for index, (x, y1, y2, net) in enumerate(runs):
        for other_x, other_y1, other_y2, other in runs[index + 1:]:
            if net != other and abs(x - other_x) < space and y1 < other_y2 + reach and other_y1 < y2 + reach:
                found.append((net, other, round(x, 2), round(other_x, 2), round(max(y1, other_y1), 2)))
    return found


if os.environ.get("HANDOVER_SPANS"):
    for (channel_name, net), span in sorted(track_span.items()):
        print(f"{channel_name:20s} {net:12s} {span[0] - X0:8.2f} {span[1] - X0:8.2f}")
    for name, rows in tier_rows.items():
        print(name, [round(value - (X0 if index == 4 else 0), 2) for index, value in enumerate(rows)])

problems = clashes(metal2_runs, 0.65) + clashes(metal4_runs, 0.75) + clashes(tracks, 0.75, 1.0)
assert not problems, problems

# Ports: the analog ones on their trunks, CORE_OK and REF_OK on a track
for net in ("VDD", "VSS", "VPRE", "VTAP", "NBIAS", "VSEL"):
    drawing.label(4, net, trunk_x[net], max(channels[name][net] for name in net_channels[net]))
for net, channel_name in (("CORE_OK", "monitor_shared"), ("REF_OK", "logic_shared")):
    drawing.label(3, net, track_span[(channel_name, net)][1], channels[channel_name][net])

drawing.write(output)
