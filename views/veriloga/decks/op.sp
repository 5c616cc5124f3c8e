* channel model: quiescent current and rest levels, as benches/op.sp prints them
.include @CARD@
.options reltol=1e-5 abstol=1e-15
vdd vdd 0 1.2
ibias ibias 0 dc @IBIAS@
nchan vdd 0 ibias bp out @MODEL@

.control
pre_osdi @OSDI@
op
let iq_na = -i(vdd)*1e9
echo "iq_na = $&iq_na"
echo "bp_v = $&v(bp)"
echo "out_v = $&v(out)"
.endc
.end
