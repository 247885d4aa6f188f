# RC-triggered rail clamp: clamp and gate MIM at the bottom, the trigger chain in two rows above
from common import Canvas, Transistor, filled_stack

# Metal3 channel between the NMOS row and the PMOS row, lowest track first
TRACKS = ["gate", "rc", "trig", "timer", "hold", "VSS", "VDD", "top", "stack1", "stack2"]
PITCH = 0.9

RAIL = 2.5
CLAMP_Y = 4.0
LOWER_RAIL_Y = 30.5
LOWER_Y = 33.5
CHANNEL_Y = 54.0
UPPER_Y = 64.5
UPPER_RAIL_Y = 76.5
CAP_X = 73.0
RIGHT = 108.0


class Wiring:
    """Metal2 drops to the Metal3 tracks, checked against each other for spacing."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = {net: CHANNEL_Y + index * PITCH for index, net in enumerate(TRACKS)}
        self.reach = {net: [] for net in TRACKS}
        self.metal2 = []

    def metal(self, net, x1, y1, x2, y2):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.canvas.box("Metal2", *box)
        self.metal2.append((net, box))

    def drop(self, net, x, y, from_metal1=True):
        """Metal2 from (x, y) to the net's track, with a via at both ends."""
        track = self.tracks[net]
        if any(0 < abs(x - other) < 0.5 for other in self.reach[net]):
            raise RuntimeError(f"two drops of {net} land {x} and nearby on one track; their vias would merge")
        if from_metal1:
            self.canvas.via("Metal1", "Metal2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        self.metal(net, x - 0.15, y, x + 0.15, track)
        self.canvas.via("Metal2", "Metal3", x - 0.15, track - 0.2, x + 0.15, track + 0.2)
        self.reach[net].append(x)

    def strap(self, net, strips, y):
        """Via on each strip at height y, joined on Metal2."""
        for strip in strips:
            middle = (strip[0] + strip[2]) / 2
            self.canvas.via("Metal1", "Metal2", middle - 0.15, y - 0.2, middle + 0.15, y + 0.2)
        self.metal(net, strips[0][0] - 0.07, y - 0.2, strips[-1][2] + 0.07, y + 0.2)

    def finish(self):
        for net, xs in self.reach.items():
            if xs:
                y = self.tracks[net]
                self.canvas.box("Metal3", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        for index, (net, box) in enumerate(self.metal2):
            for other, second in self.metal2[index + 1:]:
                if net == other:
                    continue
                apart = max(second[0] - box[2], box[0] - second[2], second[1] - box[3], box[1] - second[3])
                if apart < 0.22:
                    raise RuntimeError(f"Metal2 of {net} and {other} too close at {box} and {second}")


def gate_tab(canvas, device):
    """Metal1 from the gate strap out past the left strip; returns the point for a drop."""
    left, bottom, _, top = device.gate
    canvas.box("Metal1", left - 1.5, bottom, left, top)
    return left - 1.2, (bottom + top) / 2


def middle_of(device):
    return (device.active[1] + device.active[3]) / 2


def to_height(canvas, strips, y):
    for strip in strips:
        canvas.box("Metal1", strip[0], min(strip[1], y), strip[2], max(strip[3], y))


def device_row(canvas, wiring, kind, devices, cursor, y, gate_side, rail_y):
    """Places devices left to right from cursor, 3 um apart, sources strapped to the rail at
    rail_y, drains strapped across their middle and dropped to their net; returns the cursor
    past the last device."""
    for _, drain, gate_net, size in devices:
        device = Transistor(canvas, kind, cursor, y, gate_side=gate_side, **size)
        to_height(canvas, device.sources, rail_y)
        middle = middle_of(device)
        wiring.strap(drain, device.drains, middle)
        last = device.drains[-1]
        wiring.drop(drain, (last[0] + last[2]) / 2, middle, from_metal1=False)
        wiring.drop(gate_net, *gate_tab(canvas, device))
        cursor = device.active[2] + 3.0
    return cursor


def draw():
    canvas = Canvas("railclamp")
    wiring = Wiring(canvas)

    # substrate: bottom rail, rail under the NMOS row, sides
    canvas.place(canvas.pcell("ptap1", w=f"{RIGHT - 1.5:.2f}u", l=f"{RAIL}u"), 1.5, 0)
    canvas.place(canvas.pcell("ptap1", w=f"{RIGHT - 1.5:.2f}u", l="1.5u"), 1.5, LOWER_RAIL_Y)
    vss_top = wiring.tracks["VSS"] + 0.5
    for x in (0.0, RIGHT + 0.5):
        canvas.place(canvas.pcell("ptap1", w="1u", l=f"{vss_top:.2f}u"), x, 0)
    canvas.box("Metal1", 0, 0, RIGHT + 1.5, RAIL)
    canvas.box("Metal2", 0, 0, RIGHT + 1.5, RAIL)
    canvas.via("Metal1", "Metal2", 1.5, 0.2, RIGHT, RAIL - 0.2)
    canvas.box("Metal1", 0, LOWER_RAIL_Y, RIGHT + 1.5, LOWER_RAIL_Y + 1.5)
    canvas.box("Metal1", 0, 0, 1, vss_top)
    canvas.box("Metal1", RIGHT + 0.5, 0, RIGHT + 1.5, LOWER_RAIL_Y + 1.5)
    track = wiring.tracks["VSS"]
    filled_stack(canvas, "Metal1", "Metal3", 0.05, track - 0.25, 0.95, track + 0.25)
    wiring.reach["VSS"].append(0.5)

    # clamp, sources down into the rail, drains on a Metal2 and Metal3 bus (VDD)
    clamp = Transistor(canvas, "nmosHV", 2.5, CLAMP_Y, gate_side="top", w="2000u", l="0.45u", ng=80)
    to_height(canvas, clamp.sources, RAIL - 0.5)
    bus_bottom, bus_top = CLAMP_Y + 13.0, CLAMP_Y + 24.0
    for strip in clamp.drains:
        middle = (strip[0] + strip[2]) / 2
        canvas.via("Metal1", "Metal2", middle - 0.15, bus_bottom, middle + 0.15, bus_top)
    canvas.box("Metal2", clamp.active[0], bus_bottom, clamp.active[2], bus_top)
    canvas.via("Metal2", "Metal3", clamp.active[0], bus_bottom, clamp.active[2], bus_top)
    canvas.box("Metal3", clamp.active[0], bus_bottom, RIGHT - 1.0, bus_top)

    # gate coupling MIM, top plate on VDD, bottom plate on the clamp gate
    cap = canvas.pcell("cmim", w="28u", l="28u")
    canvas.place(cap, CAP_X, 1.0)
    canvas.box("TopMetal1", CAP_X + 27.0, bus_bottom, RIGHT - 1.0, bus_top)
    filled_stack(canvas, "Metal3", "TopMetal1", CAP_X + 30.0, bus_bottom + 1.0, RIGHT - 1.0, bus_top - 1.0)
    gate = clamp.gate
    canvas.box("Metal1", gate[2], gate[1], CAP_X - 1.0, gate[3] + 0.3)
    filled_stack(canvas, "Metal1", "Metal5", CAP_X - 2.5, gate[1] - 0.3, CAP_X - 1.0, gate[3] + 0.3)
    canvas.box("Metal5", CAP_X - 2.5, gate[1] - 0.3, CAP_X, gate[3] + 0.3)

    # clamp gate up to the channel on Metal3
    x = gate[0] + 0.5
    filled_stack(canvas, "Metal1", "Metal3", x - 0.2, gate[1] - 0.2, x + 0.2, gate[3] + 0.2)
    canvas.box("Metal3", x - 0.2, gate[1], x + 0.2, wiring.tracks["gate"])
    wiring.reach["gate"].append(x)

    # NMOS row: detector capacitor, trigger load, timer discharge, keeper inverter, gate driver
    cursor = 4.5
    detector = Transistor(canvas, "nmosHV", cursor, LOWER_Y, gate_side="top", w="15u", l="15u", ng=1)
    to_height(canvas, detector.strips, LOWER_RAIL_Y + 1.0)
    wiring.drop("rc", *gate_tab(canvas, detector))
    cursor = detector.active[2] + 2.5

    load = canvas.pcell("rhigh", w="0.5u", l="18.4u", b=0)
    canvas.place(load, cursor, LOWER_Y)
    canvas.box("Metal1", cursor + 0.02, LOWER_RAIL_Y + 1.0, cursor + 0.48, LOWER_Y - 0.15)
    canvas.box("Metal1", cursor + 0.02, LOWER_Y + 18.55, cursor + 0.48, LOWER_Y + 19.0)
    wiring.drop("trig", cursor + 0.25, LOWER_Y + 18.8)
    cursor += 3.0

    nmos_row = [
        ("xf", "timer", "trig", dict(w="20u", l="0.45u", ng=4)),
        ("xhn", "hold", "timer", dict(w="0.5u", l="0.45u", ng=1)),
        ("xgn", "gate", "timer", dict(w="20u", l="0.45u", ng=4)),
    ]
    cursor = device_row(canvas, wiring, "nmosHV", nmos_row, cursor, LOWER_Y, "top", LOWER_RAIL_Y + 1.0)

    holddown = canvas.pcell("rppd", w="2u", l="3.85u", b=0)
    canvas.place(holddown, cursor, LOWER_Y)
    canvas.box("Metal1", cursor + 0.02, LOWER_RAIL_Y + 1.0, cursor + 1.98, LOWER_Y - 0.13)
    wiring.drop("gate", cursor + 1.0, LOWER_Y + 4.13)

    # diode stack beside the NMOS row, each PMOS in a well of its own tied to its source
    cursor += 9.0
    stack_y = LOWER_Y + 3.0
    for source, diode in (("top", "stack1"), ("stack1", "stack2"), ("stack2", "trig")):
        device = Transistor(canvas, "pmosHV", cursor, stack_y, gate_side="top", w="8u", l="0.5u", ng=2)
        left, bottom, right, top = device.active
        to_height(canvas, device.drains, device.gate[1])
        to_height(canvas, device.sources, bottom - 0.7)
        canvas.box("Metal1", left, bottom - 0.7, right, bottom - 0.4)
        canvas.place(canvas.pcell("ntap1", w=f"{right - left:.2f}u", l="1u"), left, bottom - 2.3)
        canvas.box("Metal1", left + 0.08, bottom - 2.2, right - 0.08, bottom - 0.4)
        canvas.box("NWell", left - 0.62, bottom - 2.54, right + 0.62, top + 0.62)
        first = device.sources[0]
        wiring.drop(source, (first[0] + first[2]) / 2, bottom - 0.55)
        wiring.drop(diode, *gate_tab(canvas, device))
        cursor = right + 5.0

    # PMOS row: detector resistor, out of every well, turned to lie along the channel
    detector_resistor = canvas.pcell("rppd", w="0.5u", l="36u", b=3)
    canvas.place(detector_resistor, 5.5, UPPER_Y + 2.5, rotation=3)
    wiring.drop("rc", 5.5 - 0.3, UPPER_Y + 2.5 - 2.29)
    canvas.box("Metal1", 3.4, UPPER_Y + 2.5 - 0.48, 5.5 - 0.13, UPPER_Y + 2.5 - 0.02)
    canvas.box("Metal1", 3.4, UPPER_Y + 0.2, 3.86, UPPER_Y + 2.5 - 0.02)
    wiring.drop("VDD", 3.63, UPPER_Y + 0.4)

    # PMOS on VDD in one well with the VDD rail
    well_left = 43.0
    cursor = well_left + 2.5
    pmos_row = [
        ("xp1", "top", "rc", dict(w="8u", l="0.4u", ng=2)),
        ("xtw", "timer", "VSS", dict(w="0.5u", l="20u", ng=1)),
        ("xts", "timer", "hold", dict(w="1u", l="2u", ng=1)),
        ("xhp", "hold", "timer", dict(w="1u", l="0.4u", ng=1)),
        ("xgp", "gate", "timer", dict(w="200u", l="0.4u", ng=20)),
    ]
    cursor = device_row(canvas, wiring, "pmosHV", pmos_row, cursor, UPPER_Y, "bottom", UPPER_RAIL_Y + 0.5)
    well_right = cursor - 2.0
    canvas.place(canvas.pcell("ntap1", w=f"{well_right - well_left - 1.0:.2f}u", l="1u"), well_left + 0.5, UPPER_RAIL_Y)
    canvas.box("Metal1", well_left, UPPER_RAIL_Y, well_right, UPPER_RAIL_Y + 1.0)
    canvas.box("NWell", well_left, UPPER_Y - 0.8, well_right, UPPER_RAIL_Y + 1.24)

    # VDD from the rail down to the clamp bus, on Metal4 across the channel
    strap = (well_left + 0.5, well_left + 2.5)
    canvas.box("Metal4", strap[0], bus_bottom, strap[1], UPPER_RAIL_Y + 1.0)
    canvas.via("Metal3", "Metal4", strap[0], bus_bottom + 0.5, strap[1], bus_top - 0.5)
    filled_stack(canvas, "Metal1", "Metal4", strap[0], UPPER_RAIL_Y, strap[1], UPPER_RAIL_Y + 1.0)
    track = wiring.tracks["VDD"]
    canvas.via("Metal3", "Metal4", strap[0], track - 0.2, strap[1], track + 0.2)
    wiring.reach["VDD"].append(strap[0] + 1.0)

    wiring.finish()

    # ports
    canvas.label("Metal3", "VDD", 10.0, (bus_bottom + bus_top) / 2)
    canvas.label("Metal2", "VSS", 10.0, RAIL / 2)
    return canvas
