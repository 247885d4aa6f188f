# Power-on reset: the load and the divider as stacks of rhigh bars, the detector rows above them
from bias import DROP, GAP, RAIL, WELL_SPACE, Rows, height
from common import Canvas, Transistor, filled_stack

# bars bottom to top, with the nets on their left and right ends
# xr1, the only segment above the tap, sits in the middle of the divider, so it shares its
# centroid with the sixteen below the tap. In the load, the seven segments that xph shorts
# (xl1 to xl7) share their centroid with the other twelve in the same way.
DIVIDER = [
    ("dummy", "VSS", "VSS"),
    ("xr17", "bottom15", "VSS"),
    ("xr16", "bottom15", "bottom14"),
    ("xr15", "bottom13", "bottom14"),
    ("xr14", "bottom13", "bottom12"),
    ("xr13", "bottom11", "bottom12"),
    ("xr12", "bottom11", "bottom10"),
    ("xr11", "bottom9", "bottom10"),
    ("xr10", "bottom9", "bottom8"),
    ("xr1", "VDD", "tap"),
    ("xr2", "bottom1", "tap"),
    ("xr3", "bottom1", "bottom2"),
    ("xr4", "bottom3", "bottom2"),
    ("xr5", "bottom3", "bottom4"),
    ("xr6", "bottom5", "bottom4"),
    ("xr7", "bottom5", "bottom6"),
    ("xr8", "bottom7", "bottom6"),
    ("xr9", "bottom7", "bottom8"),
    ("dummy", "VSS", "VSS"),
]

LOAD = [
    ("dummy", "VSS", "VSS"),
    ("xl19", "load18", "a"),
    ("xl18", "load18", "load17"),
    ("xl17", "load16", "load17"),
    ("xl1", "VDD", "load1"),
    ("xl16", "load16", "load15"),
    ("xl15", "load14", "load15"),
    ("xl2", "load2", "load1"),
    ("xl14", "load14", "load13"),
    ("xl3", "load2", "load3"),
    ("xl4", "load4", "load3"),
    ("xl5", "load4", "load5"),
    ("xl13", "load12", "load13"),
    ("xl6", "load6", "load5"),
    ("xl12", "load12", "load11"),
    ("xl11", "load10", "load11"),
    ("xl7", "load6", "load7"),
    ("xl8", "load8", "load7"),
    ("xl9", "load8", "load9"),
    ("xl10", "load10", "load9"),
    ("dummy", "VSS", "VSS"),
]

WIDTH = 0.5
BAR_PITCH = 1.5
TRACK = 0.9
PAD = 0.28
BAR_X = 10.0
SHARED = 4

TRACKS = ["VSS", "IB", "tail", "tap", "a", "b", "c", "m", "load7", "pb", "POR_N", "VDD"]

# (left strips, gate, right strips, size), left to right
# xmi and xmn sit between the two halves of xmt, with dummies of xmt's unit at the ends.
TAIL_UNIT = dict(w="2u", l="2u", ng=1)
TAIL_HALF = dict(w="16u", l="2u", ng=8)
LOWER = [
    ("VSS", "VSS", "VSS", TAIL_UNIT),
    ("VSS", "IB", "tail", TAIL_HALF),
    ("VSS", "IB", "IB", dict(w="1u", l="2u", ng=1)),
    ("VSS", "IB", "pb", dict(w="1u", l="2u", ng=1)),
    ("VSS", "IB", "tail", TAIL_HALF),
    ("VSS", "VSS", "VSS", TAIL_UNIT),
]

# detector between a dummy below and one above, all three 1/64 um
DETECTOR = dict(w="1u", l="64u", ng=1)
DETECTOR_PITCH = 2.5
DETECTOR_HEIGHT = 2 * DETECTOR_PITCH + 1.0 + Transistor.STRAP + 0.18

PMOS_UNIT = dict(w="4u", l="2u", ng=1)
PMOS = [
    ("VDD", "VDD", "VDD", PMOS_UNIT),
    ("VDD", "pb", "pb", PMOS_UNIT),
    ("VDD", "pb", "m", PMOS_UNIT),
    ("VDD", "VDD", "VDD", PMOS_UNIT),
    ("m", "a", "b", dict(w="1u", l="0.5u", ng=1)),
    ("VDD", "b", "c", dict(w="1u", l="0.5u", ng=1)),
    ("VDD", "c", "POR_N", dict(w="2u", l="0.5u", ng=1)),
    ("VDD", "POR_N", "load7", dict(w="4u", l="0.5u", ng=1)),
    ("VDD", "c", "VDD", dict(w="2u", l="2u", ng=1)),
]

UPPER_NMOS = [
    ("VSS", "a", "b", dict(w="1u", l="1u", ng=1)),
    ("VSS", "b", "c", dict(w="0.5u", l="0.6u", ng=1)),
    ("VSS", "c", "POR_N", dict(w="1u", l="0.6u", ng=1)),
    ("VSS", "b", "VSS", dict(w="2u", l="2u", ng=1)),
    ("VSS", "POR_N", "VSS", dict(w="2u", l="2u", ng=1)),
]


