#!/usr/bin/env python3
# sutiva macro layout

import os
import sys

import gdstk

import cells
from cells import rect, via

# leaf origins in the macro (um)
PLACE = {
    "xbias": ("bias", 8.9, 5.9),
    "xinput": ("input_stage", 11.6, 45.1),
    "xfollow_p": ("follower_p", 102.0, 45.52),
    "xfollow_n": ("follower_n", 152.4, 46.02),
    "xtrim": ("trim_dac", 94.6, 78.7),
    "xalc": ("ambient_loop", 7.0, 78.5),
}

# The trim DAC stands right of the ambient loop, where the vddl line from bias
# runs up between its mag3 and mag2 stubs and the pd_bias line just right of
# its Metal3. Moving it by more than 0.2 um shorts one of the two lines.

# Level shifters in one row of twelve slots, above the ambient loop. The two
# free slots on the right are kept for bw1 and bw0, above the bandwidth bank's
# room. The ambient loop's two shifters stand 1 um right of their slots, so
# that the output of alc_en clears the vdd spine.
SHIFTER_Y = 153.4
SHIFTERS = {"xls_alc": 13, "xls_sample": 33, "xls_t4": 52, "xls_t3": 72, "xls_t2": 92, "xls_t1": 112,
            "xls_t0": 132, "xls_bias": 152, "xls_in": 172, "xls_out": 192}
PLACE.update({name: ("level_shifter", x, SHIFTER_Y) for name, x in SHIFTERS.items()})

WIDTH, HEIGHT = 248.0, 168.0

# Via access to each leaf pin, in the leaf's own coordinates: the layer of the
# pin's metal and a point where a via stack clears the leaf's other metal
ACCESS = {
    "input_stage": {
        "in": ("Metal2", 67.5, 16.9), "ins": ("Metal2", 41.49, 8.94), "vref": ("Metal2", 46.02, 13.46),
        "d": ("Metal2", 65.8, 16.73), "nbias": ("Metal2", 75.0, 8.34), "pbias": ("Metal2", 35.0, 20.94),
        "en": ("Metal2", 64.0, 13.99), "pd": ("Metal2", 60.0, 26.2),
        "vss": ("Metal1", 60.0, 3.0), "vdd": ("Metal1", 30.25, 20.0),
    },
    "follower_p": {
        "d": ("Metal2", 3.3, 8.3), "n": ("Metal1", 8.03, 10.5), "pbias": ("Metal2", 2.0, 3.34),
        "nbias": ("Metal1", 26.0, 18.26), "pd": ("Metal2", 4.7, 13.7), "en": ("Metal2", 12.0, 14.9),
        "vss": ("Metal1", 18.6, 12.0), "vdd": ("Metal1", 20.0, -0.3),
    },
    "follower_n": {
        "n": ("Metal2", 12.0, 10.0), "out": ("Metal1", 16.97, 15.47), "nbias": ("Metal2", 0.0, 4.34),
        "pcas": ("Metal2", 1.25, 23.9), "pbias": ("Metal2", 2.5, 28.54), "pd_in": ("Metal2", 7.0, 15.4),
        "pd_out": ("Metal2", 20.0, 16.6), "en_out": ("Metal2", 14.0, 16.0),
        "vss": ("Metal1", 5.0, -0.35), "vdd": ("Metal1", 5.0, 32.18),
    },
    "bias": {
        "nbias": ("Metal2", 36.1, 4.34), "pbias": ("Metal2", 21.1, 3.34), "pcas": ("Metal2", 116.1, 11.8),
        "force": ("Metal2", 91.1, 17.8), "pd": ("Metal2", 81.1, 26.2), "en": ("Metal2", 105.1, 27.4),
        "iref": ("Metal2", 2.15, 13.6), "vss": ("Metal1", 40.0, -0.35), "vdd": ("Metal1", 5.0, 6.94),
        "vddl": ("Metal1", 110.86, 7.0),
    },
    "trim_dac": {
        "in": ("Metal2", 12.4, 9.8), "nbias": ("Metal2", 1.5, 8.2), "pbias": ("Metal2", 45.0, 23.34),
        "pd": ("Metal2", 8.99, 15.2), "en": ("Metal1", 15.59, 16.05), "s": ("Metal1", 12.47, 16.05),
        "sb": ("Metal1", 11.59, 16.05), "m3": ("Metal1", 23.41, 14.78), "m3b": ("Metal1", 24.29, 14.78),
        "m2": ("Metal1", 27.01, 14.78), "m2b": ("Metal1", 27.89, 14.78), "m1": ("Metal1", 30.61, 14.78),
        "m1b": ("Metal1", 31.49, 14.78), "m0": ("Metal1", 34.21, 14.78), "m0b": ("Metal1", 35.09, 14.78),
        "vss": ("Metal1", 20.0, -2.05), "vdd": ("Metal1", 54.15, 29.0),
    },
    "level_shifter": {
        "y": ("Metal1", -6.79, 1.02), "yb": ("Metal1", 6.79, 1.02), "a": ("Metal2", -0.91, 4.5),
        "set": ("Metal2", -5.52, 5.7), "clear": ("Metal2", 5.41, 6.9),
        "vss": ("Metal1", -3.99, -0.75), "vss_set": ("Metal1", -5.52, -0.75),
        "vss_clear": ("Metal1", 5.41, -0.75), "vdd": ("Metal1", -5.98, 10.25), "vddl": ("Metal1", 0.89, 9.0),
    },
    "ambient_loop": {
        "in": ("Metal1", 38.78, 3.0), "out": ("Metal2", 33.0, 6.9), "vload": ("Metal2", 1.0, 28.86),
        "nbias": ("Metal2", 47.0, 4.5), "pbias": ("Metal2", 2.5, 43.36), "alc": ("Metal2", 3.0, 49.2),
        "sample": ("Metal2", 5.0, 49.8), "en_in": ("Metal2", 7.0, 50.4), "en_out": ("Metal2", 9.0, 51.0),
        "vss": ("Metal1", 1.6, 0.25), "vdd": ("Metal1", 1.7, 34.35),
    },
}

