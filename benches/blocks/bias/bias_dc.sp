gyr_bias DC bench: diode loads, pin sweeps, shaper codes

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
* ss_cold: mos_ss res_wcs cap_wcs -20 C 1.08 V, ff_hot: mos_ff res_bcs cap_bcs 70 C 1.32 V
.include ../../../cells/gyr_bias.spice
.options method=gear reltol=1e-4

* supplies and reference
Vdd vdd 0 {vsup}
Vload vload 0 {vsup}
Ibias1 vload ibias1 10u
Ibias2 vload ibias2 10u

* code 2 unless a sweep changes it
Vsha0 sha0s 0 0
Vsha1 sha1s 0 {vsup}
Vsha2 sha2s 0 0
Rsha0 sha0s sha0 1k
Rsha1 sha1s sha1 1k
Rsha2 sha2s sha2 1k

* bank with diode loads like the blocks it feeds
X1 ibias1 sha0 sha1 sha2 pn1 pp1 cm1 sh1 bf1 vdd 0 gyr_bias
Vmpn pn1 dpn 0
Vmpp dpp pp1 0
Vmcm cm1 dcm 0
Vmsh sh1 dsh 0
Vmbf bf1 dbf 0
XDPN dpn dpn 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDPP dpp dpp vload vload sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDCM dcm dcm 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDSH dsh dsh 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDBF dbf dbf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* second bank with forced pin voltages
X2 ibias2 sha0 sha1 sha2 fpn fpp fcm fsh fbf vdd2 0 gyr_bias
Vdd2 vdd2 0 {vsup}
Vfpn fpn 0 0.45
Vfpp fpp 0 0.6
Vfcm fcm 0 0.45
Vfsh fsh 0 0.45
Vfbf fbf 0 0.45

.control
set num_threads=1
op
set vh = $&v(vdd)
let vtop = v(vdd) - 0.2
set vtop = $&vtop
echo "op ipre_n=$&i(Vmpn) ipre_p=$&i(Vmpp) icomp=$&i(Vmcm) ish=$&i(Vmsh) ibuf=$&i(Vmbf)"
echo "op pins ipre_n=$&v(pn1) ipre_p=$&v(pp1) icomp=$&v(cm1) ish=$&v(sh1) ibuf=$&v(bf1)"
echo "op nodes ibias=$&v(ibias1) vgn=$&v(x1.vgn) xnr=$&v(x1.xnr) vgp=$&v(x1.vgp) vcp=$&v(x1.vcp) xpr=$&v(x1.xpr) xppre=$&v(x1.xppre) xno=$&v(x1.xno) xnp=$&v(x1.xnp)"
echo "op bank supply current=$&i(Vdd)"
echo "op vdss MNR=$&@n.x1.xmnr.nsg13_lv_nmos[vdss] MNRC=$&@n.x1.xmnrc.nsg13_lv_nmos[vdss] MPR=$&@n.x1.xmpr.nsg13_lv_pmos[vdss] MPRC=$&@n.x1.xmprc.nsg13_lv_pmos[vdss]"
echo "op gm/id MNR=$&@n.x1.xmnr.nsg13_lv_nmos[gm] MPR=$&@n.x1.xmpr.nsg13_lv_pmos[gm]"
set ipn0 = $&i(Vmpn)
set ipp0 = $&i(Vmpp)
set icm0 = $&i(Vmcm)
set ish0 = $&i(Vmsh)
set ibf0 = $&i(Vmbf)

* pin sweeps over each compliance range
dc Vfpn 0.15 0.75 0.01
let d = 100 * (i(Vfpn) / $ipn0 - 1)
let lo = vecmin(d)
let hi = vecmax(d)
echo "sweep ipre_n 0.15..0.75 deviation from diode point, % min=$&lo max=$&hi"
dc Vfcm 0.1 0.75 0.01
let d = 100 * (i(Vfcm) / $icm0 - 1)
let lo = vecmin(d)
let hi = vecmax(d)
echo "sweep icomp 0.1..0.75 deviation from diode point, % min=$&lo max=$&hi"
dc Vfsh 0.15 0.75 0.01
let d = 100 * (i(Vfsh) / $ish0 - 1)
let lo = vecmin(d)
let hi = vecmax(d)
echo "sweep ish 0.15..0.75 deviation from diode point, % min=$&lo max=$&hi"
dc Vfbf 0.15 0.75 0.01
let d = 100 * (i(Vfbf) / $ibf0 - 1)
let lo = vecmin(d)
let hi = vecmax(d)
echo "sweep ibuf 0.15..0.75 deviation from diode point, % min=$&lo max=$&hi"
dc Vfpp 0.3 $vtop 0.01
let d = 100 * (-i(Vfpp) / $ipp0 - 1)
let lo = vecmin(d)
let hi = vecmax(d)
echo "sweep ipre_p 0.3..vdd-0.2 deviation from diode point, % min=$&lo max=$&hi"

* every shaper code into the diode load
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  let s0 = b0 * $vh
  let s1 = b1 * $vh
  let s2 = b2 * $vh
  alter Vsha0 dc = $&s0
  alter Vsha1 dc = $&s1
  alter Vsha2 dc = $&s2
  op
  echo "code $code ish=$&i(Vmsh) bank=$&i(Vdd)"
end
.endc

.end
