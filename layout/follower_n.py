#!/usr/bin/env python3
# follower_n layout

import collections
import sys

import gdstk

import cells
from cells import Box, rect, via, wire

SINK_PITCH, SOURCE_PITCH = 2.6, 3.6
DRAIN_TOP = 8.9        # top of the drain bus over the sink row
NMOS_ROW = 10.8        # Activ bottom of the small NMOS devices
PMOS_ROW = 18.0        # Activ bottom of the small PMOS devices
TRACKS = {"gate": 9.4, "n": 10.0, "vss": 14.2, "gate_up": 14.8, "pd_in": 15.4, "en_out": 16.0, "pd_out": 16.6,
          "vdd": 17.2, "pcas": 23.9, "top": 24.5}
SOURCE_DRAIN_BOTTOM = 24.95    # bottom of the drain bus under the source row
SOURCE_ROW = 25.2
OUT_X = 16.97          # column of out, shared by both cascodes
KEEP_X = 26.0          # Activ left of the keepers, right of the source row
TRACK = 0.3


def middle(box):
    return (box.left + box.right) / 2


taps = collections.defaultdict(list)


def track(cell, y, left, right):
    rect(cell, "Metal2", left, y - TRACK / 2, right, y + TRACK / 2)


def drop(cell, x, start, name):
    """Metal1 from a strip or gate bar to a named Metal2 track, with its via."""
    wire(cell, "Metal1", [(x, start), (x, TRACKS[name])], 0.16)
    via(cell, x, TRACKS[name])
    taps[name].append(x)


def bridge(cell, left, right, y):
    """Join two facing strips of neighbouring devices in Metal1: the bridge."""
    return rect(cell, "Metal1", left.left, y, right.right, y + 0.3)


def jumper(cell, placed, y):
    """Join the outer strips of a two-finger device in Metal2, over its middle strip."""
    outer = placed.strips[0], placed.strips[-1]
    for strip in outer:
        via(cell, middle(strip), y)
    rect(cell, "Metal2", middle(outer[0]), y - 0.145, middle(outer[1]), y + 0.145)


def end_strap(cell, placed, length):
    """Contact the top end of a single long gate over its last length of poly only: the Metal1 box."""
    gate, edge = placed.gates[0], placed.activ.top
    rect(cell, "GatPoly", gate.right - length, edge + 0.11, gate.right, edge + 0.41)
    return cells.contacts(cell, Box(gate.right - length, edge + 0.11, gate.right - 0.06, edge + 0.41), "GatPoly")


def sink_row(top):
    unit = cells.device("nmosHV", w="2u", l="8u", ng="1")
    row = [cells.place(top, unit, n * SINK_PITCH, 0, rotation=90) for n in range(12)]
    first, last = row[0].activ, row[-1].activ
    gate = row[1].gates[0]
    bus = (gate.bottom + gate.top) / 2
    cells.join_gates(top, row[1:11], bus)
    track(top, bus, first.left - 1.0, row[10].activ.right)

    # join the unit drains in the drain bus
    drain = row[1].strips[-1]
    rect(top, "Metal1", row[1].activ.left, drain.bottom, row[10].activ.right, DRAIN_TOP)

    # lay the vss bus over the sources and the substrate tie
    tie = cells.ptap(top, Box(first.left, -1.0, last.right, -0.5))
    rect(top, "Metal1", first.left - 0.34, tie.bottom - 0.1, last.right + 0.34, row[1].strips[0].top)

    # tie each dummy's gate and drain to vss on its outer side
    bars = []
    for dummy, side in ((row[0], "left"), (row[-1], "right")):
        bar = cells.gate_strap(top, dummy, side)
        strip = dummy.strips[-1]
        rect(top, "Metal1", min(bar.left, strip.left), strip.bottom, max(bar.right, strip.right), strip.top)
        rect(top, "Metal1", bar.left, tie.bottom - 0.1, bar.right, strip.top)
        bars.append(bar)

    # take vss up to the channel track from the left dummy
    drop(top, middle(bars[0]), bars[0].top, "vss")

    cells.label(top, "vss", "Metal1", last.right / 2, tie.center[1])
    cells.label(top, "nbias", "Metal2", first.left - 0.8, bus)
    return bars


