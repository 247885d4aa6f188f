# Beta-multiplier bias: matched NMOS and the start-up below a Metal3 channel, the PMOS mirror above
# it and the long start-up PMOS over the well-tie rail
from common import Canvas, Transistor, filled_stack

GAP = 2.5
RAIL = 1.5
PITCH = 0.9
DROP = 0.15
WELL_SPACE = 3.0


def height(*groups):
    return max(float(size["w"][:-1]) / size["ng"] for group in groups for *_, size in group)


class Rows:
    """Two device rows around a channel of Metal3 tracks, one a net.

    The lower row holds NMOS on a substrate rail. The upper row holds PMOS in one well under a
    well-tie rail and, right of the well, NMOS under a substrate rail. Lower-row strips and gates
    come up to their tracks on Metal2, upper-row ones down on Metal4, so the two rows' drops never
    meet. Strips on their row's rail go straight to it on Metal1."""

    def __init__(self, canvas, nets, lower_height, upper_height, base=0.0):
        self.canvas = canvas
        self.base = base
        self.lower_y = base + RAIL + 2.0
        channel = self.lower_y + lower_height + 2.0
        self.tracks = {net: channel + index * PITCH for index, net in enumerate(nets)}
        self.upper_y = channel + len(nets) * PITCH + 1.6
        self.rail_y = self.upper_y + upper_height + 1.5
        self.reach = {net: [] for net in nets}

    def drop(self, net, x, y, metal, start=True):
        """From Metal1 at (x, y) to the net's track; with start False, from the drop's own metal."""
        track = self.tracks[net]
        if metal == "Metal2":
            if start:
                self.canvas.via("Metal1", "Metal2", x - DROP, y - 0.2, x + DROP, y + 0.2)
            self.canvas.box("Metal2", x - DROP, min(y, track) - 0.2, x + DROP, max(y, track) + 0.2)
            self.canvas.via("Metal2", "Metal3", x - DROP, track - 0.2, x + DROP, track + 0.2)
        else:
            filled_stack(self.canvas, "Metal1", "Metal4", x - DROP, y - 0.25, x + DROP, y + 0.25)
            self.canvas.box("Metal4", x - DROP, min(y, track) - 0.25, x + DROP, max(y, track) + 0.25)
            self.canvas.via("Metal3", "Metal4", x - DROP, track - 0.2, x + DROP, track + 0.2)
        for other, spots in self.reach.items():
            if other != net and any(abs(x - spot) < 2 * DROP + 0.25 for spot, layer in spots if layer == metal):
                raise RuntimeError(f"drop of {net} at x = {x} comes too close to one of {other}")
        self.reach[net].append((x, metal))

    def device(self, kind, x, upper, left, gate, right, size, lift=0.0):
        """One MOS with its strips on left, right, left, ... and its gate on a tab to the left;
        lift raises it within the lower row."""
        y = self.upper_y if upper else self.lower_y + lift
        device = Transistor(self.canvas, kind, x, y, gate_side="bottom" if upper else "top", **size)
        rail = "VDD" if kind == "pmosHV" else "VSS"
        metal = "Metal4" if upper else "Metal2"
        middle = (device.active[1] + device.active[3]) / 2
        for index, strip in enumerate(device.strips):
            net = left if index % 2 == 0 else right
            if net == rail:
                edge = self.rail_y + 0.5 if upper else self.base + RAIL - 0.5
                self.canvas.box("Metal1", strip[0], min(strip[1], edge), strip[2], max(strip[3], edge))
            else:
                self.drop(net, (strip[0] + strip[2]) / 2, middle, metal)
        tab_left, bottom, _, top = device.gate
        self.canvas.box("Metal1", tab_left - 1.5, bottom, tab_left, top)
        self.drop(gate, tab_left - 1.2, (bottom + top) / 2, metal)
        return device

    def row(self, kind, x, upper, devices):
        """Devices left to right from x; returns where the row ends."""
        for left, gate, right, size in devices:
            device = self.device(kind, x, upper, left, gate, right, size)
            x = device.active[2] + GAP
        return x

    def rail(self, tie, x1, x2):
        self.canvas.place(self.canvas.pcell(tie, w=f"{x2 - x1:.2f}u", l="1u"), x1, self.rail_y)
        self.canvas.box("Metal1", x1, self.rail_y, x2, self.rail_y + 1.0)

    def to_track(self, net, x, y):
        """Metal4 from a rail's Metal1 at (x, y) to the net's track."""
        track = self.tracks[net]
        filled_stack(self.canvas, "Metal1", "Metal4", x - DROP, y - 0.25, x + DROP, y + 0.25)
        self.canvas.box("Metal4", x - DROP, min(y, track) - 0.25, x + DROP, max(y, track) + 0.25)
        self.canvas.via("Metal3", "Metal4", x - DROP, track - 0.2, x + DROP, track + 0.2)
        self.reach[net].append((x, "Metal4"))

    def finish(self, width, well, substrate=None):
        """Rails, the well and the tracks; well and substrate are the upper row's x spans."""
        canvas = self.canvas
        self.width = width

        # substrate ring below and beside the channel
        base = self.base
        top = max(self.tracks.values()) + 1.0
        canvas.place(canvas.pcell("ptap1", w=f"{width - 2.8:.2f}u", l=f"{RAIL}u"), 1.4, base)
        canvas.box("Metal1", 0, base, width, base + RAIL)
        for x in (0.0, width - 1.0):
            canvas.place(canvas.pcell("ptap1", w="1u", l=f"{top - base:.2f}u"), x, base)
            canvas.box("Metal1", x, base, x + 1.0, top)
        y = self.tracks["VSS"]
        filled_stack(canvas, "Metal1", "Metal3", 0.1, y - 0.25, 0.9, y + 0.25)
        self.reach["VSS"].append((0.5, "Metal2"))

        # upper rails: well tie over the PMOS, substrate tie over the upper NMOS
        left, right = well
        self.rail("ntap1", left + 0.5, right - 0.5)
        canvas.box("NWell", left, self.upper_y - 1.2, right, self.rail_y + 1.5)
        self.to_track("VDD", right - 1.0, self.rail_y + 0.5)
        if substrate:
            self.rail("ptap1", *substrate)
            self.to_track("VSS", substrate[1] - 0.5, self.rail_y + 0.5)

        for net, spots in self.reach.items():
            if spots:
                xs = [x for x, _ in spots]
                y = self.tracks[net]
                canvas.box("Metal3", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)

    def port(self, net):
        """Label on the net's track, which is drawn at least 4 um long so that the level above
        finds room for its via stack."""
        xs = [x for x, _ in self.reach[net]]
        middle, y = (min(xs) + max(xs)) / 2, self.tracks[net]
        self.canvas.box("Metal3", middle - 2.0, y - 0.2, middle + 2.0, y + 0.2)
        self.canvas.label("Metal3", net, middle, y)


