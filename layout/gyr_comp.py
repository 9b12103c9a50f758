"""Draw gyr_comp from the SG13G2 PCells into build/gds/gyr_comp.gds."""

import os
import sys

from wiring import Drawing, mos, resistor, tap

# Same pitch as gyr_preamp: 55 um high, vss at y = 0 and vdd at the top.
WIDTH = 570.0
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NMOS_Y = 2.5
PMOS_Y = 4.5

draw = Drawing("gyr_comp")

# Metal4 tracks at 1.1 um pitch, the fast-path nodes lowest so that their
# Metal3 drops stay short, and t between quiet neighbours
nets = ("x", "pb", "t", "q", "r0", "r", "p", "pa", "pa2", "bp", "bpn", "isink", "s3", "s3r", "g3", "tmid",
        "tail", "d1", "d2", "d3", "c1", "fl", "vg", "cl", "cd", "y", "dl", "z", "pre", "icomp", "vcon")
for index, net in enumerate(nets):
    draw.track(net, 16.6 + 1.1 * index)
draw.track("vss", 1.0, 2.0)
draw.track("vdd", 53.75, 2.5)


def row(x, devices):
    """Devices side by side from x, one diffusion each; returns the next free x."""
    for kind, w, l, ng, d, g, s in devices:
        pins = mos(draw, kind, x, NMOS_Y if kind == "nmos" else PMOS_Y, w, l, ng, d=d, g=g, s=s)
        x = pins["d"][0] + 1.55
    return x


def well(x1, x2):
    """NWell on vdd under PMOS from x1 to x2, its ntap along the bottom."""
    tap(draw, "ntap1", x1 + 0.4, 2.4, x2 - x1 - 0.8, "vdd", x1 + 1.0)
    draw.rect("NWell", x1, 2.0, x2, 9.4)


# dummies with every terminal on their bulk rail
PAIR_DUMMY = ("nmos", 2, 2, 1, "vss", "vss", "vss")
FOLLOWER_DUMMY = ("nmos", 4, 2, 1, "vss", "vss", "vss")
MIRROR_DUMMY = ("nmos", 1, 4, 1, "vss", "vss", "vss")
PMOS_MIRROR_DUMMY = ("pmos", 1, 4, 1, "vdd", "vdd", "vdd")

# substrate rail along the bottom, tied to vss clear of the device pins
for start, tie in zip(range(0, int(WIDTH), 110), (55.0, 148.5, 230.0, 385.0, 475.3, 563.5)):
    length = min(110.0, WIDTH - 1.0 - start)
    draw.place("ptap1", {"w": f"{length:g}u", "l": "1u"}, start + 0.5, 0.3)
    draw.via(tie, 0.8, "Metal1", "Metal3", columns=2)
    draw.drop("vss", tie, 0.8)

# leakage sink beside its replica, C1 floor follower beside its replica
x = row(3.0, [("nmos", 2, 8, 1, "isink", "c1", "s3"),
              ("nmos", 2, 8, 1, "g3", "g3", "s3r"),
              ("nmos", 2, 2, 1, "fl", "vg", "c1"),
              ("nmos", 2, 2, 1, "vg", "vg", "g3")])

# C1 floor enable and limit, C1 discharge
x = row(x + 1.0, [("nmos", 0.5, 2, 1, "y", "y", "vss"),
                  ("nmos", 10, 2, 10, "cd", "y", "cl"),
                  ("nmos", 4, 2, 4, "cl", "icomp", "vss")])
x = row(x + 1.0, [("nmos", 0.8, 2, 1, "z", "icomp", "vss"),
                  ("nmos", 0.3, 4, 1, "c1", "z", "dl"),
                  ("nmos", 5, 2, 5, "dl", "icomp", "vss")])

# bias reference
x = row(x + 1.0, [("nmos", 10, 2, 10, "icomp", "icomp", "vss"),
                  ("nmos", 5, 2, 5, "pb", "icomp", "vss")])

# PMOS well: bias diode, floor and the fast-pair tail
well_left = x + 1.5
x = row(well_left + 2.5, [("pmos", 10, 1, 5, "pb", "pb", "vdd"),
                          ("pmos", 2.4, 1, 1, "cd", "pb", "vdd"),
                          ("pmos", 1, 1, 1, "cd", "cd", "vdd"),
                          ("pmos", 8, 1, 4, "fl", "cd", "vdd"),
                          ("pmos", 0.8, 1, 1, "vg", "pb", "vdd"),
                          ("pmos", 80, 1, 40, "p", "pb", "vdd")])
well(well_left, x + 0.5)

# Matched followers with their sinks, then the discharge comparator and the
# fast pair in a well of their own, right before the rectifier. This keeps
# t and x short.
x = row(x + 3.0, [("nmos", 10, 2, 10, "r", "icomp", "vss"),
                  ("nmos", 10, 2, 10, "t", "icomp", "vss")])
x = row(x + 1.0, [FOLLOWER_DUMMY,
                  ("nmos", 4, 2, 1, "vdd", "vcon", "r0"),
                  ("nmos", 4, 2, 1, "vdd", "pre", "t"),
                  FOLLOWER_DUMMY])
well_left = x + 1.5
x = row(well_left + 2.5, [("pmos", 2, 1, 1, "q", "pb", "vdd"),
                          ("pmos", 2, 2, 1, "z", "r0", "q"),
                          ("pmos", 8, 2, 4, "vss", "t", "q"),
                          ("pmos", 8, 0.5, 2, "vss", "r", "p"),
                          ("pmos", 8, 0.5, 2, "x", "t", "pa"),
                          ("pmos", 2, 0.5, 1, "y", "t", "pa2")])
