gyr_preamp alone: operating point and open-loop gain at tt

* For another corner, swap the three .lib sections and set vdd and .temp.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.2 cdet=10p isink=70n
.include ../../../cells/gyr_preamp.spice

* ideal supplies and bias currents
Vdd vdd 0 {vdd}
Vddp vdd_pre 0 {vdd}
Vcon vcon 0 {vdd-0.25}
Iprn 0 ipre_n 10u
Iprp ipre_p 0 10u

* sensor, shaper input and the Rf current that the compensation sinks
Cdet in 0 {cdet}
Cc pf 0 1.64p
Isink in 0 {isink}

* The loop is broken between pre and fb, so A = v(pre)/v(in).
Xpre in fb pre pf vcon vdd_pre vdd 0 ipre_n ipre_p gyr_preamp
Vbreak pre fb DC 0 AC 1

* The amplifier also has a latched state with fold at the rail.
.nodeset v(in)={vdd-0.42} v(xpre.fold)=0.4

.control
set num_threads=1
op
echo in $&v(in) pre $&v(pre) fold $&v(xpre.fold) lmid $&v(xpre.lmid) pf $&v(pf) ipre_n $&v(ipre_n) ipre_p $&v(ipre_p)
echo input current $&@n.xpre.xm1.nsg13_lv_pmos[ids] gm $&@n.xpre.xm1.nsg13_lv_pmos[gm]
echo Rf small-signal $&@n.xpre.xmrf.nsg13_lv_pmos[gm] $&@n.xpre.xmrf.nsg13_lv_pmos[gds]
ac dec 10 10 1G
let gain_db = vdb(pre) - vdb(in)
meas ac gain_100hz find gain_db at=100
meas ac gain_100khz find gain_db at=100k
.endc
.end
