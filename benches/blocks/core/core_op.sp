gyr core: operating point and 1 MIP pulse
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 cdet=10p ileak=0 qmip=3.845f
.include ../../../cells/gyr_preamp.spice
.include ../../../cells/gyr_comp.spice
.include core_bench.inc

Xpre in pre pre pf vcon vdd_pre vdd 0 ipre_n ipre_p gyr_preamp
Xcomp pre vcon in vdd 0 icomp gyr_comp
Xstrip in far strip cdet={cdet}
Ileak 0 far {ileak}
* 1 MIP as a 10 ns pulse with 1 ns edges, current into the strip
Ihit 0 far pulse(0 {qmip/11n} 1u 1n 1n 10n 1)

.nodeset v(in)={vdd-0.41} v(pre)={vdd-0.25} v(xcomp.c1)=0.25
.options method=gear reltol=1e-4

.control
op
print v(in) v(pre) v(pf) v(vcon) v(xcomp.c1) v(xpre.fold) v(xpre.lmid) v(xpre.rgate) v(ipre_n) v(ipre_p) v(icomp)
print v(xcomp.a0) v(xcomp.a1) v(xcomp.b0) v(xcomp.b1) v(xcomp.xf) v(xcomp.yf) v(xcomp.tail) v(xcomp.d1) v(xcomp.d2)
print @n.xpre.xm1.nsg13_lv_pmos[ids] @n.xpre.xm1.nsg13_lv_pmos[gm] @n.xpre.xml2.nsg13_lv_pmos[ids] @n.xpre.xmsf.nsg13_lv_nmos[ids]
print @n.xcomp.xmc3.nsg13_lv_nmos[ids] @n.xcomp.xmc3.nsg13_lv_nmos[gm] @n.xcomp.xmfs.nsg13_lv_nmos[ids] @n.xcomp.xmc1.nsg13_lv_nmos[ids] @n.xcomp.xmc1.nsg13_lv_nmos[gm]
print @n.xcomp.xmc2.nsg13_lv_nmos[ids] @n.xpre.xmrf.nsg13_lv_pmos[ids] @n.xpre.xmrf.nsg13_lv_pmos[gm] @n.xpre.xmrf.nsg13_lv_pmos[gds] @n.xpre.xmsu.nsg13_lv_pmos[ids]
print @n.xcomp.xmpa1.nsg13_lv_pmos[ids] @n.xcomp.xmq2.nsg13_lv_pmos[ids] @n.xcomp.xmta.nsg13_lv_pmos[ids] @n.xcomp.xmxt.nsg13_lv_nmos[ids] @n.xcomp.xmfa.nsg13_lv_nmos[ids]
print i(Vvdd) i(Vvddp)
tran 1n 4u 0 2n
meas tran base find v(pre) at=0.99u
meas tran vmin min v(pre) from=1u to=2u
let step = base - vmin
print step
.endc
.end
