gyrstrip linearity: eight hits from 0.25 to 4 MIP, with 0 and 5 uA of leakage
.include ../cells/gyr_core.spice
.include ../cells/gyr_channel.spice
.include testbench.inc
.param cdet=10p sensor_cdet={cdet} leak_dc=0

xchannel in out vcon ibias sha0 sha1 sha2 vdd_pre vdd vss gyr_channel

* 3 us apart, six Rf Cf constants
.param first_hit=1u
Iq025 0 qnode PULSE(0 {0.25*qmip/10n} {first_hit} 1n 1n 9n 1)
Iq050 0 qnode PULSE(0 {0.5*qmip/10n} {first_hit + 3u} 1n 1n 9n 1)
Iq100 0 qnode PULSE(0 {1*qmip/10n} {first_hit + 6u} 1n 1n 9n 1)
Iq150 0 qnode PULSE(0 {1.5*qmip/10n} {first_hit + 9u} 1n 1n 9n 1)
Iq200 0 qnode PULSE(0 {2*qmip/10n} {first_hit + 12u} 1n 1n 9n 1)
Iq250 0 qnode PULSE(0 {2.5*qmip/10n} {first_hit + 15u} 1n 1n 9n 1)
Iq300 0 qnode PULSE(0 {3*qmip/10n} {first_hit + 18u} 1n 1n 9n 1)
Iq400 0 qnode PULSE(0 {4*qmip/10n} {first_hit + 21u} 1n 1n 9n 1)

* The 5 uA run steps its leakage in at 0.5 us, and its hits start once the
* step has settled.
.control
set wr_singlescale
set wr_vecnames
save v(out) i(vq)
tran 0.1n 24u 0 5n
wrdata linearity_0ua.dat v(out) i(vq)

alterparam leak_step=5u
alterparam leak_step_time=0.5u
alterparam first_hit=30u
reset
save v(out) i(vq)
tran 0.1n 53u 29u 5n
wrdata linearity_5ua.dat v(out) i(vq)
.endc
.end