# The trim DAC's sign and enable stubs end under its pd track, so they are
# carried up in Metal1 past it (left, right, bottom, top) before their vias.
STUBS = {"en": (15.51, 15.67, 15.3, 16.35), "s": (12.39, 12.55, 15.3, 16.35), "sb": (11.51, 11.67, 15.3, 16.35)}


def at(pin):
    """Macro coordinates of an instance pin named as 'instance.pin'."""
    instance, name = pin.split(".")
    leaf, x, y = PLACE[instance]
    _, local_x, local_y = ACCESS[leaf][name]
    return round(x + local_x, 3), round(y + local_y, 3)


def x_of(pin):
    return at(pin)[0]


def y_of(pin):
    return at(pin)[1]


# Supply spines (x) and the rails of the shifter row (y)
VSS_LEFT, VDD_LEFT, VDD_RIGHT, VSS_RIGHT = 2.0, 4.5, 243.5, 246.0
ROW_VSS, ROW_VDDL, ROW_VDD = SHIFTER_Y - 0.75, SHIFTER_Y + 9.0, SHIFTER_Y + 10.25

# Metal4 tracks between bias and the signal row, shielded input pair first
SHIELD_LOW, INS, IN, SHIELD_HIGH, VREF = 35.0, 35.8, 36.6, 37.4, 38.2
NBIAS, PBIAS, PCAS, FORCE, PD_BIAS, EN_BIAS = 39.0, 39.8, 40.6, 41.4, 42.2, 43.0

# Metal4 tracks above the signal row and below the shifter row
EN_IN, PD_IN, PD_OUT, EN_OUT = 74.3, 75.1, 76.7, 77.5
SELECTS = {"sign_h": 138.9, "sign_hb": 139.7, "mag3_h": 140.5, "mag3_hb": 141.3, "mag2_h": 142.1,
           "mag1_h": 142.9, "mag1_hb": 143.7, "mag2_hb": 144.5, "mag0_h": 145.3, "mag0_hb": 146.1}
