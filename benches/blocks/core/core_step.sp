gyr core: leakage step from 0 to 5 uA with check hits before and after
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 cdet=5p ileak=5u qmip=3.845f tstep=10u
.include ../../../cells/gyr_preamp.spice
.include ../../../cells/gyr_comp.spice
.include core_bench.inc

Xpre in pre pre pf vcon vdd_pre vdd 0 ipre_n ipre_p gyr_preamp
Xcomp pre vcon in vdd 0 icomp gyr_comp
Xstrip in far strip cdet={cdet}
Ileak 0 far pwl(0 0 {tstep} 0 {tstep+10n} {ileak})
Ihit 0 far pwl(5u 0 5.001u {qmip/11n} 5.011u {qmip/11n} 5.012u 0 50u 0 50.001u {qmip/11n} 50.011u {qmip/11n} 50.012u 0)

.nodeset v(in)={vdd-0.41} v(pre)={vdd-0.25} v(xcomp.c1)=0.2
.options method=gear reltol=1e-4

.control
save v(pre) v(in) v(vcon) v(xcomp.c1) @n.xcomp.xmfs.nsg13_lv_nmos[ids] @n.xcomp.xmc3.nsg13_lv_nmos[ids]
tran 5n 60u 0 20n
meas tran rest avg v(pre) from=4u to=4.99u
meas tran hit1 min v(pre) from=5u to=6u
meas tran low min v(pre) from=10u to=14u
meas tran high max v(pre) from=10u to=49u
meas tran c1top max v(xcomp.c1) from=10u to=49u
meas tran rest2 avg v(pre) from=49u to=49.99u
meas tran hit2 min v(pre) from=50u to=51u
meas tran cross when v(pre)=rest-1m rise=last from=10u to=49.9u
let amp1 = rest - hit1
let amp2 = rest2 - hit2
let shift = rest2 - rest
let dip = rest - low
let settle = cross - 10u
print amp1 amp2 shift dip settle high c1top
.endc
.end
