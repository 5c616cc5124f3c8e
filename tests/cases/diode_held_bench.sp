* bias diode held after its solve
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ibias ibias 0 dc 1n pwl(0 0 {ramp} 1n)
xdut vdd ibias biascell

.control
op
tran 20u 2m
let low_vdd_v = minimum(v(vdd))
let moved_uv = (maximum(v(ibias)) - minimum(v(ibias)))*1e6
print low_vdd_v
print moved_uv
.endc
.end
