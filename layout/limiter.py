# Shunt limiter: the rhigh divider and the hv NMOS shunt as cells of their own, stacked in limiter
from common import Canvas, Transistor

# divider bars left to right, with the nets on their upper and lower ends
# The four xtop segments sit above the tap (gate) and xbottom1 below it, in the middle of the row.
DIVIDER = [
    ("dummy", "VSS", "VSS"),
    ("xtop1", "VDD", "top1"),
    ("xtop2", "top2", "top1"),
    ("xbottom1", "gate", "VSS"),
    ("xtop3", "top2", "top3"),
    ("xtop4", "gate", "top3"),
    ("dummy", "VSS", "VSS"),
]

LENGTH = 200.0
WIDTH = 0.5
PITCH = 1.5
TRACK = 0.9
PAD = 0.28

ROW_RIGHT = (len(DIVIDER) - 1) * PITCH + WIDTH
RING_LEFT = -3.0
SHUNT_X = round((ROW_RIGHT - 3.62) / 2, 2)
SHUNT_Y = 2.6
SHUNT_RING_RIGHT = ROW_RIGHT + 2.0
GAP = 0.6


def strip_via(canvas, strip, y):
    x = (strip[0] + strip[2]) / 2
    canvas.via("Metal1", "Metal2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)


def tap_ring(canvas, left, bottom, right, top):
    """ptap ring of 1 um on VSS from (left, bottom) to (right + 1, top + 1)."""
    height = f"{top + 1 - bottom:.2f}u"
    for x in (left, right):
        canvas.place(canvas.pcell("ptap1", w="1u", l=height), x, bottom)
    span = f"{right - left - 2.0:.2f}u"
    for y in (bottom, top):
        canvas.place(canvas.pcell("ptap1", w=span, l="1u"), left + 1.5, y)
    canvas.box("Metal1", left, bottom, left + 1, top + 1)
    canvas.box("Metal1", right, bottom, right + 1, top + 1)
    canvas.box("Metal1", left, bottom, right + 1, bottom + 1)
    canvas.box("Metal1", left, top, right + 1, top + 1)


def draw_shunt(layout):
    canvas = Canvas("limiter_shunt", layout)
    shunt = Transistor(canvas, "nmosHV", SHUNT_X, SHUNT_Y, w="16u", l="0.45u", ng=4)
    ring_top = shunt.active[3] + 1.5
    tap_ring(canvas, RING_LEFT, 0, SHUNT_RING_RIGHT, ring_top)

    # gate pad on Metal2 below the strap, where the divider's gate track comes up
    gate_x = shunt.gate[0] + 1.05
    pad_y = 1.6
    canvas.box("Metal1", gate_x - 0.23, pad_y - 0.2, gate_x + 0.23, shunt.gate[3])
    canvas.via("Metal1", "Metal2", gate_x - 0.23, pad_y - 0.2, gate_x + 0.23, pad_y + 0.2)
    canvas.box("Metal2", gate_x - 0.23, pad_y - 0.2, gate_x + 0.23, pad_y + 0.2)

    # drains strapped on Metal2, sources straight up into the ring
    drain_y = (shunt.active[1] + shunt.active[3]) / 2
    for strip in shunt.drains:
        strip_via(canvas, strip, drain_y)
    canvas.box("Metal2", shunt.drains[0][0] - 0.07, drain_y - 0.2, shunt.drains[-1][2] + 0.07, drain_y + 0.2)
    for strip in shunt.sources:
        canvas.box("Metal1", strip[0], strip[3], strip[2], ring_top + 0.5)
    vdd_x = shunt.drains[-1][0] + 0.08

    canvas.label("Metal2", "VDD", vdd_x, drain_y)
    canvas.label("Metal2", "gate", gate_x, pad_y)
    canvas.label("Metal1", "VSS", RING_LEFT + 0.5, ring_top + 0.5)
    ports = {"gate": (gate_x, pad_y), "VDD": (vdd_x, drain_y)}
    return canvas, ports


def draw_divider(layout, reach):
    """The bars and their tracks. The VDD and gate tracks reach out to the x of the shunt's ports."""
    canvas = Canvas("limiter_divider", layout)

    # divider bars
    bar = canvas.pcell("rhigh", w=f"{WIDTH}u", l=f"{LENGTH}u", b=0)
    ends = {"upper": {}, "lower": {}}
    for index, (_, upper, lower) in enumerate(DIVIDER):
        x = index * PITCH
        canvas.place(bar, x, 0)
        ends["upper"].setdefault(upper, []).append(x + WIDTH / 2)
        ends["lower"].setdefault(lower, []).append(x + WIDTH / 2)

    # VDD and gate always get an upper track, towards the shunt
    # VSS runs nearest the bars and gate furthest.
    for net in ("VDD", "gate"):
        ends["upper"].setdefault(net, [])
    rank = {"VSS": 0, "VDD": 2, "gate": 3}
    upper_nets = sorted(ends["upper"], key=lambda net: (rank.get(net, 1), net))
    lower_nets = sorted(ends["lower"], key=lambda net: (rank.get(net, 1), net))

    # one Metal2 track a net at each end, with Metal1 stubs from the bar heads
    tracks = {}
    for side, nets, head, step in (("upper", upper_nets, LENGTH + PAD, 1), ("lower", lower_nets, -PAD, -1)):
        for order, net in enumerate(nets):
            y = head + step * (0.9 + order * TRACK)
            tracks[(side, net)] = y
            for x in ends[side][net]:
                canvas.box("Metal1", x - 0.23, head - 0.13 * step, x + 0.23, y + 0.2 * step)
                canvas.via("Metal1", "Metal2", x - 0.23, y - 0.2, x + 0.23, y + 0.2)

    # nets with ends on both sides join on Metal3 spines right of the row
    spines = {}
    spine_x = ROW_RIGHT + 1.0
    for net in upper_nets:
        if net != "VSS" and ("lower", net) in tracks:
            spines[net] = spine_x
            spine_x += TRACK
    for net, x in spines.items():
        low, high = tracks[("lower", net)], tracks[("upper", net)]
        canvas.box("Metal3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        for y in (low, high):
            canvas.via("Metal2", "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # substrate ring, on VSS
    ring_right = max(spine_x, ROW_RIGHT + 1.0) + 1.0
    ring_bottom = tracks[("lower", lower_nets[-1])] - 1.7
    ring_top = tracks[("upper", "gate")] + 1.2
    tap_ring(canvas, RING_LEFT, ring_bottom, ring_right, ring_top)

    # tracks, VSS ones reaching the ring on both sides
    for (side, net), y in tracks.items():
        if net == "VSS":
            canvas.box("Metal2", RING_LEFT, y - 0.2, ring_right + 1, y + 0.2)
            canvas.via("Metal1", "Metal2", RING_LEFT + 0.1, y - 0.2, RING_LEFT + 0.9, y + 0.2)
            canvas.via("Metal1", "Metal2", ring_right + 0.1, y - 0.2, ring_right + 0.9, y + 0.2)
            continue
        xs = ends[side][net] + ([reach[net]] if side == "upper" and net in reach else [])
        xs += [spines[net]] if net in spines else []
        canvas.box("Metal2", min(xs) - 0.23, y - 0.2, max(xs) + 0.23, y + 0.2)

    canvas.label("Metal2", "VDD", reach["VDD"], tracks[("upper", "VDD")])
    canvas.label("Metal2", "gate", reach["gate"], tracks[("upper", "gate")])
    canvas.label("Metal1", "VSS", RING_LEFT + 0.5, ring_top + 0.5)
    ports = {"VDD": tracks[("upper", "VDD")], "gate": tracks[("upper", "gate")]}
    return canvas, ports, ring_top


def draw():
    top = Canvas("limiter")
    shunt, shunt_ports = draw_shunt(top.layout)
    reach = {net: x for net, (x, _) in shunt_ports.items()}
    divider, divider_ports, divider_top = draw_divider(top.layout, reach)

    # shunt stacked over the divider, rings apart by GAP
    shunt_y = divider_top + 1.0 + GAP
    top.place(divider.cell, 0, 0)
    top.place(shunt.cell, 0, shunt_y)

    # VSS: Metal1 across the gap at both ring sides
    right = SHUNT_RING_RIGHT
    top.box("Metal1", RING_LEFT, divider_top, RING_LEFT + 1, shunt_y + 1)
    top.box("Metal1", right, divider_top, right + 1, shunt_y + 1)

    # gate: Metal2 straight up from the divider's track to the shunt's pad
    gate_x, pad_y = shunt_ports["gate"]
    gate_y = divider_ports["gate"]
    top.box("Metal2", gate_x - 0.23, gate_y - 0.2, gate_x + 0.23, shunt_y + pad_y + 0.2)

    # VDD: Metal3 from the divider's track over the gate strap to the drain strap
    vdd_x, drain_y = shunt_ports["VDD"]
    vdd_y = divider_ports["VDD"]
    drain_y += shunt_y
    top.box("Metal3", vdd_x - 0.15, vdd_y - 0.2, vdd_x + 0.15, drain_y + 0.2)
    for y in (vdd_y, drain_y):
        top.via("Metal2", "Metal3", vdd_x - 0.15, y - 0.2, vdd_x + 0.15, y + 0.2)

    # ports
    top.label("Metal2", "VDD", vdd_x, vdd_y)
    top.label("Metal1", "VSS", RING_LEFT + 0.5, shunt_y + 0.5)
    return [divider, shunt, top]
