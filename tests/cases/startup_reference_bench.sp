* quiescent current of the start-up reference
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xdut vdd 0 reference

.control
op
let iq_na = -i(vdd)*1e9
echo "iq_na = $&iq_na"
.endc
.end
