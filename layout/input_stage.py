#!/usr/bin/env python3
# input_stage layout

import sys

import gdstk

import cells
from cells import Box, rect, via, wire

# Metal2 levels (y)
FIRST_RUN = 0.05                         # first, from A1 between the resistor rows
GATE_XM5, GATE_LOW, VSS_LOW = 4.5, 6.2, 6.75
INS, MIRROR, TAIL, FIRST, VREF = 8.94, 9.7, 11.2, 12.7, 13.46
TAIL_TOP, LOAD_TOP, PBIAS, VDD = 16.2, 16.8, 20.94, 22.6
GATE, TAIL_HIGH, PD = 25.0, 25.6, 26.2
NBIAS, EN = 8.34, 13.99

# Metal3 spines (x)
GATE_SPINE, TAIL_SPINE, MIRROR_SPINE, FIRST_SPINE, PD_SPINE = 26.8, 37.55, 39.3, 43.68, 48.74


def middle(box):
    return (box.left + box.right) / 2


def level(cell, y, left, right):
    rect(cell, "Metal2", left, y - 0.15, right, y + 0.15)


def spine(cell, x, low, high):
    rect(cell, "Metal3", x - 0.1, low, x + 0.1, high)


def drop(cell, x, start, y):
    """Metal1 from a strip or bar to a Metal2 level, with its via."""
    wire(cell, "Metal1", [(x, start), (x, y)])
    via(cell, x, y)


def tie_dummy(cell, dummy, side, reach):
    """Tie a rotated dummy's gate and both strips to a Metal1 bar on its outer side that runs to reach: the bar."""
    bar = cells.gate_strap(cell, dummy, side)
    for strip in dummy.strips:
        rect(cell, "Metal1", min(bar.left, strip.left), strip.bottom, max(bar.right, strip.right), strip.top)
    rect(cell, "Metal1", bar.left, min(reach, dummy.strips[0].bottom), bar.right, max(reach, dummy.strips[-1].top))
    return bar


def resistor_and_mim(top):
    # Fold the 116 um nulling resistor into two rows of two 29 um segments along the bottom edge,
    # so that it no longer sets the cell's width. The chain runs cc_mid, upper row, lower row, first.
    segment = cells.device("rppd", w="0.5u", l="29u", b="0")
    rows = [[cells.place(top, segment, x, y, rotation=90, anchor="GatPoly") for x in (1.0, 31.66)] for y in (0.5, -0.9)]
    heads = [[box for placed in row for box in placed.boxes("Metal1")] for row in rows]
    cap = cells.place(top, cells.device("cmim", w="23u", l="23u"), 1.0, 4.0, anchor="MIM")

    # join the segments end to end in Metal1
    for row in heads:
        rect(top, "Metal1", row[1].left, row[1].bottom, row[2].right, row[2].top)
    rect(top, "Metal1", heads[1][3].left, heads[1][3].bottom, heads[0][3].right, heads[0][3].top)
    cc_end, first_end = heads[0][0], heads[1][0]

    # tie the bottom plate (cc_mid) to the upper row's left end
    via(top, 2.0, 3.6, "Metal1", "Metal5", columns=3)
    wire(top, "Metal1", [(middle(cc_end), cc_end.top - 0.1), (middle(cc_end), 2.2), (2.0, 2.2), (2.0, 3.6)], 0.3)

    # bring the top plate (gate) out to the gate level
    plate = cap.boxes("TopMetal1")[0]
    pads = via(top, 25.6, GATE, "Metal2", "TopMetal1")
    rect(top, "TopMetal1", plate.right - 0.1, pads[-1].bottom, pads[-1].right, pads[-1].top)

    # run first between the rows from the lower row's left end
    level(top, FIRST_RUN, middle(first_end), FIRST_SPINE)
    via(top, middle(first_end), FIRST_RUN)
    wire(top, "Metal1", [(middle(first_end), first_end.bottom + 0.1), (middle(first_end), FIRST_RUN)], 0.3)


