* two channels under one consonant, the second behind the linear reference
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* solve the two extracted channels with the sparse solver KLU, three times faster here than the default
.options klu

* transistor channel, its input current into bp
ibias ibias 0 dc 1n pwl(0 0 {ramp} 1n)
xdut vdd 0 ibias bp out channel

* rest voltage of bp: the transistor channel's bp through a lowpass of 1000 s, which holds its
* operating point exactly and moves by under a microvolt in a run
erest track 0 bp 0 1
rrest track rest 1e6
crest rest 0 1e-3

* reference channel: bp held at the rest voltage plus the reference bandpass's output at node lin
ibiasref biasref 0 dc 1n pwl(0 0 {ramp} 1n)
eref refbp rest lin 0 1
xref vdd 0 biasref refbp refout channel

.control
* run the consonant from the solved rest point
tran $&step $&stop 0 $&step

* take each output at rest, then its mean over the window and over each half of it
let out_rest_v = v(out)[0]
let rest_drift_uv = (v(rest)[length(v(rest))-1] - v(rest)[0])*1e6
let ref_rest_v = v(refout)[0]
meas tran out_mean_v avg v(out) from=$&settle to=$&stop
meas tran ref_mean_v avg v(refout) from=$&settle to=$&stop
meas tran out_first_v avg v(out) from=$&settle to=$&middle
meas tran ref_first_v avg v(refout) from=$&settle to=$&middle
meas tran out_second_v avg v(out) from=$&middle to=$&stop
meas tran ref_second_v avg v(refout) from=$&middle to=$&stop
meas tran lin_max_v max v(lin) from=$&settle to=$&stop
meas tran lin_min_v min v(lin) from=$&settle to=$&stop
meas tran bp_max_v max v(bp) from=$&settle to=$&stop
meas tran bp_min_v min v(bp) from=$&settle to=$&stop
print out_rest_v
print ref_rest_v
print out_mean_v
print ref_mean_v
print out_first_v
print ref_first_v
print out_second_v
print ref_second_v
print lin_max_v
print lin_min_v
print bp_max_v
print bp_min_v
print rest_drift_uv
.endc
.end