def columns(ends, own):
    """Metal2 columns of one end, as net -> column. Nets whose bars do not overlap share a
    column, except the nets in own, which rise to the channel. Each of those keeps one column
    past the shared ones, the same in every stack, so a riser from a lower stack only ever
    passes a column of its own net in the stack above."""
    spans = sorted((min(rows), max(rows), net) for net, rows in ends.items() if net not in own)
    last, column = [], {}
    for low, high, net in spans:
        for index, end in enumerate(last):
            if end < low - 1:
                break
        else:
            index = len(last)
            last.append(0)
        last[index] = high
        column[net] = index
    if len(last) > SHARED:
        raise RuntimeError(f"{len(last)} shared columns, more than {SHARED}")
    for order, net in enumerate(own):
        if net in ends:
            column[net] = SHARED + order
    return column


def bars(canvas, table, length, y, own):
    """A stack of bars from y up; returns the top end of each net's column, and the top."""
    bar = canvas.pcell("rhigh", w=f"{WIDTH}u", l=f"{length}u", b=0)
    ends = {"left": {}, "right": {}}
    for index, (_, left, right) in enumerate(table):
        canvas.place(bar, BAR_X, y + index * BAR_PITCH + WIDTH, rotation=3)
        ends["left"].setdefault(left, []).append(index)
        ends["right"].setdefault(right, []).append(index)

    # one Metal2 column a net at each end, with Metal1 stubs from the bar heads
    risers = {}
    for side, head, step in (("left", BAR_X - PAD, -1), ("right", BAR_X + length + PAD, 1)):
        column = columns(ends[side], own)
        for net, rows in ends[side].items():
            x = head + step * (0.9 + column[net] * TRACK)
            middles = [y + row * BAR_PITCH + WIDTH / 2 for row in rows]
            for middle in middles:
                canvas.box("Metal1", head - 0.13 * step, middle - 0.23, x + 0.2 * step, middle + 0.23)
                canvas.via("Metal1", "Metal2", x - 0.2, middle - 0.23, x + 0.2, middle + 0.23)
            canvas.box("Metal2", x - 0.2, min(middles) - 0.23, x + 0.2, max(middles) + 0.23)
            risers[(net, side)] = (x, max(middles))
    return risers, y + len(table) * BAR_PITCH


def detector(rows, x):
    """xmc between its dummies from x. The dummies are tied on Metal1, gate, strips and all, to
    a VSS spine on the right that runs down to the rail, so nothing of theirs crosses xmc's
    drops."""
    canvas = rows.canvas
    y = rows.lower_y
    device = rows.device("nmosHV", x, False, "tail", "tap", "a", DETECTOR, lift=DETECTOR_PITCH)
    spine = device.active[2] + 0.6
    for lift in (0.0, 2 * DETECTOR_PITCH):
        dummy = Transistor(canvas, "nmosHV", x, y + lift, gate_side="top", **DETECTOR)
        gate = dummy.gate
        canvas.box("Metal1", dummy.strips[0][0], gate[1], spine + 0.3, gate[3])
        for strip in dummy.strips:
            canvas.box("Metal1", strip[0], strip[1], strip[2], gate[3])
    canvas.box("Metal1", spine, rows.base + RAIL - 0.5, spine + 0.3, gate[3])

    # one thick-oxide area over the three, since their own ones would stand too close
    canvas.box("ThickGateOx", x - 0.27, y - 0.52, device.active[2] + 0.27, y + 2 * DETECTOR_PITCH + 1.52)
    return spine + 0.3 + GAP


def draw():
    canvas = Canvas("por")

    # load at the bottom, divider over it
    rising = ["VSS", "VDD", "tap", "load7", "a"]
    load_risers, load_top = bars(canvas, LOAD, 200.0, 1.5, rising)
    divider_risers, divider_top = bars(canvas, DIVIDER, 100.0, load_top + 0.5, rising)
    width = BAR_X + 200.0 + PAD + TRACK * (SHARED + 5) + 1.5

    # detector rows above, on their own substrate rail
    rows = Rows(canvas, TRACKS, DETECTOR_HEIGHT, height(PMOS, UPPER_NMOS), base=divider_top + 1.0)

    # bar nets up to their tracks on Metal4, beside the rows or under the lower one
    risers = [(net, divider_risers[(net, side)]) for net, side in
              (("tap", "right"), ("VDD", "left"), ("VSS", "left"), ("VSS", "right"))]
    risers += [(net, load_risers[(net, side)]) for net, side in
               (("VDD", "left"), ("load7", "right"), ("a", "right"), ("VSS", "left"), ("VSS", "right"))]
    for net, (x, y) in risers:
        track = rows.tracks[net]
        filled_stack(canvas, "Metal2", "Metal4", x - DROP, y - 0.25, x + DROP, y + 0.25)
        canvas.box("Metal4", x - DROP, y - 0.25, x + DROP, track + 0.25)
        canvas.via("Metal3", "Metal4", x - DROP, track - 0.2, x + DROP, track + 0.2)
        rows.reach[net].append((x, "Metal4"))

    detector(rows, rows.row("nmosHV", BAR_X + 2.0, False, LOWER))
    well_left = BAR_X + 1.0
    well_right = rows.row("pmosHV", well_left + 2.5, True, PMOS) - 1.0
    upper_left = well_right + WELL_SPACE
    upper_right = rows.row("nmosHV", upper_left + 1.5, True, UPPER_NMOS)
    rows.finish(width, (well_left, well_right), (upper_left, upper_right - 1.0))

    canvas.label("Metal1", "VSS", width / 2, rows.base + RAIL / 2)
    canvas.label("Metal1", "VDD", well_left + 2.0, rows.rail_y + 0.5)
    for net in ("IB", "POR_N"):
        rows.port(net)
    return canvas
