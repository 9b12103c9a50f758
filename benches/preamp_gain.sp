gyr_preamp open-loop gain, loaded and biased as in the channel
.include ../cells/gyr_shaper.spice
.include ../cells/gyr_bias.spice
.include ../cells/gyr_buffer.spice

* ideal board supplies, VCON through its board filter
Vvdd vdd 0 {vdd}
Vvddp vdd_pre 0 {vdd}
Vvcon vcon_src 0 {vdd-0.25}
Rvcon vcon_src vcon 10k
Cvcon vcon 0 100p
Iref 0 ibias 10u
Rsha0 0 sha0 1k
Rsha1 vdd sha1 1k
Rsha2 0 sha2 1k

xpre in fb pre pf vcon vdd_pre vdd 0 ipre_n ipre_p gyr_preamp
xshaper pf sh vdd 0 ish gyr_shaper
xbuffer sh out vdd 0 ibuf gyr_buffer
xbias ibias sha0 sha1 sha2 ipre_n ipre_p icomp ish ibuf vdd 0 gyr_bias
Vcomp_bias icomp 0 0
Cdet in 0 10p

* A servo with a 30-year time constant stands in for the compensation and
* sinks the Rf current at in, so pre rests at VCON. The compensation's own
* loop still has gain at 100 Hz and would take part in the measurement.
Eservo servo_in 0 vcon pre 1
Rservo servo_in servo 1G
Cservo servo 0 1
Gservo in 0 servo 0 100u

* The amplifier also rests in a latched state with fold at the rail.
.nodeset v(in)={vdd-0.42} v(xpre.fold)=0.4

* The wire from pre to the feedback network carries the AC drive, so
* v(pre)/v(in) is the amplifier's gain with its loads in place.
Vbreak pre fb DC 0 AC 1

.control
set num_threads=1
ac dec 10 10 100meg
let gain = vdb(pre) - vdb(in)
meas ac gain_db find gain at=100
meas ac gain_100khz_db find gain at=100k
.endc
.end
