* gyrstrip channel

.subckt gyr_channel in out vcon ibias sha0 sha1 sha2 vdd_pre vdd vss
xcore in pre pre in pf vcon vdd_pre vdd vss ipre_n ipre_p icomp gyr_core
xshaper pf sh vdd vss ish gyr_shaper
xbuffer sh out vdd vss ibuf gyr_buffer
xbias ibias sha0 sha1 sha2 ipre_n ipre_p icomp ish ibuf vdd vss gyr_bias
.ends gyr_channel
