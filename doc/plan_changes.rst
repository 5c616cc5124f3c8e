Changes to the plan
===================

The bandpass was first sized with the device choice of the plan. Two of its
assumptions did not hold in ngspice on the kit's models, and three details that
the plan leaves open were fixed. This page states each change and the run that
led to it. The design review of these changes is in the design review table.

Bias PMOS are thick-oxide
-------------------------

The plan makes every PMOS mirror an ``sg13_lv_pmos``. Every bias PMOS of the
channel (the mirror from ``ibias``, its cascodes and the cascode bias diode) is
an ``sg13_hv_pmos`` instead.

* Headroom. An lv PMOS diode at 0.1 nA per 2 um / 10 um unit sits at 64 mV at
  ff and 70 C, which is 2.2 Vt, so it fails the headroom rule (4 Vt on every
  mirror diode). A narrower and longer lv unit of the same area reaches 4.6 Vt,
  but it draws more gate current (below). The hv diode sits at 0.32 V.
* Gate leakage. An ``sg13_lv_pmos`` of 2 um / 10 um at ff and 27 C draws 0.39 pA
  through its gate at its own operating point (0.118 V from source to gate) and
  0.66 pA at 0.15 V. The mirror that the gain_sigma row needs holds about 80
  such segments on the ``ibias`` node, so about 3 % of the 1 nA bias bypassed
  the diode, and in the first run with stacked lv units every copy ran 4 % low
  at ff. The hv oxide is about three times thicker, and the kit's hv model
  has no gate current at all.

The price is matching. The kit's threshold mismatch coefficient is 4.5 mV um
for ``sg13_hv_pmos`` against 2.2 mV um for ``sg13_lv_pmos``. With the slope
factors of the two devices (about 1.55 and 1.20) the hv mirror needs about 2.5
times the area for the same current sigma. The sizing code trades the PMOS
unit length against the size of the I_E0 mirror for the least total gate area
that keeps the predicted gain sigma at 0.5 dB or less at every corner.

Cascode bias chain
------------------

The cascode gate voltages come from a chain that starts at the bias input and
has no loop: a PMOS copy (MP3, no cascode) feeds a long narrow hv NMOS diode
(MNC, gate ``vnc``), an equal NMOS (MN2, gate ``vnc``) copies its current into a
long narrow hv PMOS diode (MPC, gate ``vpc``). A first version fed the NMOS
diode through a PMOS cascode biased from ``vpc``, which made a loop with a
second stable state at zero current. ngspice found that state at ss, with node 2
at 2 mV.

The T1 cascode sits at the current density of the wide T1C, far below that of
MNC, so the drain of T1 rests at about 0.12 V (4.7 Vt) at 27 C.

I_E0 mirror ratio
-----------------

The I_E0 diode (MN0) carries 0.4 nA and the sink (MN1) 0.2 nA, with twice the
units in the diode. For a given sigma of the copy this needs less area than
the 5:1 mirror of the first estimate, where the small output device sets the
sigma.

Fixed capacitor ratio
---------------------

C2 is four times C1, as in the first estimate. With I_E0 fixed at 0.2 nA, Q
then depends on the current ratio I_D0/I_E0 alone, which the integer unit count
of MP1 sets. The sizing code then chooses the side of the MIM unit, on a 10 nm
grid, that puts the predicted f0 at tt where the ss and ff corners leave equal
margins to the window. C1 stays at ten units, so that a halved C1 is a real
fault and no single unit sets the capacitor area.

Mismatch samples start from the nominal point
---------------------------------------------

The plan ramps every bench run from zero and then solves it by Newton. On the
extracted channel a ramp and its solve take about 13 s of CPU time, so the
240 mismatch runs of the ac and shift benches alone took about 50 minutes of
CPU time in the first whole sign-off run, which CI cannot spend on 2 cores.

Each corner's nominal point is now powered up by the ramp and solved by Newton
once, and kept under ``build/cache/start/`` with the ramp's end that Newton
converged from. Its key is a hash of the corner's
header with the mismatch sections replaced by their plain ones (the comment and
seed lines removed), the netlist, the bench's circuit and the power-up code.
A mismatch sample of that corner solves its own circuit by Newton from the
solved point, then from the ramp's end, with the fallback still off, and a
sample that converges from neither is ramped and solved on its own. A nominal
run starts from the ramp's end first, which repeats the solve that converged,
because Newton started at the solved point itself did not always converge
(below). A nominal run and a crossing run have their own key, so each of them
is ramped as before.

In the first whole run, samples 27 of tt and ss did not solve by Newton from the
end of their own 10 ms ramps. From the nominal point both solve, and sample 26
of tt gives the same f0, Q and gain to the printed digits either way.

Solve tolerances of the whole channel
-------------------------------------

The kit's MIM unit puts 55 mOhm in series with each capacitor, so the nodes of
C1, C2 and Co carry a conductance of about 18 S beside nanoampere devices. At
abstol 1 fA the rounding on those nodes keeps Newton from converging at some
points, even when it starts at the solution. At ss, 0 C and 1.2 V a solve from
the solved point of the same circuit ran out of iterations at abstol 1 fA and
10 fA and converged at 0.1 pA. The benches therefore solve at reltol 1e-5,
abstol 0.1 pA and vntol 1 uV. On that point and on an ac sample at tt the rest
output, node 2, f0, Q and the gain at 1043.35 Hz came out the same to the
printed digits at both tolerances.

A longer ramp where Newton fails
--------------------------------

The output node (Co of 9 pF, fed by I_K of 0.1 nA) and the rectifier node are
still far from rest at the end of the 10 ms ramp at some crossings. At ss, 0 C
and 1.08 V the rectifier node sat at 0.49 V there, and Newton did not converge.
Where Newton fails from the end of the 10 ms ramp, the power-up driver ramps
again for 40 ms, where that node had come to rest at 0.0497 V, and solves from
there (iq 6.992 nA, bias diode 0.99999 nA).

One nominal tone for the shift and tone benches
-----------------------------------------------

The tone bench prints ripple_pct of the same nominal tone that the shift bench
takes its denominator from. Both benches are one command (``benches/shift.py``)
that reads one cache, keyed as the plan says, so each corner runs one tone
transient for both.

The channel is the sign-off cell
--------------------------------

``signoff/channel.toml`` signs off the whole channel, on which every bench
runs. The bandpass is no longer a cell of it, because the channel holds every
bandpass device drawn by the same routine, so its DRC, LVS and extraction would
repeat part of the channel's. ``make`` still builds the bandpass, and the
centroid check still reads it. The rectifier and the lowpass are cells of the
configuration for DRC and LVS only, with no bench.

The bias copies share the diode's grid
--------------------------------------

T6 (the PMOS copy of the bias into the rectifier) and MPK (the keep-alive
copy I_K) are units of the same size as the bandpass's PMOS mirror, on the
same gate. They join its matched group, which becomes a grid of 7 rows by 9
units (63 units, no spare place): MPK's one unit takes the centre, MP1 and
MP3 take a balanced triple each, and the others point-symmetric pairs. T1 and
T5 are one matched group, and so are T7 with T8 and MR0 with MR1.