TRACKS = ["VSS", "foot", "ga", "deg", "gr", "st", "pg", "EN", "IB", "VDD"]

# pair: 3 by 3 units of 2/2 um, xma in the centre and the eight of xmb around it
PAIR_COLUMN = 3.7
PAIR_ROW = 3.4
PAIR_HEIGHT = 2 * PAIR_ROW + 2.0 + Transistor.STRAP + 0.18

# (left strips, gate, right strips, size), left to right
# The triode device's two fingers sit either side of its diode, so they share one centroid.
TRIODE_UNIT = dict(w="0.5u", l="20u", ng=1)
TRIODE = [
    ("VSS", "VSS", "VSS", TRIODE_UNIT),
    ("foot", "gr", "deg", TRIODE_UNIT),
    ("foot", "gr", "gr", TRIODE_UNIT),
    ("foot", "gr", "deg", TRIODE_UNIT),
    ("VSS", "VSS", "VSS", TRIODE_UNIT),
]

# enable and start-up NMOS beside the triode row
# xs3 is drawn as two 8 um fingers to fit the row's height; LVS merges them into the one device.
STARTUP = [
    ("VSS", "EN", "foot", dict(w="2u", l="0.6u", ng=1)),
    ("foot", "st", "pg", dict(w="0.5u", l="4u", ng=1)),
    ("VSS", "ga", "st", dict(w="16u", l="2u", ng=2)),
]

# mirror in a row with dummies, the diode xmp2 in the middle of the loop's three
MIRROR_UNIT = dict(w="2u", l="4u", ng=1)
PMOS = [
    ("VDD", "VDD", "VDD", MIRROR_UNIT),
    ("VDD", "pg", "ga", MIRROR_UNIT),
    ("VDD", "pg", "pg", MIRROR_UNIT),
    ("VDD", "pg", "gr", MIRROR_UNIT),
    ("VDD", "pg", "IB", MIRROR_UNIT),
    ("VDD", "VDD", "VDD", MIRROR_UNIT),
]

