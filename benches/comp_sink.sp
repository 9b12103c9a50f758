gyr_comp sink capability with pre pulled low

* The input pin sits at the rest level of in, and pre is swept down from
* above VCON through the output resistance of a loaded preamplifier.
Vvdd vdd 0 {vdd}
Vvcon vcon_src 0 {vdd-0.25}
Rvcon vcon_src vcon 10k
Iicomp vdd icomp 1u
Vpre pre_src 0 {vdd-0.25}
Rpre pre_src pre 10k
Visink isink 0 {vdd-0.42}

xcomp pre vcon isink vdd 0 icomp gyr_comp

.control
set num_threads=1
dc vpre 1.1 0.2 -0.01
let sink = -i(visink) * 1e6
let max_sink_ua = vecmax(sink)
echo "max_sink_ua = $&max_sink_ua"
.endc
.end
