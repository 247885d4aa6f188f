# Power-on reset: the resistor bars in one stack at the bottom, the detector rows above them and
# the MIM capacitors over the channel
from bias import DROP, RAIL, WELL_SPACE, Rows, height
from common import Canvas, filled_stack

# bars bottom to top, with the nets on their left and right ends and their length
# ra, rb and rr run in the order A B R R B A A B R, which puts the centroids of rb and rr a third
# of a pitch either side of ra's. Each chain starts from VDD at the right end of its lowest bar,
# beside the bottom dummy, and ends on the left. A shorter bar keeps its right end in line.
STACK = [
    ("dummy", "VDD", "VDD", 225),
    ("xra1", "ra1", "VDD", 225),
    ("xrb1", "rb1", "VDD", 225),
    ("xrr1", "rr1", "VDD", 225),
    ("xrr2", "rr1", "rr2", 225),
    ("xrb2", "rb1", "rb2", 225),
    ("xra2", "ra1", "ra2", 225),
    ("xra3", "a", "ra2", 225),
    ("xrb3", "b", "rb2", 225),
    ("xrr3", "ar", "rr2", 225),
    ("xrc1", "s", "sc", 116),
    ("xrc2", "VSS", "sc", 132),
    ("xr31", "VDD", "r31", 200),
    ("xr32", "r32", "r31", 200),
    ("xr33", "r32", "r33", 200),
    ("xr34", "c", "r33", 200),
    ("xrd1", "rd1", "POR_N", 245),
    ("xrd2", "rd1", "rd2", 245),
    ("xrd3", "VSS", "rd2", 245),
    ("dummy", "VSS", "VSS", 245),
    ("dummy", "VSS", "VSS", 245),
    ("dummy", "VSS", "VSS", 245),
]

# nets that rise to the channel, by bar end, with their lane: 0 over the head, 1 and up further
# out. VDD stays within two lanes of the r3 heads, because the VSS strap of xrc2 passes just left
# of them.
RISERS = {("left", "a"): 0, ("left", "b"): 1, ("left", "VDD"): 2, ("left", "ar"): 3,
          ("left", "c"): 0, ("left", "s"): 0, ("right", "POR_N"): 0, ("right", "sc"): 1,
          ("right", "VDD"): 2}

# straps that would overlap another net's in the column move out to a lane of their own
STRAPS = {("left", "rb1"): 1, ("right", "rb2"): 1}

# heads of one net further apart than this are wired as separate runs
REACH = 5

WIDTH = 0.5
LENGTH = 245.0
PITCH = 0.7
SPREAD = 1.32
HEAD = 0.28
LANE = 0.55
BAR_X = 1.0
CELL_WIDTH = BAR_X + LENGTH + HEAD + 2 * LANE + 0.15

TRACKS = ["VSS", "POR_N", "a", "s", "b", "sc", "h", "c", "t", "ar", "v4", "EN", "VDD"]

# (left strips, gate, right strips, size), left to right
# xm1 and its replica xm1r stand between the two halves of xm2, the comparator and the clamp xcl
# beside them, with dummies at the row's ends.
UNIT = dict(w="5u", l="2u", ng=1)
HALF = dict(w="20u", l="2u", ng=4)
PAIR = dict(w="4u", l="4u", ng=1)
LOWER = [
    ("VSS", "VSS", "VSS", UNIT),
    ("s", "a", "b", HALF),
    ("VSS", "a", "a", UNIT),
    ("VSS", "a", "ar", UNIT),
    ("s", "a", "b", HALF),
    ("t", "b", "c", PAIR),
    ("t", "ar", "v4", PAIR),
    ("VSS", "a", "t", dict(w="40u", l="2u", ng=8)),
    ("a", "b", "b", dict(w="0.5u", l="2u", ng=1)),
    ("VSS", "VSS", "VSS", UNIT),
]

PMOS = [
    ("VDD", "EN", "c", dict(w="3u", l="0.5u", ng=1)),
    ("VDD", "c", "POR_N", dict(w="3u", l="0.5u", ng=1)),
    ("VDD", "POR_N", "v4", dict(w="1u", l="0.5u", ng=1)),
    ("VDD", "POR_N", "h", dict(w="1u", l="0.5u", ng=1)),
]

