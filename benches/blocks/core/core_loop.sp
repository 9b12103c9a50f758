gyr core: loop gains by Tian's method, preamplifier and compensation loops
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 cdet=5p ileak=0
.include ../../../cells/gyr_preamp.spice
.include ../../../cells/gyr_comp.spice
.include core_bench.inc

Xpre in fb pre pf vcon vdd_pre vdd 0 ipre_n ipre_p gyr_preamp
Xcomp pre vcon isink vdd 0 icomp gyr_comp
Xstrip in far strip cdet={cdet}
Ileak 0 far {ileak}

* break points, one loop at a time
Vpbrk fb pre dc 0 ac 0
Ipbrk 0 fb dc 0 ac 0
Vcbrk in isink dc 0 ac 0
Icbrk 0 in dc 0 ac 0

.nodeset v(in)={vdd-0.41} v(pre)={vdd-0.25} v(fb)={vdd-0.25} v(xcomp.c1)=0.3

.control
op
print v(in) v(pre) v(xcomp.c1) @n.xcomp.xmc3.nsg13_lv_nmos[ids] @n.xcomp.xmc3.nsg13_lv_nmos[gm] @n.xcomp.xmfs.nsg13_lv_nmos[ids]

* preamplifier loop
alter Vpbrk ac = 1
ac dec 20 1e3 1e10
let vx1 = v(fb)
let ix1 = i(Vpbrk)
alter Vpbrk ac = 0
alter Ipbrk ac = 1
ac dec 20 1e3 1e10
let vx1 = ac1.vx1
let ix1 = ac1.ix1
let tpre = -1/(1-1/(2*(ix1*v(fb) - vx1*i(Vpbrk)) + vx1 + i(Vpbrk)))
let tpre_db = db(tpre)
let tpre_ph = 180/pi*cph(tpre)
meas ac pre_fc when tpre_db=0 cross=last
meas ac pre_ph find tpre_ph when tpre_db=0 cross=last
let pre_pm = 180 + pre_ph - 360*floor((pre_ph+180)/360)
print pre_fc pre_pm
alter Ipbrk ac = 0

* compensation loop
alter Vcbrk ac = 1
ac dec 20 10 1e9
let vx1 = v(in)
let ix1 = i(Vcbrk)
alter Vcbrk ac = 0
alter Icbrk ac = 1
ac dec 20 10 1e9
let vx1 = ac3.vx1
let ix1 = ac3.ix1
let tcmp = -1/(1-1/(2*(ix1*v(in) - vx1*i(Vcbrk)) + vx1 + i(Vcbrk)))
let tcmp_db = db(tcmp)
let tcmp_ph = 180/pi*cph(tcmp)
meas ac cmp_fc when tcmp_db=0 cross=last
meas ac cmp_ph find tcmp_ph when tcmp_db=0 cross=last
let cmp_pm = 180 + cmp_ph - 360*floor((cmp_ph+180)/360)
print cmp_fc cmp_pm
.endc
.end
