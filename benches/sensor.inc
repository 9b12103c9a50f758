* Strip sensor and its leakage

* Five-section ladder with 10 Ohm of strip resistance per pF of Cdet. The
* charge and the leakage enter at the far end. The return port is not
* called gnd, because ngspice takes a node of that name for ground even as a
* subcircuit port, and the return must be free to sit on vdd_pre.
.subckt strip_sensor in far back cdet=10p
R1 in n1 {cdet*2e12}
C1 n1 back {cdet/5}
R2 n1 n2 {cdet*2e12}
C2 n2 back {cdet/5}
R3 n2 n3 {cdet*2e12}
C3 n3 back {cdet/5}
R4 n3 n4 {cdet*2e12}
C4 n4 back {cdet/5}
R5 n4 far {cdet*2e12}
C5 far back {cdet/5}
.ends strip_sensor

* DC leakage into the strip with its shot noise 2qI. An ideal current source
* is silent in .noise, so a diode carrying the same current makes the noise.
* The 1 F capacitor carries the diode's noise current around it above a few
* microhertz, and the copy brings that current into the strip without any DC.
* Keep noise_copy at 0 in transients: there the 1 F capacitor turns the
* smallest numerical drift of the diode node into amperes.
.subckt strip_leakage far back ileak=0 noise_copy=0
Idc back far {ileak}
Ishot back shot {ileak}
Dshot shot back shot_diode
Cshot shot loop 1
Vshot loop back 0
Fshot back far Vshot {noise_copy}
.model shot_diode D(is=1e-15 n=1 kf=0)
.ends strip_leakage