def source_row(top):
    unit = cells.device("pmosHV", w="3u", l="6u", ng="1")
    row = [cells.place(top, unit, n * SOURCE_PITCH, SOURCE_ROW, rotation=90) for n in range(7)]
    first, last = row[0].activ, row[-1].activ
    gate = row[1].gates[0]
    bus = (gate.bottom + gate.top) / 2
    cells.join_gates(top, row[1:6], bus)
    track(top, bus, first.left - 1.0, row[5].activ.right)

    # join the unit drains in the drain bus, which is node top
    drain = row[1].strips[0]
    rect(top, "Metal1", row[1].activ.left, SOURCE_DRAIN_BOTTOM, row[5].activ.right, drain.top)

    # lay the vdd bus over the sources and the n-well tie
    tie = cells.ntap(top, Box(first.left, first.top + 0.4, last.right, first.top + 0.9))
    supply = rect(top, "Metal1", first.left - 0.34, row[1].strips[-1].bottom, last.right + 0.34, tie.top + 0.1)

    # tie each dummy's gate and drain to vdd on its outer side
    for dummy, side in ((row[-1], "right"), (row[0], "left")):
        bar = cells.gate_strap(top, dummy, side)
        strip = dummy.strips[0]
        rect(top, "Metal1", min(bar.left, strip.left), strip.bottom, max(bar.right, strip.right), strip.top)
        rect(top, "Metal1", bar.left, strip.bottom, bar.right, tie.top + 0.1)

    # take vdd down to the channel track from the left dummy
    drop(top, middle(bar), strip.bottom, "vdd")

    cells.label(top, "vdd", "Metal1", last.right / 2, tie.center[1])
    cells.label(top, "pbias", "Metal2", first.left - 0.8, bus)
    return bus, supply


def nmos_devices(top, rail):
    def nmos(w, l, ng, x, y=NMOS_ROW):
        return cells.place(top, cells.device("nmosHV", w=w, l=l, ng=ng), x, y)

    # Stack the two long clamps so that one poly bar between them carries both gates.
    n_off = nmos("1u", "10u", "1", 0.8)
    gate_off = nmos("1u", "10u", "1", 0.8, NMOS_ROW + 1.52)
    steer_out = nmos("2u", "0.5u", "1", OUT_X - 4.79)
    steer_fix = nmos("1u", "0.5u", "1", OUT_X - 2.91)
    cascode = nmos("6u", "0.5u", "2", OUT_X - 1.03)
    cascode_dump = nmos("6u", "0.5u", "2", OUT_X + 1.73)
    steer_dump = nmos("2u", "0.5u", "1", OUT_X + 4.49)
    # The amplifier sits under the edge of the MIM, below its bottom plate on vss.
    amp = nmos("1.5u", "2u", "1", OUT_X + 6.37)
    # The out-side keeper lies above the clamps, with its drain end over the shorted switch.
    keep_out = nmos("1u", "10u", "1", OUT_X - 13.29, NMOS_ROW + 3.2)

    # tie the clamp sources to the vss rail on the left and the amplifier source to vss
    for placed in (n_off, gate_off):
        strip = placed.strips[0]
        rect(top, "Metal1", rail, placed.activ.bottom + 0.3, strip.right, placed.activ.bottom + 0.6)
    strip = amp.strips[0]
    drop(top, middle(strip), strip.top, "vss")
    bar = cells.gate_strap(top, n_off, "top")
    drop(top, *bar.center, "pd_in")

    # take the gate clamp drain up to the load, and join the gate node below and above through the amplifier
    strip = gate_off.strips[1]
    drop(top, middle(strip), strip.top, "gate_up")
    strip = amp.strips[1]
    drop(top, middle(strip), strip.bottom, "gate")
    drop(top, middle(strip), strip.top, "gate_up")

    # drop every connection to n, the sink drains among them
    bar = cells.gate_strap(top, amp, "bottom")
    drop(top, *bar.center, "n")
    for strip in (n_off.strips[1], steer_out.strips[0], steer_dump.strips[1]):
        drop(top, middle(strip), strip.bottom, "n")
    drop(top, (n_off.activ.right + steer_out.activ.left) / 2, DRAIN_TOP - 0.2, "n")

    # join the steering switches to their cascodes, the shorted switch between them on n_out
    bridge(top, steer_out.strips[1], cascode.strips[0], NMOS_ROW + 0.3)
    n_dump = bridge(top, cascode_dump.strips[-1], steer_dump.strips[0], NMOS_ROW + 0.3)
    bar = cells.gate_strap(top, steer_out, "top")
    drop(top, *bar.center, "en_out")
    for placed in (steer_fix, steer_dump):
        bar = cells.gate_strap(top, placed, "top")
        drop(top, *bar.center, "pd_out")

    # take the cascode gates down to the gate node and the dump drain up to vdd
    for placed in (cascode, cascode_dump):
        jumper(top, placed, NMOS_ROW + 2.2)
        bar = cells.gate_strap(top, placed, "bottom")
        drop(top, *bar.center, "gate")
    strip = cascode_dump.strips[1]
    drop(top, middle(strip), strip.top, "vdd")

    # hold n_out from the gate node, the drain straight down onto the shorted switch
    strip = keep_out.strips[0]
    drop(top, middle(strip), strip.center[1], "gate_up")
    strip = keep_out.strips[1]
    rect(top, "Metal1", strip.left, steer_fix.activ.top, strip.right, strip.bottom)
    # Contact the keeper gate at its drain end only, because the pd_in and en_out drops cross its far end.
    bar = end_strap(top, keep_out, 0.86)
    drop(top, *bar.center, "pd_out")

    return cascode, n_dump.center


