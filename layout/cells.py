# Drawing helpers for the SG13G2 analog cells

import atexit
import collections
import math
import os
import re
import shutil
import sys
import tempfile

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
GRID = 0.005

# cut size, cut space, enclosure below, enclosure above
CUT_RULES = {"Via1": (0.19, 0.22, 0.05, 0.05), "Via2": (0.19, 0.22, 0.05, 0.05), "Via3": (0.19, 0.22, 0.05, 0.05),
             "Via4": (0.19, 0.22, 0.05, 0.05), "TopVia1": (0.42, 0.42, 0.1, 0.42)}
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144, "TopMetal1": 0}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}

CONTACT, CONTACT_SPACE, CONTACT_IN_BASE, CONTACT_IN_METAL = 0.16, 0.18, 0.07, 0.05


class Box(collections.namedtuple("Box", "left bottom right top")):
    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return (self.left + self.right) / 2, (self.bottom + self.top) / 2


_library = None
_devices = {}


def _kit():
    """Import the kit's PCell library with a temp folder of this process's own.

    On import the library writes each device module to a fixed name in the temp folder and
    deletes it again, so two drawing processes sharing one folder delete each other's files.
    """
    global pya, sg13g2_pycell_lib
    private = tempfile.mkdtemp(prefix="sutiva_layout_")
    atexit.register(shutil.rmtree, private, True)
    tempfile.tempdir = private
    sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, left, bottom, right, top):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(left), snap(bottom)), (snap(right), snap(top)), layer=number, datatype=datatype))
    return Box(snap(left), snap(bottom), snap(right), snap(top))


def grown(box, margin):
    return Box(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


# Kit devices

def device(name, **params):
    """A kit PCell as a gdstk cell, made once for each set of parameters (strings with units)."""
    global _library
    key = name + "".join(f"_{word}{value}" for word, value in params.items())
    if key not in _devices:
        if _library is None:
            _kit()
            _library = sg13g2_pycell_lib.PyCellLib()
        layout = pya.Layout()
        layout.create_cell(name, "SG13_dev", params)
        # Leave out KLayout's context cell, which gdstk would take for the top cell.
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "device.gds")
            layout.write(path, options)
            made = gdstk.read_gds(path, unit=1e-6).top_level()[0]
        made.name = re.sub(r"\W", "p", key)
        # Drop the PCells' texts, which would name nets once the cell is flattened.
        made.remove(*made.labels)
        _devices[key] = made
    return _devices[key]


class Placed:
    """A device placed in a cell, with its shapes in the cell's coordinates."""

    def __init__(self, reference):
        self.reference = reference

    def boxes(self, layer):
        number, datatype = LAYERS[layer]
        found = [polygon.bounding_box() for polygon in self.reference.get_polygons(layer=number, datatype=datatype)]
        return sorted(Box(*(round(value, 4) for value in (*low, *high))) for low, high in found)

    @property
    def activ(self):
        found = self.boxes("Activ")
        return Box(min(box.left for box in found), min(box.bottom for box in found),
                   max(box.right for box in found), max(box.top for box in found))

    @property
    def strips(self):
        """Source and drain Metal1 in x, then y, order. Unturned, the PCell draws source, drain, source and so on."""
        return self.boxes("Metal1")

    @property
    def gates(self):
        return self.boxes("GatPoly")


def place(cell, made, x, y, rotation=0, mirror=False, anchor="Activ"):
    """Place a device with the lower left corner of its Activ (or anchor layer) at (x, y).

    rotation is in degrees and counterclockwise, and mirror flips y before the rotation.
    """
    reference = gdstk.Reference(made, (0, 0), math.radians(rotation), x_reflection=mirror)
    placed = Placed(reference)
    found = placed.boxes(anchor)
    corner = Box(min(box.left for box in found), min(box.bottom for box in found), 0, 0)
    reference.origin = (snap(x - corner.left), snap(y - corner.bottom))
    cell.add(reference)
    return placed


# Contacts and vias

def _row(low, high, size, space, margin):
    count = max(1, int((high - low - 2 * margin + space) / (size + space) + 1e-6))
    start = snap(low + (high - low - count * size - (count - 1) * space) / 2)
    return [round(start + n * (size + space), 4) for n in range(count)]


def contacts(cell, box, base="Activ"):
    """Contacts over a box of Activ or GatPoly, drawn too, under Metal1: the Metal1 box."""
    if min(box.width, box.height) < CONTACT + 2 * CONTACT_IN_BASE - 1e-6:
        raise ValueError(f"{base} box {box} is too narrow for a contact")
    rect(cell, base, *box)
    columns = _row(box.left, box.right, CONTACT, CONTACT_SPACE, CONTACT_IN_BASE)
    rows = _row(box.bottom, box.top, CONTACT, CONTACT_SPACE, CONTACT_IN_BASE)
    if len(columns) > 4 and len(rows) > 4:
        rows = _row(box.bottom, box.top, CONTACT, 0.2, CONTACT_IN_BASE)
    for x in columns:
        for y in rows:
            rect(cell, "Cont", x, y, x + CONTACT, y + CONTACT)
    # Give the Metal1 its endcap along the row only, so that it keeps clear of nearby strips.
    along, across = (CONTACT_IN_METAL, 0) if box.width >= box.height else (0, CONTACT_IN_METAL)
    return rect(cell, "Metal1", columns[0] - along, rows[0] - across, columns[-1] + CONTACT + along, rows[-1] + CONTACT + across)


