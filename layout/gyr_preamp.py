"""Draw gyr_preamp from the SG13G2 PCells into build/gds/gyr_preamp.gds."""

import os
import sys

from wiring import Drawing, mos, resistor, tap

# The cell is 55 um high, the channel pitch, with vss at y = 0 and vdd at the top.
WIDTH = 908.0
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

draw = Drawing("gyr_preamp")

# Metal4 tracks, source and drain nets low, gate and bias nets high.
# release runs below timer and away from psg and ipre_p, which its edge
# would otherwise reach through the track sides.
for net, y in (("fold", 2.6), ("nsink", 3.4), ("nref", 4.2), ("nfoll", 5.0), ("pf", 5.8), ("pre", 6.6),
               ("lmid", 7.4), ("rmir", 8.2), ("vcon", 9.0), ("rgate", 9.8),
               ("release_drive", 41.0), ("waiting", 41.8), ("release", 42.6), ("timer", 43.4),
               ("psg", 44.2), ("ipre_p", 45.0), ("pbias", 45.8), ("nsg", 46.6), ("nbias", 47.4),
               ("ipre_n", 48.2), ("fb", 49.0)):
    draw.track(net, y)
draw.track("vss", 1.0, 2.0)
draw.track("in", 49.8, 0.5)
draw.track("vdd_pre", 51.4, 1.6)
draw.track("vdd", 53.75, 2.5)

# substrate rail along the bottom, tied to vss
for start in range(0, int(WIDTH), 110):
    length = min(110.0, WIDTH - 1.0 - start)
    draw.place("ptap1", {"w": f"{length:g}u", "l": "1u"}, start + 0.5, 0.3)
    draw.via(start + 3.0, 0.8, "Metal1", "Metal3", columns=2)
    draw.drop("vss", start + 3.0, 0.8)

# cascode and sink gate bypass, two rows each
for y in (2.5, 15.0):
    mos(draw, "nmos", 2.0, y, 140, 5, 14, d="vss", g="nsg", s="vss")
for y in (27.5, 40.0):
    mos(draw, "nmos", 2.0, y, 100, 5, 10, d="vss", g="ipre_n", s="vss")

# Substrate ties above the capacitor rows and between the second and third,
# so that every part of their N+ active lies within 20 um of a tie (LU.b).
tap(draw, "ptap1", 0.5, 50.6, 189.0, "vss", 1.25)
tap(draw, "ptap1", 0.5, 25.6, 173.5, "vss", 1.25, height=0.7)

# vdd_pre decoupling onto the cascode gate, four rows
for y in (2.5, 15.0, 27.5, 40.0):
    mos(draw, "nmos", 81.0, y, 200, 5, 20, d="ipre_n", g="vdd_pre", s="ipre_n")

# input device in an ntap ring (vdd_pre) inside a ptap ring (vss)
x1, y1 = 197.5, 4.5
mos(draw, "pmos", x1, y1, 900, 0.5, 45, d="fold", g="in", s="vdd_pre")
right1 = x1 + 39.9
tap(draw, "ntap1", x1 - 2.2, 2.4, right1 - x1 + 4.4, "vdd_pre", x1 + 25.0)
tap(draw, "ntap1", x1 - 2.2, 25.5, right1 - x1 + 4.4, "vdd_pre", x1 + 25.0)
# The side strips stop 0.5 um short of the corners, since abutted tap
# contacts break Cnt.b, and nBuLay is filled across the gaps (NBL.b).
draw.place("ntap1", {"w": "1u", "l": "21.1u"}, x1 - 2.2, 3.9)
draw.place("ntap1", {"w": "1u", "l": "21.1u"}, right1 + 1.2, 3.9)
draw.rect("NWell", x1 - 2.6, 2.0, right1 + 2.6, 26.9)
for xs in (x1 - 2.44, right1 + 0.96):
    for ys in (3.0, 25.0):
        draw.rect("nBuLay", xs, ys, xs + 1.48, ys + 1.0)
draw.place("ptap1", {"w": "1u", "l": "25.2u"}, x1 - 4.0, 1.8)
draw.place("ptap1", {"w": "1u", "l": "25.2u"}, right1 + 3.0, 1.8)
tap(draw, "ptap1", x1 - 4.0, 27.5, right1 - x1 + 8.0, "vss", x1 + 30.0)

