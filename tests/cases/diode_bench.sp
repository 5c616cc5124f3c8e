* bias diode at rest
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ibias ibias 0 dc 1n pwl(0 0 {ramp} 1n)
xdut vdd ibias biascell

.control
op
echo "ibias_v = $&v(ibias)"
.endc
.end
