* a current source into a capacitor, ramped
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ibias ibias 0 dc 1n pwl(0 0 {ramp} 1n)
xdut vdd ibias biascell
i1 0 float dc 1n pwl(0 0 {ramp} 1n)
c1 float 0 1p

.control
op
echo "float_v = $&v(float)"
.endc
.end