# fold-sink degeneration with its reference and the follower's beside it
xr = 247.0
resistor(draw, "rppd", xr, 2.5, 37, 134, "nsink", "vss", vias=8)
resistor(draw, "rppd", xr + 1.5, 40.5, 1, 134, "nref", "vss")
resistor(draw, "rppd", xr + 3.0, 42.5, 3, 134, "nfoll", "vss")

# sink reference, fold sinks, follower sink and NMOS cascode
mos(draw, "nmos", 387.5, 2.5, 24, 1, 1, d="nbias", g="nbias", s="nref")
mos(draw, "nmos", 392.7, 2.5, 888, 1, 37, d="fold", g="nsg", s="nsink")
mos(draw, "nmos", 447.6, 2.5, 72, 1, 3, d="pf", g="nsg", s="nfoll")
mos(draw, "nmos", 455.6, 2.5, 180, 1.5, 9, d="pre", g="ipre_n", s="fold")
# substrate tie over the sinks and the cascode, whose fingers reach 24 um
# above the vss rail (LU.b), tied on the vss drop of the follower resistor
tap(draw, "ptap1", 383.8, 27.5, 90.2, "vss", xr + 3.0 + 134 + 0.28, height=0.7)

# bias resistors and gate filters above the sinks
resistor(draw, "rhigh", 392.5, 30.0, 0.5, 147, "pbias", "psg")
resistor(draw, "rhigh", 395.0, 32.0, 0.5, 74, "nbias", "nsg")
resistor(draw, "rppd", 400.0, 34.0, 1, 54, "ipre_n", "nbias")
resistor(draw, "rppd", 474.0, 36.0, 1, 58, "pbias", "ipre_p")

# PMOS load, its reference and bypass in one vdd well
y2 = 4.5
mos(draw, "pmos", 551.0, y2, 50, 5, 5, d="vdd", g="ipre_p", s="vdd")
mos(draw, "pmos", 581.7, y2, 200, 2, 8, d="pbias", g="pbias", s="vdd")
mos(draw, "pmos", 604.5, y2, 600, 2, 24, d="lmid", g="psg", s="vdd")
mos(draw, "pmos", 665.4, y2, 300, 1, 12, d="pre", g="ipre_p", s="lmid")
mos(draw, "pmos", 726.3, y2, 1.2, 10, 1, d="rmir", g="psg", s="vdd")
tap(draw, "ntap1", 548.5, 2.4, 191.5, "vdd", 549.0)
tap(draw, "ntap1", 548.5, 30.5, 191.5, "vdd", 549.0)
draw.rect("NWell", 548.1, 2.0, 740.4, 31.9)

# load gate filter capacitor over the load, two units (MIM.g)
for xc in (549.0, 645.25):
    draw.place("cmim", {"w": "93.75u", "l": "30u"}, xc, 22.6)
    for xv in range(int(xc) + 3, int(xc + 93.75) - 2, 6):
        draw.via(xv, 52.85, "Metal4", "Metal5", columns=2)
# The PCell's top plate sits 0.07 um inside the MIM, so the strips that join
# the plates and lead out to the psg via start well inside them.
draw.rect("TopMetal1", 641.0, 35.0, 647.0, 40.0)
draw.rect("TopMetal1", 737.0, 35.0, 742.1, 46.0)
draw.via(741.2, 44.2, "Metal4", "TopMetal1", columns=2, rows=2)
draw.track_x["psg"].append(741.2)
draw.label("TopMetal1", 700.0, 37.0, "psg")
draw.label("Metal5", 600.0, 52.8, "vdd")

# feedback resistor replica chain
y3 = 6.0
mos(draw, "nmos", 746.0, y3, 0.5, 10, 1, d="rmir", g="rmir", s="vss")
mos(draw, "nmos", 760.0, y3, 0.5, 10, 1, d="rgate", g="rmir", s="vss")

# feedback device and start-up device in an fb well, the replica beside in a vcon well
mos(draw, "pmos", 776.0, y3, 0.3, 0.15, 1, d="in", g="in", s="fb")
mos(draw, "pmos", 781.0, y3, 0.5, 20, 1, d="in", g="rgate", s="fb")
tap(draw, "ntap1", 774.0, y3 + 1.5, 28.5, "fb", 774.5)
draw.rect("NWell", 773.5, y3 - 1.0, 803.0, y3 + 2.9)
mos(draw, "pmos", 808.5, y3, 0.5, 40, 1, d="rgate", g="rgate", s="vcon")
tap(draw, "ntap1", 806.5, y3 + 1.5, 43.5, "vcon", 807.0)
draw.rect("NWell", 806.0, y3 - 1.0, 850.5, y3 + 2.9)

