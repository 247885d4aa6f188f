# Complementary bridge rectifier: RF2 half drawn at x >= 0, RF1 half as its mirror image
from common import Canvas, stack, tap_ring, tap_strip

# NMOS, Activ origin of MN2
MN_X, MN_Y = 2.0, 3.0
MN_W = 4.0

# MP and its well switches, Activ origins
MP_X, MP_Y = 14.5, 9.8
MP_LENGTH, MP_PITCH, MP_FINGERS = 10.0, 0.88, 20
SWITCH_X, SWITCH_Y = 33.4, 10.7
WELL_TAP_X = 36.7

# rings and buses
RING = 1.0
EDGE = 40.5
NMOS_RING = 7.5
N_RING = (8.9, 14.4)
TOP_RING = 22.8
RF_BUS = (3.0, MP_Y - 0.3)
VDD_BUS = (20.2, 22.2)
VDD_AXIS = 16.5
VDD_DROP = 3.5
CROSSING = 10.0

# storage
CAP_X, CAP_Y = 3.0, 25.0

CONT = 0.16


class Half:
    """Drawing at side * x, so that one description makes both halves."""

    def __init__(self, canvas, side):
        self.canvas = canvas
        self.side = side

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, self.side * x1, y1, self.side * x2, y2)

    def via(self, bottom, top, x1, y1, x2, y2):
        self.canvas.via(bottom, top, self.side * x1, y1, self.side * x2, y2)

    def stack(self, bottom, top, x1, y1, x2, y2):
        stack(self.canvas, bottom, top, self.side * x1, y1, self.side * x2, y2)

    def tie(self, x1, y1, x2, y2, well=False):
        x1, x2 = sorted((self.side * x1, self.side * x2))
        tap_strip(self.canvas, x1, y1, x2, y2, well)

    def place(self, cell, x, y):
        if self.side > 0:
            return self.canvas.place(cell, x, y)
        return self.canvas.place(cell, -x, y, rotation=2, mirror=True)

    def contact(self, x, y):
        self.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def draw_half(half, cells):
    # cross-connected NMOS, source strip towards the axis
    half.place(cells["mn"], MN_X, MN_Y)
    half.box("ThickGateOx", MN_X - 0.27, MN_Y - 0.52, MN_X + 1.55, MN_Y + MN_W + 0.9)
    gate = MN_X + 0.64
    half.box("GatPoly", MN_X + 0.34, MN_Y + MN_W, MN_X + 0.94, MN_Y + MN_W + 0.62)
    half.contact(gate, MN_Y + MN_W + 0.4)
    half.box("Metal1", gate - 0.2, MN_Y + MN_W + 0.27, gate + 0.2, MN_Y + MN_W + 0.53)

    # drain strip up to the pin bus
    drain = MN_X + 1.13
    half.via("Metal1", "Metal4", drain - 0.15, MN_Y + 0.1, drain + 0.15, MN_Y + MN_W - 0.1)

    # pin bus, Metal3 and Metal4
    half.box("Metal3", drain - 0.15, RF_BUS[0], EDGE, RF_BUS[1])
    half.box("Metal4", drain - 0.15, RF_BUS[0], EDGE, RF_BUS[1])
    half.via("Metal3", "Metal4", drain + 0.6, RF_BUS[0], EDGE, RF_BUS[1])

    # diode-connected PMOS: sources down to the pin collector, drains up to the gate strap
    half.place(cells["mp"], MP_X, MP_Y)
    width = MP_FINGERS * MP_PITCH + 0.3
    for finger in range(MP_FINGERS + 1):
        x = MP_X + finger * MP_PITCH
        if finger % 2 == 0:
            half.box("Metal1", x + 0.07, MP_Y - 0.4, x + 0.23, MP_Y)
        else:
            half.box("Metal1", x + 0.07, MP_Y + MP_LENGTH, x + 0.23, MP_Y + MP_LENGTH + 0.4)
    top = MP_Y + MP_LENGTH
    half.box("GatPoly", MP_X + 0.34, top + 0.18, MP_X + width - 0.34, top + 0.62)
    for finger in range(MP_FINGERS):
        half.contact(MP_X + 0.59 + finger * MP_PITCH, top + 0.4)

    # pin collector under MP and the switches
    collector = (MP_Y - 1.2, MP_Y - 0.3)
    half.box("Metal1", MP_X, collector[0], SWITCH_X + 2.1, collector[1])
    half.via("Metal1", "Metal3", MP_X, collector[0], SWITCH_X + 2.1, collector[1])

    # VDD strap over the gate contacts and the drains
    strap = (top + 0.27, top + 1.5)
    half.box("Metal1", MP_X, strap[0], SWITCH_X + 2.1, strap[1])
    half.via("Metal1", "Metal2", MP_X, strap[0] + 0.2, SWITCH_X + 2.1, strap[1] - 0.1)

    # well switches as one Activ: VDD strip, shared WELL strip, pin strip
    # MW_A's gate (pin) is contacted below, MW_B's (VDD) above.
    half.place(cells["switch"], SWITCH_X, SWITCH_Y)
    switch_top = SWITCH_Y + 2.0
    gate_a, gate_b = SWITCH_X + 0.59, SWITCH_X + 1.47
    half.box("GatPoly", gate_a - 0.25, SWITCH_Y - 0.62, gate_a + 0.25, SWITCH_Y)
    half.contact(gate_a, SWITCH_Y - 0.4)
    half.box("Metal1", gate_a - 0.15, collector[0], gate_a + 0.15, SWITCH_Y - 0.27)
    half.box("GatPoly", gate_b - 0.25, switch_top, gate_b + 0.25, switch_top + 0.62)
    half.contact(gate_b, switch_top + 0.4)
    half.box("Metal1", gate_b - 0.15, switch_top + 0.27, gate_b + 0.15, strap[1])
    half.box("Metal1", SWITCH_X + 0.07, switch_top, SWITCH_X + 0.23, strap[1])
    half.box("Metal1", SWITCH_X + 1.83, collector[0], SWITCH_X + 1.99, SWITCH_Y)

    # WELL strip to the well tie on Metal2
    well = SWITCH_X + 1.03
    half.box("Metal1", well - 0.15, SWITCH_Y + 0.1, well + 0.15, switch_top - 0.1)
    half.via("Metal1", "Metal2", well - 0.15, SWITCH_Y + 0.2, well + 0.15, switch_top - 0.2)
    half.place(cells["well_tap"], WELL_TAP_X, SWITCH_Y)
    half.via("Metal1", "Metal2", WELL_TAP_X + 0.08, SWITCH_Y + 0.2, WELL_TAP_X + 0.92, switch_top - 0.2)

    # second tie at the far end of MP, for latch-up (LU.a)
    half.place(cells["well_tap"], MP_X - 1.7, SWITCH_Y)
    half.via("Metal1", "Metal2", MP_X - 1.62, SWITCH_Y + 0.2, MP_X - 0.78, switch_top - 0.2)
    half.box("Metal2", MP_X - 1.62, SWITCH_Y + 0.6, WELL_TAP_X + 0.92, switch_top - 0.6)

    # one well for MP and its switches
    half.box("NWell", MP_X - 2.4, MP_Y - 1.0, WELL_TAP_X + 1.8, strap[0] + 0.7)
    half.box("ThickGateOx", MP_X - 2.4, MP_Y - 1.0, WELL_TAP_X + 1.8, strap[0] + 0.7)

    # VDD bus from the strap to the drop on the axis, Metal2 to Metal4, wider between MP and the
    # axis, where it carries the whole half's current
    for metal in ("Metal2", "Metal3", "Metal4"):
        half.box(metal, 0, VDD_BUS[0], SWITCH_X + 2.1, VDD_BUS[1])
        half.box(metal, 0, VDD_AXIS, MP_X, VDD_BUS[1])
    half.stack("Metal2", "Metal4", VDD_DROP + 0.5, VDD_BUS[0], SWITCH_X + 2.1, VDD_BUS[1])
    half.stack("Metal2", "Metal4", VDD_DROP + 0.5, VDD_AXIS, MP_X, VDD_BUS[0] - 0.3)

    # storage capacitor, bottom plate down to the ring on VSS
    half.place(cells["cap"], CAP_X, CAP_Y)
    half.box("Metal5", 20.0, TOP_RING, 35.0, CAP_Y)
    half.via("Metal1", "Metal5", 20.0, TOP_RING, 35.0, TOP_RING + RING)

    # n-well ring side on VDD, between the NMOS and the MP well, and the NMOS ring's side
    half.tie(N_RING[0], RING + 0.9, N_RING[0] + 0.8, N_RING[1], well=True)
    half.tie(NMOS_RING - RING, RING, NMOS_RING, 12.0)


