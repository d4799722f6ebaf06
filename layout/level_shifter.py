#!/usr/bin/env python3
# level_shifter layout

import sys

import gdstk

import cells
from cells import Box, rect, via, wire

# Metal2 tracks between the rows (y), ordered so that no NMOS drop meets a PMOS drop in its column
TRACKS = {"free": 3.9, "a": 4.5, "ab": 5.1, "set": 5.7, "lat": 6.3, "clear": 6.9, "latb": 7.5}
PMOS_TOP = 9.3
TIE = (10.0, 10.5)          # n-well ties under the vdd rails and the vddl tie
RAIL = (-1.0, -0.5)         # substrate tie under the vss rail
VSS, VDD = sum(RAIL) / 2, sum(TIE) / 2

# inner Activ edge of each half's devices, measured from the axis
DRIVER_INNER, FORCE_INNER, STACK_INNER, LATCH_INNER = 7.24, 5.18, 2.52, 4.96

# Activ left edge of the devices between the halves
FREE_N_X, FREE_P_X, INVERTER_X = -1.92, -4.36, 0.74

taps = {name: [] for name in TRACKS}


def middle(box):
    return (box.left + box.right) / 2


def drop(cell, x, start, name):
    """Metal1 from a strip or gate contact to a track, with its via."""
    wire(cell, "Metal1", [(x, start), (x, TRACKS[name])])
    via(cell, x, TRACKS[name])
    taps[name].append(x)


def gate_contact(cell, placed, finger, side):
    """Contact one gate finger beyond the top or bottom of the channel: the Metal1 box."""
    gate, activ = placed.gates[finger], placed.activ
    near, far = (activ.top + 0.11, activ.top + 0.41) if side == "top" else (activ.bottom - 0.41, activ.bottom - 0.11)
    return cells.contacts(cell, Box(gate.left, near, gate.right, far), "GatPoly")


def place(cell, kind, w, l, ng, inner, sign, bottom=None, top=None):
    """Place a device inner from the axis on the left (sign -1) or right (+1), or at x = inner (0), by its bottom or top."""
    made = cells.device(kind, w=w, l=l, ng=ng)
    activ = cells.Placed(gdstk.Reference(made)).activ
    x = -inner - activ.width if sign < 0 else inner
    y = bottom if bottom is not None else top - activ.height
    return cells.place(cell, made, x, y)


def outward(items, sign):
    """Strips or gates in order from the axis outwards on the left, and mirrored on the right."""
    return items[::-1] if sign < 0 else items


