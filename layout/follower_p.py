#!/usr/bin/env python3
# follower_p layout

import sys

import gdstk

import cells
from cells import Box, rect, via, wire

UNIT_PITCH = 3.6
ROW_TOP = 6.9          # top of the feed bus over the source row
SMALL_ROW = 9.0        # Activ bottom of the small PMOS devices
VDD_TRACK, D_TRACK = 7.45, 8.3
PD_TRACK, GATE_TRACK, EN_TRACK = 13.7, 14.3, 14.9
TRACK = 0.3


def middle(box):
    return (box.left + box.right) / 2


def track(cell, y, left, right):
    rect(cell, "Metal2", left, y - TRACK / 2, right, y + TRACK / 2)


def drop(cell, x, start, y, width=0.16):
    """Metal1 from a strip or gate bar to a Metal2 track, with its via."""
    wire(cell, "Metal1", [(x, start), (x, y)], width)
    via(cell, x, y)


def source_row(top):
    unit = cells.device("pmosHV", w="3u", l="6u", ng="1")
    row = [cells.place(top, unit, n * UNIT_PITCH, 0, rotation=90) for n in range(12)]
    first, last = row[0].activ, row[-1].activ

    # join the unit gates across each gap and contact them to the pbias bus
    gate = row[1].gates[0]
    bus = (gate.bottom + gate.top) / 2
    cells.join_gates(top, row[1:11], bus)
    track(top, bus, first.left - 1.0, row[10].activ.right)

    # join the unit drains in the feed bus
    drain = row[1].strips[-1]
    rect(top, "Metal1", row[1].activ.left, drain.bottom, row[10].activ.right, ROW_TOP)

    # lay the vdd bus over the sources and the n-well tie
    tie = cells.ntap(top, Box(first.left, -0.9, last.right, -0.4))
    rect(top, "Metal1", first.left - 0.34, tie.bottom - 0.1, last.right + 0.34, row[1].strips[0].top)

    # tie each dummy's gate and drain to vdd on its outer side
    for dummy, side in ((row[-1], "right"), (row[0], "left")):
        bar = cells.gate_strap(top, dummy, side)
        strip = dummy.strips[-1]
        rect(top, "Metal1", min(bar.left, strip.left), strip.bottom, max(bar.right, strip.right), strip.top)
        rect(top, "Metal1", bar.left, tie.bottom - 0.1, bar.right, strip.top)

    # take vdd up to the channel track from the left dummy
    drop(top, middle(bar), strip.top, VDD_TRACK)

    cells.label(top, "vdd", "Metal1", last.right / 2, tie.center[1])
    cells.label(top, "pbias", "Metal2", first.left - 0.8, bus)
    return row


def small_devices(top):
    source_on = cells.place(top, cells.device("pmosHV", w="8u", l="0.5u", ng="2"), 4.0, SMALL_ROW)
    cascode = cells.place(top, cells.device("pmosHV", w="6u", l="0.5u", ng="2"), 7.0, SMALL_ROW)
    d_off = cells.place(top, cells.device("pmosHV", w="1u", l="0.5u", ng="1"), 10.0, SMALL_ROW)
    amp = cells.place(top, cells.device("pmosHV", w="3u", l="2u", ng="1"), 12.2, SMALL_ROW)
    gate_off = cells.place(top, cells.device("pmosHV", w="1u", l="0.5u", ng="1"), 15.9, SMALL_ROW)
    rect(top, "NWell", 3.38, 7.0, 17.7, source_on.activ.top + 0.62)

    # drop sources and drains to the channel tracks
    for strip in (source_on.strips[0], source_on.strips[2]):
        wire(top, "Metal1", [(middle(strip), SMALL_ROW), (middle(strip), ROW_TOP - 0.2)], 0.16)
    for strip in (source_on.strips[1], cascode.strips[0], cascode.strips[2], d_off.strips[1]):
        drop(top, middle(strip), SMALL_ROW, D_TRACK)
    for strip in (d_off.strips[0], amp.strips[0], gate_off.strips[0]):
        drop(top, middle(strip), SMALL_ROW, VDD_TRACK)
    bar = cells.gate_strap(top, amp, "bottom")
    drop(top, *bar.center, D_TRACK)
    n_strip = cascode.strips[1]
    wire(top, "Metal1", [(middle(n_strip), SMALL_ROW), (middle(n_strip), 8.0)], 0.16)

    # raise gates and the gate-node drains to the tracks above
    bar = cells.gate_strap(top, source_on, "top")
    drop(top, *bar.center, PD_TRACK)
    bar = cells.gate_strap(top, cascode, "top")
    drop(top, *bar.center, GATE_TRACK)
    for placed in (d_off, gate_off):
        bar = cells.gate_strap(top, placed, "top")
        drop(top, *bar.center, EN_TRACK)
    for strip in (amp.strips[1], gate_off.strips[1]):
        drop(top, middle(strip), strip.top, GATE_TRACK)

    track(top, D_TRACK, 3.0, middle(amp.gates[0]))
    track(top, PD_TRACK, 3.0, middle(source_on.strips[1]))
    cells.label(top, "d", "Metal2", 3.3, D_TRACK)
    cells.label(top, "pd", "Metal2", 3.3, PD_TRACK)
    cells.label(top, "n", "Metal1", middle(n_strip), SMALL_ROW + 1.5)


