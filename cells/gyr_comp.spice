* gyr_comp: leakage compensation, slow integrating loop with a lagged fast path

.subckt gyr_comp pre vcon isink vdd vss icomp

* bias reference, 100 nA units
XMB0 icomp icomp vss vss sg13_lv_nmos w=10u l=2u ng=10 ad=1.9p as=1.9p pd=12u ps=12u $ ten units, 1 uA
XMBP pb icomp vss vss sg13_lv_nmos w=5u l=2u ng=5 ad=0.95p as=0.95p pd=6.8u ps=6.8u $ 500 nA into PMOS diode
XMPB pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5 ad=1.9p as=1.9p pd=12u ps=12u $ five PMOS units

* slow pair with self-cascoded tail
XMT1 tmid icomp vss vss sg13_lv_nmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u $ long unit, near 10 nA
XMT2 tail icomp tmid vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ self-cascode
XMC1 d1 pre tail vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ weak inversion, matched
XMC2 d2 vcon tail vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ weak inversion, matched

* three output mirrors onto C1
XMP1 d1 d1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ long for output resistance
XMP1O d3 d1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMN3 d3 d3 vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMN3O c1 d3 vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMP2 d2 d2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMP2O c1 d2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u

* integrating capacitor and degenerated leakage sink
XC1A c1 vss cap_cmim w=45u l=98u $ three units of 6.7 pF, 45 um wide for the channel pitch
XC1B c1 vss cap_cmim w=45u l=98u
XC1C c1 vss cap_cmim w=45u l=98u
XMC3 isink c1 s3 vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ long, lifts C1 at ff_hot
XR3 s3 vss vss rppd w=0.5u l=58u $ 30k, halves gm3 at 5 uA

* matched followers, the vcon one shifted down by 0.25 V
XMF1 vdd pre t vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ low Vgs for ss headroom
XMF1S t icomp vss vss sg13_lv_nmos w=10u l=2u ng=10 ad=1.9p as=1.9p pd=12u ps=12u $ 1 uA
XMFR vdd vcon r0 vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ matches MF1
XROFF r0 r vss rppd w=0.5u l=480u $ 250k, edge offset
XMFRS r icomp vss vss sg13_lv_nmos w=10u l=2u ng=10 ad=1.9p as=1.9p pd=12u ps=12u $ 1 uA

* fast pair, degenerated on the output side only
XMPT p pb vdd vdd sg13_lv_pmos w=80u l=1u ng=40 ad=15p as=15p pd=84u ps=84u $ 4 uA tail
XMPR vss r p vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.5p as=1.5p pd=9u ps=9u $ takes the tail at rest
XRA p pa vss rppd w=0.5u l=77u $ 40k, limits fast-path gm
XMPA x t pa vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.5p as=1.5p pd=9u ps=9u $ matches MPR

* rectifier: nothing reaches isink below 100 nA
XMX0 x icomp vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ 100 nA threshold
XMND x x vss vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.38p pd=2.8u ps=2.8u $ two units
XMNO isink x vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ direct quarter of the sink, long for ff leakage

* lagged sink
* Three quarters of the fast sink see x through a 50 kHz low-pass. The loop
* that the fast path closes through the preamplifier then crosses on the
* direct quarter alone, where the preamplifier has little phase left to lose.
XRL x xl vss rhigh w=0.5u l=340u $ 1 MOhm
XCL xl vss cap_cmim w=45u l=45u $ 3 pF
XMNL isink xl vss vss sg13_lv_nmos w=3u l=2u ng=3 ad=0.57p as=0.57p pd=4.1u ps=4.1u $ three quarters of the sink

* Booster onto C1, half of the fast sink current. It is taken from x
* rather than from the lagged node and kept at half, so that C1 overshoots
* little while pre sits at the low rail after a leakage step. After a fast
* supply ramp the fast sink and the start-up PMOS latch the input low for
* several microseconds, so MNBE turns the booster off while isink is low.
* A big hit engages the fast path for well under a microsecond, and a
* booster that followed x then pumped C1 by tens of millivolts on every
* such hit. MNBL below MNB therefore takes its gate from x through a 1 us
* lag, so the booster waits about a microsecond after the fast path
* engages and still stops as soon as x falls.
XMNBE bp isink bpn vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ wide, little drop at ss_cold
XMNB bpn x bl vss sg13_lv_nmos w=3u l=2u ng=3 ad=0.57p as=0.57p pd=4.1u ps=4.1u $ 1.5 times MND, for what MNBL and the body effect take
XMNBL bl xb vss vss sg13_lv_nmos w=16u l=2u ng=4 ad=3.04p as=3.04p pd=17.6u ps=17.6u $ wide, little drop once xb has caught up
XRB x xb vss rhigh w=0.5u l=340u $ 1 MOhm
XCB xb vss cap_cmim w=26u l=26u $ 1 pF, longer than a big hit at ss_cold
XMBD bp bp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMBO c1 bp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMNBX c1 vss vss vss sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.7u ps=5.7u $ cancels booster leakage at ff_hot, wider for its low Vds

* C1 floor while the fast pair conducts
* With C1 near 0 V after power-up and no leakage, MC3 is off, the fast path
* carries the small Rf current at its edge and the booster is too weak. A
* follower then lifts C1 to the gate voltage of an MC3 replica at 40 nA. It
* is enabled from a quarter copy of MPA ahead of the rectifier, because a
* copy of x would leak at ff_hot.
XMPA2 y t pa2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ quarter of MPA
XRA2 p pa2 vss rppd w=0.5u l=308u $ 160k, four times RA
XMYD y y vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XMCS cd y cl vss sg13_lv_nmos w=10u l=2u ng=10 ad=1.9p as=1.9p pd=12u ps=12u $ twenty times MYD
XMCL cl icomp vss vss sg13_lv_nmos w=4u l=2u ng=4 ad=0.76p as=0.76p pd=5.4u ps=5.4u $ 400 nA limit
XMCT cd pb vdd vdd sg13_lv_pmos w=2.4u l=1u ng=1 ad=0.82p as=0.82p pd=5.5u ps=5.5u $ 120 nA, well above MCS rest current at ff_hot
XMCD cd cd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMCO fl cd vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.5p as=1.5p pd=9.5u ps=9.5u $ eight times, about 2 uA at most
XMFL fl vg c1 vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMGR vg pb vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.27p as=0.27p pd=2.3u ps=2.3u $ 40 nA
XMFLR vg vg g3 vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ matches MFL
XMC3R g3 g3 s3r vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ matches MC3
XR3R s3r vss vss rppd w=0.5u l=58u $ matches R3

* C1 discharge when pre is about 95 mV above vcon, compared on the follower outputs
XMQT q pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u $ 100 nA
XMQ1 vss t q vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.5p as=1.5p pd=10u ps=10u $ four times MQ2, 2.8 nVt offset
XMQ2 z r0 q vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMQZ z icomp vss vss sg13_lv_nmos w=0.8u l=2u ng=1 ad=0.27p as=0.27p pd=2.4u ps=2.4u $ 80 nA trip current
* MDL passes 2 to 3 uA, so that C1 leaves its 5 uA level within about
* 5 us after the leakage falls. MD stays narrow, because its off-current at
* ff_hot loads the slow pair.
XMD c1 z dl vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u $ long, low off current
XMDL dl icomp vss vss sg13_lv_nmos w=20u l=2u ng=5 ad=3.8p as=3.8p pd=24u ps=24u $ nominally 2 uA, wide fingers to keep the row length

.ends gyr_comp
