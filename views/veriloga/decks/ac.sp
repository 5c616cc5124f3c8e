* channel model: ac response at node 2, measured as benches/ac.sp measures the channel
.include @CARD@
.options reltol=1e-5 abstol=1e-15
vdd vdd 0 1.2
ibias ibias 0 dc @IBIAS@
iin 0 bp dc 0 ac 1
nchan vdd 0 ibias bp out @MODEL@

.control
pre_osdi @OSDI@
op
ac dec 200 300 4k
let gain = abs(v(bp))

* find the peak and the -3 dB edges
meas ac peak_ohm max gain
echo "peak_ohm = $&peak_ohm"
let slope = deriv(gain)
meas ac f0_hz when slope=0 fall=1
let edge = peak_ohm/sqrt(2)
meas ac low_hz when gain=edge rise=1
meas ac high_hz when gain=edge fall=1
let q = f0_hz/(high_hz-low_hz)
echo "q = $&q"
.endc
.end
