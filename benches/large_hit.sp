gyrstrip large hit: 100 MIP on a settled leakage, with 1 MIP check hits after it
.include ../cells/gyr_core.spice
.include ../cells/gyr_channel.spice
.include testbench.inc
.param sensor_cdet={cdet} leak_step={ileak} leak_step_time=1u

xchannel in out vcon ibias sha0 sha1 sha2 vdd_pre vdd vss gyr_channel

* The big hits drive a probe of their own, so that the hit finder splits
* the 1 MIP hits from them at its usual threshold.
Vqbig qbig far 0
.param qbig={100*qmip}

* settled reference hit
Iq_reference 0 qnode PULSE(0 {qmip/10n} 38u 1n 1n 9n 1)

* Big hit A has no check hits, for the false pulse.
.param big_a=45u
Iq_big_a 0 qbig PULSE(0 {qbig/10n} {big_a} 1n 1n 9n 1)

* Big hits B to E, each with check hits 2 us apart, so that together they
* cover delays of 0.5 to 6 us in 0.5 us steps. 15 us between big hits
* leave each one a settled channel.
.param big_b=65u big_c=80u big_d=95u big_e=110u
Iq_big_b 0 qbig PULSE(0 {qbig/10n} {big_b} 1n 1n 9n 1)
Iq_big_c 0 qbig PULSE(0 {qbig/10n} {big_c} 1n 1n 9n 1)
Iq_big_d 0 qbig PULSE(0 {qbig/10n} {big_d} 1n 1n 9n 1)
Iq_big_e 0 qbig PULSE(0 {qbig/10n} {big_e} 1n 1n 9n 1)

Iq_b1 0 qnode PULSE(0 {qmip/10n} {big_b + 0.5u} 1n 1n 9n 1)
Iq_b2 0 qnode PULSE(0 {qmip/10n} {big_b + 2.5u} 1n 1n 9n 1)
Iq_b3 0 qnode PULSE(0 {qmip/10n} {big_b + 4.5u} 1n 1n 9n 1)
Iq_c1 0 qnode PULSE(0 {qmip/10n} {big_c + 1u} 1n 1n 9n 1)
Iq_c2 0 qnode PULSE(0 {qmip/10n} {big_c + 3u} 1n 1n 9n 1)
Iq_c3 0 qnode PULSE(0 {qmip/10n} {big_c + 5u} 1n 1n 9n 1)
Iq_d1 0 qnode PULSE(0 {qmip/10n} {big_d + 1.5u} 1n 1n 9n 1)
Iq_d2 0 qnode PULSE(0 {qmip/10n} {big_d + 3.5u} 1n 1n 9n 1)
Iq_d3 0 qnode PULSE(0 {qmip/10n} {big_d + 5.5u} 1n 1n 9n 1)
Iq_e1 0 qnode PULSE(0 {qmip/10n} {big_e + 2u} 1n 1n 9n 1)
Iq_e2 0 qnode PULSE(0 {qmip/10n} {big_e + 4u} 1n 1n 9n 1)
Iq_e3 0 qnode PULSE(0 {qmip/10n} {big_e + 6u} 1n 1n 9n 1)
.csparam tstop={big_e + 15u}

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vq) i(vqbig)
tran 1n $&tstop 0 10n
wrdata large_hit.dat v(out) i(vq) i(vqbig)
.endc
.end