def draw():
    canvas = Canvas("bridge")
    cells = {
        "mn": canvas.pcell("nmosHV", w="4u", l="0.6u", ng=1),
        "mp": canvas.pcell("pmosHV", w="200u", l="0.5u", ng=20),
        "switch": canvas.pcell("pmosHV", w="4u", l="0.5u", ng=2),
        "well_tap": canvas.pcell("ntap1", w="1u", l="2u"),
        "cap": canvas.pcell("cmim", w="58u", l="58u"),
    }
    rf1, rf2 = Half(canvas, -1), Half(canvas, 1)
    draw_half(rf1, cells)
    draw_half(rf2, cells)

    # NMOS source straps down to the ring
    source = (MN_X + 0.07, RING, MN_X + 0.23, MN_Y)
    rf1.box("Metal1", *source)  # MN1
    rf2.box("Metal1", *source)  # MN2

    # gate crossing: MN1's gate to RF2 on Metal1, MN2's to RF1 on Metal2, the same path mirrored
    gate = MN_X + 0.64
    landing = 4.5
    for half, metal in ((rf1, "Metal1"), (rf2, "Metal2")):
        half.box(metal, gate - 0.15, MN_Y + MN_W + 0.3, gate + 0.15, CROSSING + 0.15)
        half.box(metal, -landing - 0.15, CROSSING - 0.15, gate + 0.15, CROSSING + 0.15)
        half.box(metal, -landing - 0.15, 5.6, -landing + 0.15, CROSSING + 0.15)
        half.via(metal, "Metal3", -landing - 0.6, 5.2, -landing + 0.6, 6.2)
        half.box("Metal2", -landing - 0.6, 5.2, -landing + 0.6, 6.2)
    rf2.via("Metal1", "Metal2", gate - 0.15, MN_Y + MN_W + 0.25, gate + 0.15, MN_Y + MN_W + 0.55)

    # guard rings: VSS around the whole bridge and the NMOS pair, VDD n-well between the NMOS
    # and the MP wells, open towards the outer ring
    tap_ring(canvas, -EDGE, 0, EDGE, TOP_RING + RING)
    tap_strip(canvas, -NMOS_RING, 12.0, NMOS_RING, 12.0 + RING)
    n_top = N_RING[0] + 0.8
    tap_strip(canvas, -n_top, N_RING[1], n_top, N_RING[1] + 0.8, well=True)
    canvas.via("Metal1", "Metal2", -1.5, N_RING[1], 1.5, N_RING[1] + 0.8)
    canvas.box("Metal2", -1.5, N_RING[1], 1.5, VDD_BUS[0])

    # VDD drop on the axis, up to the capacitors' top plates
    stack(canvas, "Metal2", "TopMetal1", -VDD_DROP, VDD_AXIS, VDD_DROP, VDD_BUS[1])
    canvas.box("TopMetal1", -4.0, VDD_AXIS, 4.0, CAP_Y + 20.0)

    # ports
    canvas.label("Metal3", "RF1", -EDGE + 0.5, 6.0)
    canvas.label("Metal3", "RF2", EDGE - 0.5, 6.0)
    canvas.label("TopMetal1", "VDD", 0, CAP_Y + 10.0)
    canvas.label("Metal1", "VSS", 0, RING / 2)
    return canvas