EN_BIAS_UP, EN_IN_UP, EN_OUT_UP, FORCE_ROW = 146.9, 147.7, 148.5, 149.3

# ambient loop: its in track, which runs on below the trim DAC to the DAC's
# output, its sense of out, its edge-side gate line and the jogs from its two
# shifters
CANCEL, OUT_SENSE, ALC_PBIAS, ALC_JOG, SAMPLE_JOG = 75.9, 79.1, 9.5, 142.0, 141.0

# vertical runs through the gap between the followers, and follower_p's nbias leg
FORCE_UP, EN_BIAS_DOWN, FOLLOW_P_NBIAS = 147.4, 150.2, 128.0

# Each wire is a list of points, from a pin or a junction to a pin or a
# junction. Vertical segments are Metal3 and horizontal ones Metal4.
WIRES = {
    "in": [[(0, IN), (x_of("xinput.in"), IN), "xinput.in", (x_of("xinput.in"), CANCEL)]],
    "ins": [[(0, INS), (x_of("xinput.ins"), INS), "xinput.ins"]],
    "vref": [[(0, VREF), (x_of("xinput.vref"), VREF), "xinput.vref"]],
    "iref": [[(0, y_of("xbias.iref")), "xbias.iref"]],
    "out": [["xfollow_n.out", (WIDTH, y_of("xfollow_n.out"))]],
    "d": [["xinput.d", (x_of("xfollow_p.d"), y_of("xinput.d")), "xfollow_p.d"]],
    "n": [["xfollow_p.n", (x_of("xfollow_n.n"), y_of("xfollow_p.n")), "xfollow_n.n"]],
    "nbias": [
        ["xbias.nbias", (x_of("xbias.nbias"), NBIAS), (x_of("xfollow_n.nbias"), NBIAS), "xfollow_n.nbias"],
        [(x_of("xinput.nbias"), NBIAS), "xinput.nbias"],
        [(FOLLOW_P_NBIAS, NBIAS), (FOLLOW_P_NBIAS, y_of("xfollow_p.nbias")), "xfollow_p.nbias"],
        [(x_of("xtrim.nbias"), NBIAS), "xtrim.nbias"],
    ],
    "pbias": [
        ["xbias.pbias", (x_of("xbias.pbias"), PBIAS), (x_of("xfollow_n.pbias"), PBIAS), "xfollow_n.pbias"],
        [(x_of("xinput.pbias"), PBIAS), "xinput.pbias"],
        [(x_of("xfollow_p.pbias"), PBIAS), "xfollow_p.pbias"],
        [(x_of("xtrim.pbias"), PBIAS), "xtrim.pbias"],
    ],
    "pcas": [["xbias.pcas", (x_of("xbias.pcas"), PCAS), (x_of("xfollow_n.pcas"), PCAS), "xfollow_n.pcas"]],
    "force": [
        ["xbias.force", (x_of("xbias.force"), FORCE), (FORCE_UP, FORCE), (FORCE_UP, FORCE_ROW)],
        [(x_of("xls_alc.clear"), FORCE_ROW), (x_of("xls_out.set"), FORCE_ROW)],
    ],
    "pd_bias_h": [["xls_bias.y", (x_of("xls_bias.y"), PD_BIAS), (x_of("xbias.pd"), PD_BIAS), "xbias.pd"]],
    "en_bias_h": [["xls_bias.yb", (x_of("xls_bias.yb"), EN_BIAS_UP), (EN_BIAS_DOWN, EN_BIAS_UP),
                   (EN_BIAS_DOWN, EN_BIAS), (x_of("xbias.en"), EN_BIAS), "xbias.en"]],
    "pd_in_h": [
        ["xls_in.y", (x_of("xls_in.y"), PD_IN), (x_of("xinput.pd"), PD_IN), "xinput.pd"],
        [(x_of("xtrim.pd"), PD_IN), "xtrim.pd"],
        [(x_of("xfollow_p.pd"), PD_IN), "xfollow_p.pd"],
        [(x_of("xfollow_n.pd_in"), PD_IN), "xfollow_n.pd_in"],
    ],
    "en_in_h": [
        ["xls_in.yb", (x_of("xls_in.yb"), EN_IN), (x_of("xinput.en"), EN_IN), "xinput.en"],
        [(x_of("xtrim.en"), EN_IN), "xtrim.en"],
        [(x_of("xfollow_p.en"), EN_IN), "xfollow_p.en"],
    ],
    "pd_out_h": [["xls_out.y", (x_of("xls_out.y"), PD_OUT), (x_of("xfollow_n.pd_out"), PD_OUT), "xfollow_n.pd_out"]],
    "en_out_h": [["xls_out.yb", (x_of("xls_out.yb"), EN_OUT), (x_of("xfollow_n.en_out"), EN_OUT), "xfollow_n.en_out"]],
}

