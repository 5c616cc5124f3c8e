* channel under the centre tone
.param amplitude=0.2n
.param freq=1043.35 periods=30 window=5 steps=100
.csparam amplitude={amplitude}
.csparam freq={freq}
.csparam periods={periods}
.csparam window={window}
.csparam steps={steps}
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ibias ibias 0 dc 1n pwl(0 0 {ramp} 1n)
* Keep the tone silent through the power-up ramp, whose end is the starting guess of the
* solve; a guess taken in the middle of a tone did not solve by Newton
iin 0 bp dc 0 sin(0 0 {freq})
xdut vdd 0 ibias bp out channel

.control
* switch the tone on
alter @iin[sin] = [ 0 $&amplitude $&freq ]

* run it from the solved rest point
let period = 1/freq
let step = period/steps
let stop = periods*period
let late = stop - window*period
let early = late - window*period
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
