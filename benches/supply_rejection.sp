gyrstrip supply_rejection: 1 mV steps on each board path, strip returned to vdd_pre and to vss
.include ../cells/gyr_core.spice
.include ../cells/gyr_channel.spice
.include testbench.inc
.param sensor_cdet={cdet} leak_step={ileak} leak_step_time=0.5u

xchannel in out vcon ibias sha0 sha1 sha2 vdd_pre vdd vss gyr_channel

* reference hit once the leakage has settled, then one path at a time
Iq_reference 0 qnode PULSE(0 {qmip/10n} 14u 1n 1n 9n 1)
.param step_pre=1m step_pre_time=18u
.param step_vdd=1m step_vdd_time=22u
.param step_vss=1m step_vss_time=26u

* A 2 ns step ceiling read every figure within 3 % of the 5 ns one at tt,
* at more than twice the run time.
.control
set wr_singlescale
set wr_vecnames
alterparam strip_return_pre=1
reset
save v(out) v(vss) i(vq) v(board_dec) v(board_pre) v(board_vdd) v(board_vss)
tran 1n 30u 0 5n
wrdata supply_pre_return.dat v(out) v(vss) i(vq) v(board_dec) v(board_pre) v(board_vdd) v(board_vss)

alterparam strip_return_pre=0
reset
save v(out) v(vss) i(vq) v(board_dec) v(board_pre) v(board_vdd) v(board_vss)
tran 1n 30u 0 5n
wrdata supply_vss_return.dat v(out) v(vss) i(vq) v(board_dec) v(board_pre) v(board_vdd) v(board_vss)
.endc
.end
