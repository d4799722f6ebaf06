#!/usr/bin/env python3
# trim_dac layout

import sys

import gdstk

import cells
from cells import Band, Box, level, middle, rect, spine, via, wire

TRACK = 0.3
GAP = 0.6              # between the units of a row

# pbias units left to right: width, net of the lower strip, net of the upper strip
NETWORK = [
    ("dummy", "3u", "vdd", "vdd"),
    ("trunk_b1", "3.55u", "split", "trunk1"),
    ("bit0_b", "3u", "bit0_mid2", "bit0_mid1"),
    ("bit1_a", "3u", "split", "bit1_mid"),
    ("bit0_a", "3u", "split", "bit0_mid1"),
    ("bit3_1", "3u", "out3", "split"),
    ("trunk_a", "3u", "vdd", "trunk1"),
    ("bit2", "3u", "out2", "split"),
    ("bit3_2", "3u", "out3", "split"),
    ("bit0_d", "3u", "out0", "bit0_mid3"),
    ("bit1_b", "3u", "out1", "bit1_mid"),
    ("bit0_c", "3u", "bit0_mid2", "bit0_mid3"),
    ("trunk_b2", "3.55u", "split", "trunk1"),
    ("dummy", "3u", "vdd", "vdd"),
]
NETWORK_X, NETWORK_Y = 2.0, 20.0

# select and dump pairs: the branch, its select line, its dump line and the x of the shared branch strip
PAIRS = [
    ("out3", "m3", "m3b", 23.85),
    ("out2", "m2", "m2b", 27.45),
    ("out1", "m1", "m1b", 31.05),
    ("out0", "m0", "m0b", 34.65),
]
SWITCH_TOP = 14.4      # Activ top of the switch row

# sink mirror, lower units with a dummy at each end: name, net of the lower strip, net of the upper strip
MIRROR_UNITS = [
    ("dummy", "vss", "vss"),
    ("mirror_a", "mirror_low", "mirror_mid"),
    ("output_a", "output_low", "output_mid"),
    ("output_b", "output_low", "vss"),
    ("mirror_b", "mirror_low", "vss"),
    ("dummy", "vss", "vss"),
]
MIRROR_X = 6.0
UNITS_TOP, TOPS_TOP = 4.5, 8.6      # Activ tops of the mirror's rows
TIE_Y = -2.3           # bottom of the substrate tie

# Metal2 tracks (y) by band
ABOVE_NETWORK = {"split": 27.3, "trunk1": 27.9, "bit1_mid": 28.5, "bit0_mid1": 29.1, "bit0_mid3": 29.7}
BELOW_NETWORK = {"split": 19.4, "bit0_mid2": 18.8, "vdd": 18.2, "out3": 17.6, "out2": 17.0, "out1": 16.4, "out0": 15.8}
ABOVE_SWITCHES = {"pd": 15.2}
BELOW_SWITCHES = {"selected": 12.8, "dump": 12.2, "selected_on": 11.6, "dump_on": 11.0, "mirror": 10.4, "in": 9.8, "vss": 9.2}
BETWEEN_MIRROR_ROWS = {"mirror_mid": 6.3, "output_mid": 5.7, "vss": 5.1}
BELOW_MIRROR = {"mirror_low": -0.8, "output_low": -1.4}


def finger_contact(cell, placed, index, side="top"):
    """Contact one gate finger beyond the Activ on its own: the Metal1 box."""
    gate, activ = placed.gates[index], placed.activ
    near, far = (activ.top + 0.11, activ.top + 0.41) if side == "top" else (activ.bottom - 0.41, activ.bottom - 0.11)
    rect(cell, "GatPoly", gate.left, near, gate.right, far)
    return cells.contacts(cell, Box(gate.left + 0.06, near, gate.right - 0.06, far), "GatPoly")


def stub(cell, pad, name, length=0.7):
    """A short Metal1 riser from a gate contact, labelled with its port."""
    x, y = pad.center
    wire(cell, "Metal1", [(x, y), (x, y + length)])
    cells.label(cell, name, "Metal1", x, y + length - 0.1)


def tie_dummy(cell, dummy, side):
    """Tie a rotated dummy's gate and both strips to a Metal1 bar on its outer side: the bar."""
    bar = cells.gate_strap(cell, dummy, side)
    for strip in dummy.strips:
        rect(cell, "Metal1", min(bar.left, strip.left), strip.bottom, max(bar.right, strip.right), strip.top)
    return rect(cell, "Metal1", bar.left, dummy.strips[0].bottom, bar.right, dummy.strips[-1].top)


