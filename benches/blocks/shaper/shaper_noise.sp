gyr_shaper and gyr_buffer, own noise as ENC at the preamplifier input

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

* The default sparse solver is kept, since KLU breaks .noise.
.control
tran 0.2n 400n
meas tran peak max v(out) from=100n to=400n
let volt_per_e = (peak - v(out)[0])/24000

noise v(out) vpf dec 20 1k 1g
setplot noise2
let enc_e = onoise_total/tran1.volt_per_e
print onoise_total enc_e
.endc

.end
