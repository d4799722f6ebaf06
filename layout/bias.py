#!/usr/bin/env python3
# bias layout

import sys

import gdstk

import cells
from cells import Band, Box, level, middle, rect, spine, via, wire

TRACK = 0.3
N_PITCH, P_PITCH = 2.6, 3.6
STACK_PITCH = 1.0

# matching row: drain net of each nbias unit, left to right, with the nbias diode in the middle
N_UNITS = ["vss"] + ["feed"] * 5 + ["nbias"] + ["feed"] * 5 + ["pcas", "vss"]
P_LEFT_X = 0.0
N_X = 23.4
P_RIGHT_X = 64.2
STACK_X = 88.0         # Activ left of the first detector PMOS
STACK_Y = -2.0         # Activ bottom of the detector stacks
SMALL_ROW = 19.0       # Activ bottom of the small devices

# Metal2 tracks (y) between the matching row and the small devices, and above the small devices
BELOW_SMALL = {"vss": 9.4, "vdd": 10.0, "feed": 10.6, "kick": 11.2, "pcas": 11.8, "nbias": 12.4, "pbias": 13.0,
               "iref": 13.6, "ncas": 14.2, "ndiode": 14.8, "kick_top": 15.4,
               "senseb": 17.2, "force": 17.8}
ABOVE_SMALL = {"ncas": 22.0, "ndiode": 22.6, "kick": 23.2, "pcas": 24.4, "senseb": 25.0,
               "sense": 25.6, "pd": 26.2, "en": 27.4, "nbias": 28.0}

# small devices: kit device, w, l, ng, Activ left, gate net, strip nets left to right
SMALL_NMOS = [
    ("xref_on", "2u", "0.5u", "1", 2.0, "en", ["iref", "nbias"]),
    ("xn_off", "2u", "0.5u", "1", 4.2, "pd", ["nbias", "vss"]),
    ("xpcascode", "10u", "4u", "5", 11.93, "ncas", ["feed", "pbias"] * 3),
    ("xndiode1", "2u", "8u", "1", 35.6, "ncas", ["ndiode", "ncas"]),
    ("xndiode2", "2u", "8u", "1", 46.0, "ndiode", ["ndiode", "vss"]),
    ("xinv_n", "0.3u", "1u", "1", 58.6, "sense", ["vss", "senseb"]),
    ("xdrive_n", "2u", "0.5u", "1", 61.0, "senseb", ["vss", "force"]),
    ("xkick_stop", "2u", "7u", "1", 65.7, "nbias", ["vss", "kick"]),
    ("xkick", "0.3u", "3u", "1", 74.0, "kick", ["nbias", "kick_top"]),
]
SMALL_PMOS = [
    ("xkick_arm", "2u", "0.5u", "1", 80.9, "en", ["vdd", "kick"]),
    ("xkick_on", "1u", "0.5u", "1", 83.1, "pd", ["vdd", "kick_top"]),
    ("xdrive_p", "1u", "0.5u", "1", 94.7, "senseb", ["vdd", "force"]),
    ("xinv_p", "0.3u", "4u", "1", 96.9, "sense", ["vdd", "senseb"]),
    ("xp_off", "2u", "0.5u", "1", 103.4, "en", ["vdd", "pbias"]),
    ("xc_off", "2u", "0.5u", "1", 105.6, "en", ["vdd", "pcas"]),
    ("xcdiode", "0.7u", "10u", "1", 107.8, "pcas", ["vdd", "pcas"]),
    ("xnsource", "0.7u", "10u", "1", 119.5, "pcas", ["vdd", "ncas"]),
]


def tie_dummy(cell, dummy, side):
    """Tie a rotated dummy's gate and both strips to a Metal1 bar on its outer side: the bar."""
    bar = cells.gate_strap(cell, dummy, side)
    for strip in dummy.strips:
        rect(cell, "Metal1", min(bar.left, strip.left), strip.bottom, max(bar.right, strip.right), strip.top)
    return rect(cell, "Metal1", bar.left, dummy.strips[0].bottom, bar.right, dummy.strips[-1].top)


def nbias_units(top, below):
    unit = cells.device("nmosHV", w="2u", l="8u", ng="1")
    row = [cells.place(top, unit, N_X + n * N_PITCH, 0, rotation=90) for n in range(len(N_UNITS))]
    first, last = row[0].activ, row[-1].activ

    # join the gates of every unit but the dummies to the nbias bus
    bus = level(row[1].gates[0])
    cells.join_gates(top, row[1:-1], bus)
    rect(top, "Metal2", row[1].activ.left, bus - TRACK / 2, row[-2].activ.right, bus + TRACK / 2)
    cells.label(top, "nbias", "Metal2", middle(row[1].activ), bus)

    # lay the vss bus over the sources and the substrate tie
    tie = cells.ptap(top, Box(first.left - 0.6, -1.0, last.right + 0.6, -0.5))
    rect(top, "Metal1", first.left - 0.34, tie.bottom - 0.1, last.right + 0.34, row[1].strips[0].top)
    cells.label(top, "vss", "Metal1", middle(first) + 5.0, level(tie))

    # take each drain up to its track, the diode's down to the bus as well
    for placed, net in zip(row[1:-1], N_UNITS[1:-1]):
        x, strip = middle(placed.activ), placed.strips[-1]
        below.drop(top, net, x, level(strip))
        if net == "nbias":
            via(top, x, level(strip))
            rect(top, "Metal2", x - 0.15, bus, x + 0.15, level(strip))

    # tie the dummies down to the vss bus and up to the vss track
    for dummy, side in ((row[0], "left"), (row[-1], "right")):
        bar = tie_dummy(top, dummy, side)
        rect(top, "Metal1", bar.left, tie.bottom - 0.1, bar.right, bar.top)
        below.drop(top, "vss", middle(bar), bar.top - 0.1)
    return bus


