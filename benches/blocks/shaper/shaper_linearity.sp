gyr_shaper and gyr_buffer, peak linearity from 0.25 to 4 MIP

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
let charge = vector(8)
let height = vector(8)
let shheight = vector(8)
let tpk = vector(8)
compose charge values 0.25 0.5 1 1.5 2 2.5 3 4
let i = 0
while i < 8
  let q = charge[i]
  alterparam mip = $&q
  reset
  tran 0.2n 400n
  let base = v(out)[0]
  meas tran peak max v(out) from=100n to=400n
  meas tran tpeak max_at v(out) from=100n to=400n
  meas tran shpeak max v(sh) from=100n to=400n
  let height[i] = (peak - base)*1000
  let shheight[i] = (shpeak - v(sh)[0])*1000
  let tpk[i] = (tpeak - 105.5n)*1e9
  destroy all
  let i = i + 1
end

* least-squares line and worst deviation, first to 3 MIP, then to 4 MIP
let top = 7
while top < 9
  let n = 0
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let k = 0
  while k < top
    let n = n + 1
    let sx = sx + charge[k]
    let sy = sy + height[k]
    let sxx = sxx + charge[k]*charge[k]
    let sxy = sxy + charge[k]*height[k]
    let k = k + 1
  end
  let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
  let offset = (sy - slope*sx)/n
  let fit_top = offset + slope*charge[top - 1]
  let worst = 0
  let k = 0
  while k < top
    let dev = abs(height[k] - offset - slope*charge[k])
    if dev > worst
      let worst = dev
    end
    let k = k + 1
  end
  let deviation_pct = 100*worst/fit_top
  let last = charge[top - 1]
  echo "fit to $&last MIP: slope $&slope mV/MIP, worst deviation $&deviation_pct %"
  let top = top + 1
end
print charge height shheight tpk
.endc

.end
