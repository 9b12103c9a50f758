"""Draw gyr_comp from the SG13G2 PCells into build/gds/gyr_comp.gds."""

import os
import sys

from wiring import Drawing, mos, resistor, tap

# Same pitch as gyr_preamp: 55 um high, vss at y = 0 and vdd at the top.
WIDTH = 595.0
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NMOS_Y = 2.5
PMOS_Y = 4.5

draw = Drawing("gyr_comp")

# Metal4 tracks at 1.1 um pitch, the fast-path nodes lowest so that their
# Metal3 drops stay short, and t between quiet neighbours
nets = ("x", "pb", "t", "q", "r0", "r", "p", "pa", "pa2", "bp", "bpn", "xl", "isink", "s3", "s3r", "g3", "tmid",
        "tail", "d1", "d2", "d3", "c1", "fl", "vg", "cl", "cd", "y", "dl", "z", "pre", "icomp", "vcon")
for index, net in enumerate(nets):
    draw.track(net, 16.6 + 1.1 * index)
# the booster lag and its stack node, under the fast-path tracks
draw.track("xb", 14.4)
draw.track("bl", 15.5)
draw.track("vss", 1.0, 2.0)
draw.track("vdd", 53.75, 2.5)


def row(x, devices, placed=None):
    """Devices side by side from x, one diffusion each; returns the next free x."""
    for kind, w, l, ng, d, g, s in devices:
        pins = mos(draw, kind, x, NMOS_Y if kind == "nmos" else PMOS_Y, w, l, ng, d=d, g=g, s=s)
        if placed is not None:
            placed.append(pins)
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

# substrate rail along the bottom, tied to vss once the devices are placed
RAIL = 110.0
for start in range(0, int(WIDTH), int(RAIL)):
    length = min(RAIL, WIDTH - 1.0 - start)
    draw.place("ptap1", {"w": f"{length:g}u", "l": "1u"}, start + 0.5, 0.3)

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
                  ("nmos", 20, 2, 5, "dl", "icomp", "vss")])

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

# Rectifier, then the sink mirror and booster as one group of 1/2 um unit
# fingers between dummies: MND two units, MNO one, MNL three on the lagged
# node xl, MNB three.
UNIT_DUMMY = ("nmos", 1, 2, 1, "vss", "vss", "vss")
group = []
x = row(x + 3.0, [("nmos", 1, 2, 1, "x", "icomp", "vss"),
                  UNIT_DUMMY,
                  ("nmos", 2, 2, 2, "x", "x", "vss"),
                  ("nmos", 1, 2, 1, "isink", "x", "vss"),
                  ("nmos", 3, 2, 3, "isink", "xl", "vss"),
                  ("nmos", 3, 2, 3, "bpn", "x", "bl"),
                  UNIT_DUMMY], group)
booster = []
x = row(x, [("nmos", 4, 0.5, 1, "bp", "isink", "bpn"),
            ("nmos", 2.5, 2, 1, "c1", "vss", "vss"),
            ("nmos", 16, 2, 4, "bl", "xb", "vss")], booster)
well_left = x + 1.0
x = row(well_left + 2.5, [("pmos", 2, 1, 1, "bp", "bp", "vdd"),
                          ("pmos", 2, 1, 1, "c1", "bp", "vdd")])
well(well_left, x + 0.5)
lag_left = x + 3.0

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
if x + 1.0 > WIDTH:
    sys.exit(f"the device row ends at {x:.2f} um, past the cell edge")


# Segments closer than 1.4 um leave pSD, EXTBlock and SalBlock notches.
PITCH = 1.4


def folded(x, y, length, segments, first_net, last_net, stub=1.0, kind="rppd"):
    """A serial poly resistor of equal segments from (x, y) upwards, both heads at the right."""
    params = {"w": "0.5u", "l": f"{length:g}u", "NumberOfSegments": segments,
              "SegmentConnection": "Serial", "SegmentSpacing": f"{PITCH:g}u"}
    draw.place(kind, params, x + length, y, rotation=90)
    head = x + length + 0.28
    top = y + (segments - 1) * PITCH + 0.25
    draw.rect("Metal1", head - 0.15, top - 0.15, head + stub + 0.2, top + 0.15)
    for net, head_x, head_y in ((first_net, head, y + 0.25), (last_net, head + stub, top)):
        draw.via(head_x, head_y, "Metal1", "Metal3")
        draw.drop(net, head_x, head_y)


