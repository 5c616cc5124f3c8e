* channel model: the centre tone, run and averaged as benches/tone.sp runs the channel
.include @CARD@
.options reltol=1e-5 abstol=1e-15
.param amplitude=@AMPLITUDE@
.param freq=@FREQ@ periods=30 window=5 steps=100
.csparam freq={freq}
.csparam periods={periods}
.csparam window={window}
.csparam steps={steps}
vdd vdd 0 1.2
ibias ibias 0 dc @IBIAS@
iin 0 bp dc 0 sin(0 {amplitude} {freq})
nchan vdd 0 ibias bp out @MODEL@

.control
pre_osdi @OSDI@

* the times of the run, set before any analysis so that they stay in the constant plot
let period = 1/freq
let step = period/steps
let stop = periods*period
let late = stop - window*period
let early = late - window*period

* the rest output, then the tone from that point
op
let out_rest_v = v(out)
print out_rest_v
tran $&step $&stop 0 $&step

* average the last two windows, and take the extremes of the last
meas tran out_early_v avg v(out) from=$&early to=$&late
meas tran out_late_v avg v(out) from=$&late to=$&stop
meas tran out_max_v max v(out) from=$&late to=$&stop
meas tran out_min_v min v(out) from=$&late to=$&stop
let out_start_v = v(out)[0]
print out_start_v
print out_early_v
print out_late_v
print out_max_v
print out_min_v
.endc
.end
