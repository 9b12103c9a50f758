* Test board around one channel: supply, pins, sensor, leakage and charge

* Decks set sensor_cdet and, where they need them, the leakage and the
* supply ramp. Only a .noise run sets leak_noise to 1. The charge sources of
* a deck drive node qnode, and i(vq) records the injected current.
.param vboard_start={vdd} ramp_time=10u
* A deck that needs 5 uA reaches it by leak_step from the state at no
* leakage. The operating point at 5 uA can land in a state that is no
* equilibrium, which the channel leaves only after tens of microseconds.
.param leak_dc=0 leak_step=0 leak_step_time=1 leak_noise=0
.param qmip=3.8452e-15

.include supply.inc
.include stimulus.inc
.include sensor.inc

Vboard board 0 PWL(0 {vboard_start} {ramp_time} {vdd})

* strip return, at the board's vdd_pre (1) or vss (0)
.param strip_return_pre=1
Rreturn_pre strip_return board_pre {1m + (1 - strip_return_pre)*1e12} noisy=0
Rreturn_vss strip_return board_vss {1m + strip_return_pre*1e12} noisy=0

xsensor in far strip_return strip_sensor cdet={sensor_cdet}
xleakage far strip_return strip_leakage ileak={leak_dc} noise_copy={leak_noise}
Ileak 0 leak_node PWL(0 0 {leak_step_time} 0 {leak_step_time + 10n} {leak_step})
Vleak leak_node far 0
Vq qnode far 0