UPPER_NMOS = [
    ("VSS", "h", "sc", dict(w="1u", l="0.6u", ng=1)),
    ("VSS", "POR_N", "h", dict(w="1u", l="0.6u", ng=1)),
    ("VSS", "c", "POR_N", dict(w="1u", l="0.6u", ng=1)),
]


# MIM capacitors left to right: top plate net, bottom plate net, side (um)
CAPACITORS = [
    ("xcc", "VDD", "c", 10.0),
    ("xcp", "POR_N", "VSS", 6.0),
]

# the PCell's top plate stands up to 0.04 um past its MIM
PLATE_EDGE = 0.04
TOP_STRAP = 2.0
TOP_SPACE = 1.7


def levels():
    """Middle of each bar. Neighbours of one length share their implants and blocks at PITCH. A
    bar of another length than the one below keeps SPREAD from it, where each layer keeps its
    own space, because the shorter bar's inner head would stand too close to the salicide block
    of the longer one (Sal.d, Sal.e)."""
    middles, below = [], None
    for *_, length in STACK:
        y = WIDTH / 2 if below is None else middles[-1] + (PITCH if length == below else SPREAD)
        middles.append(y)
        below = length
    return middles


def bars(canvas, rail):
    """The stack from y = 0 up to the substrate rail at rail; returns where each rising net
    leaves it, as net -> [(x, y)].

    Heads of one net in one column are joined on Metal1 where their bars are neighbours and by a
    Metal2 strap otherwise, over the heads or out in its lane from STRAPS. A dummy is shorted on
    Metal1 along its length. VSS goes up to the rail, on Metal1 from the top bar and on Metal2
    over the bars from below it."""
    columns = {}
    middles = levels()
    for index, (_, left, right, length) in enumerate(STACK):
        x = BAR_X + LENGTH - length
        middle = middles[index]
        canvas.place(canvas.pcell("rhigh", w=f"{WIDTH}u", l=f"{length}u", b=0), x, middle + WIDTH / 2, rotation=3)
        columns.setdefault(("left", left, x - HEAD), []).append(index)
        columns.setdefault(("right", right, x + length + HEAD), []).append(index)
        if left == right:
            canvas.box("Metal1", x - HEAD, middle - 0.15, x + length + HEAD, middle + 0.15)

    # heads of one net more than REACH bars apart are wired as separate runs
    runs = []
    for (side, net, x), rows in columns.items():
        run = [rows[0]]
        for row in rows[1:]:
            if row - run[-1] > REACH:
                runs.append((side, net, x, run))
                run = []
            run.append(row)
        runs.append((side, net, x, run))

    risers = {}
    for side, net, x, rows in runs:
        heads = [middles[row] for row in rows]
        low, high = min(heads), max(heads)
        if rows == list(range(rows[0], rows[-1] + 1)):
            canvas.box("Metal1", x - 0.13, low - 0.23, x + 0.13, high + 0.23)
        else:
            step = -1 if side == "left" else 1
            strap = x + step * STRAPS.get((side, net), 0) * LANE
            canvas.box("Metal2", strap - DROP, low - DROP, strap + DROP, high + DROP)
            for y in heads:
                canvas.box("Metal1", min(x, strap) - DROP, y - 0.23, max(x, strap) + DROP, y + 0.23)
                canvas.via("Metal1", "Metal2", strap - 0.1, y - 0.2, strap + 0.1, y + 0.2)

        if net == "VSS":
            metal = "Metal1" if rows[-1] == len(STACK) - 1 else "Metal2"
            canvas.box(metal, x - DROP, high, x + DROP, rail + RAIL / 2)
            if metal == "Metal2":
                canvas.via("Metal1", "Metal2", x - 0.1, high - 0.2, x + 0.1, high + 0.2)
                canvas.via("Metal1", "Metal2", x - DROP, rail + 0.3, x + DROP, rail + RAIL - 0.3)

        # risers leave from the net's top head, over it or from a Metal1 stub out to their lane
        if (side, net) in RISERS:
            step = -1 if side == "left" else 1
            lane = x + step * RISERS[(side, net)] * LANE
            canvas.box("Metal1", min(x, lane) - DROP, high - 0.23, max(x, lane) + DROP, high + 0.23)
            risers.setdefault(net, []).append((lane, high))
    return risers


