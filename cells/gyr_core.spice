* gyrstrip core: preamplifier and leakage compensation

* The feedback network top (fb) and the compensation output (isink) are
* ports of their own, joined to pre and in one level up. The loop bench
* breaks exactly these two wires.
.subckt gyr_core in fb pre isink pf vcon vdd_pre vdd vss ipre_n ipre_p icomp
xpreamp in fb pre pf vcon vdd_pre vdd vss ipre_n ipre_p gyr_preamp
xcomp pre vcon isink vdd vss icomp gyr_comp
.ends gyr_core
