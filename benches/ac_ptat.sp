* channel ac response at node 2 with a bias current proportional to absolute temperature
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
* Ramp the bias through a unit node, because the power-up driver ramps only sources that carry a dc value
vptat ptat 0 dc 1 pwl(0 0 {ramp} 1)
bptat ibias 0 i=1n*(temper+273.15)/300.15*v(ptat)
iin 0 bp dc 0 ac 1
xdut vdd 0 ibias bp out channel

.control
* sweep the bandpass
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

* read the gain at the target
meas ac gain_at find gain at=1043.35
let gain_db = db(gain_at)
echo "gain_db = $&gain_db"

* print the bias current at the solved point
let bias_na = @bptat[i]*1e9
echo "bias_na = $&bias_na"
.endc
.end
