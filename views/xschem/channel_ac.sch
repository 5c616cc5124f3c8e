v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ac response of the channel at bp, 1 nA bias, 1.2 V supply} 60 -520 0 0 0.3 0.3 {}
C {channel.sym} 460 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 460 -400 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 460 -200 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 320 -320 0 0 {name=p2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -280 0 0 {name=p3 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 600 -300 0 1 {name=p4 sig_type=std_logic lab=out}
C {devices/vsource.sym} 80 -300 0 0 {name=Vdd value=1.2}
C {devices/lab_pin.sym} 80 -330 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 80 -270 0 0 {name=l2 lab=GND}
C {devices/isource.sym} 160 -300 0 0 {name=Ibias value=1n}
C {devices/lab_pin.sym} 160 -330 0 0 {name=p6 sig_type=std_logic lab=ibias}
C {devices/gnd.sym} 160 -270 0 0 {name=l3 lab=GND}
C {devices/isource.sym} 240 -300 2 0 {name=Iin value="dc 0 ac 1"}
C {devices/lab_pin.sym} 240 -330 0 0 {name=p7 sig_type=std_logic lab=bp}
C {devices/gnd.sym} 240 -270 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} 60 -160 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
"}
C {devices/code_shown.sym} 520 -160 0 0 {name=NGSPICE only_toplevel=true
value="
.temp 27
.options reltol=1e-5 abstol=1e-13 vntol=1e-6
.control
op
ac dec 200 300 4k
let gain = abs(v(bp))
meas ac peak_ohm max gain
echo peak_ohm = $&peak_ohm
let slope = deriv(gain)
meas ac f0_hz when slope=0 fall=1
echo f0_hz = $&f0_hz
write channel_ac.raw
.endc
"}
