#!/usr/bin/env python3
# ambient_loop layout

import sys

import gdstk

import cells
from cells import Band, Box, level, middle, rect, spine, via, wire

# Activ bottoms (y) of the rows
LOW_ROW, PAIR_ROW, MIRROR_ROW, UPPER_MIRROR_ROW = 1.5, 8.6, 32.0, 35.2
SOURCE_ROW, LOGIC_P, LOGIC_N = 39.1, 47.5, 55.4
LEFT = 2.0

# Metal2 tracks between the low row and the pair
LOW_TRACKS = {"nbias": 4.5, "source": 5.1, "track": 5.7, "track_b": 6.3, "out": 6.9, "vload": 7.5}
# Metal2 tracks between the logic rows
LOGIC_TRACKS = {"alc": 49.2, "sample": 49.8, "en_in": 50.4, "en_out": 51.0, "track_b": 51.6, "track": 52.2,
                "late_b": 52.8, "late": 53.4, "source_b": 54.0, "source": 54.6}
# Metal2 levels over the wide devices
TAIL, OTA, MIRROR = PAIR_ROW + 3.0, PAIR_ROW + 8.0, PAIR_ROW + 13.0
LIMIT, DRAIN, PBIAS, SWITCHES = SOURCE_ROW + 1.5, SOURCE_ROW + 3.0, SOURCE_ROW + 4.8, SOURCE_ROW + 0.3
GATE_STUBS = SOURCE_ROW + 1.7

# Metal3 spines (x)
VLOAD_SPINE, LATE_SPINE, SOURCE_SPINE, TRACK_B_SPINE, TRACK_SPINE, OTA_SPINE = 1.0, 41.6, 42.4, 43.2, 44.8, 48.5
MIRROR_SPINE, PARK_MIRROR_SPINE = 25.0, 39.3
# Metal3 jumps (x) of the stack's inner nodes between the two mirror rows
MIRROR_TOP_JUMP, OTA_TOP_JUMP = 21.0, 31.0

# logic gates left to right: name, strips of the PMOS, strips of the NMOS, gate nets
LOGIC = [
    ("nand4", ("4u", "vdd track_b vdd track_b vdd"), ("8u", "track_b track_n2 track_n3 track_n4 vss"),
     "alc sample en_in en_out"),
    ("track_inv", ("1u", "vdd track"), ("0.5u", "vss track"), "track_b"),
    ("late_inv1", ("1u", "vdd late_b"), ("0.5u", "vss late_b"), "track"),
    ("late_inv2", ("1u", "vdd late"), ("0.5u", "vss late"), "late_b"),
    ("nand2", ("2u", "vdd source_b vdd"), ("2u", "source_b source_n2 vss"), "alc en_in"),
    ("source_inv", ("1u", "vdd source"), ("0.5u", "vss source"), "source_b"),
]
MIM_PITCH = 26.9
CAP_ORIGIN = 1.6
RESISTOR_X = 82.9
STORE = 3.0
VSS_SPINE = 50.0


def finger_contact(cell, placed, index, side="top"):
    """Contact one gate finger beyond the Activ on its own: the Metal1 box."""
    gate, activ = placed.gates[index], placed.activ
    near, far = (activ.top + 0.11, activ.top + 0.41) if side == "top" else (activ.bottom - 0.41, activ.bottom - 0.11)
    rect(cell, "GatPoly", gate.left, near, gate.right, far)
    inset = min(0.06, cells.snap((gate.width - 0.3) / 2))
    return cells.contacts(cell, Box(gate.left + inset, near, gate.right - inset, far), "GatPoly")


def nmos(width, length, fingers="1"):
    return cells.device("nmosHV", w=width, l=length, ng=fingers)


def pmos(width, length, fingers="1"):
    return cells.device("pmosHV", w=width, l=length, ng=fingers)


def implant(cell, devices):
    """One pSD box over the implants of a row of PMOS devices, so that their gaps need not meet pSD spacing."""
    boxes = [box for device in devices for box in device.boxes("pSD")]
    rect(cell, "pSD", min(b.left for b in boxes), min(b.bottom for b in boxes), max(b.right for b in boxes), max(b.top for b in boxes))