well(well_left, x + 0.5)

# Rectifier, sink mirror and booster. They keep a region of their own with
# 15 um spare at its right end for the lag of the fast path.
x = row(x + 3.0, [("nmos", 1, 2, 1, "x", "icomp", "vss"),
                  ("nmos", 1, 2, 1, "x", "x", "vss"),
                  ("nmos", 2, 2, 1, "isink", "x", "vss"),
                  ("nmos", 1.5, 2, 1, "bpn", "x", "vss"),
                  ("nmos", 4, 0.5, 1, "bp", "isink", "bpn"),
                  ("nmos", 2.5, 2, 1, "c1", "vss", "vss")])
well_left = x + 1.0
x = row(well_left + 2.5, [("pmos", 2, 1, 1, "bp", "bp", "vdd"),
                          ("pmos", 2, 1, 1, "c1", "bp", "vdd")])
well(well_left, x + 0.5)
x += 15.0

# slow pair in common centroid with its self-cascoded tail, NMOS mirror
x = row(x + 1.0, [("nmos", 0.5, 40, 1, "tmid", "icomp", "vss"),
                  ("nmos", 4, 2, 1, "tail", "icomp", "tmid")])
x = row(x + 1.0, [PAIR_DUMMY,
                  ("nmos", 2, 2, 1, "d1", "pre", "tail"),
                  ("nmos", 2, 2, 1, "d2", "vcon", "tail"),
                  ("nmos", 2, 2, 1, "d2", "vcon", "tail"),
                  ("nmos", 2, 2, 1, "d1", "pre", "tail"),
                  PAIR_DUMMY])
x = row(x + 1.0, [MIRROR_DUMMY,
                  ("nmos", 1, 4, 1, "d3", "d3", "vss"),
                  ("nmos", 1, 4, 1, "c1", "d3", "vss"),
                  MIRROR_DUMMY])

# PMOS mirrors of the slow pair
well_left = x + 1.5
x = row(well_left + 2.5, [PMOS_MIRROR_DUMMY,
                          ("pmos", 1, 4, 1, "d1", "d1", "vdd"),
                          ("pmos", 1, 4, 1, "d3", "d1", "vdd"),
                          ("pmos", 1, 4, 1, "c1", "d2", "vdd"),
                          ("pmos", 1, 4, 1, "d2", "d2", "vdd"),
                          PMOS_MIRROR_DUMMY])
well(well_left, x + 0.5)


# Segments closer than 1.4 um leave pSD, EXTBlock and SalBlock notches.
PITCH = 1.4


def folded(x, y, length, segments, first_net, last_net, stub=1.0):
    """A serial rppd of equal segments from (x, y) upwards, both heads at the right."""
    params = {"w": "0.5u", "l": f"{length:g}u", "NumberOfSegments": segments,
              "SegmentConnection": "Serial", "SegmentSpacing": f"{PITCH:g}u"}
    draw.place("rppd", params, x + length, y, rotation=90)
    head = x + length + 0.28
    top = y + (segments - 1) * PITCH + 0.25
    draw.rect("Metal1", head - 0.15, top - 0.15, head + stub + 0.2, top + 0.15)
    for net, head_x, head_y in ((first_net, head, y + 0.25), (last_net, head + stub, top)):
        draw.via(head_x, head_y, "Metal1", "Metal3")
        draw.drop(net, head_x, head_y)


# Poly resistors above the devices, their heads placed clear of the device
# pins. ROFF is four segments of 120 um, and RA and RA2 above it are one
# array of 38.5 um segments, two for RA and eight for RA2.
resistor(draw, "rppd", 16.8, 11.5, 0.5, 58, "s3", "vss")
resistor(draw, "rppd", 77.5, 11.5, 0.5, 58, "s3r", "vss")
folded(195.92, 11.5, 120, 4, "r", "r0")
folded(314.72, 17.1, 38.5, 2, "p", "pa")
folded(314.72, 17.1 + 2 * PITCH, 38.5, 8, "p", "pa2", stub=2.0)

# C1, three MIM units turned to lie along the left half, bottom plates on vss
gap = 7.0
lefts = [12.0 + index * (98.0 + gap) for index in range(3)]
c1_y = draw.tracks["c1"][0]
for left in lefts:
    draw.place("cmim", {"w": "45u", "l": "98u"}, left + 98.0, 2.0, rotation=90)
    for xv in range(int(left) + 3, int(left + 98.0) - 2, 6):
        draw.rect("Metal5", xv - 0.5, 0.5, xv + 0.5, 1.6)
        draw.via(xv, 1.0, "Metal4", "Metal5", columns=2)
for left in lefts[:2]:
    middle = left + 98.0 + gap / 2
    draw.rect("TopMetal1", left + 96.0, c1_y - 2.5, left + 98.0 + gap + 2.0, c1_y + 2.5)
    draw.via(middle, c1_y, "Metal4", "TopMetal1", columns=2, rows=2)
    draw.track_x["c1"].append(middle)
draw.label("TopMetal1", lefts[1] + 49.0, c1_y, "c1")
draw.label("Metal5", lefts[1] + 49.0, 5.0, "vss")

draw.draw_tracks(0.0, WIDTH, ports_left=("isink", "vdd", "vss"),
                 ports_right=("pre", "vcon", "icomp", "vdd", "vss"))
draw.label("Metal4", lefts[0] + 10.0, c1_y, "c1")

crossings = draw.crossings()
if crossings:
    sys.exit(f"Metal3 drops of different nets touch: {crossings}")
draw.write(os.path.join(ROOT, "build", "gds", "gyr_comp.gds"))
