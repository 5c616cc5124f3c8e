* channel quiescent current and rest levels
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ibias ibias 0 dc 1n pwl(0 0 {ramp} 1n)
xdut vdd 0 ibias bp out channel

.control
op
let iq_na = -i(vdd)*1e9
echo "iq_na = $&iq_na"
echo "bp_v = $&v(bp)"
echo "out_v = $&v(out)"
echo "r_v = $&v(xdut.r)"
.endc
.end