def a1_nmos(top):
    # place the inverter, the mirror quad and the two clamps over one substrate tie
    tie = cells.ptap(top, Box(27.3, 2.8, 83.0, 3.2))
    column = cells.ptap(top, Box(27.3, 3.2, 27.7, 7.0))
    xm5 = cells.place(top, cells.device("nmosHV", w="6u", l="4u", ng="6"), 28.2, 4.0)
    quad = cells.place(top, cells.device("nmosHV", w="4u", l="4u", ng="4"), 28.2, 6.0)
    first_off = cells.place(top, cells.device("nmosHV", w="1u", l="0.5u", ng="1"), 47.0, 6.0)
    gate_off = cells.place(top, cells.device("nmosHV", w="1u", l="0.5u", ng="1"), 49.3, 6.0)

    # tie the inverter sources down, take its drains to gate and strap its gates (first) on top
    for strip in xm5.strips[0::2]:
        rect(top, "Metal1", strip.left, tie.bottom, strip.right, strip.bottom + 0.1)
    for strip in xm5.strips[1::2]:
        via(top, middle(strip), GATE_XM5)
    level(top, GATE_XM5, GATE_SPINE, middle(xm5.strips[5]))
    first_bar = cells.gate_strap(top, xm5, "top")

    # join the quad's end drains (M8, mirror) to its gate bar and its middle drain (M9, first) to the inverter gates
    bar = cells.gate_strap(top, quad, "top")
    ends = quad.strips[0], quad.strips[4]
    rect(top, "Metal1", ends[0].left, VSS_LOW, bar.left + 0.1, bar.top)
    rect(top, "Metal1", bar.right - 0.1, VSS_LOW, ends[1].right, bar.top)
    centre = quad.strips[2]
    rect(top, "Metal1", centre.left, first_bar.bottom, centre.right, centre.bottom + 0.1)
    for strip in (quad.strips[1], quad.strips[3]):
        via(top, middle(strip), VSS_LOW)
    via(top, MIRROR_SPINE, (bar.bottom + bar.top) / 2, "Metal1", "Metal3")
    spine(top, MIRROR_SPINE, bar.bottom, MIRROR)

    # put the clamp sources on vss and vref, their drains on first and gate, and their gates (pd) in one bar
    via(top, middle(column), VSS_LOW)
    via(top, middle(first_off.strips[0]), VSS_LOW)
    level(top, VSS_LOW, middle(column), middle(first_off.strips[0]))
    source = middle(gate_off.strips[0])
    via(top, source, VSS_LOW)
    rect(top, "Metal2", source - 0.1, VSS_LOW, source + 0.1, VREF)
    drain = first_off.strips[1]
    rect(top, "Metal1", drain.left, first_bar.bottom, drain.right, drain.bottom + 0.1)
    via(top, middle(gate_off.strips[1]), GATE_LOW)
    level(top, GATE_LOW, GATE_SPINE, middle(gate_off.strips[1]))
    left, right = cells.gate_strap(top, first_off, "top"), cells.gate_strap(top, gate_off, "top")
    rect(top, "Metal1", left.left, left.bottom, right.right, left.top)
    via(top, PD_SPINE, (left.bottom + left.top) / 2, "Metal1", "Metal3")
    spine(top, PD_SPINE, left.bottom, PD)

    # take first from the inverter's gate bar down to the resistor run
    via(top, FIRST_SPINE, (first_bar.bottom + first_bar.top) / 2, "Metal1", "Metal3")
    via(top, FIRST_SPINE, FIRST_RUN, "Metal2", "Metal3")
    spine(top, FIRST_SPINE, FIRST_RUN, FIRST)

    cells.label(top, "vss", "Metal1", 30.0, (tie.bottom + tie.top) / 2)


def a1_pair(top):
    # place the pair as one device with fingers M11 M10 M10 M11, in its own well
    pair = cells.place(top, cells.device("pmosHV", w="16u", l="1u", ng="4"), 38.6, 9.2)
    activ, strips, gates = pair.activ, pair.strips, pair.gates
    taps = [cells.ntap(top, Box(37.3, activ.bottom, 37.8, activ.top)), cells.ntap(top, Box(45.0, activ.bottom, 45.5, activ.top))]
    rect(top, "NWell", 36.68, activ.bottom - 0.62, 46.12, activ.top + 0.62)

    # take the strips to levels over the channel, mirror at the ends, tail between and first in the middle
    for strip in (strips[0], strips[4]):
        via(top, middle(strip), MIRROR)
    level(top, MIRROR, middle(strips[0]), middle(strips[4]))
    for x in (middle(strips[1]), middle(strips[3]), middle(taps[1])):
        via(top, x, TAIL)
    via(top, TAIL_SPINE, TAIL, "Metal1", "Metal3")
    level(top, TAIL, middle(taps[0]), middle(taps[1]))
    via(top, middle(strips[2]), FIRST)
    level(top, FIRST, middle(strips[2]), FIRST_SPINE)
    via(top, MIRROR_SPINE, MIRROR, "Metal2", "Metal3")
    via(top, FIRST_SPINE, FIRST, "Metal2", "Metal3")
    spine(top, TAIL_SPINE, TAIL, TAIL_HIGH)

    # strap M10's inner gates (vref) above and contact M11's outer gates (ins) below
    near, far = activ.top + 0.11, activ.top + 0.41
    rect(top, "GatPoly", gates[1].left, near, gates[2].right, far)
    bar = cells.contacts(top, Box(gates[1].left + 0.06, near, gates[2].right - 0.06, far), "GatPoly")
    x = middle(gates[1])
    via(top, x, (bar.bottom + bar.top) / 2)
    level(top, VREF, x, 72.6)
    near, far = activ.bottom - 0.41, activ.bottom - 0.11
    for gate in (gates[0], gates[3]):
        rect(top, "GatPoly", gate.left, near, gate.right, far)
        cells.contacts(top, Box(gate.left + 0.1, near, gate.right - 0.1, far), "GatPoly")
        via(top, middle(gate), INS)
    level(top, INS, middle(gates[0]), middle(gates[3]))

    cells.label(top, "ins", "Metal2", middle(gates[0]) + 0.5, INS)
    cells.label(top, "vref", "Metal2", x + 1.0, VREF)


