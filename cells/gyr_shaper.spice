* gyr_shaper: CR-RC shaper, PMOS common source with Cc/Cfs gain and poly feedback resistor

.subckt gyr_shaper pf sh vdd vss ish

* gain setting capacitors
XCc pf g cap_cmim w=30.7u l=30.7u         $ 1.42 pF, centres the chain gain in its window
XCfs sh g cap_cmim w=7.8u l=7.8u          $ 92 fF, Cc/Cfs near 15

* amplifying device
XM1 sh g vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.08p as=4.08p pd=25.4u ps=25.4u    $ small Cgs, sh low at ff_hot

* feedback resistor
* Poly rather than MOS. A MOS resistor loses conductance with mobility when
* hot, just where the preamplifier rise is slowest, and rppd drifts by only
* 170 ppm/K. The CR constant Rf Cfs is kept well above the loop's own pole,
* since with the two near each other the closed loop rang and the pulse
* fell 12 % below its baseline 120 ns after the peak.
XRf sh g vss rppd w=0.5u l=650u           $ 334 kOhm, CR near 31 ns

* bias diode and cascoded load, ten times ish
XMr2 ish ish x vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.7u ps=20.7u     $ self-cascode top
XMr1 x ish vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ self-cascode bottom
XMl2 sh ish c vss sg13_lv_nmos w=100u l=0.5u ng=10 ad=17p as=17p pd=103.4u ps=103.4u  $ 10x top
XMl1 c nb vss vss sg13_lv_nmos w=10u l=2u ng=10 ad=1.7p as=1.7p pd=13.4u ps=13.4u     $ 10x bottom, low gm

* The load copies the diode's noise tenfold, so the bottom gate sees the
* diode through a 200 kHz low-pass. The cascode gate stays on the diode
* because sh would couple into a filtered node through Cgd.
XRfilt ish nb vss rhigh w=0.5u l=150u          $ near 400 kOhm
XMcfilt vss nb vss vss sg13_lv_nmos w=14u l=14u ad=4.76p as=4.76p pd=28.7u ps=28.7u  $ 2 pF gate capacitor

* output load, sets RC with gm
* A gate capacitor rather than a MIM, so the RC constant does not add the
* capacitor corner to the resistor corner already in CR. The shaper node
* keeps it in inversion down to 0.48 V (ss, 1.08 V, -20 C).
XCl vss sh vss vss sg13_lv_nmos w=8.45u l=8.45u ad=2.87p as=2.87p pd=17.6u ps=17.6u   $ about 0.85 pF, centres the peaking time in its window

* wiring estimate
Cw_g g vss 10f
Cw_sh sh vss 20f
Cw_c c vss 5f
Cw_x x vss 2f
Cw_nb nb vss 5f

.ends gyr_shaper