def network(top, above, below):
    # place the units, each at its own width, and join their gates to pbias
    row, x = [], NETWORK_X
    for _, width, _, _ in NETWORK:
        placed = cells.place(top, cells.device("pmosHV", w=width, l="6u", ng="1"), x, NETWORK_Y, rotation=90)
        row.append(placed)
        x = placed.activ.right + GAP
    bus = level(row[1].gates[0])
    cells.join_gates(top, row[1:-1], bus)
    rect(top, "Metal2", row[1].activ.left, bus - TRACK / 2, row[-2].activ.right, bus + TRACK / 2)
    cells.label(top, "pbias", "Metal2", middle(row[1].activ), bus)

    # drop each strip to its net's track above or below the row
    for placed, (_, _, lower, upper) in zip(row[1:-1], NETWORK[1:-1]):
        x = middle(placed.activ)
        below.drop(top, lower, x, level(placed.strips[0]))
        above.drop(top, upper, x, level(placed.strips[-1]))

    # tie the dummies to the n-well ties at the row ends, and take vdd down to its track
    first, last = row[0].activ, row[-1].activ
    ceiling = max(above.levels.values()) + 0.6
    for dummy, side, left in ((row[0], "left", first.left - 1.5), (row[-1], "right", last.right + 1.0)):
        tap = cells.ntap(top, Box(left, first.bottom, left + 0.5, ceiling))
        bar = tie_dummy(top, dummy, side)
        rect(top, "Metal1", min(tap.left, bar.left), level(first) - 0.3, max(tap.right, bar.right), level(first) + 0.3)
        below.drop(top, "vdd", middle(tap), tap.bottom + 0.1)

    # Tie the well along the top as well, so that the middle of the row lies within 20 um of a tie.
    cells.ntap(top, Box(first.left - 1.5, ceiling, last.right + 1.5, ceiling + 0.5))
    rect(top, "NWell", first.left - 2.12, first.bottom - 0.62, last.right + 2.12, ceiling + 1.12)
    cells.label(top, "vdd", "Metal1", middle(tap), level(first) + 1.0)

    # join the split tracks on both sides over the right dummy
    x = middle(last)
    spine(top, x, below.spine(top, "split", x), above.spine(top, "split", x))


def switches(top, below_network, above, below):
    # pair each select switch with its dump switch, the branch on their shared middle strip
    for branch, select, dump, x in PAIRS:
        pair = cells.place(top, cells.device("nmosHV", w="1u", l="0.5u", ng="2"), x - 1.03, SWITCH_TOP - 0.5)
        selected, shared, dumped = pair.strips
        below.drop(top, "selected", middle(selected), level(selected))
        below_network.drop(top, branch, middle(shared), level(shared))
        below.drop(top, "dump", middle(dumped), level(dumped))
        stub(top, finger_contact(top, pair, 0), select)
        stub(top, finger_contact(top, pair, 1), dump)

    # steer the selected current on, park it in the dump, and give the dump its matching switch
    steer = cells.place(top, cells.device("nmosHV", w="3u", l="0.5u", ng="3"), 15.0, SWITCH_TOP - 1.0)
    for strip, net in zip(steer.strips, ("selected_on", "selected", "dump", "dump_on")):
        below.drop(top, net, middle(strip), level(strip))
    stub(top, finger_contact(top, steer, 0), "en")
    pad = finger_contact(top, steer, 1)
    above.drop(top, "pd", middle(pad), level(pad))
    pad = finger_contact(top, steer, 2)
    below_network.drop(top, "vdd", middle(pad), level(pad))

    # send the selected current into in or into the sink mirror
    sign = cells.place(top, cells.device("nmosHV", w="2u", l="0.5u", ng="2"), 11.0, SWITCH_TOP - 1.0)
    for strip, net in zip(sign.strips, ("in", "selected_on", "mirror")):
        below.drop(top, net, middle(strip), level(strip))
    stub(top, finger_contact(top, sign, 0), "sb")
    stub(top, finger_contact(top, sign, 1), "s")

    # clamp the mirror off while powered down
    clamp = cells.place(top, cells.device("nmosHV", w="0.5u", l="0.5u", ng="1"), 7.0, SWITCH_TOP - 0.5)
    below.drop(top, "mirror", middle(clamp.strips[0]), level(clamp.strips[0]))
    below.drop(top, "vss", middle(clamp.strips[1]), level(clamp.strips[1]))
    pad = finger_contact(top, clamp, 0)
    above.drop(top, "pd", middle(pad), level(pad))


