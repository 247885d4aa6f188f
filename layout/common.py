# Drawing primitives shared by the cell scripts: kit PCells, boxes, via stacks and port labels.
# Coordinates are in um.
import pya

DBU = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def um(value):
    return int(round(value / DBU))


class Canvas:
    """One top cell in a fresh layout of the sg13g2 technology."""

    def __init__(self, name, layout=None):
        self.layout = layout or pya.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose if purpose else datatype)

    def pcell(self, name, **params):
        """A kit device from SG13_dev; give sizes as strings, for example w='4u'.

        A PCell whose code fails still returns a cell, empty, and KLayout goes on, so an empty
        one stops the build here."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            raise RuntimeError(f"PCell {name} {params} drew nothing")
        return cell

    def place(self, cell, x=0.0, y=0.0, rotation=0, mirror=False):
        """Instance of cell with its origin at (x, y); returns its bounding box in um."""
        trans = pya.Trans(rotation, mirror, um(x), um(y))
        self.cell.insert(pya.CellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(pya.DCplxTrans(trans.to_dtype(DBU)))

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def via(self, bottom, top, x1, y1, x2, y2):
        """Kit via stack filling the box from metal bottom up to metal top."""
        columns = max(1, int((abs(x2 - x1) - 0.1) / 0.5))
        rows = max(1, int((abs(y2 - y1) - 0.1) / 0.5))
        stack = self.pcell("via_stack", b_layer=bottom, t_layer=top,
                           vn_columns=columns, vn_rows=rows)
        box = stack.dbbox()
        return self.place(stack, (x1 + x2) / 2 - box.center().x, (y1 + y2) / 2 - box.center().y)

    def label(self, layer, text, x, y):
        """Port label on the metal's text purpose, in the top cell."""
        self.cell.shapes(self.layer(layer, 25)).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def write(self, path):
        self.layout.write(path)


def drawn_boxes(canvas, cell, layer):
    """Boxes of one layer in a cell, in um, sorted left to right."""
    boxes = [shape.dbbox() for shape in cell.shapes(canvas.layer(layer)).each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


class Transistor:
    """A placed kit MOS whose gates are joined by a contacted poly strap.

    strips are the source and drain Metal1 strips left to right (source first), gate is the
    strap's Metal1 box and active the channel's Activ, all as (x1, y1, x2, y2) in um."""

    STRAP = 0.4

    def __init__(self, canvas, device, x, y, gate_side="bottom", **params):
        cell = canvas.pcell(device, **params)
        canvas.place(cell, x, y)

        def moved(box):
            return (box.left + x, box.bottom + y, box.right + x, box.top + y)

        self.strips = [moved(box) for box in drawn_boxes(canvas, cell, "Metal1")]
        gates = [moved(box) for box in drawn_boxes(canvas, cell, "GatPoly")]
        self.active = moved(max(drawn_boxes(canvas, cell, "Activ"), key=lambda box: box.area()))

        # poly strap across the gate ends, contacted along its length
        left, right = gates[0][0], gates[-1][2]
        if gate_side == "top":
            edge = gates[0][3]
            bottom, top = edge, edge + self.STRAP
        else:
            edge = gates[0][1]
            bottom, top = edge - self.STRAP, edge
        canvas.box("GatPoly", left, bottom, right, top)
        middle = (bottom + top) / 2
        canvas.via("GatPoly", "Metal1", left, middle - 0.15, right, middle + 0.15)
        canvas.box("Metal1", left, middle - 0.15, right, middle + 0.15)
        self.gate = (left, middle - 0.15, right, middle + 0.15)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


# cut size, space and the metal enclosure of the kit's via arrays; Via1 to Via4 keep the wider
# space of arrays over three by three (V3.b1)
CUT_RULES = {"Via": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.1), "TopVia2": (0.9, 1.06, 0.5)}


def cut_count(cut, length):
    size, space, enclosure = CUT_RULES[cut if cut.startswith("Top") else "Via"]
    return max(1, int((length - 2 * enclosure + space) / (size + space)))


def stack(canvas, bottom, top, x1, y1, x2, y2):
    """Kit via stack filling the box, with as many cuts of every kind as fit, TopVia1 and TopVia2
    included (Canvas.via leaves those at one). Returns the PCell's parameters."""
    width, height = abs(x2 - x1), abs(y2 - y1)
    params = {"b_layer": bottom, "t_layer": top,
              "vn_columns": cut_count("Via", width), "vn_rows": cut_count("Via", height),
              "vt1_columns": cut_count("TopVia1", width), "vt1_rows": cut_count("TopVia1", height),
              "vt2_columns": cut_count("TopVia2", width), "vt2_rows": cut_count("TopVia2", height)}
    cell = canvas.pcell("via_stack", **params)
    box = cell.dbbox()
    canvas.place(cell, (x1 + x2) / 2 - box.center().x, (y1 + y2) / 2 - box.center().y)
    return params


def filled_stack(canvas, bottom, top, x1, y1, x2, y2):
    """Via stack with its in-between metals filling the whole box, for their minimum area."""
    canvas.via(bottom, top, x1, y1, x2, y2)
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        canvas.box(layer, x1, y1, x2, y2)


def tap_strip(canvas, x1, y1, x2, y2, well=False):
    """Straight tie: Activ under Metal1 with a contact array, P+ to the substrate or, with well,
    N+ in an NWell of 0.4 um margin (outside ThickGateOx)."""
    canvas.box("Activ", x1, y1, x2, y2)
    if well:
        canvas.box("NWell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
    else:
        canvas.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    canvas.box("Metal1", x1, y1, x2, y2)
    size, pitch = 0.16, 0.34
    columns = int((x2 - x1 - 0.24 - size) / pitch) + 1
    rows = int((y2 - y1 - 0.24 - size) / pitch) + 1
    left = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
    bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            canvas.box("Cont", x, y, x + size, y + size)


def tap_ring(canvas, x1, y1, x2, y2, width=1.0, well=False):
    """Ring of four tie strips; the sides fit between the top and bottom strips, and every
    contact keeps 0.12 um from a strip's end, so the strips' contacts keep their space."""
    tap_strip(canvas, x1, y1, x2, y1 + width, well)
    tap_strip(canvas, x1, y2 - width, x2, y2, well)
    tap_strip(canvas, x1, y1 + width, x1 + width, y2 - width, well)
    tap_strip(canvas, x2 - width, y1 + width, x2, y2 - width, well)