def pmos_devices(top, pbias):
    def pmos(w, l, ng, x, y=PMOS_ROW):
        return cells.place(top, cells.device("pmosHV", w=w, l=l, ng=ng), x, y)

    load = pmos("3u", "6u", "1", 0.8)
    load_on = pmos("3u", "0.5u", "1", 8.18)
    steer_out = pmos("4u", "0.5u", "1", OUT_X - 5.29)
    steer_fix = pmos("2u", "0.5u", "1", OUT_X - 3.41)
    cascode = pmos("10u", "1u", "2", OUT_X - 1.53)
    cascode_dump = pmos("10u", "1u", "2", OUT_X + 2.23)
    steer_dump = pmos("4u", "0.5u", "1", OUT_X + 5.99)
    keep_out = pmos("1u", "10u", "1", 0.8, PMOS_ROW + 4.5)
    rect(top, "NWell", load.activ.left - 0.62, PMOS_ROW - 0.62, steer_dump.activ.right + 0.62, SOURCE_ROW)

    # put the load behind its switch and drop its drain to the gate node
    bridge(top, load.strips[1], load_on.strips[0], PMOS_ROW + 1.0)
    strip = load.strips[0]
    drop(top, middle(strip), strip.bottom, "gate_up")
    strip = load_on.strips[1]
    drop(top, middle(strip), strip.bottom, "vdd")

    # take the load gate up to the pbias bus in Metal3, over the drain bus
    bar = cells.gate_strap(top, load, "top")
    via(top, *bar.center, "Metal1", "Metal3")
    wire(top, "Metal3", [bar.center, (bar.center[0], pbias)])
    via(top, bar.center[0], pbias, "Metal2", "Metal3")

    # drop the switch gates to their tracks
    for placed, name in ((load_on, "pd_in"), (steer_out, "pd_out"), (steer_fix, "en_out"), (steer_dump, "en_out")):
        bar = cells.gate_strap(top, placed, "bottom")
        drop(top, *bar.center, name)

    # join top over the switches and run it on up into the source drains
    for strip in (steer_out.strips[0], steer_dump.strips[1]):
        drop(top, middle(strip), strip.top, "top")
    x = middle(steer_out.strips[0])
    wire(top, "Metal1", [(x, TRACKS["top"]), (x, SOURCE_DRAIN_BOTTOM + 0.2)], 0.16)
    bridge(top, steer_out.strips[1], cascode.strips[0], PMOS_ROW + 1.0)
    top_dump = bridge(top, cascode_dump.strips[-1], steer_dump.strips[0], PMOS_ROW + 1.0)

    # raise the cascode gates to pcas and drop the dump drain to vss
    for placed in (cascode, cascode_dump):
        jumper(top, placed, PMOS_ROW + 2.5)
        bar = cells.gate_strap(top, placed, "top")
        drop(top, *bar.center, "pcas")
    strip = cascode_dump.strips[1]
    drop(top, middle(strip), strip.bottom, "vss")

    # hold top_out at pcas from above the load, the gate down to en_out
    bar = cells.gate_strap(top, keep_out, "bottom")
    drop(top, bar.right - 0.16, bar.center[1], "en_out")
    strip = keep_out.strips[0]
    drop(top, middle(strip), strip.center[1], "pcas")

    # carry the keeper drain over the top wire in Metal2 to the switch drain
    strip, drain = keep_out.strips[1], steer_out.strips[1]
    y = strip.center[1]
    via(top, middle(strip), y)
    via(top, middle(drain), y)
    wire(top, "Metal2", [(middle(strip), y), (middle(drain), y)], TRACK)
    wire(top, "Metal1", [(middle(drain), drain.top), (middle(drain), y)], 0.16)

    return cascode, top_dump.center


