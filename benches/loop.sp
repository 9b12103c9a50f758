gyrstrip loop: Tian's method on both loops, other channels moving and held
.include ../cells/gyr_core.spice
.include testbench.inc
.param sensor_cdet={cdet} leak_dc={ileak}
.csparam leak_level={ileak}

* the channel with its two feedback wires broken by probes
xcore in fb pre isink pf vcon vdd_pre vdd vss ipre_n ipre_p icomp gyr_core
xshaper pf sh vdd vss ish gyr_shaper
xbuffer sh out vdd vss ibuf gyr_buffer
xbias ibias sha0 sha1 sha2 ipre_n ipre_p icomp ish ibuf vdd vss gyr_bias
Vpre_probe pre fb DC 0 AC 0
Ipre_probe 0 pre DC 0 AC 0
Vcomp_probe isink in DC 0 AC 0
Icomp_probe 0 isink DC 0 AC 0

* Test fixture, not part of the channel. It holds C1 at the level where
* it carries no current, which the control block finds below. The 1 TH coil
* leaves C1 free at every swept frequency.
Vhold hold_source 0 DC 0
Rhold hold_source hold_coil 1
Lhold hold_coil xcore.xcomp.c1 1e12

.control
set wr_singlescale
set wr_vecnames

* C1 rest level
* With leakage, Newton finds no operating point on the extracted core,
* because C1 rests in a window of a fraction of a millivolt between the
* fast path and the discharge. The hold steps down from the top in 25 mV
* sweeps until its current turns positive, and two finer sweeps then bracket
* the zero. It never goes further down, because with 5 uA at ss_cold the
* fast path then carries the leakage and again no operating point is found.
* With no leakage C1 rests below 0.3 V at every corner, so the search
* starts at 0.6 V. Held higher, C1 drives MC3 to microamperes against no
* leakage, and at ff_hot Newton found no operating point at 0.8 V, after
* which every later sweep failed as well.
let top = 1.05
if leak_level eq 0
  let top = 0.6
end
let crossed = 0
while crossed eq 0 and top gt 0
  let bottom = top - 25m
  dc vhold $&top $&bottom -1m
  let current = i(vhold)
  let last = current[length(current) - 1]
  if last gt 0
    let crossed = 1
  end
  let top = bottom
end
meas dc c1_coarse_v when i(vhold)=0 rise=1
let low = c1_coarse_v - 1m
let high = c1_coarse_v + 1m
dc vhold $&high $&low -10u
meas dc c1_fine_v when i(vhold)=0 rise=1
let low = c1_fine_v - 10u
let high = c1_fine_v + 10u
dc vhold $&high $&low -0.1u
meas dc c1_rest_v when i(vhold)=0 rise=1
alter vhold dc=$&c1_rest_v
op
let hold_pa = 1e12*i(vhold)
echo "hold_pa = $&hold_pa"

* other channels moving
alter @vpre_probe[acmag]=1
ac dec 20 100k 10G
wrdata preamp_moving_v.dat v(pre) i(vpre_probe)
alter @vpre_probe[acmag]=0
alter @ipre_probe[acmag]=1
ac dec 20 100k 10G
wrdata preamp_moving_i.dat v(pre) i(vpre_probe)
alter @ipre_probe[acmag]=0
alter @vcomp_probe[acmag]=1
ac dec 20 1 100meg
wrdata comp_moving_v.dat v(isink) i(vcomp_probe)
alter @vcomp_probe[acmag]=0
alter @icomp_probe[acmag]=1
ac dec 20 1 100meg
wrdata comp_moving_i.dat v(isink) i(vcomp_probe)
alter @icomp_probe[acmag]=0

* other channels held, without a reset that would drop the hold level
alter ccopy_pre=1e6
alter ccopy_vdd=1e6
alter @vpre_probe[acmag]=1
ac dec 20 100k 10G
wrdata preamp_held_v.dat v(pre) i(vpre_probe)
alter @vpre_probe[acmag]=0
alter @ipre_probe[acmag]=1
ac dec 20 100k 10G
wrdata preamp_held_i.dat v(pre) i(vpre_probe)
alter @ipre_probe[acmag]=0
alter @vcomp_probe[acmag]=1
ac dec 20 1 100meg
wrdata comp_held_v.dat v(isink) i(vcomp_probe)
alter @vcomp_probe[acmag]=0
alter @icomp_probe[acmag]=1
ac dec 20 1 100meg
wrdata comp_held_i.dat v(isink) i(vcomp_probe)
alter @icomp_probe[acmag]=0
.endc
.end
