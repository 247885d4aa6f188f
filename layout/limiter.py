# Shunt limiter: the rhigh divider as a row of interleaved bars, the hv NMOS shunt above it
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


def strip_via(canvas, strip, y):
    x = (strip[0] + strip[2]) / 2
    canvas.via("Metal1", "Metal2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)


def draw():
    canvas = Canvas("limiter")

    # divider bars
    bar = canvas.pcell("rhigh", w=f"{WIDTH}u", l=f"{LENGTH}u", b=0)
    ends = {"upper": {}, "lower": {}}
    for index, (_, upper, lower) in enumerate(DIVIDER):
        x = index * PITCH
        canvas.place(bar, x, 0)
        ends["upper"].setdefault(upper, []).append(x + WIDTH / 2)
        ends["lower"].setdefault(lower, []).append(x + WIDTH / 2)
    row_right = (len(DIVIDER) - 1) * PITCH + WIDTH

    # the shunt sits above the row, so VDD and gate always get an upper track
    # VSS runs nearest the bars and gate furthest, next to the shunt's gate strap.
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
    spine_x = row_right + 1.0
    for net in upper_nets:
        if net != "VSS" and ("lower", net) in tracks:
            spines[net] = spine_x
            spine_x += TRACK
    for net, x in spines.items():
        low, high = tracks[("lower", net)], tracks[("upper", net)]
        canvas.box("Metal3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        for y in (low, high):
            canvas.via("Metal2", "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # shunt centred over the row, gates towards the tracks
    top_track = tracks[("upper", "gate")]
    shunt_x = round((row_right - 3.62) / 2, 2)
    shunt_y = top_track + 0.2 + 0.5 + Transistor.STRAP + 0.18
    shunt = Transistor(canvas, "nmosHV", shunt_x, shunt_y, w="16u", l="0.45u", ng=4)

    gate_left = shunt.gate[0] + 0.83
    canvas.box("Metal1", gate_left, top_track - 0.2, gate_left + 0.45, shunt.gate[3])
    canvas.via("Metal1", "Metal2", gate_left, top_track - 0.2, gate_left + 0.45, top_track + 0.2)

    drain_y = (shunt.active[1] + shunt.active[3]) / 2
    for strip in shunt.drains:
        strip_via(canvas, strip, drain_y)
    drain_left, drain_right = shunt.drains[0][0] - 0.07, shunt.drains[-1][2] + 0.07
    canvas.box("Metal2", drain_left, drain_y - 0.2, drain_right, drain_y + 0.2)
    jumper = shunt.drains[-1][0] - 0.07
    vdd_track = tracks[("upper", "VDD")]
    canvas.box("Metal3", jumper, vdd_track - 0.2, jumper + 0.3, drain_y + 0.2)
    canvas.via("Metal2", "Metal3", jumper, drain_y - 0.2, jumper + 0.3, drain_y + 0.2)
    canvas.via("Metal2", "Metal3", jumper, vdd_track - 0.2, jumper + 0.3, vdd_track + 0.2)
    extra = {("upper", "VDD"): [jumper + 0.15], ("upper", "gate"): [gate_left + 0.23]}

    # substrate ring, on VSS
    ring_left = -3.0
    ring_right = max(spine_x, row_right + 1.0) + 1.0
    ring_bottom = tracks[("lower", lower_nets[-1])] - 1.7
    ring_top = shunt.active[3] + 1.5
    for x in (ring_left, ring_right):
        canvas.place(canvas.pcell("ptap1", w="1u", l=f"{ring_top + 1 - ring_bottom:.2f}u"), x, ring_bottom)
    span = f"{ring_right - ring_left - 2.0:.2f}u"
    for y in (ring_bottom, ring_top):
        canvas.place(canvas.pcell("ptap1", w=span, l="1u"), ring_left + 1.5, y)
    canvas.box("Metal1", ring_left, ring_bottom, ring_left + 1, ring_top + 1)
    canvas.box("Metal1", ring_right, ring_bottom, ring_right + 1, ring_top + 1)
    canvas.box("Metal1", ring_left, ring_bottom, ring_right + 1, ring_bottom + 1)
    canvas.box("Metal1", ring_left, ring_top, ring_right + 1, ring_top + 1)

    # shunt sources straight up into the ring
    for strip in shunt.sources:
        canvas.box("Metal1", strip[0], strip[3], strip[2], ring_top + 0.5)

    # tracks, VSS ones reaching the ring on both sides
    for (side, net), y in tracks.items():
        if net == "VSS":
            canvas.box("Metal2", ring_left, y - 0.2, ring_right + 1, y + 0.2)
            canvas.via("Metal1", "Metal2", ring_left + 0.1, y - 0.2, ring_left + 0.9, y + 0.2)
            canvas.via("Metal1", "Metal2", ring_right + 0.1, y - 0.2, ring_right + 0.9, y + 0.2)
            continue
        xs = ends[side][net] + extra.get((side, net), []) + ([spines[net]] if net in spines else [])
        canvas.box("Metal2", min(xs) - 0.23, y - 0.2, max(xs) + 0.23, y + 0.2)

    # ports
    canvas.label("Metal2", "VDD", jumper + 0.15, vdd_track)
    canvas.label("Metal1", "VSS", ring_left + 0.5, ring_top + 0.5)
    return canvas
