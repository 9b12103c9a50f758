gyrstrip pileup: a lone 1 MIP hit with its whole tail, then two hits 300 ns apart
.include ../cells/gyr_core.spice
.include ../cells/gyr_channel.spice
.include testbench.inc
.param sensor_cdet={cdet}

xchannel in out vcon ibias sha0 sha1 sha2 vdd_pre vdd vss gyr_channel

* The Rf Cf decay carries the lone hit's tail for a few microseconds, so
* the pair comes 10 us later on a settled baseline.
Iq_lone 0 qnode PULSE(0 {qmip/10n} 2u 1n 1n 9n 1)
Iq_first 0 qnode PULSE(0 {qmip/10n} 12u 1n 1n 9n 1)
Iq_second 0 qnode PULSE(0 {qmip/10n} 12.3u 1n 1n 9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vq) v(xchannel.sh)
option trtol=1
tran 0.5n 13u 0 1n
wrdata pileup.dat v(out) i(vq) v(xchannel.sh)
.endc
.end