# output follower
mos(draw, "nmos", 852.5, y3, 20, 0.2, 4, d="vdd", g="pre", s="pf")

# filter start switches and their timer in a vdd well above the replica
y4 = 14.0
mos(draw, "pmos", 810.0, y4, 1, 40, 1, d="timer", g="pbias", s="vdd")
mos(draw, "pmos", 811.0, y4 + 6.0, 4, 0.2, 1, d="nsg", g="release", s="nbias")
mos(draw, "pmos", 817.0, y4 + 6.0, 4, 0.2, 1, d="psg", g="release", s="pbias")
tap(draw, "ntap1", 806.5, y4 - 2.4, 45.0, "vdd", 806.9)
draw.rect("NWell", 806.0, y4 - 2.8, 851.5, y4 + 11.0)

# timer inverters at the right end, NMOS under PMOS so that drains and gates share drops
y5 = 24.5
tap(draw, "ptap1", 858.5, y5 - 2.5, 12.0, "vss", 859.0)
mos(draw, "nmos", 861.0, y5, 0.3, 1, 1, d="waiting", g="timer", s="vss")
mos(draw, "nmos", 866.0, y5, 0.3, 1, 1, d="release_drive", g="waiting", s="vss")
mos(draw, "pmos", 861.0, y5 + 7.0, 0.6, 1, 1, d="waiting", g="timer", s="vdd")
mos(draw, "pmos", 866.0, y5 + 7.0, 0.6, 1, 1, d="release_drive", g="waiting", s="vdd")
tap(draw, "ntap1", 858.5, y5 + 11.5, 12.0, "vdd", 859.0)
draw.rect("NWell", 858.0, y5 + 5.0, 871.0, y5 + 13.0)

# timer capacitor under them, bottom plate on the vss track
draw.place("cmim", {"w": "15u", "l": "15u"}, 860.5, 0.6)
draw.via(868.0, 1.0, "Metal4", "Metal5", columns=4)
draw.rect("TopMetal1", 870.0, 14.0, 874.0, 43.9)
draw.via(872.0, 43.4, "Metal4", "TopMetal1", columns=2)
draw.track_x["timer"].append(872.0)
draw.label("TopMetal1", 868.0, 8.0, "timer")
draw.label("Metal5", 863.5, 1.0, "vss")

# release edge filter, the resistor above the feedback devices and the
# capacitor at the right edge with its bottom plate on the vss track
resistor(draw, "rhigh", 746.0, 39.0, 0.5, 150, "release", "release_drive")
draw.place("cmim", {"w": "25u", "l": "25u"}, 881.0, 0.6)
draw.via(889.0, 1.0, "Metal4", "Metal5", columns=4)
draw.rect("TopMetal1", 901.0, 19.0, 905.0, 42.9)
draw.via(903.0, 42.6, "Metal4", "TopMetal1", columns=2)
draw.track_x["release"].append(903.0)
draw.label("TopMetal1", 893.0, 10.0, "release")
draw.label("Metal5", 884.5, 1.0, "vss")

# Cf, bottom plate on in over the in track, top plate out to the fb track
draw.place("cmim", {"w": "14u", "l": "14u"}, 786.0, 36.5)
draw.via(793.0, 49.8, "Metal4", "Metal5", columns=4)
draw.rect("TopMetal1", 798.0, 45.0, 803.3, 49.9)
draw.via(802.4, 49.0, "Metal4", "TopMetal1", columns=2, rows=2)
draw.track_x["fb"].append(802.4)
draw.label("TopMetal1", 793.0, 43.0, "fb")
draw.label("Metal5", 793.0, 37.0, "in")

draw.draw_tracks(0.0, WIDTH, ports_left=("in", "vdd_pre", "vdd", "vss"),
                 ports_right=("pre", "pf", "fb", "vcon", "ipre_n", "ipre_p", "vdd", "vss"))

crossings = draw.crossings()
if crossings:
    sys.exit(f"Metal3 drops of different nets touch: {crossings}")
draw.write(os.path.join(ROOT, "build", "gds", "gyr_preamp.gds"))