# ambient loop
WIRES["in"].append(["xalc.in", (x_of("xalc.in"), CANCEL), (x_of("xtrim.in"), CANCEL), "xtrim.in"])
WIRES["out"].append(["xalc.out", (x_of("xalc.out"), OUT_SENSE), (x_of("xfollow_n.out"), OUT_SENSE), "xfollow_n.out"])
WIRES["vload"] = [[(0, y_of("xalc.vload")), "xalc.vload"]]
WIRES["nbias"].append([(x_of("xtrim.nbias"), y_of("xalc.nbias")), "xalc.nbias"])
WIRES["pbias"].append([(x_of("xbias.pbias"), PBIAS), (ALC_PBIAS, PBIAS), (ALC_PBIAS, y_of("xalc.pbias")), "xalc.pbias"])
WIRES["alc_h"] = [["xls_alc.y", (x_of("xls_alc.y"), ALC_JOG), (x_of("xalc.alc"), ALC_JOG), "xalc.alc"]]
WIRES["sample_h"] = [["xls_sample.y", (x_of("xls_sample.y"), SAMPLE_JOG), (x_of("xalc.sample"), SAMPLE_JOG), "xalc.sample"]]
WIRES["en_in_h"].append([(x_of("xls_in.yb"), EN_IN_UP), (x_of("xalc.en_in"), EN_IN_UP), "xalc.en_in"])
WIRES["en_out_h"].append([(x_of("xls_out.yb"), EN_OUT_UP), (x_of("xalc.en_out"), EN_OUT_UP), "xalc.en_out"])

# trim selects, each from its shifter output to its DAC stub on a track of its own
for net, (shifter, output, stub) in {
        "sign_h": ("xls_t4", "y", "s"), "sign_hb": ("xls_t4", "yb", "sb"),
        "mag3_h": ("xls_t3", "y", "m3"), "mag3_hb": ("xls_t3", "yb", "m3b"),
        "mag2_h": ("xls_t2", "y", "m2"), "mag2_hb": ("xls_t2", "yb", "m2b"),
        "mag1_h": ("xls_t1", "y", "m1"), "mag1_hb": ("xls_t1", "yb", "m1b"),
        "mag0_h": ("xls_t0", "y", "m0"), "mag0_hb": ("xls_t0", "yb", "m0b")}.items():
    track = SELECTS[net]
    source, sink = f"{shifter}.{output}", f"xtrim.{stub}"
    WIRES[net] = [[source, (x_of(source), track), (x_of(sink), track), sink]]

# shifter inputs from the top edge, and the unused force input of each tied to vss
INPUTS = {"xls_alc": "alc_en", "xls_sample": "sample", "xls_t4": "trim4", "xls_t3": "trim3", "xls_t2": "trim2", "xls_t1": "trim1", "xls_t0": "trim0",
          "xls_bias": "pd_bias", "xls_in": "pd_in", "xls_out": "pd_out"}
WIRES["vss"] = []
for name, pin in INPUTS.items():
    WIRES[pin] = [[f"{name}.a", (x_of(f"{name}.a"), HEIGHT)]]
    forced, tied = ("set", "clear") if pin.startswith("pd") else ("clear", "set")
    WIRES["force"].append([(x_of(f"{name}.{forced}"), FORCE_ROW), f"{name}.{forced}"])
    WIRES["vss"].append([f"{name}.{tied}", f"{name}.vss_{tied}"])

