gyrstrip mismatch: gain at 5 and 20 pF, untrimmed offset at 5 uA
.include ../cells/gyr_core.spice
.include ../cells/gyr_channel.spice
.include testbench.inc
.param cdet=5p sensor_cdet={cdet} leak_dc=0

xchannel in out vcon ibias sha0 sha1 sha2 vdd_pre vdd vss gyr_channel
Iq 0 qnode PULSE(0 {qmip/10n} 300n 1n 1n 9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vq)
tran 0.1n 1u 0 0.5n
wrdata mismatch_5p.dat v(out) i(vq)

alterparam sensor_cdet=20p
reset
save v(out) i(vq)
tran 0.1n 1u 0 0.5n
wrdata mismatch_20p.dat v(out) i(vq)

* offset at 5 uA, leakage stepped in at 0.5 us
alterparam leak_step=5u
alterparam leak_step_time=0.5u
reset
save v(xchannel.pre) v(vcon)
tran 20n 50u 45u 20n
wrdata mismatch_offset.dat v(xchannel.pre) v(vcon)
.endc
.end