def clear_of_drops(rows, net, x):
    return not any(abs(x - spot) < 0.9 for other, spots in rows.reach.items() if other != net
                   for spot, layer in spots if layer == "Metal4")


def track_via(rows, net, x, top):
    """Via stack from the net's Metal3 track up to metal top at x, the track drawn out to it."""
    if not clear_of_drops(rows, net, x):
        raise RuntimeError(f"via of {net} at x = {x} comes too close to a Metal4 drop")
    y = rows.tracks[net]
    rows.canvas.via("Metal3", top, x - 0.6, y - 0.2, x + 0.6, y + 0.2)
    rows.canvas.box("Metal4", x - 0.6, y - 0.2, x + 0.6, y + 0.2)
    rows.reach[net].append((x, "Metal4"))


def capacitors(rows, x):
    """The MIMs over the channel from x.

    Each plate is centred on the channel, or on its bottom net's track where it is too small to
    cover that track from there, and takes that net from the track under it. Each top plate
    leaves to the right on TopMetal1, straight where its net's track passes under the plate and
    bent otherwise, and comes down to that track beside the plate."""
    canvas = rows.canvas
    middle = (rows.tracks["VSS"] + rows.tracks["VDD"]) / 2
    for _, top, bottom, side in CAPACITORS:
        low = middle - side / 2
        if not low + 0.6 < rows.tracks[bottom] < low + side - 0.6:
            low = rows.tracks[bottom] - side / 2
        canvas.place(canvas.pcell("cmim", w=f"{side}u", l=f"{side}u"), x, low)
        centre = x + side / 2
        spots = sorted((centre + 0.25 * k for k in range(-int(side), int(side) + 1)),
                       key=lambda spot: abs(spot - centre))
        spot = next((spot for spot in spots if clear_of_drops(rows, bottom, spot)), centre)
        track_via(rows, bottom, spot, "Metal5")

        pad = x + side + PLATE_EDGE + TOP_SPACE + TOP_STRAP / 2
        y = rows.tracks[top]
        track_via(rows, top, pad, "TopMetal1")
        half = TOP_STRAP / 2
        strap = y if low + half < y < low + side - half else low + side / 2
        canvas.box("TopMetal1", x + side - TOP_STRAP, strap - half, pad + half, strap + half)
        canvas.box("TopMetal1", pad - half, min(strap, y) - half, pad + half, max(strap, y) + half)
        x = pad + half + TOP_SPACE


def draw():
    canvas = Canvas("por")
    base = levels()[-1] + WIDTH / 2 + 0.8
    risers = bars(canvas, base)

    # detector rows above the stack, on its substrate rail
    rows = Rows(canvas, TRACKS, height(LOWER), height(PMOS, UPPER_NMOS), base=base)
    for net, spots in risers.items():
        for x, y in spots:
            track = rows.tracks[net]
            filled_stack(canvas, "Metal1", "Metal4", x - DROP, y - 0.25, x + DROP, y + 0.25)
            canvas.box("Metal4", x - DROP, y - 0.25, x + DROP, track + 0.25)
            canvas.via("Metal3", "Metal4", x - DROP, track - 0.2, x + DROP, track + 0.2)
            rows.reach[net].append((x, "Metal4"))

    rows.row("nmosHV", 4.0, False, LOWER)
    well_left = 3.0
    well_right = rows.row("pmosHV", well_left + 2.5, True, PMOS) - 1.0

    # the upper NMOS stand right of the risers at the long bars' left ends, of which a's is the
    # rightmost
    upper_left = max(well_right + WELL_SPACE, max(x for x, _ in risers["a"]) + LANE)
    upper_right = rows.row("nmosHV", upper_left + 1.5, True, UPPER_NMOS)
    capacitors(rows, upper_right + 3.0)
    rows.finish(CELL_WIDTH, (well_left, well_right), (upper_left, upper_right - 1.0))

    canvas.label("Metal1", "VSS", CELL_WIDTH / 2, base + RAIL / 2)

    # VDD is labelled on its track, which runs the cell's length, so that a supply bus laid
    # across the cell finds it
    for net in ("VDD", "EN", "POR_N"):
        rows.port(net)
    return canvas