# Supplies: spines on both sides, rails along the shifter row, and a stub to each leaf
RAIL = 1.0
SPINES = {"vss": (VSS_LEFT, VSS_RIGHT), "vdd": (VDD_LEFT, VDD_RIGHT)}
WIRES["vss"] += [
    (RAIL, [(VSS_LEFT, ROW_VSS), (VSS_RIGHT, ROW_VSS)]),
    ["xbias.vss", (VSS_LEFT, y_of("xbias.vss"))],
    [(VSS_LEFT, SHIELD_LOW), (x_of("xinput.in") + 2, SHIELD_LOW)],
    [(VSS_LEFT, SHIELD_HIGH), (x_of("xinput.in") + 2, SHIELD_HIGH)],
    ["xinput.vss", (x_of("xinput.vss"), SHIELD_HIGH)],
    ["xfollow_p.vss", (VSS_RIGHT, y_of("xfollow_p.vss"))],
    ["xfollow_n.vss", (VSS_RIGHT, y_of("xfollow_n.vss"))],
    ["xtrim.vss", (VSS_LEFT, y_of("xtrim.vss"))],
    ["xalc.vss", (VSS_LEFT, y_of("xalc.vss"))],
]
WIRES["vdd"] = [
    (RAIL, [(VDD_LEFT, ROW_VDD), (VDD_RIGHT, ROW_VDD)]),
    ["xbias.vdd", (VDD_LEFT, y_of("xbias.vdd"))],
    ["xinput.vdd", (VDD_LEFT, y_of("xinput.vdd"))],
    ["xfollow_p.vdd", (VDD_LEFT, y_of("xfollow_p.vdd"))],
    ["xfollow_n.vdd", (VDD_RIGHT, y_of("xfollow_n.vdd"))],
    ["xtrim.vdd", (VDD_RIGHT, y_of("xtrim.vdd"))],
    ["xalc.vdd", (VDD_LEFT, y_of("xalc.vdd"))],
]
WIRES["vddl"] = [["xbias.vddl", (x_of("xbias.vddl"), ROW_VDDL), (x_of("xbias.vddl"), HEIGHT)],
                 [(x_of("xls_alc.vddl"), ROW_VDDL), (x_of("xls_out.vddl"), ROW_VDDL)]]

# shifter pins right under a rail of the row, joined by a stack alone
TAPS = [(f"{name}.{net}", "Metal4") for name in SHIFTERS for net in ("vss", "vdd", "vddl")]

# ports on the macro's edge: net, layer and the point where its wire meets the edge
PORTS = {
    "in": ("Metal4", 0, IN), "ins": ("Metal4", 0, INS), "vref": ("Metal4", 0, VREF),
    "iref": ("Metal4", 0, y_of("xbias.iref")), "out": ("Metal4", WIDTH, y_of("xfollow_n.out")),
    "vss": ("Metal3", VSS_LEFT, 0), "vdd": ("Metal3", VDD_LEFT, 0), "vddl": ("Metal3", x_of("xbias.vddl"), HEIGHT),
    "pd_bias": ("Metal3", x_of("xls_bias.a"), HEIGHT), "pd_in": ("Metal3", x_of("xls_in.a"), HEIGHT),
    "pd_out": ("Metal3", x_of("xls_out.a"), HEIGHT), "vload": ("Metal4", 0, y_of("xalc.vload")),
    "alc_en": ("Metal3", x_of("xls_alc.a"), HEIGHT), "sample": ("Metal3", x_of("xls_sample.a"), HEIGHT),
}
PORTS.update({f"trim{bit}": ("Metal3", x_of(f"xls_t{bit}.a"), HEIGHT) for bit in range(5)})
EDGE = {(x, y) for _, x, y in PORTS.values()}
PIN_DEPTH = 1.0
LAYER_OF = {"h": "Metal4", "v": "Metal3"}


