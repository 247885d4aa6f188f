# Pin clamp pair: off hv NMOS from the pin down to VSS, dpantenna from the pin up to VDD
from common import Canvas, tap_ring, tap_strip

CONT = 0.16
RING = 1.0

WIDTH, HEIGHT = 8.4, 17.0

# down clamp, Activ origin
NMOS_X, NMOS_Y = 3.07, 2.3
NMOS_W = 5.0

# up diode in its own well, with the VDD tie beside it
DIODE_X, DIODE_Y = 2.4, 12.0
WELL = (1.8, 10.8, 6.6, 15.2)
TIE_X = 5.0

SEPARATOR = 9.0


def draw():
    canvas = Canvas("pinclamp")
    nmos = canvas.pcell("nmosHV", w="10u", l="0.6u", ng=2)
    diode = canvas.pcell("dpantenna", w="2u", l="2u")
    tie = canvas.pcell("ntap1", w="1u", l="2u")

    # guard ring on VSS, with a tie row between the NMOS and the diode well
    tap_ring(canvas, 0, 0, WIDTH, HEIGHT)
    tap_strip(canvas, RING, SEPARATOR, WIDTH - RING, SEPARATOR + RING)

    # down clamp: gates and outer (source) strips join VSS below, middle (pin) strip goes up
    canvas.place(nmos, NMOS_X, NMOS_Y)
    canvas.box("ThickGateOx", NMOS_X - 0.27, NMOS_Y - 0.9, NMOS_X + 2.53, NMOS_Y + NMOS_W + 0.52)
    canvas.box("GatPoly", NMOS_X + 0.34, NMOS_Y - 0.62, NMOS_X + 1.92, NMOS_Y - 0.18)
    for x in (NMOS_X + 0.64, NMOS_X + 1.62):
        canvas.box("Cont", x - CONT / 2, NMOS_Y - 0.48, x + CONT / 2, NMOS_Y - 0.32)
    canvas.box("Metal1", NMOS_X, RING, NMOS_X + 2.26, NMOS_Y - 0.27)
    for x in (NMOS_X + 0.07, NMOS_X + 2.03):
        canvas.box("Metal1", x, NMOS_Y - 0.4, x + 0.16, NMOS_Y)
    pin = NMOS_X + 1.13
    canvas.via("Metal1", "Metal3", pin - 0.15, NMOS_Y + 0.1, pin + 0.15, NMOS_Y + NMOS_W - 0.1)

    # up diode; the anode's Metal1 is widened past its contacts (M1.c1)
    canvas.place(diode, DIODE_X, DIODE_Y)
    canvas.box("Metal1", DIODE_X + 0.15, DIODE_Y + 0.15, DIODE_X + 1.85, DIODE_Y + 1.85)
    canvas.via("Metal1", "Metal3", DIODE_X + 0.15, DIODE_Y + 0.15, DIODE_X + 1.85, DIODE_Y + 1.85)
    canvas.place(tie, TIE_X, DIODE_Y)
    canvas.box("NWell", *WELL)
    canvas.via("Metal1", "Metal2", TIE_X + 0.08, DIODE_Y + 0.1, TIE_X + 0.92, DIODE_Y + 1.9)

    # pin bar from the NMOS drain to the anode
    canvas.box("Metal3", pin - 1.2, NMOS_Y, DIODE_X + 2.0, DIODE_Y + 2.0)

    # ports
    canvas.label("Metal3", "RF", pin, NMOS_Y + NMOS_W / 2)
    canvas.label("Metal2", "VDD", TIE_X + 0.5, DIODE_Y + 1.0)
    canvas.label("Metal1", "VSS", WIDTH / 2, RING / 2)
    return canvas
