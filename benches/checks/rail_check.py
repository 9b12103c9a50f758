"""Rail impedance of the supply bench: 127 copied channels against 127 explicit ones.

Every channel is a linear stand-in (its vdd_pre decoupling, its DC load and
an AC signal current), all excited together as a hit on every strip would.
Writes two ngspice decks into a run folder, runs them and prints the largest
difference of this channel's vdd_pre pin voltage over 1 MHz to 1 GHz.
Run from the project root: python3 benches/checks/rail_check.py [FOLDER]
"""

import cmath
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OTHERS = 127

HEADER = """* rail check, {kind}
.include {supply}
.param vdd=1.2 copies={copies} copy_hold=0
Vboard board 0 {{vdd}}
"""

CHANNEL = """Cdec{index} {pin} {ground} 50p
Rload{index} {pin} {ground} 4.8k
Isignal{index} {pin} {ground} DC 0 AC 1m
"""

CONTROL = """.control
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 1g
let pin = v(vdd_pre) - v(vss)
wrdata {out} pin
.endc
.end
"""


def deck(kind, folder):
    copies = OTHERS if kind == "copied" else 0
    lines = [HEADER.format(kind=kind, copies=copies, supply=os.path.join(ROOT, "benches", "supply.inc"))]
    lines.append(CHANNEL.format(index=0, pin="vdd_pre", ground="vss"))
    if kind == "explicit":
        for index in range(1, OTHERS + 1):
            lines.append(f"Rprivate_pre{index} shared_pre pin{index} 1\n")
            lines.append(f"Rprivate_vss{index} gnd{index} shared_vss 1\n")
            lines.append(CHANNEL.format(index=index, pin=f"pin{index}", ground=f"gnd{index}"))
    out = os.path.join(folder, f"{kind}.dat")
    lines.append(CONTROL.format(out=out))
    path = os.path.join(folder, f"{kind}.sp")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path, out


def read(path):
    rows = []
    with open(path) as handle:
        next(handle)
        for line in handle:
            fields = [float(value) for value in line.split()]
            rows.append((fields[0], complex(fields[1], fields[2])))
    return rows


def main():
    folder = os.path.abspath(sys.argv[1]) if len(sys.argv) > 1 else os.path.join(ROOT, "build", "rail_check")
    os.makedirs(folder, exist_ok=True)
    results = {}
    for kind in ("copied", "explicit"):
        path, out = deck(kind, folder)
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
        if run.returncode != 0 or not os.path.exists(out):
            print(run.stdout[-2000:], run.stderr[-2000:], file=sys.stderr)
            return 1
        results[kind] = read(out)
    worst_db, worst_degrees, worst_at = 0.0, 0.0, 0.0
    for (frequency, copied), (_same, explicit) in zip(results["copied"], results["explicit"]):
        ratio = copied / explicit
        db = 20 * abs(cmath.log10(abs(ratio)).real)
        degrees = abs(cmath.phase(ratio)) * 180 / cmath.pi
        if db > worst_db or degrees > worst_degrees:
            worst_at = frequency
        worst_db, worst_degrees = max(worst_db, db), max(worst_degrees, degrees)
    print(f"largest difference: {worst_db:.3f} dB, {worst_degrees:.2f} degrees (near {worst_at / 1e6:.1f} MHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
