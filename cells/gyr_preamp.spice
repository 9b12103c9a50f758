* gyr_preamp: folded-cascode charge amplifier with MOS feedback resistor and output follower

.subckt gyr_preamp in fb pre pf vcon vdd_pre vdd vss ipre_n ipre_p

* input device
XM1 fold in vdd_pre vdd_pre sg13_lv_pmos w=900u l=0.5u ng=45 ad=171p as=171p pd=900u ps=900u $ 450 um2, weak inversion for gm

* NMOS bias reference
XRNC ipre_n nbias vss rppd w=1u l=54u $ 0.14 V cascode lift
XMND nbias nbias nref vss sg13_lv_nmos w=24u l=1u ng=1 ad=8.2p as=8.2p pd=48.7u ps=48.7u $ unit sink finger, weak inversion
XRND nref vss vss rppd w=1u l=134u $ 35k, 0.35 V at 10 uA

* The sink and follower gates see the reference through a 50 kHz low-pass.
* The sinks copy the reference 37 times, so its noise must stay below the
* shaping band. A larger resistor is avoided because the gate leakage of
* the sinks would drop across it.
XRFN nbias nsg vss rhigh w=0.5u l=74u $ 200k
XMFN vss nsg vss vss sg13_lv_nmos w=280u l=5u ng=28 ad=53p as=53p pd=290u ps=290u $ 15 pF, inverted

* degenerated fold sink and cascode
* Both cascodes keep the W/L that their headroom asks for, with no more
* length than the open-loop gain needs. Their drain capacitance on pre and
* the NMOS cascode's gate on fold set the rise at 20 pF, and with it the
* long end of the peaking time.
XMNS fold nsg nsink vss sg13_lv_nmos w=888u l=1u ng=37 ad=169p as=169p pd=896u ps=896u $ 37 units, 370 uA
XRNS nsink vss vss rppd w=37u l=134u $ 37 parallel units, 0.35 V for low current noise
XMNC pre ipre_n fold vss sg13_lv_nmos w=180u l=1.5u ng=9 ad=34p as=34p pd=185u ps=185u $ W/L 120 for low Vgs, short for a fast fold node

* PMOS bias reference and cascoded load
XMPD pbias pbias vdd vdd sg13_lv_pmos w=200u l=2u ng=8 ad=38p as=38p pd=204u ps=204u $ unit load finger, weak inversion
XRPC pbias ipre_p vss rppd w=1u l=58u $ 0.15 V, splits 0.25 V over the load pair
XML1 lmid psg vdd vdd sg13_lv_pmos w=600u l=2u ng=24 ad=114p as=114p pd=610u ps=610u $ 3 units, 30 uA, noise goes with current
XML2 pre ipre_p lmid vdd sg13_lv_pmos w=300u l=1u ng=12 ad=57p as=57p pd=305u ps=305u $ weak inversion cascode, small drain on pre

* Load gate filter. A PMOS gate capacitor would sit near threshold here and
* add its channel noise, so a MIM capacitor is used.
XRFP pbias psg vss rhigh w=0.5u l=147u $ 400k
XCFP1 psg vdd cap_cmim w=93.75u l=30u $ 8.5 pF in two units that fit the cell height
XCFP2 psg vdd cap_cmim w=93.75u l=30u

* fast start of the gate filters
* After power-up the switches short XRFN and XRFP, so nsg and psg follow
* their references within a few microseconds rather than several 3 us time
* constants. XMST charges the timer node from a copy of the load reference
* and the switches open when it passes mid-rail, about 20 us after the bias
* comes up at ss_cold. In any operating point release sits at vdd, so the
* switches are off and add no noise.
XMSN nsg release nbias vdd sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ PMOS, nbias is too high for an NMOS gate at 1.08 V
XMSP psg release pbias vdd sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ psg starts at vdd through the MIM
XMST timer pbias vdd vdd sg13_lv_pmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ about 7 nA at ss_cold
XCST timer vss cap_cmim w=15u l=15u $ 0.34 pF, linear near 0 V unlike a MOS gate

* The switch gates hang on two inverters rather than on the timer node
* itself, because with the weak timer node on the gates the fast_loop
* operating point at ss_cold, 20 pF and 5 uA was not found.
XMWN waiting timer vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, little crowbar current on the slow edge
XMWP waiting timer vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ twice XMWN, threshold near mid-rail
XMLN release_drive waiting vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XMWN
XMLP release_drive waiting vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XMWP

* The switch gates are driven through XRSL into XCRL, so release rises in
* about 1 us. A 20 ns edge put a 13 mV pulse on out through the switch
* charge. The inverter itself stays strong, because a weak pull-up on
* release cost the loop bench its operating point at ss_cold.
XRSL release_drive release vss rhigh w=0.5u l=150u $ 400k
XCRL release vss cap_cmim w=25u l=25u $ 1 pF, release rises in about 1 us

* feedback network
XCF fb in cap_cmim w=14u l=14u $ 300 fF
XMRF in rgate fb fb sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ near 1.7 MOhm in triode
XMSU in in fb fb sg13_lv_pmos w=0.3u l=0.15u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u $ short channel, high Vt

* feedback resistor gate replica
XMRR rgate rgate vcon vcon sg13_lv_pmos w=0.5u l=40u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of feedback W/L
XMRP rmir psg vdd vdd sg13_lv_pmos w=1.2u l=10u ng=1 ad=0.41p as=0.41p pd=3.1u ps=3.1u $ tens of nA from load reference
XMRD rmir rmir vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long, low Vds at sink
XMRS rgate rmir vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches diode

* output follower
XMSF vdd pre pf vss sg13_lv_nmos w=20u l=0.2u ng=4 ad=3.8p as=3.8p pd=22u ps=22u $ low Vgs for ss headroom
XMNF pf nsg nfoll vss sg13_lv_nmos w=72u l=1u ng=3 ad=14p as=14p pd=74u ps=74u $ 3 units, 30 uA
XRNF nfoll vss vss rppd w=3u l=134u $ 3 parallel units

* cascode gate bypass
XMBN vss ipre_n vss vss sg13_lv_nmos w=200u l=5u ng=20 ad=38p as=38p pd=208u ps=208u $ 15 pF, holds the NMOS cascode gate
XMBP vdd ipre_p vdd vdd sg13_lv_pmos w=50u l=5u ng=5 ad=9.5p as=9.5p pd=52u ps=52u $ holds the PMOS cascode gate

* supply decoupling
* The decoupling returns to the cascode gate rather than to vss. ipre_n,
* and with it fold, then follows vdd_pre at high frequency, so a step on
* either supply path no longer moves in against the strip through the Cgd
* of XM1, and the 128 channels hold no 6.4 nF between vdd_pre and vss.
XMDC ipre_n vdd_pre ipre_n vss sg13_lv_nmos w=800u l=5u ng=80 ad=152p as=152p pd=810u ps=810u $ 50 pF, short fingers

.ends gyr_preamp