def _pad(cell, layer, cuts):
    """Metal around its cuts, widened in x to the layer's minimum area."""
    left, bottom = min(box.left for box in cuts), min(box.bottom for box in cuts)
    right, top = max(box.right for box in cuts), max(box.top for box in cuts)
    height = max(top - bottom, MIN_WIDTH[layer])
    width = max(right - left, MIN_WIDTH[layer], MIN_AREA[layer] / height)
    width = math.ceil(round(width / GRID / 2, 6)) * GRID * 2
    x, y = (left + right) / 2, (bottom + top) / 2
    return rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
    """A stack of via arrays centred at (x, y), with a landing pad on every metal: the pads, bottom first."""
    low, high = METALS.index(bottom), METALS.index(top)
    pads, below = [], []
    for level in range(low, high):
        cut = CUTS[level]
        size, space, under, over = CUT_RULES[cut]
        pitch = size + space
        x0, y0 = x - (columns * pitch - space) / 2, y - (rows * pitch - space) / 2
        boxes = [rect(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
                 for i in range(columns) for j in range(rows)]
        edges = below + [grown(box, under) for box in boxes]
        pads.append(_pad(cell, METALS[level], edges))
        below = [grown(box, over) for box in boxes]
    pads.append(_pad(cell, METALS[high], below))
    return pads


# Wells and ties

def ntap(cell, box):
    """An n-well tie: N+ Activ with contacts inside its own NWell; the Metal1 box."""
    rect(cell, "NWell", *grown(box, 0.62))
    return contacts(cell, box, "Activ")


def ptap(cell, box):
    """A substrate tie: P+ Activ with contacts; the Metal1 box."""
    rect(cell, "pSD", *grown(box, 0.1))
    return contacts(cell, box, "Activ")


def gate_strap(cell, placed, side="top"):
    """Join every gate finger beyond one end of the channel with poly and contacts: the Metal1 box.

    The contacts sit 0.18 um beyond the Activ, so that the Metal1 bar clears the ends of the strips. Over
    one short finger the bar is under Metal1's minimum area, so a wire or via must land on it.
    """
    gates, activ = placed.gates, placed.activ
    sign = 1 if side in ("top", "right") else -1
    if side in ("top", "bottom"):
        edge = activ.top if side == "top" else activ.bottom
        near, far = sorted((edge + sign * 0.11, edge + sign * 0.41))
        rect(cell, "GatPoly", gates[0].left, near, gates[-1].right, far)
        # Keep the contacts in from the outer gate edges, so that a strip can pass the bar.
        return contacts(cell, Box(gates[0].left + 0.06, near, gates[-1].right - 0.06, far), "GatPoly")
    edge = activ.right if side == "right" else activ.left
    near, far = sorted((edge + sign * 0.11, edge + sign * 0.41))
    rect(cell, "GatPoly", near, gates[0].bottom, far, gates[-1].top)
    return contacts(cell, Box(near, gates[0].bottom + 0.06, far, gates[-1].top - 0.06), "GatPoly")


def join_gates(cell, row, bus):
    """Join the gates of neighbouring rotated units across each gap, with a contact and a via to the Metal2 bus at y = bus."""
    gate = row[0].gates[0]
    for left, right in zip(row, row[1:]):
        rect(cell, "GatPoly", left.gates[0].right, gate.bottom, right.gates[0].left, gate.top)
        gap = Box(left.activ.right, bus - 0.7, right.activ.left, bus + 0.7)
        contacts(cell, gap, "GatPoly")
        via(cell, (gap.left + gap.right) / 2, bus)


def thick_oxide(cell, margin=0.4):
    """One ThickGateOx box over every Activ and GatPoly in the cell, so that no device meets its edge."""
    shapes = cell.get_polygons(layer=LAYERS["Activ"][0], datatype=0) + cell.get_polygons(layer=LAYERS["GatPoly"][0], datatype=0)
    low = [min(polygon.bounding_box()[0][axis] for polygon in shapes) for axis in (0, 1)]
    high = [max(polygon.bounding_box()[1][axis] for polygon in shapes) for axis in (0, 1)]
    return rect(cell, "ThickGateOx", low[0] - margin, low[1] - margin, high[0] + margin, high[1] + margin)


# Wires and labels

def wire(cell, layer, points, width=None):
    """A Manhattan wire through the points, each segment a rectangle that runs width/2 past its ends."""
    half = (width or MIN_WIDTH[layer]) / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def middle(box):
    return (box.left + box.right) / 2


def level(box):
    return (box.bottom + box.top) / 2


class Band:
    """Metal2 tracks at fixed levels, each drawn between its outermost taps."""

    def __init__(self, levels, track=0.3):
        self.levels, self.track = levels, track
        self.taps = collections.defaultdict(list)

    def drop(self, cell, net, x, start):
        """Metal1 from a strip or contact bar at (x, start) to the net's track, with its via."""
        wire(cell, "Metal1", [(x, start), (x, self.levels[net])])
        via(cell, x, self.levels[net])
        self.taps[net].append(x)

    def spine(self, cell, net, x):
        """A via up to a Metal3 spine at x from the net's track: the track's level."""
        via(cell, x, self.levels[net], "Metal2", "Metal3")
        self.taps[net].append(x)
        return self.levels[net]

    def draw(self, cell):
        for net, xs in self.taps.items():
            y = self.levels[net]
            rect(cell, "Metal2", min(xs) - 0.25, y - self.track / 2, max(xs) + 0.25, y + self.track / 2)


def spine(cell, x, low, high):
    rect(cell, "Metal3", x - 0.1, min(low, high), x + 0.1, max(low, high))


def label(cell, text, layer, x, y):
    """A port name on a metal's label layer (datatype 25), read by LVS as the net of the metal under it."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=25))


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