PULL_UP = dict(w="0.5u", l="150u", ng=1)


def pair(rows, x):
    """The pair array from x; returns where it ends.

    Each unit row has its gates joined on Metal1 over it, and xmb's sources on a Metal2 strap
    along the bottom of the units and its drains on one along the top. The three gate lines meet
    in a Metal1 spine on the left, the source straps in a Metal2 column on the left and the drain
    straps in one on the right. xma's drain joins its gate line, and its source rises to its track
    on Metal4, over the unit above."""
    canvas = rows.canvas
    y = rows.lower_y
    spine = x - 0.75
    deg_x, pg_x = x - 1.6, x + 3 * PAIR_COLUMN - 0.4
    for row in range(3):
        units = [Transistor(canvas, "nmosHV", x + column * PAIR_COLUMN, y + row * PAIR_ROW,
                            gate_side="top", w="2u", l="2u", ng=1) for column in range(3)]
        gate = units[0].gate
        bottom, top = units[0].active[1], units[0].active[3]
        middle = (bottom + top) / 2
        canvas.box("Metal1", spine - 0.15, gate[1], units[-1].gate[2], gate[3])
        canvas.box("Metal2", deg_x - DROP, bottom + 0.15, units[-1].strips[0][2] + 0.07, bottom + 0.45)
        canvas.box("Metal2", units[0].strips[1][0] - 0.07, top - 0.45, pg_x + DROP, top - 0.15)
        for column, unit in enumerate(units):
            source, drain = [(strip[0] + strip[2]) / 2 for strip in unit.strips]
            if (row, column) == (1, 1):
                canvas.box("Metal1", unit.strips[1][0], top - 0.2, unit.strips[1][2], gate[3])
                rows.drop("foot", source, middle, "Metal4")
                continue
            canvas.via("Metal1", "Metal2", source - DROP, bottom + 0.15, source + DROP, bottom + 0.45)
            canvas.via("Metal1", "Metal2", drain - DROP, top - 0.45, drain + DROP, top - 0.15)
    canvas.box("Metal1", spine - 0.15, y + 2.18, spine + 0.15, gate[3])

    # one thick-oxide area over the array, since the units' own ones would stand too close
    canvas.box("ThickGateOx", x - 0.27, y - 0.52, units[-1].active[2] + 0.27, units[-1].active[3] + 0.52)

    rows.drop("deg", deg_x, y + 0.3, "Metal2", start=False)
    rows.drop("pg", pg_x, y + 1.7, "Metal2", start=False)
    center = units[1].gate
    rows.drop("ga", (center[0] + center[2]) / 2, (center[1] + center[3]) / 2, "Metal2")
    return pg_x + DROP + GAP


def pull_up(rows, x):
    """xs2 over the well-tie rail, in the same well, from x; returns where its channel ends.

    Its source goes straight down to the rail on Metal1. Its drain and its gate go down to their
    tracks on Metal4, right of the mirror, where the upper row has nothing."""
    canvas = rows.canvas
    device = Transistor(canvas, "pmosHV", x, rows.rail_y + 2.0, gate_side="top", **PULL_UP)
    source, drain = device.strips
    canvas.box("Metal1", source[0], rows.rail_y + 0.5, source[2], source[3])
    middle = (device.active[1] + device.active[3]) / 2
    rows.drop("st", (drain[0] + drain[2]) / 2, middle, "Metal4")
    gate = device.gate
    rows.drop("VSS", gate[2] - 3.0, (gate[1] + gate[3]) / 2, "Metal4")
    return device.active[2]


def draw():
    canvas = Canvas("bias")
    rows = Rows(canvas, TRACKS, PAIR_HEIGHT, height(PMOS))
    triode_right = rows.row("nmosHV", pair(rows, 4.0), False, TRIODE)
    lower_right = rows.row("nmosHV", triode_right, False, STARTUP)
    well_left = 3.0
    rows.row("pmosHV", well_left + 2.5, True, PMOS)
    well_right = pull_up(rows, well_left + 1.0) + 2.5
    width = max(lower_right, well_right + 1.5)
    rows.finish(width, (well_left, well_right))

    canvas.label("Metal1", "VSS", width / 2, RAIL / 2)
    canvas.label("Metal1", "VDD", well_left + 2.0, rows.rail_y + 0.5)
    for net in ("EN", "IB"):
        rows.port(net)
    return canvas
