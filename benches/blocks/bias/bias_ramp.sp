gyr_bias start-up bench: 10 us supply ramp with ibias, then a code change

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
* ss_cold: mos_ss res_wcs cap_wcs -20 C 1.08 V, ff_hot: mos_ff res_bcs cap_bcs 70 C 1.32 V
.include ../../../cells/gyr_bias.spice
.options method=gear reltol=1e-4

* supply and reference ramp together
Vdd vdd 0 pwl(0 0 10u {vsup})
Vload vload 0 pwl(0 0 10u {vsup})
Ibias 0 ibias pwl(0 0 10u 10u)

* code 2 during start-up, code 7 from 14 to 16 us
Vsha0 sha0s 0 pwl(0 0 14u 0 14.001u {vsup} 16u {vsup} 16.001u 0)
Vsha1 sha1s 0 pwl(0 0 10u {vsup})
Vsha2 sha2s 0 pwl(0 0 14u 0 14.001u {vsup} 16u {vsup} 16.001u 0)
Rsha0 sha0s sha0 1k
Rsha1 sha1s sha1 1k
Rsha2 sha2s sha2 1k

* bank with diode loads like the blocks it feeds
X1 ibias sha0 sha1 sha2 pn pp cm sh bf vdd 0 gyr_bias
Vmpn pn dpn 0
Vmpp dpp pp 0
Vmcm cm dcm 0
Vmsh sh dsh 0
Vmbf bf dbf 0
XDPN dpn dpn 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDPP dpp dpp vload vload sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDCM dcm dcm 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDSH dsh dsh 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDBF dbf dbf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set num_threads=1
tran 2n 18u 0 5n

* last time outside 1 % and 0.1 % of the value at 13.9 us, counted from the end of the ramp
let tmark = 13.9u
foreach out Vmpn Vmpp Vmcm Vmsh Vmbf
  let cur = i($out)
  meas tran final find i($out) at=13.9u
  let off1 = abs(cur / final - 1) gt 0.01
  let off01 = abs(cur / final - 1) gt 0.001
  let t1 = vecmax(time * off1 * (time lt tmark)) - 10u
  let t01 = vecmax(time * off01 * (time lt tmark)) - 10u
  echo "settle $out final=$&final 1 % band at $&t1 s, 0.1 % band at $&t01 s"
end

* shaper code step, 2 to 7 and back
meas tran ish7 find i(Vmsh) at=15.9u
meas tran ish2 find i(Vmsh) at=17.9u
let off7 = abs(i(Vmsh) / ish7 - 1) gt 0.01
let t7 = vecmax(time * off7 * (time gt 14u) * (time lt 15.9u)) - 14u
let off2 = abs(i(Vmsh) / ish2 - 1) gt 0.01
let t2 = vecmax(time * off2 * (time gt 16u) * (time lt 17.9u)) - 16u
echo "settle code 7 ish=$&ish7 after $&t7 s, back to code 2 ish=$&ish2 after $&t2 s"
meas tran ipn14 find i(Vmpn) at=13.9u
let kick = vecmax(abs(i(Vmpn) / ipn14 - 1) * (time gt 14u) * (time lt 17.9u))
let offk = abs(i(Vmpn) / ipn14 - 1) gt 0.01
let tk = vecmax(time * offk * (time gt 14u) * (time lt 16u)) - 14u
meas tran vcp14 find v(x1.vcp) at=13.9u
let vcpkick = vecmax(abs(v(x1.vcp) - vcp14) * (time gt 14u))
echo "settle ipre_n disturbance from the code steps, peak $&kick relative, back in 1 % after $&tk s, vcp kick $&vcpkick V"
meas tran ibank find i(Vdd) at=13.9u
echo "final bank supply current=$&ibank"
.endc

.end