def load(top):
    load_on = cells.place(top, cells.device("nmosHV", w="1u", l="0.5u", ng="1"), 19.5, 11.0)
    nbias_unit = cells.place(top, cells.device("nmosHV", w="2u", l="8u", ng="1"), 19.5, 16.0)
    tie = cells.ptap(top, Box(18.4, 9.5, 18.8, 17.6))

    # connect the switch gate to en and its source to the tie
    bar = cells.gate_strap(top, load_on, "top")
    drop(top, *bar.center, EN_TRACK)
    source = load_on.strips[0]
    rect(top, "Metal1", tie.left, source.bottom, source.right, source.bottom + 0.3)

    # run the switch drain up to the load source
    drain, load_source = load_on.strips[1], nbias_unit.strips[0]
    wire(top, "Metal1", [(middle(drain), drain.top), (middle(drain), 15.5), (middle(load_source), 15.5),
                         (middle(load_source), load_source.bottom + 0.2)], 0.16)

    # drop the load drain to the gate node
    drain = nbias_unit.strips[1]
    drop(top, middle(drain), drain.bottom, GATE_TRACK)

    bar = cells.gate_strap(top, nbias_unit, "top")
    cells.label(top, "nbias", "Metal1", *bar.center)
    cells.label(top, "vss", "Metal1", middle(tie), 13.0)


def compensation(top):
    cap = cells.place(top, cells.device("cmim", w="10u", l="10u"), 31.5, 8.3, anchor="MIM")
    plate = cap.boxes("TopMetal1")[0]
    # bring the top plate down beside the bottom plate to the gate track
    pads = via(top, 30.2, GATE_TRACK, "Metal2", "TopMetal1")
    rect(top, "TopMetal1", pads[-1].left, pads[-1].bottom, plate.left + 0.1, pads[-1].top)

    # tie the bottom plate to vdd outside the MIM
    via(top, 31.2, 8.0, "Metal2", "Metal5", rows=2)
    wire(top, "Metal2", [(31.2, VDD_TRACK), (31.2, 8.0)], TRACK)


def main(path):
    top = gdstk.Cell("follower_p")
    print("follower_p: source row")
    row = source_row(top)
    print("follower_p: switch, cascode, amplifier and clamps")
    small_devices(top)
    print("follower_p: load and substrate tie")
    load(top)
    print("follower_p: compensation")
    compensation(top)

    # draw the channel and gate tracks
    track(top, VDD_TRACK, row[0].activ.left - 0.26, 31.2)
    track(top, GATE_TRACK, 8.0, 30.2)
    track(top, EN_TRACK, 9.5, 20.1)
    cells.label(top, "en", "Metal2", 9.7, EN_TRACK)

    cells.thick_oxide(top)

    cells.write(top, path)
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"follower_p: {right - left:.2f} x {upper - bottom:.2f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1])
