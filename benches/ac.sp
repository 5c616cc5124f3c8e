* channel ac response at node 2
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ibias ibias 0 dc 1n pwl(0 0 {ramp} 1n)
iin 0 bp dc 0 ac 1
xdut vdd 0 ibias bp out channel

.control
if $?sample
  * A mismatch sample's row reads the gain at 1043.35 Hz alone, which meas interpolates between the two points of
  * the nominal's sweep around it. ngspice spreads that sweep's 225 points evenly in log frequency from 300 Hz
  * to 4 kHz, so points 107 and 108 (counted from 0) are 300*(4000/300)^(107/224) and 300*(4000/300)^(108/224).
  * Sweep those two, and a third as far again, because a linear sweep of two points stops after its first;
  * the numbers are written out because $& prints six digits
  ac lin 3 1033.90439953513 1057.95469215473
  let gain = abs(v(bp))
else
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
end

* read the gain at the target
meas ac gain_at find gain at=1043.35
let gain_db = db(gain_at)
echo "gain_db = $&gain_db"
.endc
.end
