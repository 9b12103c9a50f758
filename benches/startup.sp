gyrstrip startup: settling after a supply ramp
.include ../cells/gyr_core.spice
.include ../cells/gyr_channel.spice
.include testbench.inc
.param ramp=10u
.param cdet=10p sensor_cdet={cdet} ramp_time={ramp}

xchannel in out vcon ibias sha0 sha1 sha2 vdd_pre vdd vss gyr_channel

* settled reference, leakage stepped in at 0.5 us
.param reference_on=1
.param leak_dc={(1-reference_on)*ileak} leak_step={reference_on*ileak} leak_step_time=0.5u

* settled reference hit at 40 us, then check hits 20 us and 60 us after the ramp
Iq_reference 0 qnode PULSE(0 {reference_on*qmip/10n} 40u 1n 1n 9n 1)
Iq_early 0 qnode PULSE(0 {(1-reference_on)*qmip/10n} {ramp + 20u} 1n 1n 9n 1)
Iq_late 0 qnode PULSE(0 {(1-reference_on)*qmip/10n} {ramp + 60u} 1n 1n 9n 1)
.csparam tstop={ramp + 62u}
* Both runs take steps of 20 ns at most. Against 2 ns steps this read the
* check hits of a 100 us ramp (tt, 5 uA, extracted core) 1.2 % high, which
* the reference taken with the same steps cancels.
.csparam tmax=20n

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vq)
tran 1n 42u 0 $&tmax
wrdata startup_settled.dat v(out) i(vq)

* the ramp run starts with every node at 0 V (uic), as the chip does
alterparam vboard_start=0
alterparam reference_on=0
reset
save v(out) i(vq) v(board)
tran 1n $&tstop 0 $&tmax uic
wrdata startup_ramp.dat v(out) i(vq) v(board)
.endc
.end
