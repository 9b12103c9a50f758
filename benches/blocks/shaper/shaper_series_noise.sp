gyr_shaper and gyr_buffer, ENC per unit of series noise at pf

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

* The preamplifier's own noise reaches the shaper as a voltage at pf, so
* these figures rank shaping choices by the ENC they leave from it: white
* noise of 1 nV/rtHz, and 1/f noise of 1 uV/rtHz at 1 Hz.
.control
tran 0.2n 400n
meas tran peak max v(out) from=100n to=400n
meas tran tpeak max_at v(out) from=100n to=400n
let volt_per_e = (peak - v(out)[0])/24000
let peaking_ns = (tpeak - 105.5n)*1e9

ac dec 50 10k 2g
let gain2 = mag(v(out))^2
let f = frequency
let white = 0
let flicker = 0
let k = 1
while k < length(f)
  let df = f[k] - f[k-1]
  let white = white + 0.5*(gain2[k] + gain2[k-1])*df
  let flicker = flicker + 0.5*(gain2[k]/f[k] + gain2[k-1]/f[k-1])*df
  let k = k + 1
end
let peaking_ns = tran1.peaking_ns
let enc_per_nv = real(1e-9*sqrt(white)/tran1.volt_per_e)
let enc_flicker = real(1e-6*sqrt(flicker)/tran1.volt_per_e)
print peaking_ns enc_per_nv enc_flicker
.endc

.end