def pin_stack(cell, pin, top, columns=1):
    """Via stack from a leaf pin's metal up to top, with the trim DAC's short stubs carried up first."""
    instance, name = pin.split(".")
    leaf, origin_x, origin_y = PLACE[instance]
    layer = ACCESS[leaf][name][0]
    x, y = at(pin)
    if leaf == "trim_dac" and name in STUBS:
        left, right, bottom, top_edge = STUBS[name]
        rect(cell, "Metal1", origin_x + left, origin_y + bottom, origin_x + right, origin_y + top_edge)
    via(cell, x, y, layer, top, columns=columns)


def flush(end, other, width):
    """A wire's end, pulled in by half its width where it meets the macro's edge, so that it stops at the edge."""
    if end not in EDGE:
        return end
    (x, y), (toward_x, toward_y) = end, other
    step = width / 2
    return (x + step * ((toward_x > x) - (toward_x < x)), y + step * ((toward_y > y) - (toward_y < y)))


def draw_wire(cell, net, points, width):
    """Metal3 vertical and Metal4 horizontal segments, a via at every listed inner point and plain end, a stack at each pin."""
    coordinates = [at(point) if isinstance(point, str) else point for point in points]
    directions = []
    for (x0, y0), (x1, y1) in zip(coordinates, coordinates[1:]):
        if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
            raise ValueError(f"{net}: segment {x0, y0} to {x1, y1} is not Manhattan")
        directions.append("v" if abs(x0 - x1) < 1e-6 else "h")
        cells.wire(cell, LAYER_OF[directions[-1]], [flush((x0, y0), (x1, y1), width), flush((x1, y1), (x0, y0), width)], width)
    columns = 2 if width > 0.5 else 1
    for index, point in enumerate(points):
        x, y = coordinates[index]
        if isinstance(point, str):
            pin_stack(cell, point, LAYER_OF[directions[min(index, len(directions) - 1)]], columns)
        elif (x, y) not in EDGE:
            via(cell, x, y, "Metal3", "Metal4", columns=columns)
    return sum(isinstance(point, str) for point in points)


def main(path):
    folder = os.path.dirname(os.path.abspath(path))
    top = gdstk.Cell("sutiva")

    # place the leaves as references to their own drawings
    leaves = {}
    for instance, (leaf, x, y) in PLACE.items():
        if leaf not in leaves:
            library = gdstk.read_gds(os.path.join(folder, f"{leaf}.gds"))
            leaves[leaf] = next(cell for cell in library.cells if cell.name == leaf)
        top.add(gdstk.Reference(leaves[leaf], (x, y)))
    print(f"sutiva: placed {len(PLACE)} leaf instances")

    # supply spines from the bottom edge to the shifter row's rails
    for net, spines in SPINES.items():
        for x in spines:
            rect(top, "Metal3", x - RAIL / 2, 0, x + RAIL / 2, (ROW_VSS if net == "vss" else ROW_VDD) + RAIL / 2)

    # wires and taps
    reached = 0
    for net, wires in WIRES.items():
        for wire in wires:
            width, points = wire if isinstance(wire, tuple) else (0.3, wire)
            reached += draw_wire(top, net, points, width)
    for pin, layer in TAPS:
        pin_stack(top, pin, layer)
    print(f"sutiva: {sum(len(wires) for wires in WIRES.values())} wires and {len(TAPS)} taps reach {reached + len(TAPS)} leaf pins")

    # ports: a pin shape on the wire's end at the edge, and its label
    for net, (layer, x, y) in PORTS.items():
        number = cells.LAYERS[layer][0]
        half = RAIL / 2 if net in SPINES else 0.15
        if x in (0, WIDTH):
            inward = PIN_DEPTH if x == 0 else -PIN_DEPTH
            box = (min(x, x + inward), y - half, max(x, x + inward), y + half)
        else:
            inward = PIN_DEPTH if y == 0 else -PIN_DEPTH
            box = (x - half, min(y, y + inward), x + half, max(y, y + inward))
        top.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=2))
        top.add(gdstk.Label(net, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=number, texttype=2))

    # outline
    top.add(gdstk.rectangle((0, 0), (WIDTH, HEIGHT), layer=189, datatype=0))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
    print(f"sutiva: {WIDTH:.1f} x {HEIGHT:.1f} um written to {path}")


if __name__ == "__main__":
    main(sys.argv[1])