def mirror(top, switch_tracks, between, below):
    # place the lower units mirror, output, output, mirror between dummies
    row, x = [], MIRROR_X
    unit = cells.device("nmosHV", w="1u", l="4u", ng="1")
    for _ in MIRROR_UNITS:
        placed = cells.place(top, unit, x, UNITS_TOP - 4.68, rotation=90)
        row.append(placed)
        x = placed.activ.right + GAP
    units_bus = level(row[1].gates[0])
    cells.join_gates(top, row[1:-1], units_bus)
    rect(top, "Metal2", row[1].activ.left, units_bus - TRACK / 2, row[-2].activ.right, units_bus + TRACK / 2)
    for placed, (_, lower, upper) in zip(row[1:-1], MIRROR_UNITS[1:-1]):
        x = middle(placed.activ)
        below.drop(top, lower, x, level(placed.strips[0]))
        between.drop(top, upper, x, level(placed.strips[-1]))

    # tie the dummies down to the substrate tie and up to the vss track between the rows
    for dummy, side in ((row[0], "left"), (row[-1], "right")):
        bar = tie_dummy(top, dummy, side)
        rect(top, "Metal1", bar.left, TIE_Y + 0.1, bar.right, bar.top)
        between.drop(top, "vss", middle(bar), bar.top - 0.1)

    # place the wide upper units above, the diode side over its lower units
    wide = cells.device("nmosHV", w="4u", l="1u", ng="1")
    diode = cells.place(top, wide, MIRROR_X, TOPS_TOP - 1.68, rotation=90)
    output = cells.place(top, wide, diode.activ.right + GAP, TOPS_TOP - 1.68, rotation=90)
    # Join their gates over the gate's own height only, because these units are short and their
    # strips lie within reach of a full-height contact column.
    gate = diode.gates[0]
    tops_bus = level(gate)
    rect(top, "GatPoly", gate.right, gate.bottom, output.gates[0].left, gate.top)
    cells.contacts(top, Box(diode.activ.right, gate.bottom, output.activ.left, gate.top), "GatPoly")
    between.drop(top, "mirror_mid", MIRROR_X + 1.3, level(diode.strips[0]))
    between.drop(top, "output_mid", MIRROR_X + 6.1, level(output.strips[0]))
    switch_tracks.drop(top, "mirror", MIRROR_X + 3.0, level(diode.strips[-1]))
    switch_tracks.drop(top, "in", MIRROR_X + 6.5, level(output.strips[-1]))

    # join both gate buses to the mirror track over the gap between the upper units
    x = (diode.activ.right + output.activ.left) / 2
    via(top, x, units_bus, "Metal2", "Metal3")
    via(top, x, tops_bus, "Metal1", "Metal3")
    spine(top, x, units_bus, switch_tracks.spine(top, "mirror", x))


def dump_diode(top, switch_tracks):
    diode = cells.place(top, cells.device("nmosHV", w="2u", l="8u", ng="1"), 17.0, TIE_Y + 1.3, rotation=90)

    # join the gate to the drain and take it up to dump_on, the source down to the tie
    bar = cells.gate_strap(top, diode, "right")
    drain, source = diode.strips[-1], diode.strips[0]
    rect(top, "Metal1", drain.left, drain.bottom, bar.right, drain.top)
    rect(top, "Metal1", bar.left, bar.bottom, bar.right, drain.top)
    switch_tracks.drop(top, "dump_on", middle(drain) + 0.5, level(drain))
    rect(top, "Metal1", middle(source) - 0.5, TIE_Y + 0.1, middle(source) + 0.5, source.top)


def substrate_ties(top, switch_tracks):
    # run one tie along the bottom and one up the left side past the switch row
    tie = cells.ptap(top, Box(3.0, TIE_Y, 41.0, TIE_Y + 0.5))
    column = cells.ptap(top, Box(3.0, TIE_Y + 0.5, 3.5, SWITCH_TOP))
    switch_tracks.drop(top, "vss", middle(column), SWITCH_TOP - 0.3)
    cells.label(top, "vss", "Metal1", 10.0, level(tie))


def main(path):
    top = gdstk.Cell("trim_dac")
    above_network, below_network = Band(ABOVE_NETWORK), Band(BELOW_NETWORK)
    above_switches, below_switches = Band(ABOVE_SWITCHES), Band(BELOW_SWITCHES)
    between_mirror, below_mirror = Band(BETWEEN_MIRROR_ROWS), Band(BELOW_MIRROR)

    print("trim_dac: pbias network row")
    network(top, above_network, below_network)
    print("trim_dac: select, dump, steering and sign switches")
    switches(top, below_network, above_switches, below_switches)
    print("trim_dac: sink mirror")
    mirror(top, below_switches, between_mirror, below_mirror)
    print("trim_dac: dump diode and substrate ties")
    dump_diode(top, below_switches)
    substrate_ties(top, below_switches)

    for band in (above_network, below_network, above_switches, below_switches, between_mirror, below_mirror):
        band.draw(top)
    cells.label(top, "in", "Metal2", min(below_switches.taps["in"]), BELOW_SWITCHES["in"])
    cells.label(top, "pd", "Metal2", min(above_switches.taps["pd"]), ABOVE_SWITCHES["pd"])

    # nbias is a port of the cell that no device of the DAC uses
    rect(top, "Metal2", 1.0, BELOW_SWITCHES["vss"] - 1.0 - TRACK / 2, 2.0, BELOW_SWITCHES["vss"] - 1.0 + TRACK / 2)
    cells.label(top, "nbias", "Metal2", 1.5, BELOW_SWITCHES["vss"] - 1.0)

    cells.thick_oxide(top)

    cells.write(top, path)
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"trim_dac: {right - left:.2f} x {upper - bottom:.2f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1])