def pbias_diodes(top, below):
    unit = cells.device("pmosHV", w="3u", l="6u", ng="1")
    left = [cells.place(top, unit, P_LEFT_X + n * P_PITCH, 0, rotation=90) for n in range(6)]
    right = [cells.place(top, unit, P_RIGHT_X + n * P_PITCH, 0, rotation=90) for n in range(6)]
    bus = level(left[1].gates[0])

    for units, dummy, side in ((left[1:], left[0], "left"), (right[:-1], right[-1], "right")):
        first, last = units[0].activ, units[-1].activ

        # join the unit gates and the drains, and tie the drains to the gates at the first gap
        cells.join_gates(top, units, bus)
        rect(top, "Metal2", first.left, bus - TRACK / 2, last.right, bus + TRACK / 2)
        strip = units[0].strips[0]
        rect(top, "Metal1", first.left, strip.bottom - 0.6, last.right, strip.top)
        x = (first.right + units[1].activ.left) / 2
        via(top, x, strip.bottom - 0.3)
        rect(top, "Metal2", x - 0.15, strip.bottom - 0.3, x + 0.15, bus)

        # lay the vdd bus over the sources and the n-well tie above
        outer = min(dummy.activ.left, first.left), max(dummy.activ.right, last.right)
        tie = cells.ntap(top, Box(outer[0], 7.0, outer[1], 7.5))
        rect(top, "Metal1", outer[0] - 0.34, units[0].strips[-1].bottom, outer[1] + 0.34, tie.top + 0.1)
        bar = tie_dummy(top, dummy, side)
        rect(top, "Metal1", bar.left, bar.bottom, bar.right, tie.top + 0.1)
        rect(top, "NWell", outer[0] - 0.9, -1.0, outer[1] + 0.9, tie.top + 0.62)
        below.drop(top, "vdd", tie.left + 8.0, tie.top)

    # join the two halves across the nbias units
    rect(top, "Metal2", left[1].activ.left, bus - TRACK / 2, right[-2].activ.right, bus + TRACK / 2)
    cells.label(top, "pbias", "Metal2", middle(left[1].activ), bus)
    cells.label(top, "vdd", "Metal1", middle(left[3].activ), 7.25)

    # take pbias up to its track over the right half
    x = (right[0].activ.right + right[1].activ.left) / 2
    via(top, x, bus, "Metal2", "Metal3")
    spine(top, x, bus, below.spine(top, "pbias", x))
    return right[-1]


