# Assembled core: the leaves' GDS placed as instances, with straight wires between them
import os

import pya

from bridge import EDGE as BRIDGE_EDGE
from bridge import MP_FINGERS, MP_PITCH, MP_X, RF_BUS, VDD_BUS as BRIDGE_VDD
from common import Canvas, stack, um
from pinclamp import DIODE_Y, TIE_X

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")

# typical sheet resistance (Ohm/sq) and resistance of one cut (Ohm), from the kit's Magic
# extraction rules (ihp-sg13g2-extract.tech, typical corner)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
LAYER_NUMBERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# floorplan, in um, with the axis between RF1 and RF2 at x = 0
EDGE = 62.0
PIN = RF_BUS
BRIDGE_PIN_END = BRIDGE_EDGE - 4.0
CLAMP_X = BRIDGE_EDGE
VDD_BUS = (86.0, 92.0)
VSS_BUS = (95.0, 101.0)
UPPER_Y = 106.0
GAP = 5.0

# clearance kept to unrelated shapes, a little over each layer's space rule
MARGIN = {"TopMetal1": 1.7, "TopMetal2": 2.1, "TopVia1": 0.5, "TopVia2": 1.1}

# square stacks tried on a port, largest first; the last is one cut a level, for narrow rails
TIERS = [(3.0, False), (2.0, False), (2.0, True)]


def cuts_between(bottom, top):
    return CUTS[STACK.index(bottom):STACK.index(top)]


class Leaf:
    """A leaf's built GDS copied into the core, with its ports found by label."""

    def __init__(self, canvas, name):
        self.name = name
        self.source = pya.Layout()
        self.source.read(os.path.join(GDS, f"{name}.gds"))
        self.top = self.source.top_cell()
        self.cell = canvas.layout.create_cell(name)
        self.cell.copy_tree(self.top)
        self.canvas = canvas
        self.cache = {}

    def place(self, x, y, rotation=0, mirror=False):
        """One instance; a leaf whose ports are wired is placed only once."""
        self.trans = pya.ICplxTrans(1.0, 90.0 * rotation, mirror, um(x), um(y))
        self.cache = {}
        self.canvas.cell.insert(pya.CellInstArray(self.cell.cell_index(), self.trans))

    def place_corner(self, left, bottom, rotation=0):
        """One instance turned by rotation quarters, with its lower left corner at (left, bottom);
        returns its bounding box in um."""
        turned = self.top.dbbox().transformed(pya.DCplxTrans(1.0, 90.0 * rotation, False, 0, 0))
        self.place(left - turned.left, bottom - turned.bottom, rotation)
        return turned.moved(left - turned.left, bottom - turned.bottom)

    def shapes(self, layer):
        """Flattened shapes of one layer, in core coordinates."""
        if layer not in self.cache:
            number, datatype = LAYER_NUMBERS[layer]
            index = self.source.find_layer(number, datatype)
            region = pya.Region()
            if index is not None:
                region = pya.Region(self.top.begin_shapes_rec(index)).transformed(self.trans)
            self.cache[layer] = region
        return self.cache[layer]

    def port(self, text):
        """Metal and merged shape that carry a port label, in core coordinates."""
        for metal in STACK:
            number, datatype = LAYER_NUMBERS[metal]
            index = self.source.find_layer(number, 25)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text.string == text:
                    point = shape.text.trans.disp
                    marker = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                    own = pya.Region(self.top.begin_shapes_rec(self.source.find_layer(number, datatype)))
                    return metal, own.merged().interacting(marker).transformed(self.trans)
        raise RuntimeError(f"{self.name} has no port {text}")


def footprints(metal, top, side, single):
    """Half-widths of a via stack's pads and cuts, layer by layer, from metal up to top."""
    metals = STACK[STACK.index(metal):STACK.index(top) + 1]
    cuts = cuts_between(metal, top)
    if not single:
        return {layer: side / 2 for layer in metals + cuts}
    sizes = {layer: {"Metal5": 0.31, "TopMetal1": 0.95, "TopMetal2": 0.95}.get(layer, 0.2)
             for layer in metals}
    sizes.update({cut: {"TopVia1": 0.21, "TopVia2": 0.45}.get(cut, 0.095) for cut in cuts})
    return sizes


