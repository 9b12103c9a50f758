* Supply network of the test board and chip

* Nodes: board (the regulator, driven by the deck), vdd_pre, vdd and vss
* (the channel's pins). Each path runs through 1 nH and 30 mOhm on the
* board, its bond wires (1.5 nH and 0.1 Ohm each: four on vdd_pre and vss,
* two on vdd), 0.2 Ohm of shared on-chip rail and 1 Ohm of private rail.
* The 127 other channels draw copies of this channel's pin currents from
* the shared rails. Their decoupling is inside each copied current, so no
* extra capacitance is placed beside the copies.
*
* The copy network is noiseless, since the copies stand for other channels
* whose own noise is not this channel's.
*
* Each path starts at the board in a step source (board_pre, board_vdd and
* board_vss), idle unless a deck sets its step_* parameters. A step of
* step_pre volts starts at step_pre_time and rises in step_edge.
*
* Parameter copy_hold = 1 freezes the copies at their operating-point
* current for small-signal runs (a 1 MF filter on the copy), so a loop can
* be judged with the other channels quiet as well as moving with this one.

.param copies=127 copy_hold=0
.param step_edge=10n
.param step_pre=0 step_pre_time=1 step_vdd=0 step_vdd_time=1 step_vss=0 step_vss_time=1

Cboard board_dec 0 100n
Rboard_dec board board_dec 1m

Vstep_pre board_pre board_dec PWL(0 0 {step_pre_time} 0 {step_pre_time + step_edge} {step_pre})
Lboard_pre board_pre pad_pre 1n
Rboard_pre pad_pre bond_pre 30m
Lbond_pre bond_pre wire_pre {1.5n/4}
Rbond_pre wire_pre rail_pre {0.1/4}
Rshared_pre rail_pre shared_pre 0.2
Vsense_pre shared_pre private_pre 0
Rprivate_pre private_pre vdd_pre 1

Vstep_vdd board_vdd board_dec PWL(0 0 {step_vdd_time} 0 {step_vdd_time + step_edge} {step_vdd})
Lboard_vdd board_vdd pad_vdd 1n
Rboard_vdd pad_vdd bond_vdd 30m
Lbond_vdd bond_vdd wire_vdd {1.5n/2}
Rbond_vdd wire_vdd rail_vdd {0.1/2}
Rshared_vdd rail_vdd shared_vdd 0.2
Vsense_vdd shared_vdd private_vdd 0
Rprivate_vdd private_vdd vdd 1

Vstep_vss board_vss 0 PWL(0 0 {step_vss_time} 0 {step_vss_time + step_edge} {step_vss})
Lbond_vss board_vss wire_vss {1.5n/4}
Rbond_vss wire_vss rail_vss {0.1/4}
Rshared_vss rail_vss shared_vss 0.2
Vsense_vss private_vss shared_vss 0
Rprivate_vss vss private_vss 1

* copies of the pin currents
Fcopy_pre 0 copy_pre Vsense_pre 1
Rcopy_pre copy_pre 0 1 noisy=0
Ccopy_pre copy_pre 0 {1e-18 + copy_hold*1e6}
Gcopy_pre shared_pre shared_vss copy_pre 0 {copies}

Fcopy_vdd 0 copy_vdd Vsense_vdd 1
Rcopy_vdd copy_vdd 0 1 noisy=0
Ccopy_vdd copy_vdd 0 {1e-18 + copy_hold*1e6}
Gcopy_vdd shared_vdd shared_vss copy_vdd 0 {copies}