def detector(top, below, above):
    unit = cells.device("pmosHV", w="0.3u", l="10u", ng="1")
    chain = [cells.place(top, unit, STACK_X + n * STACK_PITCH, STACK_Y, rotation=90) for n in range(9)]
    x = chain[-1].activ.right + 3.0
    unit = cells.device("nmosHV", w="0.3u", l="10u", ng="1")
    stack = [cells.place(top, unit, x + n * STACK_PITCH, STACK_Y, rotation=90) for n in range(12)]
    devices = chain + stack

    # join the drop devices' gates (tap) and the vddl gates of the pull pair and the sense stack
    gate = chain[0].gates[0]
    rect(top, "GatPoly", gate.left, gate.bottom, chain[6].gates[0].right, gate.top)
    rect(top, "GatPoly", chain[7].gates[0].left, gate.bottom, stack[-1].gates[0].right, gate.top)

    # join neighbouring strips in a serpentine, bottom pairs from the first device, top pairs from the second
    for n in range(0, len(devices) - 1, 2):
        low, high = devices[n].strips[0], devices[n + 1].strips[0]
        rect(top, "Metal1", low.left, low.bottom, high.right, low.top)
    for n in range(1, len(devices) - 1, 2):
        low, high = devices[n].strips[-1], devices[n + 1].strips[-1]
        rect(top, "Metal1", low.left, low.bottom, high.right, low.top)

    # connect the tap gate bar down and across to the tap pair (the seventh and eighth devices)
    bar = cells.gate_strap(top, chain[0], "left")
    low = chain[6].strips[0]
    floor = STACK_Y - 0.6
    wire(top, "Metal1", [(middle(bar), bar.bottom + 0.1), (middle(bar), floor), (middle(low) + 0.5, floor),
                         (middle(low) + 0.5, level(low))])

    # tie the well beside the chain to vdd, and the first drop device's top to the vdd track
    tap = cells.ntap(top, Box(STACK_X - 1.9, STACK_Y, STACK_X - 1.4, STACK_Y + 10.0))
    rect(top, "NWell", STACK_X - 2.52, STACK_Y - 1.2, chain[-1].activ.right + 0.9, STACK_Y + 11.3)
    rect(top, "Metal1", STACK_X - 3.0, 6.45, tap.right, 7.6)
    strip = chain[0].strips[-1]
    below.drop(top, "vdd", middle(strip), level(strip))

    # take the vddl gates out on the right, with a label
    bar = cells.gate_strap(top, stack[-1], "right")
    cells.label(top, "vddl", "Metal1", middle(bar), level(bar))

    # tie the last sense device to the substrate tie below
    strip = stack[-1].strips[0]
    tie = cells.ptap(top, Box(stack[0].activ.left - 0.5, STACK_Y - 1.5, stack[-1].activ.right + 1.0, STACK_Y - 1.0))
    rect(top, "Metal1", strip.left, tie.top - 0.1, strip.right, strip.top)

    # join this tie to the vss bus of the nbias units, under the pbias diodes
    y = level(tie)
    x = N_X + (len(N_UNITS) - 1) * N_PITCH + 1.5
    wire(top, "Metal1", [(tie.left + 0.2, y), (x, y), (x, -0.9)], 0.3)

    # take sense up to the inverter's gate track from the bar under the gap
    x = (chain[-1].activ.right + stack[0].activ.left) / 2
    strip = chain[-1].strips[0]
    via(top, x, level(strip), "Metal1", "Metal3")
    spine(top, x, level(strip), above.spine(top, "sense", x))


def small_devices(top, below, above):
    placed = {}
    for kind, group in (("nmosHV", SMALL_NMOS), ("pmosHV", SMALL_PMOS)):
        for name, w, l, ng, x, gate, nets in group:
            device = cells.place(top, cells.device(kind, w=w, l=l, ng=ng), x, SMALL_ROW)
            for strip, net in zip(device.strips, nets):
                below.drop(top, net, middle(strip), level(strip))
            bar = cells.gate_strap(top, device, "top")
            above.drop(top, gate, middle(bar), level(bar))
            placed[name] = device

    # tie the substrate beside the NMOS group and the well over the PMOS group
    for x in (6.4, 62.8):
        tie = cells.ptap(top, Box(x, SMALL_ROW, x + 0.5, SMALL_ROW + 2.0))
        below.drop(top, "vss", middle(tie), tie.bottom + 0.1)

    # a third substrate tie in the gap between the cascode and the first diode, so that every part of the
    # 22 um cascode and of both diodes lies within 20 um of a tie (LU.b); the nbias unit's drain under the
    # gap takes Metal1, so the tie reaches its vss track by a Metal3 spine
    tie = cells.ptap(top, Box(34.62, SMALL_ROW, 35.12, SMALL_ROW + 2.0))
    x = middle(tie)
    via(top, x, level(tie), "Metal1", "Metal3")
    spine(top, x, level(tie), below.spine(top, "vss", x))
    for x in (79.8, 102.2, 130.8):
        tie = cells.ntap(top, Box(x, SMALL_ROW, x + 0.5, SMALL_ROW + 2.0))
        below.drop(top, "vdd", middle(tie), tie.bottom + 0.1)
    rect(top, "NWell", 79.18, SMALL_ROW - 0.8, tie.right + 0.62, SMALL_ROW + 2.8)

    # join the nets on both sides of the small devices with Metal3 spines
    for net, x in (("ncas", 9.6), ("ndiode", 33.6), ("kick", 78.4), ("pcas", 93.0), ("senseb", 60.8),
                   ("nbias", 68.5)):
        spine(top, x, below.spine(top, net, x), above.spine(top, net, x))


def main(path):
    top = gdstk.Cell("bias")
    below, above = Band(BELOW_SMALL), Band(ABOVE_SMALL)

    print("bias: nbias units, reference diode in the middle")
    nbias_units(top, below)
    print("bias: pbias diodes on both sides")
    pbias_diodes(top, below)
    print("bias: vddl detector stacks")
    detector(top, below, above)
    print("bias: switches, cascode, kicks and buffer")
    small_devices(top, below, above)

    below.draw(top)
    above.draw(top)
    for net in ("iref", "pcas", "force"):
        cells.label(top, net, "Metal2", min(below.taps[net]), BELOW_SMALL[net])
    for net in ("pd", "en"):
        cells.label(top, net, "Metal2", min(above.taps[net]), ABOVE_SMALL[net])

    cells.thick_oxide(top)

    cells.write(top, path)
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"bias: {right - left:.2f} x {upper - bottom:.2f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1])