def tie_upright(cell, dummy, side, reach):
    """Tie an upright dummy's gate and strips to one Metal1 bar beyond its Activ, run on to y = reach."""
    bar = cells.gate_strap(cell, dummy, side)
    first, last = dummy.strips[0], dummy.strips[-1]
    for strip in (first, last):
        rect(cell, "Metal1", strip.left, min(strip.bottom, bar.bottom), strip.right, max(strip.top, bar.top))
    rect(cell, "Metal1", first.left, bar.bottom, last.right, bar.top)
    x = middle(first)
    rect(cell, "Metal1", first.left, min(reach, bar.bottom), first.right, max(reach, bar.top))
    return x


def bridge(cell, left, right):
    """Join two neighbouring strips in Metal1 across the gap between their devices."""
    rect(cell, "Metal1", left.left, max(left.bottom, right.bottom), right.right, min(left.top, right.top))


def main(path):
    top = gdstk.Cell("ambient_loop")
    low, logic = Band(LOW_TRACKS), Band(LOGIC_TRACKS)

    print("ambient_loop: low row")
    ground = cells.ptap(top, Box(LEFT - 0.8, 0.0, 50.4, 0.5))
    cells.label(top, "vss", "Metal1", 6.0, 0.25)

    tail = cells.place(top, nmos("2u", "8u"), LEFT, LOW_ROW)
    tail_on = cells.place(top, nmos("2u", "0.5u"), tail.activ.right + 0.6, LOW_ROW)
    bridge(top, tail.strips[1], tail_on.strips[0])
    rect(top, "Metal1", tail.strips[0].left, 0.1, tail.strips[0].right, tail.strips[0].top)

    print("ambient_loop: OTA pair and its dummies")
    # outer fingers on vload, inner ones on sense: strips ota, tail, mirror, tail, ota
    left_dummy = cells.place(top, nmos("20u", "2u"), LEFT, PAIR_ROW)
    pair = cells.place(top, nmos("80u", "10u", "4"), left_dummy.activ.right + 0.6, PAIR_ROW)
    right_dummy = cells.place(top, nmos("20u", "2u"), pair.activ.right + 0.6, PAIR_ROW)
    ota_strips, tail_strips, mirror_strip = pair.strips[0::4], pair.strips[1::2], pair.strips[2]
    tie_row = Box(LEFT, PAIR_ROW + 20.8, right_dummy.activ.right, PAIR_ROW + 21.3)
    tie_metal = cells.ptap(top, tie_row)
    for dummy in (left_dummy, right_dummy):
        tie_upright(top, dummy, "top", level(tie_metal))

    # sense: one poly bar under the inner fingers, reached from the sense switches' shared strip below
    gates = pair.gates
    near, far = pair.activ.bottom - 0.41, pair.activ.bottom - 0.11
    rect(top, "GatPoly", gates[1].left, near, gates[2].right, far)
    sense_bar = cells.contacts(top, Box(gates[1].left + 0.06, near, gates[2].right - 0.06, far), "GatPoly")

    # vload: the outer fingers contacted above, on a track along the pair's top edge out to the left side
    vload_level = 0
    for index in (0, 3):
        pad = finger_contact(top, pair, index, "top")
        vload_level = level(pad)
        via(top, middle(pad), vload_level)
    rect(top, "Metal2", VLOAD_SPINE - 0.25, vload_level - 0.15, middle(gates[3]) + 0.25, vload_level + 0.15)
    cells.label(top, "vload", "Metal2", VLOAD_SPINE + 0.6, vload_level)
    via(top, VLOAD_SPINE, vload_level, "Metal2", "Metal3")
    spine(top, VLOAD_SPINE, low.spine(top, "vload", VLOAD_SPINE), vload_level)

    # drains and tail on levels over the pair
    for strip in ota_strips:
        via(top, middle(strip), OTA)
    for strip in tail_strips:
        via(top, middle(strip), TAIL)
    via(top, middle(mirror_strip), MIRROR)
    rect(top, "Metal2", middle(ota_strips[0]) - 0.25, OTA - 0.15, OTA_SPINE + 0.25, OTA + 0.15)
    rect(top, "Metal2", tail_on.strips[1].left, TAIL - 0.15, middle(tail_strips[1]) + 0.25, TAIL + 0.15)
    rect(top, "Metal2", MIRROR_SPINE - 0.25, MIRROR - 0.15, middle(mirror_strip) + 0.25, MIRROR + 0.15)

    # tail switch up to the tail level
    x = middle(tail_on.strips[1])
    via(top, x, level(tail_on.strips[1]), "Metal1", "Metal3")
    via(top, x, TAIL, "Metal2", "Metal3")
    spine(top, x, level(tail_on.strips[1]), TAIL)

    print("ambient_loop: sense switches, pedestal and source switch")
    # sense switches share their middle strip (sense) under the sense bar: out, sense, vload
    sense = cells.place(top, nmos("2u", "0.5u", "2"), 0, LOW_ROW + 0.5)
    shift = middle(mirror_strip) - middle(sense.strips[1])
    top.remove(sense.reference)
    sense = cells.place(top, nmos("2u", "0.5u", "2"), cells.snap(shift), LOW_ROW + 0.5)
    x = middle(sense.strips[1])
    rect(top, "Metal1", x - 0.08, sense.strips[1].bottom, x + 0.08, sense_bar.top)
    low.drop(top, "out", middle(sense.strips[0]), level(sense.strips[0]))
    low.drop(top, "vload", middle(sense.strips[2]), level(sense.strips[2]))
    for index, net in ((0, "track"), (1, "track_b")):
        pad = finger_contact(top, sense, index)
        low.drop(top, net, middle(pad), level(pad))

    pedestal = cells.place(top, nmos("2u", "8u"), sense.activ.right + 0.8, LOW_ROW)
    pedestal_on = cells.place(top, nmos("1u", "0.5u"), pedestal.activ.right + 0.6, LOW_ROW + 1.0)
    source_on = cells.place(top, nmos("2u", "0.5u"), pedestal_on.activ.right + 0.6, LOW_ROW)
    bridge(top, pedestal.strips[1], pedestal_on.strips[0])
    bridge(top, pedestal_on.strips[1], source_on.strips[0])
    rect(top, "Metal1", pedestal.strips[0].left, 0.1, pedestal.strips[0].right, pedestal.strips[0].top)
    in_strip = pedestal_on.strips[1]
    cells.label(top, "in", "Metal1", middle(in_strip) + 0.3, level(in_strip))

    # gate straps on nbias and switch contacts on source
    for device in (tail, pedestal):
        bar = cells.gate_strap(top, device, "top")
        low.drop(top, "nbias", middle(bar), level(bar))
    for device in (tail_on, pedestal_on, source_on):
        pad = finger_contact(top, device, 0)
        low.drop(top, "source", middle(pad), level(pad))

    # reach points for the macro on the low tracks
    low.taps["nbias"].append(47.0)
    low.taps["out"].append(33.0)
    cells.label(top, "nbias", "Metal2", 46.5, LOW_TRACKS["nbias"])
    cells.label(top, "out", "Metal2", 32.5, LOW_TRACKS["out"])

    print("ambient_loop: mirror stack and well ties")
    # Two rows about the well tie, all eight fingers on the mirror gate. Each of the four devices has one
    # finger in each row, at mirrored places, so that the four share one centroid. Strips mirror,
    # mirror_top, vdd, ota_top, ota below, and ota, ota_top, vdd, mirror_top, mirror above.
    lower_left = cells.place(top, pmos("1.5u", "2u"), LEFT - 0.4, MIRROR_ROW)
    lower = cells.place(top, pmos("6u", "10u", "4"), pair.activ.left, MIRROR_ROW)
    lower_right = cells.place(top, pmos("1.5u", "2u"), right_dummy.activ.left + 0.4, MIRROR_ROW)
    implant(top, (lower_left, lower, lower_right))
    upper_left = cells.place(top, pmos("1.5u", "2u"), LEFT, UPPER_MIRROR_ROW)
    upper = cells.place(top, pmos("6u", "10u", "4"), lower.activ.left, UPPER_MIRROR_ROW)
    upper_right = cells.place(top, pmos("1.5u", "2u"), lower.activ.right + 0.6, UPPER_MIRROR_ROW)
    implant(top, (upper_left, upper, upper_right))
    well_tie = cells.ntap(top, Box(LEFT - 0.8, MIRROR_ROW + 2.1, 50.4, MIRROR_ROW + 2.6))
    cells.label(top, "vdd", "Metal1", 6.0, level(well_tie))
    source_tie = cells.ntap(top, Box(LEFT - 0.8, UPPER_MIRROR_ROW + 2.4, 50.4, UPPER_MIRROR_ROW + 2.9))
    for dummy in (lower_left, lower_right):
        tie_upright(top, dummy, "bottom", well_tie.bottom + 0.1)
    for dummy in (upper_left, upper_right):
        tie_upright(top, dummy, "top", well_tie.top - 0.1)

    # gate bars, the diode's mirror strips and the vdd strips
    bar = cells.gate_strap(top, lower, "bottom")
    upper_bar = cells.gate_strap(top, upper, "top")
    strip = lower.strips[0]
    rect(top, "Metal1", strip.left, bar.bottom, strip.right, strip.top)
    rect(top, "Metal1", min(strip.left, bar.left), bar.bottom, max(strip.right, bar.right), bar.top)
    strip = upper.strips[4]
    rect(top, "Metal1", strip.left, strip.bottom, strip.right, upper_bar.top)
    rect(top, "Metal1", min(strip.left, upper_bar.left), upper_bar.bottom, max(strip.right, upper_bar.right), upper_bar.top)
    rect(top, "Metal1", lower.strips[2].left, lower.strips[2].bottom, lower.strips[2].right, well_tie.bottom + 0.1)
    rect(top, "Metal1", upper.strips[2].left, well_tie.top - 0.1, upper.strips[2].right, upper.strips[2].top)

    # inner nodes across the rows, mirror_top low in each row and ota_top high
    for low_strip, high_strip, x, low_track, high_track in (
            (lower.strips[1], upper.strips[3], MIRROR_TOP_JUMP, MIRROR_ROW + 0.35, UPPER_MIRROR_ROW + 0.35),
            (lower.strips[3], upper.strips[1], OTA_TOP_JUMP, MIRROR_ROW + 1.15, UPPER_MIRROR_ROW + 1.15)):
        via(top, middle(low_strip), low_track)
        via(top, middle(high_strip), high_track)
        for strip_x, y in ((middle(low_strip), low_track), (middle(high_strip), high_track)):
            rect(top, "Metal2", min(strip_x, x) - 0.25, y - 0.15, max(strip_x, x) + 0.25, y + 0.15)
            via(top, x, y, "Metal2", "Metal3")
        spine(top, x, low_track, high_track)

    # ota: the lower strip to its spine, the upper one down to the pair's ota level
    ota_level = level(lower.strips[4])
    via(top, middle(lower.strips[4]), ota_level)
    rect(top, "Metal2", middle(lower.strips[4]) - 0.25, ota_level - 0.15, OTA_SPINE + 0.25, ota_level + 0.15)
    via(top, OTA_SPINE, ota_level, "Metal2", "Metal3")
    via(top, OTA_SPINE, OTA, "Metal2", "Metal3")
    x = middle(upper.strips[0])
    via(top, x, level(upper.strips[0]), "Metal1", "Metal3")
    via(top, x, OTA, "Metal2", "Metal3")
    spine(top, x, OTA, level(upper.strips[0]))

    # mirror gate bars down to the pair's mirror level, and up to the park switch
    for x, high in ((MIRROR_SPINE, MIRROR), (PARK_MIRROR_SPINE, SWITCHES)):
        via(top, x, level(bar), "Metal1", "Metal3")
        via(top, x, high, "Metal2", "Metal3")
        spine(top, x, level(bar), high)
    via(top, PARK_MIRROR_SPINE, level(upper_bar), "Metal1", "Metal3")

    print("ambient_loop: cancellation source, limiter, park and hold switches")
    source = cells.place(top, pmos("24u", "8u", "4"), LEFT, SOURCE_ROW)
    limit = cells.place(top, pmos("8u", "1u", "2"), source.activ.right + 1.0, SOURCE_ROW)
    for strip in source.strips[0::2]:
        via(top, middle(strip), LIMIT)
    for strip in source.strips[1::2]:
        via(top, middle(strip), DRAIN)
    via(top, middle(limit.strips[1]), LIMIT)
    rect(top, "Metal2", middle(source.strips[0]) - 0.25, LIMIT - 0.15, middle(limit.strips[1]) + 0.25, LIMIT + 0.15)
    for strip in (limit.strips[0], limit.strips[2]):
        rect(top, "Metal1", strip.left, source_tie.top - 0.1, strip.right, strip.bottom + 0.1)
    pbias_bar = cells.gate_strap(top, limit, "top")
    via(top, middle(limit.gates[0]), level(pbias_bar))
    rect(top, "Metal2", LEFT, level(pbias_bar) - 0.15, middle(pbias_bar) + 0.25, level(pbias_bar) + 0.15)
    cells.label(top, "pbias", "Metal2", LEFT + 1.5, level(pbias_bar))

    # drain down to the source switch
    drain_x = middle(source_on.strips[1])
    rect(top, "Metal2", middle(source.strips[1]) - 0.25, DRAIN - 0.15, drain_x + 0.25, DRAIN + 0.15)
    via(top, drain_x, DRAIN, "Metal2", "Metal3")
    via(top, drain_x, level(source_on.strips[1]), "Metal1", "Metal3")
    spine(top, drain_x, level(source_on.strips[1]), DRAIN)

    # park, hold switch and its dummy: mirror | ota, ota | hold, hold | hold
    park = cells.place(top, pmos("1u", "0.5u"), LATE_SPINE - 0.59, SOURCE_ROW)
    hold_on = cells.place(top, pmos("0.6u", "0.4u"), park.activ.right + 0.6, SOURCE_ROW)
    hold_dummy = cells.place(top, pmos("0.3u", "0.4u"), hold_on.activ.right + 0.6, SOURCE_ROW)
    implant(top, (park, hold_on, hold_dummy))
    bridge(top, park.strips[1], hold_on.strips[0])
    bridge(top, hold_on.strips[1], hold_dummy.strips[0])
    rect(top, "Metal1", hold_dummy.strips[0].left, hold_dummy.strips[0].bottom, hold_dummy.strips[1].right, hold_dummy.strips[0].top)
    via(top, middle(park.strips[0]), SWITCHES)
    rect(top, "Metal2", PARK_MIRROR_SPINE - 0.25, SWITCHES - 0.15, middle(park.strips[0]) + 0.25, SWITCHES + 0.15)
    via(top, middle(hold_on.strips[0]), SWITCHES)
    rect(top, "Metal2", middle(hold_on.strips[0]) - 0.25, SWITCHES - 0.15, OTA_SPINE + 0.25, SWITCHES + 0.15)
    via(top, OTA_SPINE, SWITCHES, "Metal2", "Metal3")
    spine(top, OTA_SPINE, OTA, SWITCHES)

    # hold: source gates, the switch pair and the resistor's upper end
    hold_bar = cells.gate_strap(top, source, "top")
    hold_level = level(hold_bar)
    via(top, middle(source.gates[1]), hold_level)
    strip = hold_dummy.strips[1]
    x = middle(strip) + 0.6
    wire(top, "Metal1", [(middle(strip), level(strip)), (x, level(strip)), (x, hold_level)])
    via(top, x, hold_level)
    rect(top, "Metal2", middle(source.gates[1]) - 0.25, hold_level - 0.15, RESISTOR_X + 0.5, hold_level + 0.15)
    cells.label(top, "hold", "Metal2", x + 1.0, hold_level)

    # switch gates to their spines
    pad = finger_contact(top, park, 0)
    via(top, middle(pad), level(pad), "Metal1", "Metal3")
    late_low = level(pad)
    # Raise the switch gates above the ota stub before their vias, to keep the two Metal2 runs apart.
    for device, x in ((hold_on, TRACK_B_SPINE), (hold_dummy, TRACK_SPINE)):
        pad = finger_contact(top, device, 0)
        wire(top, "Metal1", [(middle(pad), level(pad)), (middle(pad), GATE_STUBS)])
        via(top, middle(pad), GATE_STUBS)
        rect(top, "Metal2", min(x, middle(pad)) - 0.25, GATE_STUBS - 0.15, max(x, middle(pad)) + 0.25, GATE_STUBS + 0.15)
        via(top, x, GATE_STUBS, "Metal2", "Metal3")

    print("ambient_loop: logic")
    logic_tie = cells.ntap(top, Box(LEFT - 0.8, LOGIC_P - 1.4, 39.0, LOGIC_P - 0.9))
    x = LEFT
    for name, (p_width, p_nets), (n_width, n_nets), gate_nets in LOGIC:
        fingers = str(len(gate_nets.split()))
        p_device = cells.place(top, pmos(p_width, "0.5u", fingers), x, LOGIC_P)
        n_device = cells.place(top, nmos(n_width, "0.5u", fingers), x, LOGIC_N)
        for strip, net in zip(p_device.strips, p_nets.split()):
            if net == "vdd":
                rect(top, "Metal1", strip.left, logic_tie.top - 0.1, strip.right, strip.top)
            else:
                logic.drop(top, net, middle(strip), strip.top - 0.1)
        for strip, net in zip(n_device.strips, n_nets.split()):
            if net == "vss":
                rect(top, "Metal1", strip.left, strip.bottom, strip.right, LOGIC_N + 2.9)
            elif not net.startswith(("track_n", "source_n")):
                logic.drop(top, net, middle(strip), strip.bottom + 0.1)
        # one poly line from each PMOS gate to its NMOS gate, contacted at its net's track
        for p_gate, n_gate, net in zip(p_device.gates, n_device.gates, gate_nets.split()):
            rect(top, "GatPoly", p_gate.left, p_gate.top, p_gate.right, n_gate.bottom)
            y = LOGIC_TRACKS[net]
            cells.contacts(top, Box(p_gate.left + 0.1, y - 0.15, p_gate.right - 0.1, y + 0.15), "GatPoly")
            via(top, middle(p_gate), y)
            logic.taps[net].append(middle(p_gate))
        x = max(p_device.activ.right, n_device.activ.right) + 0.9
    logic_ground = cells.ptap(top, Box(LEFT - 0.8, LOGIC_N + 2.6, 50.4, LOGIC_N + 3.1))

    # Join the ties in metal as well, because LVS takes no path through the well or the substrate.
    rect(top, "Metal1", LEFT - 0.75, well_tie.top - 0.1, LEFT - 0.45, logic_tie.bottom + 0.1)
    for tie in (ground, tie_metal, logic_ground):
        via(top, VSS_SPINE, level(tie), "Metal1", "Metal3")
    spine(top, VSS_SPINE, level(ground), level(logic_ground))

    # logic outputs down their spines
    for net, x, low_end in (("late", LATE_SPINE, late_low), ("source", SOURCE_SPINE, LOW_TRACKS["source"]),
                            ("track_b", TRACK_B_SPINE, LOW_TRACKS["track_b"]), ("track", TRACK_SPINE, LOW_TRACKS["track"])):
        spine(top, x, low_end, logic.spine(top, net, x))
        if net in LOW_TRACKS:
            low.spine(top, net, x)

    # inputs labelled at their reach points
    for index, net in enumerate(("alc", "sample", "en_in", "en_out")):
        x = 3.0 + 2.0 * index
        logic.taps[net].append(x)
        cells.label(top, net, "Metal2", x, LOGIC_TRACKS[net])

    rect(top, "NWell", LEFT - 1.42, MIRROR_ROW - 0.9, 50.4 + 0.62, LOGIC_P + 1.62)
    for band in (low, logic):
        band.draw(top)
    cells.thick_oxide(top)

    print("ambient_loop: hold resistor and capacitor")
    resistor = cells.place(top, cells.device("rppd", w="0.5u", l="51u", b="0"), RESISTOR_X, 1.0, anchor="GatPoly")
    lower, upper = resistor.boxes("Metal1")
    via(top, middle(upper), level(upper), "Metal1", "Metal3")
    via(top, middle(upper), hold_level, "Metal2", "Metal3")
    spine(top, middle(upper), hold_level, level(upper))
    store = via(top, middle(lower), STORE, "Metal1", "TopMetal1")
    rect(top, "Metal1", lower.left, lower.bottom, lower.right, STORE + 0.3)

    plates = []
    for row in range(2):
        for column in range(3):
            unit = cells.place(top, cells.device("cmim", w="25.8u", l="25.8u"), CAP_ORIGIN + column * MIM_PITCH,
                               CAP_ORIGIN + row * MIM_PITCH, anchor="MIM")
            plates.append(unit.boxes("TopMetal1")[0])
    # join the top plates across the gaps, and the lower right plate to the resistor's store end
    for left, right in ((plates[0], plates[1]), (plates[1], plates[2])):
        rect(top, "TopMetal1", left.right - 0.1, left.bottom, right.left + 0.1, left.bottom + 1.64)
    for left, right in ((plates[3], plates[4]), (plates[4], plates[5])):
        rect(top, "TopMetal1", left.right - 0.1, left.top - 1.64, right.left + 0.1, left.top)
    rect(top, "TopMetal1", plates[0].left, plates[0].top - 0.1, plates[0].left + 1.64, plates[3].bottom + 0.1)
    pad = store[-1]
    rect(top, "TopMetal1", plates[2].right - 0.5, pad.bottom, pad.right, pad.top)

    # bottom plates to vdd from the well tie in the gap between the units
    gap = CAP_ORIGIN + 25.8 + (MIM_PITCH - 25.8) / 2
    via(top, gap, level(well_tie), "Metal1", "Metal5", columns=1, rows=2)

    cells.write(top, path)
    (left, bottom), (right, upper_edge) = top.bounding_box()
    print(f"ambient_loop: {right - left:.2f} x {upper_edge - bottom:.2f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1])