def a1_pmos(top):
    # place the units as dummy, load, tail, load, tail, load, dummy between the two switches
    unit = cells.device("pmosHV", w="3u", l="6u", ng="1")
    row = [cells.place(top, unit, 31.5 + 3.6 * n, 17.6, rotation=90) for n in range(7)]
    tail_on = cells.place(top, cells.device("pmosHV", w="4u", l="0.5u", ng="1"), 28.2, 17.6)
    load_on = cells.place(top, cells.device("pmosHV", w="6u", l="0.5u", ng="1"), 58.1, 17.6)
    taps = [cells.ntap(top, Box(30.0, 17.6, 30.5, 24.28)), cells.ntap(top, Box(57.0, 17.6, 57.5, 24.28))]
    rect(top, "NWell", 27.58, 15.7, 59.9, 24.9)

    # join the unit gates to pbias
    cells.join_gates(top, row[1:6], PBIAS)
    level(top, PBIAS, 33.0, middle(row[5].activ))
    cells.label(top, "pbias", "Metal2", 33.5, PBIAS)

    # take the sources down to the switch levels and the drains up to gate and tail
    for n in (1, 3, 5):
        x = middle(row[n].activ)
        drop(top, x, row[n].strips[0].top, LOAD_TOP)
        drop(top, x, row[n].strips[-1].bottom, GATE)
    for n in (2, 4):
        x = middle(row[n].activ)
        drop(top, x, row[n].strips[0].top, TAIL_TOP)
        drop(top, x, row[n].strips[-1].bottom, TAIL_HIGH)
    level(top, TAIL_TOP, middle(tail_on.strips[0]), middle(row[4].activ))
    level(top, LOAD_TOP, middle(row[1].activ), middle(load_on.strips[1]))
    level(top, TAIL_HIGH, TAIL_SPINE, middle(row[4].activ))
    via(top, TAIL_SPINE, TAIL_HIGH, "Metal2", "Metal3")
    drop(top, middle(tail_on.strips[0]), tail_on.activ.bottom + 0.1, TAIL_TOP)
    drop(top, middle(load_on.strips[1]), load_on.activ.bottom + 0.1, LOAD_TOP)

    # tie the dummies, switch sources and well ties to vdd
    for dummy, side, tap, source in ((row[0], "left", taps[0], tail_on.strips[1]), (row[6], "right", taps[1], load_on.strips[0])):
        bar = tie_dummy(top, dummy, side, dummy.strips[0].bottom)
        rect(top, "Metal1", min(source.left, bar.left), 19.5, max(source.right, bar.right), 20.5)
        via(top, middle(tap), VDD)
    level(top, VDD, middle(taps[0]), middle(taps[1]))

    # raise the switch gates to pd
    for switch in (tail_on, load_on):
        bar = cells.gate_strap(top, switch, "top")
        drop(top, middle(bar), bar.bottom + 0.08, PD)
    level(top, PD, middle(tail_on.activ), 73.86)
    via(top, PD_SPINE, PD, "Metal2", "Metal3")

    cells.label(top, "vdd", "Metal1", middle(taps[0]), 21.0)
    cells.label(top, "pd", "Metal2", 30.0, PD)
    return row