class Wiring:
    """Stacks from the leaves' ports up to TopMetal1 or TopMetal2, and straight wires there,
    each kept clear of the leaves' shapes and of what was drawn before."""

    def __init__(self, canvas, leaves, bus):
        self.canvas = canvas
        self.leaves = leaves
        self.bus = bus
        self.drawn = {layer: pya.Region(canvas.cell.shapes(canvas.layer(layer)))
                      for layer in STACK}

    def blocked(self, layer, box, margin):
        region = pya.Region(box.enlarged(um(margin), um(margin)))
        if self.drawn.get(layer, pya.Region()).interacting(region).count():
            return True
        return any(leaf.shapes(layer).interacting(region).count() for leaf in self.leaves)

    @staticmethod
    def rising(leaf, metal, shape, top):
        """The port's net as it rises through the leaf's cuts: {metal: region}, port metal first."""
        net, current = {metal: shape}, shape
        for index in range(STACK.index(metal), STACK.index(top)):
            cuts = leaf.shapes(CUTS[index]).interacting(current)
            current = leaf.shapes(STACK[index + 1]).merged().interacting(cuts)
            if cuts.is_empty() or current.is_empty():
                break
            net[STACK[index + 1]] = current
        return net

    @staticmethod
    def candidates(shape, half, inside, within=None):
        """Centres for a square pad of the given half-width on the shape, lowest first, inside the
        box within if given. A narrow rectangle also takes the pad centred across it when inside
        is False."""
        step = um(0.25)
        points = set()
        for polygon in shape.each():
            box = polygon.bbox()
            axes = []
            for low, high in ((box.left, box.right), (box.bottom, box.top)):
                middle = (low + high) // 2
                if high - low >= 2 * half:
                    axes.append({middle} | set(range(low + half, high - half + 1, step)))
                elif not inside and polygon.is_box():
                    axes.append({middle})
                else:
                    axes.append(set())
            if within is not None:
                axes = [{x for x in axes[0] if within.left <= x <= within.right},
                        {y for y in axes[1] if within.bottom <= y <= within.top}]
            for x in axes[0]:
                for y in axes[1]:
                    pad = pya.Region(pya.Box(x - half, y - half, x + half, y + half))
                    # off a rectangle, or across a rectangle wider than the pad, the pad must lie
                    # inside the shape
                    if not polygon.is_box() or inside:
                        if not (pad - shape).is_empty():
                            continue
                    points.add((x, y))
        return sorted(points, key=lambda point: (point[1], point[0]))

    def spot(self, leaf, text, top, path=None, span=None, band=None, joins=None):
        """Centre and tier of the lowest clear stack on the port; path(x, y) gives the box of the
        wire that must also be clear on top, span and band the x and y ranges in um that the
        centre must keep to, less the stack's half-width on top, and joins a region on top that
        the stack may land on. The stack starts on the highest metal that the port's net already
        reaches inside the leaf."""
        metal, shape = leaf.port(text)
        net = self.rising(leaf, metal, shape, top)
        for bottom in reversed(list(net)):
            shape = net[bottom]
            for side, single in TIERS:
                sizes = footprints(bottom, top, side, single)
                half = um(sizes[bottom])
                extent = shape.bbox()
                left, right = (um(span[0]), um(span[1])) if span else (extent.left, extent.right)
                low, high = (extent.bottom, extent.top)
                if band:
                    low, high = um(band[0] + sizes[top]), um(band[1] - sizes[top])
                within = pya.Box(left, low, right, high)
                for x, y in self.candidates(shape, half, not single, within):
                    clear = True
                    for layer, size in sizes.items():
                        box = pya.Box(x - um(size), y - um(size), x + um(size), y + um(size))
                        others = leaf.shapes(layer) + self.drawn.get(layer, pya.Region())
                        if layer == bottom:
                            others -= shape
                        if layer == top and joins is not None:
                            others -= joins
                        margin = MARGIN.get(layer, 0.3)
                        if others.interacting(pya.Region(box.enlarged(um(margin), um(margin)))).count():
                            clear = False
                            break
                    if clear and path is not None and self.blocked(top, path(x, y), MARGIN[top]):
                        clear = False
                    if clear:
                        ohm = self.build(bottom, top, x, y, sizes, single)
                        kind = "single-cut" if single else f"{side:g} um"
                        return x, y, f"{kind} stack from {bottom} ({ohm:.1f} Ohm of cuts)"
        raise RuntimeError(f"no clear spot on {leaf.name} {text} for {top}")

    def build(self, metal, top, x, y, sizes, single):
        dbu = self.canvas.layout.dbu
        cx, cy = x * dbu, y * dbu
        cuts = cuts_between(metal, top)
        ohm = sum(CUT[cut] for cut in cuts)
        if metal == top:
            half = sizes[top]
            self.canvas.box(top, cx - half, cy - half, cx + half, cy + half)
        elif single:
            cell = self.canvas.pcell("via_stack", b_layer=metal, t_layer=top, vn_columns=1,
                                     vn_rows=1, vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
            centre = cell.dbbox().center()
            self.canvas.place(cell, cx - centre.x, cy - centre.y)
            # pads of one cut are under the minimum area of Metal2 to Metal4 (M2.d)
            for layer in STACK[STACK.index(metal):max(STACK.index(metal), STACK.index("Metal5"))]:
                self.canvas.box(layer, cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
        else:
            side = 2 * sizes[metal]
            params = stack(self.canvas, metal, top, cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)
            counts = {"TopVia1": params["vt1_columns"] * params["vt1_rows"],
                      "TopVia2": params["vt2_columns"] * params["vt2_rows"]}
            ohm = sum(CUT[cut] / counts.get(cut, params["vn_columns"] * params["vn_rows"]) for cut in cuts)
        for layer, size in sizes.items():
            self.drawn.setdefault(layer, pya.Region()).insert(
                pya.Box(x - um(size), y - um(size), x + um(size), y + um(size)))
        return ohm

    def wire(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, y1, x2, y2)
        self.drawn[layer].insert(pya.DBox(x1, y1, x2, y2).to_itype(self.canvas.layout.dbu))

    def drop(self, leaf, text, top, bus, width=2.0):
        """Port up to metal top, then straight down onto a horizontal bus below the leaf.

        The stack must stand over the bus's length. A leaf wider than the bus can otherwise take
        a spot past the bus's end, and its net then meets the bus only through the substrate."""
        low = um(bus[1] + MARGIN[top] + 0.1)
        span = (self.bus[0] + width / 2, self.bus[1] - width / 2)
        x, y, kind = self.spot(leaf, text, top,
                               lambda x, y: pya.Box(x - um(width / 2), low, x + um(width / 2), y), span)
        dbu = self.canvas.layout.dbu
        self.wire(top, x * dbu - width / 2, bus[0], x * dbu + width / 2, y * dbu + width / 2)
        return kind

    def tap(self, leaf, text, top, bus):
        """Port up to metal top right under a horizontal bus that crosses the leaf."""
        joins = pya.Region(pya.DBox(self.bus[0], bus[0], self.bus[1], bus[1]).to_itype(self.canvas.layout.dbu))
        _, _, kind = self.spot(leaf, text, top, span=self.bus, band=bus, joins=joins)
        return kind

    def lift(self, leaf, text, top):
        """Port up to metal top; returns the stack's centre in um."""
        x, y, _ = self.spot(leaf, text, top)
        dbu = self.canvas.layout.dbu
        return x * dbu, y * dbu

    def join(self, start, end, width=2.0):
        """Two lifted ports joined by two straight legs on TopMetal2, TopMetal1 or Metal5,
        whichever layer and corner first leaves them clear."""
        (x1, y1), (x2, y2) = start, end
        half = width / 2
        dbu = self.canvas.layout.dbu
        ends = pya.Region()
        for x, y in (start, end):
            ends.insert(pya.DBox(x - half, y - half, x + half, y + half).to_itype(dbu))
        for layer in ("TopMetal2", "TopMetal1", "Metal5"):
            margin = MARGIN.get(layer, 0.3)
            others = self.drawn[layer] - ends.sized(um(margin + 0.5))
            for leaf in self.leaves:
                others += leaf.shapes(layer)
            for corner in ((x2, y1), (x1, y2)):
                legs = []
                for (ax, ay), (bx, by) in ((start, corner), (corner, end)):
                    legs.append((min(ax, bx) - half, min(ay, by) - half,
                                 max(ax, bx) + half, max(ay, by) + half))
                boxes = [pya.DBox(*leg).to_itype(dbu).enlarged(um(margin), um(margin)) for leg in legs]
                if not any(others.interacting(pya.Region(box)).count() for box in boxes):
                    for leg in legs:
                        self.wire(layer, *leg)
                    return layer
        raise RuntimeError(f"no clear wire from {start} to {end}")


def pin_route(canvas, side):
    """Pin route from the core's edge to the bridge's pin bus, every metal from Metal3 up;
    returns its resistance in Ohm."""
    x1, x2 = side * BRIDGE_PIN_END, side * EDGE
    for metal in STACK[2:]:
        canvas.box(metal, x1, PIN[0], x2, PIN[1])
    # the bridge's own Via3 array ends at its edge
    params = stack(canvas, "Metal4", "TopMetal2", x1, PIN[0], x2, PIN[1])
    stack(canvas, "Metal3", "Metal4", side * (BRIDGE_EDGE + 0.5), PIN[0], x2, PIN[1])

    # the metals in parallel over the length outside the bridge, and each kind of cut between
    # TopMetal2 and the bridge's Metal4 as one array
    length, width = EDGE - BRIDGE_EDGE, PIN[1] - PIN[0]
    sheet = 1.0 / sum(1.0 / SHEET[metal] for metal in STACK[2:])
    counts = {"Via4": params["vn_columns"] * params["vn_rows"],
              "TopVia1": params["vt1_columns"] * params["vt1_rows"],
              "TopVia2": params["vt2_columns"] * params["vt2_rows"]}
    return length / width * sheet + sum(CUT[cut] / count for cut, count in counts.items())


def bridge_bus():
    """Resistance of the bridge's own pin bus, Metal3 and Metal4, from its edge to MP's middle."""
    middle = MP_X + MP_FINGERS * MP_PITCH / 2
    sheet = 1.0 / (1.0 / SHEET["Metal3"] + 1.0 / SHEET["Metal4"])
    return (BRIDGE_EDGE - middle) / (PIN[1] - PIN[0]) * sheet


def draw():
    canvas = Canvas("frontend")

    # bridge on the axis, pin clamps beside its device row, mirrored
    bridge = Leaf(canvas, "bridge")
    bridge.place(0, 0)
    clamp = Leaf(canvas, "pinclamp")
    canvas.place(clamp.cell, -CLAMP_X, 0, rotation=2, mirror=True)
    canvas.place(clamp.cell, CLAMP_X, 0)

    # each clamp's VDD tie up into the bridge's VDD bus on Metal2; VSS is the abutted ring
    for side in (-1, 1):
        tie = CLAMP_X + TIE_X + 0.08, CLAMP_X + TIE_X + 0.92
        canvas.box("Metal2", side * tie[0], DIODE_Y + 0.1, side * tie[1], BRIDGE_VDD[1])
        canvas.box("Metal2", side * (BRIDGE_EDGE - 6.0), BRIDGE_VDD[0], side * tie[1], BRIDGE_VDD[1])

    # pin routes
    for side, pin in ((-1, "RF1"), (1, "RF2")):
        ohm = pin_route(canvas, side)
        canvas.label("TopMetal2", pin, side * (EDGE - 1.0), sum(PIN) / 2)
        print(f"frontend: {pin} route {ohm:.3f} Ohm from the core's edge to the bridge, and "
              f"{bridge_bus():.3f} Ohm more to the middle of MP, typical")

    # reset turned along the left edge, GAP past RF1's route, with its resistor stack outward;
    # rail clamp and bias stacked above the buses; limiter upright along the right edge
    por = Leaf(canvas, "por")
    column = por.place_corner(-EDGE - GAP - por.top.dbbox().height(), 0.0, rotation=3)
    railclamp = Leaf(canvas, "railclamp")
    railclamp_box = railclamp.place_corner(-EDGE, UPPER_Y)
    bias = Leaf(canvas, "bias")
    bias_box = bias.place_corner(-EDGE, railclamp_box.top + GAP)
    limiter = Leaf(canvas, "limiter")
    limiter_box = limiter.place_corner(bias_box.right + GAP, 0.0)
    leaves = [por, railclamp, bias, limiter]

    # supply buses from the reset's outer edge to the limiter's: VDD on TopMetal2 from the
    # capacitors' top plates, VSS on TopMetal1 from their bottom plates
    bus = (column.left, limiter_box.right)
    canvas.box("TopMetal2", bus[0], VDD_BUS[0], bus[1], VDD_BUS[1])
    canvas.box("TopMetal1", bus[0], VSS_BUS[0], bus[1], VSS_BUS[1])
    for side in (-1, 1):
        canvas.box("TopMetal1", side * 8.0, 80.0, side * 28.0, VDD_BUS[1])
        stack(canvas, "TopMetal1", "TopMetal2", side * 8.0, VDD_BUS[0], side * 28.0, VDD_BUS[1])
        canvas.box("Metal5", side * 38.0, 83.0, side * 58.0, VSS_BUS[1])
        stack(canvas, "Metal5", "TopMetal1", side * 38.0, VSS_BUS[0], side * 58.0, VSS_BUS[1])

    wiring = Wiring(canvas, [bridge] + leaves, bus)

    def attempt(what, step):
        try:
            print(f"frontend: {what} {step()}")
        except RuntimeError as error:
            raise RuntimeError(f"frontend: {what} not wired: {error}") from None

    # supplies first, since their wires must run straight down to the buses; the reset stands
    # across them and takes its supplies right under them
    for port, metal, level in (("VDD", "TopMetal2", VDD_BUS), ("VSS", "TopMetal1", VSS_BUS)):
        attempt(f"por {port} up to its bus by a", lambda: wiring.tap(por, port, metal, level))
        for leaf in leaves[1:]:
            attempt(f"{leaf.name} {port} down to its bus by a",
                    lambda: wiring.drop(leaf, port, metal, level))

    # enable to both, and the three logic ports
    lifted = {}

    def lift(leaf, port):
        lifted[port] = wiring.lift(leaf, port, "TopMetal2")
        return "on TopMetal2"

    attempt("EN lifted from the bias", lambda: lift(bias, "EN"))
    attempt("EN from the bias to the reset on", lambda: wiring.join(
        lifted["EN"], wiring.lift(por, "EN", "TopMetal2")))
    attempt("IB lifted from the bias", lambda: lift(bias, "IB"))
    attempt("POR_N lifted from the reset", lambda: lift(por, "POR_N"))
    for port, (x, y) in lifted.items():
        canvas.label("TopMetal2", port, x, y)

    # ports
    canvas.label("TopMetal2", "VDD", 0, sum(VDD_BUS) / 2)
    canvas.label("TopMetal1", "VSS", 0, sum(VSS_BUS) / 2)
    return canvas
