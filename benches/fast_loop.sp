gyrstrip fast_loop: Tian's method on the compensation loop while the fast path carries the leakage
.include ../cells/gyr_core.spice
.include testbench.inc
.param sensor_cdet={cdet} leak_dc=0
.csparam leak_level={ileak}

xcore in fb pre isink pf vcon vdd_pre vdd vss ipre_n ipre_p icomp gyr_core
xshaper pf sh vdd vss ish gyr_shaper
xbuffer sh out vdd vss ibuf gyr_buffer
xbias ibias sha0 sha1 sha2 ipre_n ipre_p icomp ish ibuf vdd vss gyr_bias
Vfb_join pre fb 0
Vcomp_probe isink in DC 0 AC 0
Icomp_probe 0 isink DC 0 AC 0

* The leakage is set after the first operating point. The board's source
* is left at zero, because its shot-noise diode stalled the operating point
* at ss_cold with the fast path conducting.
Ifast_leak 0 far DC 0

* Test fixture, not part of the channel. It holds the DC level of C1 at its
* zero-leakage value, as just after a leakage step, so that the fast path
* carries the leakage. The 1 MH coil leaves C1 free at every swept
* frequency, so the booster and the slow pair still act on it.
Vhold hold_source 0 DC 0
Rhold hold_source hold_coil 1e15
Lhold hold_coil xcore.xcomp.c1 1e6

.control
set wr_singlescale
set wr_vecnames

* C1 at rest with no leakage
op
let c1_rest = v(xcore.xcomp.c1)
echo "c1_rest_v = $&c1_rest"

* The fast path carries the leakage. Instances are altered without a reset,
* and 10 TOhm shunts help the operating point converge at ss_cold.
option rshunt=1e13
alter vhold dc=$&c1_rest
alter rhold=1
alter ifast_leak dc=$&leak_level
op
let pre_drop = 1e3*(v(vcon) - v(pre))
echo "pre_drop_mv = $&pre_drop"

* other channels moving
alter @vcomp_probe[acmag]=1
ac dec 40 1k 1G
wrdata fast_moving_v.dat v(isink) i(vcomp_probe)
alter @vcomp_probe[acmag]=0
alter @icomp_probe[acmag]=1
ac dec 40 1k 1G
wrdata fast_moving_i.dat v(isink) i(vcomp_probe)
alter @icomp_probe[acmag]=0

* other channels held
alter ccopy_pre=1e6
alter ccopy_vdd=1e6
alter @vcomp_probe[acmag]=1
ac dec 40 1k 1G
wrdata fast_held_v.dat v(isink) i(vcomp_probe)
alter @vcomp_probe[acmag]=0
alter @icomp_probe[acmag]=1
ac dec 40 1k 1G
wrdata fast_held_i.dat v(isink) i(vcomp_probe)
alter @icomp_probe[acmag]=0
.endc
.end
