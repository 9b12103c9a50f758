gyr_shaper and gyr_buffer, operating point and 1 MIP pulse

* corner (ss_cold: mos_ss res_wcs cap_wcs 1.08 V -20 C, ff_hot: mos_ff res_bcs cap_bcs 1.32 V 70 C)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2

.include ../../../cells/gyr_shaper.spice
.include ../../../cells/gyr_buffer.spice
.include shaper_bench.inc

.options method=gear reltol=1e-4
.param mip=1

Vdd vdd 0 {vsup}
Ish vdd ish 6u
Ibuf vdd ibuf 4u

Xsh pf sh vdd 0 ish gyr_shaper
Xbuf sh out vdd 0 ibuf gyr_buffer

.control
op
print v(pf) v(xsh.g) v(sh) v(out) v(ish) v(ibuf) v(xsh.c) v(xsh.shrep) v(xsh.rgate)
print i(vdd)
print @n.xsh.xm1.nsg13_lv_pmos[gm] @n.xsh.xm1.nsg13_lv_pmos[vdss] @n.xsh.xm1.nsg13_lv_pmos[vth] @n.xsh.xmfp.nsg13_lv_pmos[vth] @n.xsh.xmfn.nsg13_lv_nmos[vth]
print @n.xsh.xml2.nsg13_lv_nmos[ids] @n.xsh.xms.nsg13_lv_nmos[ids] @n.xbuf.xmk.nsg13_lv_nmos[ids] @n.xbuf.xmk.nsg13_lv_nmos[vdss]
let pmos_us = 1e6*@n.xsh.xmfp.nsg13_lv_pmos[gds]
let nmos_us = 1e6*@n.xsh.xmfn.nsg13_lv_nmos[gds]
let feedback_kohm = 1e3/(pmos_us + nmos_us)
let input_vsd = v(vdd) - v(sh)
print pmos_us nmos_us feedback_kohm input_vsd

tran 0.2n 500n
meas tran base find v(out) at=99n
meas tran peak max v(out) from=100n to=400n
meas tran tpeak max_at v(out) from=100n to=400n
meas tran shbase find v(sh) at=99n
meas tran shpeak max v(sh) from=100n to=400n
let gain_mv = (peak - base)*1000
let sh_mv = (shpeak - shbase)*1000
let peaking_ns = (tpeak - 105.5n)*1e9
let buffer_gain = (peak - base)/(shpeak - shbase)
print gain_mv sh_mv peaking_ns buffer_gain
.endc

.end
