gyrstrip leakage fall: leakage step from 0 to 5 uA, then back to 0
.include ../cells/gyr_core.spice
.include ../cells/gyr_channel.spice
.include testbench.inc
.param sensor_cdet={cdet} leak_step=5u leak_step_time=10u leak_fall_time=45u

xchannel in out vcon ibias sha0 sha1 sha2 vdd_pre vdd vss gyr_channel

* The rise settles within 20 us at every corner, so 5 uA is the rest state
* well before the reference hit.
Ileak_fall leak_node 0 PWL(0 0 {leak_fall_time} 0 {leak_fall_time + 10n} {leak_step})

* settled hit at 5 uA, then a check hit 20 us after the fall
Iq_before 0 qnode PULSE(0 {qmip/10n} 38u 1n 1n 9n 1)
Iq_check 0 qnode PULSE(0 {qmip/10n} {leak_fall_time + 20u} 1n 1n 9n 1)
.csparam tstop={leak_fall_time + 22u}

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vq) i(vleak)
tran 1n $&tstop 0 10n
wrdata leakage_fall.dat v(out) i(vq) i(vleak)
.endc
.end
