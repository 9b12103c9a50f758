"""ENC of the fitted model beside the transistor channel's, at 5, 10 and 20 pF with 0 and 1 uA.

Run by signoff as the command bench `model_noise`, once per corner. The model
is fitted again from the blocks, since benches share no results. Both sides
use the noise bench's deck and measure: .noise at out, and the 1 MIP peak of
a transient.
"""

import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = [(cdet, ileak) for cdet in ("5p", "10p", "20p") for ileak in ("0", "1u")]

MODEL_DECK = """gyrstrip model noise
.temp {temp}
.options method=gear reltol=1e-4
.include {root}/benches/sensor.inc
.param qmip=3.8452e-15 leak_noise=1
{card}

xsensor in far 0 strip_sensor cdet={cdet}
xleakage far 0 strip_leakage ileak={ileak} noise_copy={{leak_noise}}
Vq qnode far 0
Iq 0 qnode DC 0 AC 1 PULSE(0 {{qmip/10n}} 300n 1n 1n 9n 1)
Nchannel in out 0 gyrstrip_fit

.control
set wr_singlescale
set wr_vecnames
noise v(out) iq dec 50 1k 1G 1
print all > noise_contributions.txt
setplot previous
wrdata noise_spectrum.dat onoise_spectrum
alterparam leak_noise=0
reset
save v(out) i(vq)
tran 0.1n 1u 0 0.5n
wrdata noise_pulse.dat v(out) i(vq)
.endc
.end
"""


# The noise bench's own deck, on the transistors
TRANSISTOR_DECK = """gyrstrip noise
{header}
.param cdet={cdet} ileak={ileak}
{netlist}
.include {root}/cells/gyr_core.spice
.include {root}/cells/gyr_channel.spice
{bench}
"""


def transistor_deck(header, netlist, cdet, ileak):
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include ../cells/"):
            continue
        if line.lower().startswith(".include "):
            line = f".include {ROOT}/benches/{line.split()[1]}"
        body.append(line)
    return TRANSISTOR_DECK.format(header=header, netlist=netlist, root=ROOT, cdet=cdet, ileak=ileak,
                                  bench="\n".join(body))


def enc(folder):
    figures = dict(post.noise(folder))
    return figures["enc_e"]


def main():
    try:
        folder, header, netlist = fit.signoff_inputs()
        corner = fit.Corner()

        # The transistor runs need nothing from the fit, so three of them at
        # a time run beside it.
        labels = [f"{cdet}_{ileak.replace('u', 'ua') if ileak != '0' else '0ua'}" for cdet, ileak in CASES]
        pending = [(os.path.join(folder, f"transistors_{label}"), transistor_deck(header, netlist, cdet, ileak))
                   for label, (cdet, ileak) in zip(labels, CASES)]
        runs = [fit.Run(path, "noise.sp", text) for path, text in pending[:3]]
        parameters = fit.fit(folder, header, netlist, corner)
        card = fit.model_card(parameters)
        results = []
        for index, (label, (cdet, ileak)) in enumerate(zip(labels, CASES)):
            model_folder = os.path.join(folder, f"model_{label}")
            fit.run_ngspice(model_folder, "noise.sp", MODEL_DECK.format(
                temp=corner.temp, root=ROOT, card=card, cdet=cdet, ileak=ileak), osdi=[fit.OSDI])
            runs[index].finish()
            if index + 3 < len(pending):
                runs.append(fit.Run(pending[index + 3][0], "noise.sp", pending[index + 3][1]))
            results.append((label, enc(model_folder), enc(os.path.join(folder, f"transistors_{label}"))))
    except (MeasureError, OSError, KeyError, ValueError, IndexError, numpy.linalg.LinAlgError) as error:
        print(f"model_noise: {error}", file=sys.stderr)
        return 1
    worst = 0.0
    for label, model, transistors in results:
        print(f"enc_model_{label}_e = {model:.5g}")
        print(f"enc_transistors_{label}_e = {transistors:.5g}")
        worst = max(worst, 100 * abs(model - transistors) / transistors)
    print(f"noise_error_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