def to_rail(cell, strip, y):
    rect(cell, "Metal1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))


def half(top, sign):
    """One latch half with its output driver, input pull-down and force pull-down, mirrored by sign."""
    mine, other = ("latb", "lat") if sign < 0 else ("lat", "latb")
    drive, force = ("a", "set") if sign < 0 else ("ab", "clear")
    output = "y" if sign < 0 else "yb"

    # place the output driver pair, the force pull-down, the input stack and the latch PMOS
    driver_n = place(top, "nmosHV", "0.5u" if sign < 0 else "1u", "0.5u", "1", DRIVER_INNER, sign, bottom=0)
    driver_p = place(top, "pmosHV", "1u", "0.5u", "1", DRIVER_INNER, sign, top=PMOS_TOP)
    pull = place(top, "nmosHV", "1u", "0.5u", "1", FORCE_INNER, sign, bottom=0)
    stack = place(top, "nmosHV", "6u", "0.5u", "2", STACK_INNER, sign, bottom=0)
    latch = place(top, "pmosHV", "0.3u", "1u", "1", LATCH_INNER, sign, top=PMOS_TOP)

    # tie the driver sources to the rails
    inner_n, outer_n = outward(driver_n.strips, sign)
    inner_p, outer_p = outward(driver_p.strips, sign)
    to_rail(top, outer_n, VSS)
    to_rail(top, outer_p, VDD)

    # Run the output up a column 0.6 um in from the drains, away from the driver gate wire. Beside
    # it, the output's edge couples back into the latch node and delays the opposite output.
    x, column = middle(inner_n), middle(inner_n) - sign * 0.6
    low, high = inner_n.center[1], inner_p.center[1]
    wire(top, "Metal1", [(x, low), (column, low), (column, high), (x, high)])
    cells.label(top, output, "Metal1", column, (TRACKS["free"] + TRACKS["a"]) / 2)

    # join the driver gates through the channel and take them to this half's latch node
    low, high = cells.gate_strap(top, driver_n, "top"), cells.gate_strap(top, driver_p, "bottom")
    x = middle(low)
    wire(top, "Metal1", [(x, low.center[1]), (x, high.center[1])])
    via(top, x, TRACKS[mine])
    taps[mine].append(x)

    # put the force pull-down on the rail, its drain bridged to the stack's outer drain
    inner, outer = outward(pull.strips, sign)
    to_rail(top, outer, VSS)
    bar = cells.gate_strap(top, pull, "top")
    drop(top, middle(bar), bar.top, force)
    stack_inner, _, stack_outer = outward(stack.strips, sign)
    rect(top, "Metal1", min(inner.left, stack_outer.left), 0.2, max(inner.right, stack_outer.right), 0.5)

    # stack the input device at vss under the free gate at the latch node
    to_rail(top, stack_inner, VSS)
    drop(top, middle(stack_outer), stack_outer.top, mine)
    gate_in, gate_free = outward(stack.gates, sign)
    bar = gate_contact(top, stack, stack.gates.index(gate_free), "top")
    drop(top, middle(bar), bar.top, "free")
    bar = gate_contact(top, stack, stack.gates.index(gate_in), "top")
    drop(top, middle(bar), bar.top, drive)

    # hang the latch PMOS from vdd, its drain on this half's node and its gate on the other's
    inner, outer = outward(latch.strips, sign)
    to_rail(top, outer, VDD)
    drop(top, middle(inner), inner.bottom, mine)
    bar = cells.gate_strap(top, latch, "bottom")
    drop(top, middle(bar), bar.bottom, other)

    return driver_p, latch


def centre(top):
    """The free gate and the input inverter, between the halves."""
    free_n = place(top, "nmosHV", "1u", "0.5u", "2", FREE_N_X, 0, bottom=0)
    free_p = place(top, "pmosHV", "2u", "0.5u", "2", FREE_P_X, 0, top=PMOS_TOP)
    inverter_n = place(top, "nmosHV", "0.5u", "0.5u", "1", INVERTER_X, 0, bottom=0)
    inverter_p = place(top, "pmosHV", "1u", "0.5u", "1", INVERTER_X, 0, top=PMOS_TOP)

    # pull free down through either force input, and up only while both are low
    to_rail(top, free_n.strips[0], VSS)
    to_rail(top, free_n.strips[2], VSS)
    drop(top, middle(free_n.strips[1]), free_n.strips[1].top, "free")
    for finger, name in ((0, "set"), (1, "clear")):
        bar = gate_contact(top, free_n, finger, "top")
        drop(top, middle(bar), bar.top, name)
        bar = gate_contact(top, free_p, finger, "bottom")
        drop(top, middle(bar), bar.bottom, name)
    to_rail(top, free_p.strips[0], VDD)
    drop(top, middle(free_p.strips[2]), free_p.strips[2].bottom, "free")

    # run a and ab straight between the inverter's devices
    to_rail(top, inverter_n.strips[0], VSS)
    low, high = cells.gate_strap(top, inverter_n, "top"), cells.gate_strap(top, inverter_p, "bottom")
    x = middle(low)
    wire(top, "Metal1", [(x, low.center[1]), (x, high.center[1])])
    via(top, x, TRACKS["a"])
    taps["a"].append(x)
    x = middle(inverter_n.strips[1])
    wire(top, "Metal1", [(x, inverter_n.strips[1].top), (x, inverter_p.strips[1].bottom)])
    via(top, x, TRACKS["ab"])
    taps["ab"].append(x)

    # tie the inverter's own well to vddl, well apart from the vdd wells
    tie = Box(inverter_p.activ.left, TIE[0], inverter_p.activ.right, TIE[1])
    cells.ntap(top, tie)
    rect(top, "Metal1", *tie)
    rect(top, "NWell", tie.left - 0.62, inverter_p.activ.bottom - 0.62, tie.right + 0.62, tie.top + 0.62)
    to_rail(top, inverter_p.strips[0], VDD)
    cells.label(top, "vddl", "Metal1", *tie.center)
    return free_p


def main(path):
    top = gdstk.Cell("level_shifter")
    print("level_shifter: latch halves")
    left_driver, left_latch = half(top, -1)
    right_driver, right_latch = half(top, 1)
    print("level_shifter: free gate and input inverter")
    free_p = centre(top)

    # lay the substrate tie and the vss rail under the NMOS row
    left, right = left_driver.activ.left, right_driver.activ.right
    cells.ptap(top, Box(left, RAIL[0], right, RAIL[1]))
    rect(top, "Metal1", left, RAIL[0], right, RAIL[1])
    cells.label(top, "vss", "Metal1", 0, VSS)

    # merge the pSD of neighbouring PMOS devices, which the PCells leave too close
    for devices in ((left_driver, free_p), (right_latch, right_driver)):
        boxes = [box for placed in devices for box in placed.boxes("pSD")]
        rect(top, "pSD", min(box.left for box in boxes), min(box.bottom for box in boxes),
             max(box.right for box in boxes), max(box.top for box in boxes))

    # tie each vdd well under its own vdd rail
    rails = []
    for low, high in ((left, free_p.activ.right), (right_latch.activ.left, right)):
        cells.ntap(top, Box(low, TIE[0], high, TIE[1]))
        rect(top, "NWell", low - 0.62, PMOS_TOP - 1.62, high + 0.62, TIE[1] + 0.62)
        rails.append(rect(top, "Metal1", low, TIE[0], high, TIE[1]))

    # join the vdd rails in Metal2 over the vddl tie
    ends = rails[0].right - 0.3, rails[1].left + 0.3
    for x in ends:
        via(top, x, VDD)
    wire(top, "Metal2", [(ends[0], VDD), (ends[1], VDD)], 0.3)
    cells.label(top, "vdd", "Metal1", left + 0.5, VDD)

    # draw each track between its outer taps and label the inputs on theirs
    for name, xs in taps.items():
        rect(top, "Metal2", min(xs), TRACKS[name] - 0.15, max(xs), TRACKS[name] + 0.15)
    for name in ("a", "set", "clear"):
        cells.label(top, name, "Metal2", sum(taps[name]) / len(taps[name]), TRACKS[name])

    cells.thick_oxide(top)

    cells.write(top, path)
    (low_x, low_y), (high_x, high_y) = top.bounding_box()
    print(f"level_shifter: {high_x - low_x:.2f} x {high_y - low_y:.2f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1])