def keepers(top, n_dump, top_dump, supply):
    unit = cells.device("pmosHV", w="1u", l="10u", ng="1")
    keep_p = cells.place(top, unit, KEEP_X, PMOS_ROW + 1.0, rotation=90)
    keep_n = cells.place(top, unit, KEEP_X + 1.52, PMOS_ROW + 1.0, rotation=90)

    # merge the keeper well with the row and source wells
    rect(top, "NWell", KEEP_X - 2.0, PMOS_ROW - 0.62, keep_n.activ.right + 0.62, keep_p.activ.top + 0.62)

    # share one gate bar between the keepers and drop it to pd_out
    bar = cells.gate_strap(top, keep_p, "right")
    drop(top, *bar.center, "pd_out")

    # bring top_dump across in Metal2 and n_dump up in Metal3
    drain = keep_p.strips[0]
    via(top, *top_dump)
    via(top, middle(drain), top_dump[1])
    wire(top, "Metal2", [top_dump, (middle(drain), top_dump[1])], TRACK)
    drain = keep_n.strips[0]
    via(top, *n_dump, "Metal1", "Metal3")
    via(top, middle(drain), drain.center[1], "Metal1", "Metal3")
    wire(top, "Metal3", [n_dump, (middle(drain), n_dump[1]), drain.center], TRACK)

    # drop the keep_p source to pcas and join the keep_n source to the vdd bus
    strip = keep_p.strips[-1]
    drop(top, middle(strip), strip.center[1], "pcas")
    strip = keep_n.strips[-1]
    rect(top, "Metal1", supply.right - 0.3, supply.bottom, middle(strip) + 0.15, supply.top)
    wire(top, "Metal1", [strip.center, (middle(strip), supply.bottom + 0.15)], 0.3)


def compensation(top, dummy_bar):
    cap = cells.place(top, cells.device("cmim", w="7u", l="7u"), 23.6, 11.0, anchor="MIM")
    plate = cap.boxes("TopMetal1")[0]
    bottom = cap.boxes("Metal5")[0]

    # bring the top plate down beside the bottom plate to the gate track
    x = middle(plate)
    pads = via(top, x, TRACKS["gate"], "Metal2", "TopMetal1")
    taps["gate"].append(x)
    rect(top, "TopMetal1", pads[-1].left, pads[-1].bottom, pads[-1].right, plate.bottom + 0.1)

    # tie the bottom plate to the right sink dummy outside the MIM
    x = middle(dummy_bar)
    wire(top, "Metal1", [(x, dummy_bar.top), (x, 10.0)])
    pads = via(top, x, 10.0, "Metal1", "Metal5")
    rect(top, "Metal5", pads[-1].left, pads[-1].bottom, bottom.right, bottom.bottom + 0.1)


def main(path):
    top = gdstk.Cell("follower_n")
    print("follower_n: sink row")
    dummy_bars = sink_row(top)
    print("follower_n: source row")
    pbias, supply = source_row(top)
    print("follower_n: clamps, amplifier, cascodes and steering")
    nmos_cascode, n_dump = nmos_devices(top, middle(dummy_bars[0]))
    print("follower_n: load, cascodes and steering")
    pmos_cascode, top_dump = pmos_devices(top, pbias)
    print("follower_n: keepers")
    keepers(top, n_dump, top_dump, supply)
    print("follower_n: compensation")
    compensation(top, dummy_bars[1])

    # run out straight between the two cascode drains
    wire(top, "Metal1", [(OUT_X, nmos_cascode.activ.top), (OUT_X, pmos_cascode.activ.bottom)])
    cells.label(top, "out", "Metal1", OUT_X, (TRACKS["en_out"] + TRACKS["pd_out"]) / 2)

    # draw each track between its outer taps and label the ports on it
    for name, xs in taps.items():
        track(top, TRACKS[name], min(xs), max(xs))
        if name in ("n", "pd_in", "pd_out", "en_out", "pcas"):
            cells.label(top, name, "Metal2", min(xs) + 0.3, TRACKS[name])

    cells.thick_oxide(top)

    cells.write(top, path)
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"follower_n: {right - left:.2f} x {upper - bottom:.2f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1])