# Each rail piece is tied to vss at the free place nearest its middle, 1 um
# clear of every device drop.
for start in range(0, int(WIDTH), int(RAIL)):
    middle = start + min(RAIL, WIDTH - 1.0 - start) / 2
    for step in range(200):
        tie = middle + (step + 1) // 2 * 0.5 * (-1) ** step
        if all(abs(tie - drop_x) > 1.0 for _, drop_x, low, _ in draw.drops if low < 2.0):
            break
    draw.via(tie, 0.8, "Metal1", "Metal3", columns=2)
    draw.drop("vss", tie, 0.8)


# Poly resistors above the devices, their heads placed clear of the device
# pins. ROFF is four segments of 120 um, and RA and RA2 above it are one
# array of 38.5 um segments, two for RA and eight for RA2.
resistor(draw, "rppd", 16.8, 11.5, 0.5, 58, "s3", "vss")
resistor(draw, "rppd", 77.5, 11.5, 0.5, 58, "s3r", "vss")
folded(195.92, 11.5, 120, 4, "r", "r0")
folded(314.72, 17.1, 38.5, 2, "p", "pa")
folded(314.72, 17.1 + 2 * PITCH, 38.5, 8, "p", "pa2", stub=2.0)

# RL above the fast pair, four 85 um rhigh segments, with the x head right
# above the MNO gate and the xl head right above the MNL gate
rl_length = 85.0
x_gate = group[3]["g"][0]
xl_gate = group[4]["g"][0]
folded(x_gate - 0.28 - rl_length, 32.5, rl_length, 4, "x", "xl", stub=xl_gate - x_gate, kind="rhigh")


# RB below the tracks, four 85 um rhigh segments. Its x head sits at the
# first free place right of ROFF, and its xb head on the MNBL gate drop.
xb_gate = booster[2]["g"][0]
rb_length = 85.0
rb_y = 10.0
rb_top = rb_y + 3 * PITCH + 0.25
x_y = draw.tracks["x"][0]
rb_head = 317.6 + rb_length + 0.28
while any(net != "x" and abs(rb_head - drop_x) < 0.7 and low < x_y + 0.4 and rb_y - 0.2 < high
          for net, drop_x, low, high in draw.drops):
    rb_head += 0.05
if rb_head > xb_gate - 1.0:
    sys.exit(f"no free place for the RB head left of the MNBL gate at {xb_gate:.2f} um")
folded(rb_head - 0.28 - rb_length, rb_y, rb_length, 4, "x", "xb", stub=xb_gate - rb_head, kind="rhigh")


def mim_bottom(left, length):
    """Metal5 ties from a MIM bottom plate down to the vss track."""
    for xv in range(int(left) + 3, int(left + length) - 2, 6):
        draw.rect("Metal5", xv - 0.5, 0.5, xv + 0.5, 1.6)
        draw.via(xv, 1.0, "Metal4", "Metal5", columns=2)


# CL over the slow pair, top plate out to the left onto the xl track
xl_y = draw.tracks["xl"][0]
draw.place("cmim", {"w": "45u", "l": "45u"}, lag_left, 2.0)
mim_bottom(lag_left, 45.0)
draw.rect("TopMetal1", lag_left - 5.0, xl_y - 2.5, lag_left + 2.0, xl_y + 2.5)
draw.via(lag_left - 3.5, xl_y, "Metal4", "TopMetal1", columns=2, rows=2)
draw.track_x["xl"].append(lag_left - 3.5)
draw.label("TopMetal1", lag_left + 22.5, xl_y, "xl")

# CB right of CL, top plate out to the left onto the xb track
cb_left = lag_left + 45.0 + 9.0
xb_y = draw.tracks["xb"][0]
draw.place("cmim", {"w": "26u", "l": "26u"}, cb_left, 2.0)
mim_bottom(cb_left, 26.0)
draw.rect("TopMetal1", cb_left - 6.0, xb_y - 2.5, cb_left + 2.0, xb_y + 2.5)
draw.via(cb_left - 4.5, xb_y, "Metal4", "TopMetal1", columns=2, rows=2)
draw.track_x["xb"].append(cb_left - 4.5)
draw.label("TopMetal1", cb_left + 13.0, xb_y, "xb")

# C1, three MIM units turned to lie along the left half, bottom plates on vss
gap = 7.0
lefts = [12.0 + index * (98.0 + gap) for index in range(3)]
c1_y = draw.tracks["c1"][0]
for left in lefts:
    draw.place("cmim", {"w": "45u", "l": "98u"}, left + 98.0, 2.0, rotation=90)
    mim_bottom(left, 98.0)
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
