gyrstrip baseline: leakage step from 0 to 5 uA
.include ../cells/gyr_core.spice
.include ../cells/gyr_channel.spice
.include testbench.inc
.param sensor_cdet={cdet} leak_step=5u leak_step_time=10u

xchannel in out vcon ibias sha0 sha1 sha2 vdd_pre vdd vss gyr_channel

* one hit before the step and one 40 us after it
Iq_before 0 qnode PULSE(0 {qmip/10n} 5u 1n 1n 9n 1)
Iq_check 0 qnode PULSE(0 {qmip/10n} 50u 1n 1n 9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vq) i(vleak)
tran 1n 52u 0 10n
wrdata baseline.dat v(out) i(vq) i(vleak)
.endc
.end