def input_devices(top):
    # place five sink units between two dummies
    unit = cells.device("nmosHV", w="2u", l="8u", ng="1")
    row = [cells.place(top, unit, 64.0 + 2.6 * n, 4.0, rotation=90) for n in range(7)]
    tie_top = 3.08

    # tie the sources down, join the gates to nbias and the drains in one bar (sink_top)
    for placed in row:
        source = placed.strips[0]
        rect(top, "Metal1", source.left, tie_top - 0.1, source.right, source.top)
    cells.join_gates(top, row[1:6], NBIAS)
    level(top, NBIAS, middle(row[1].activ), middle(row[5].activ))
    cells.label(top, "nbias", "Metal2", middle(row[1].activ), NBIAS)
    drain = row[1].strips[-1]
    rect(top, "Metal1", row[1].activ.left, drain.bottom, row[5].activ.right, 12.9)
    for dummy, side in ((row[0], "left"), (row[6], "right")):
        tie_dummy(top, dummy, side, tie_top - 0.1)

    # put the drain switch on sink_top and join its drain (in) to the clamp and M12's source
    sink_on = cells.place(top, cells.device("nmosHV", w="4u", l="0.5u", ng="1"), 66.6, 13.4, rotation=90)
    hold = cells.place(top, cells.device("nmosHV", w="2u", l="0.5u", ng="1"), 71.6, 13.4, rotation=90)
    m12 = cells.place(top, cells.device("nmosHV", w="10u", l="1u", ng="2"), 66.6, 15.2, rotation=90)
    low, high = sink_on.strips
    rect(top, "Metal1", low.left + 0.1, 12.8, low.right, low.top)
    rect(top, "Metal1", high.left + 0.1, high.bottom, hold.strips[1].right, high.top)
    rect(top, "Metal1", high.left + 0.1, high.bottom, high.right, m12.strips[0].top)
    bar = cells.gate_strap(top, sink_on, "left")
    via(top, middle(bar), EN)
    level(top, EN, 63.4, middle(bar))
    cells.label(top, "en", "Metal2", 63.6, EN)

    # connect the clamp to vref below and pd on its right
    via(top, middle(hold.activ), VREF)
    bar = cells.gate_strap(top, hold, "right")
    via(top, middle(bar), EN, "Metal1", "Metal3")
    spine(top, middle(bar), EN, PD)
    via(top, middle(bar), PD, "Metal2", "Metal3")

    # join M12's sources (in) on Metal2
    x = 67.5
    for strip in (m12.strips[0], m12.strips[2]):
        via(top, x, (strip.bottom + strip.top) / 2)
    rect(top, "Metal2", x - 0.1, m12.strips[0].bottom, x + 0.1, m12.strips[2].top)
    cells.label(top, "in", "Metal2", x, (m12.strips[1].bottom + m12.strips[1].top) / 2)

    # take its drain (d) out to the left
    drain = m12.strips[1]
    rect(top, "Metal1", 65.55, drain.bottom, drain.left + 0.1, drain.top)
    via(top, 65.8, (drain.bottom + drain.top) / 2)
    cells.label(top, "d", "Metal2", 65.8, (drain.bottom + drain.top) / 2)

    # raise its gates (gate) to the gate level
    bar = cells.gate_strap(top, m12, "right")
    y = (m12.gates[0].bottom + m12.gates[0].top) / 2
    via(top, middle(bar), y, "Metal1", "Metal3")
    spine(top, middle(bar), y, GATE)
    via(top, middle(bar), GATE, "Metal2", "Metal3")
    return middle(bar)


def main(path):
    top = gdstk.Cell("input_stage")
    print("input_stage: A1 inverter, mirror quad and clamps")
    a1_nmos(top)
    print("input_stage: A1 input pair")
    a1_pair(top)
    print("input_stage: A1 tail and load row")
    a1_pmos(top)
    print("input_stage: sink, switch, clamp and M12")
    m12_gate = input_devices(top)

    # join the gate node from the inverter, loads, clamp and MIM across to M12
    via(top, GATE_SPINE, GATE_XM5, "Metal2", "Metal3")
    via(top, GATE_SPINE, GATE_LOW, "Metal2", "Metal3")
    via(top, GATE_SPINE, GATE, "Metal2", "Metal3")
    spine(top, GATE_SPINE, GATE_XM5, GATE)
    level(top, GATE, 25.6, m12_gate)

    # Draw the thick oxide before the resistor and MIM are placed. Its box spans every Activ and GatPoly
    # drawn so far, so the two stay outside it.
    cells.thick_oxide(top)

    print("input_stage: compensation and nulling resistor")
    resistor_and_mim(top)

    cells.write(top, path)
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"input_stage: {right - left:.2f} x {upper - bottom:.2f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1])
