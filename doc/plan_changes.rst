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
(below). A nominal run has its own key and is ramped as before. A crossing
run had its own key too and was ramped, until the cut of the channel's
sign-off (below) started it from its corner's nominal point.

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

The channel's sign-off cut back to its line
-------------------------------------------

The plan gives the channel's sign-off 20 minutes of CI on 2 cores, and the
consonant bench 8 more. On a clean clone of commit 3f5c9c0 with an empty HOME,
``signoff run signoff/channel.toml`` took 1857 s on 2 cores (taskset), 1724 s
of it in the spec group and 132 s in the faults, and 1498 s in a second clean
clone (spec 1375 s, faults 123 s). Other work ran on the machine's other cores
during all of these runs. Every row, corner, crossing,
sample count, fault and tolerance stays as it was. Three changes of the path
to the operating point and of the samples' sweep took the run to 859 s (spec
755 s, faults 103 s) on a clean clone of commit e96c312 inside ``.ci/run`` on
2 cores, with the consonant bench, against lines of 20 minutes without it and
28 minutes with it (917 s in the ``.ci/run`` of commit 30b8dd4).

Where the time went
~~~~~~~~~~~~~~~~~~~

The table below gives, for each bench, the number of runs of each kind, their
mean and longest length, and how a run splits, from the times at which
signoff wrote each run's command line and log and each deck and its output.
The "before first deck" column is the driver's start and any wait on the lock
of a nominal that another run computes. The run before the cut wrote no
resource use, so its solves are not split there. Rerun alone on an idle core
with ngspice's ``rusage``, its decks split as follows:

.. list-table:: Decks of the run before the cut, rerun alone on one core
   :header-rows: 1

   * - deck
     - elapsed s
     - parse s
     - Newton s
     - analysis s
     - iterations
   * - ac, tt, nominal ramp (10 ms transient)
     - 5.09
     - 0.99
     - 0.01
     - 4.39
     - 664
   * - ac, tt, nominal start (Newton from the ramp's end)
     - 3.96
     - 1.02
     - 3.27
     - 0
     - 20
   * - ac, tt sample 5 (Newton, then 225 frequencies)
     - 5.06
     - 0.97
     - 3.13
     - 1.26
     - 23
   * - op, tt, 0 C, 1.08 V, start (Newton from the ramp's end)
     - 4.16
     - 0.98
     - 3.48
     - 0
     - 37
   * - shift, tt sample 5, rest (Newton)
     - 3.88
     - 1.00
     - 3.19
     - 0
     - 23
   * - shift, tt, nominal tone (30 periods)
     - 65.3
     - 0.97
     - 3.23
     - 61.43
     - 9479
   * - consonant, tt (100 ms of KA (initial) through both channels)
     - 159.0
     - 2.11
     - 4.75
     - 152.82
     - 30429

Most of a Newton solve was the matrix load of its first iterations. ngspice
holds every nodeset node in those iterations, and for each nodeset it walks
every node of the circuit. The extracted channel has 3742 equations, and the
solve set 1602 nodesets, one for each piece of each net. A load took about
0.2 s there against about 2 ms without nodesets.

``scripts/run_times.py`` wrote the tables below from copies of the three
runs' spec folders. The second run before the cut shows how much the same
work varies with the load on the machine's other cores.

.. include:: generated/signoff_times.rst

The changes
~~~~~~~~~~~

* One nodeset for each extracted net. The pieces of a net (NET__*) are joined
  by wire resistance that carries nanoamperes, so they lie within a
  microvolt of each other (at most 0.26 uV in the review). The solve now sets
  the net itself, or its first piece where the net has no piece of its own
  name (372 nodesets on the channel). The Newton part of an ac sample's solve
  fell from 3.1 s to 0.6 s.
* Crossings swept from their corner's nominal point. A crossing run no longer
  ramps from zero. It takes its corner's solved nominal point (27 C, 1.2 V),
  sweeps the supply to its own at 27 C in steps of at most 20 mV, then the
  temperature to its own at that supply in steps of at most 3 K, and solves
  by Newton from the end of the second sweep. A sweep that fails or does not
  reach its stop sends the crossing to its own ramp from zero, as before. The
  nominal runs of each corner still ramp from zero, so does every crossing of
  the crossing study (``make crossings``), and the suite after sign-off ramps
  the 12 crossings where a start is hardest from zero (review row R22-1).
* Two frequencies for each ac sample. The gain_sigma row reads the gain at
  1043.35 Hz, which meas interpolates between points 107 and 108 of the
  nominal's 225. A mismatch sample sweeps those two (and a third as far
  again, because a linear sweep of two points in ngspice stops after its
  first), so its gain is the one the whole sweep gives. The samples no longer
  print f0, Q and the -3 dB edges, which no row reads for them.

A run that waits on the lock of a nominal that another run computes now
says how long it waited in its log. signoff starts the first two shift samples
of a corner together, and the second waits while the first runs the corner's
nominal tone (30 periods, about 65 s). In the run of commit e96c312 sample 2
waited 70.3 s at tt, 67.8 s at ss and 67.4 s at ff, one ac_ptat crossing (ff,
0 C, 1.32 V) waited 1.1 s for its corner's nominal, and no other run waited
more than 0.1 s (75.2 s, 72.2 s, 71.9 s and 2.8 s in the run of commit
30b8dd4). The shift runs also read the op bench's nominal rest point,
and the consonant runs read the op and ac benches' nominals, all of which were
cached before those runs started.

The figures
~~~~~~~~~~~

Every figure of every run after the cut agrees with the same figure of the run
before it within twice the solve tolerance of its kind and half the last
printed digit of each. A voltage may move by 2 (1 uV + 1e-5 V), a current by
2 (0.1 pA + 1e-5 I) for each device branch it sums, a percentage of the tone
shift by the voltage tolerance of the rest output over the shift, a gain in dB
by the decibels of a relative gain change of 2 (1e-5 + 0.1 pA / 0.2 nA), and
every other figure by that relative change (0.1 pA is abstol, and 0.2 nA the
smallest bias current that sets a small-signal figure, I_E0). ``scripts/compare_runs.py`` reads both runs' logs and wrote
the page below. It prints every figure of the nominal runs of every bench and
the row's figure of ten samples of each mismatch row at each corner.

.. include:: generated/cut_comparison.rst

The solved points themselves are compared in the suite after sign-off
(``tests/after_signoff/test_solve_paths.py``) at the nominal of tt, ss and ff,
at ss, 0 C, 1.08 V and ff, 70 C, 1.32 V on the op and ac_ptat benches, and on
a tt sample. The old path there is the run's own ramp from zero with a
nodeset on every piece. Every node must agree within twice its solve
tolerance, 2 (1 uV + 1e-5 V), and the supply current within twice the sum of
the tolerances of its branches, 2 (220 x 0.1 pA + 1e-5 I) for the 220 devices
on the supply. The rectifier's turn-round node t is the one exception. At
rest it carries only T8's leakage, its resistance to ground is 0.3 Tohm to
13 Tohm (an ac run at 1 mHz in the same test), and abstol leaves its voltage
free by abstol times that resistance. There the two paths put it up to
0.46 mV apart (ac_ptat at ss, 0 C, 1.08 V, against 1.3 V of freedom), and two
solves of the old path alone from different starts already differed by
0.1 mV. No figure reads node t at rest.

The supply current is the one printed figure that needed more than its plain
tolerance. At ff, 70 C, 1.32 V it read 7.00926 nA in both runs before the cut
and 7.00878 nA after it, 0.48 pA apart against 0.35 pA for a single branch.
It sums a branch of each of the 220 devices on the supply, each converged
within abstol, so its tolerance counts abstol once for each of them, 2 (220 x
0.1 pA + 1e-5 I) or 44 pA. A second clean-clone run of commit 3f5c9c0 printed
every figure exactly as the first did, so the column of the page that gives
how far the two runs before the cut lie apart is zero throughout.

CI steps
~~~~~~~~

The steps of ``.ci/run`` on 2 cores (taskset) with an empty HOME, before the
cut from the ``.ci/run`` of a clean clone of commit 3f5c9c0 on an earlier
machine of the same kind, and after it from the ``.ci/run`` of a clean clone of
commit e96c312, which passed.

.. list-table::
   :header-rows: 1

   * - step
     - before (3f5c9c0)
     - after (e96c312)
     - line
   * - make
     - 241 s
     - 189 s
     - 5 min
   * - pytest
     - 210 s
     - 161 s
     - 3 min
   * - centroid, gradient, guard ring
     - 2 s
     - 2 s
     - 1 min
   * - signoff channel
     - 1901 s
     - 859 s
     - 20 min (28 with the consonant bench)
   * - signoff buffer
     - 15 s
     - 13 s
     - 6 min
   * - pytest after sign-off
     - 175 s
     - 363 s (over its line, see below)
     - 5 min
   * - total
     - about 2550 s
     - 1587 s
     - 60 min

The suite after sign-off grew past its line with the comparison of solved
points and the start from zero at the hard crossings, which together take
about 2.5 minutes on 2 cores. Its two ladder cases, which are listed misses
because ngspice's own gmin and source stepping do not converge on the
extracted channel, take another 2.8 minutes to fail. The whole run stays under
half of its 60 minutes, and the channel's sign-off is about 5.7 minutes under
its own line.

The symbol's second simulation solves without the power-up
-----------------------------------------------------------

The plan holds the netlist of the symbol's testbench to the project's ac bench
on the channel's schematic netlist. The ac bench's power-up driver
(``benches/powerup.py``) cannot run on that netlist. Its 10 ms ramp stops with
"timestep too small" on node ``ibias`` at 3.4 ms at tt, because the schematic
has no wiring capacitance on that node (the run of the comparison while the
views were built). The comparison therefore runs the ac bench deck itself
(``benches/ac.sp``) on the schematic netlist, solved by ngspice's own
operating point at the power-up's tolerances (reltol 1e-5, abstol 0.1 pA,
vntol 1 uV), the same way the symbol's testbench solves. The sweep, the
measures and the sources are the bench's own. At the default reltol of 1e-3
the peak gain of the same deck came out 0.01 % higher, which is why both decks
are solved at the tighter tolerances.

The plan does not say how the symbol finds the channel's netlist. Its
``spice_sym_def`` line includes ``channel.spice`` from the folder that the Tcl
variable ``RUFMATCH_NETLISTS`` names, and ``views/xschem/xschemrc`` sets that
variable to ``build/netlists``, so xschem writes no empty subcircuit for the
symbol.

The Verilog-A model keeps the rectifier node and an EKV law
-----------------------------------------------------------

The plan's model is state equation (1) with exponential laws, the quasi-static
rectifier (4) and the lowpass (5). Two parts changed, each after a run of the
model's decks against the extracted channel of the ``signoff run
signoff/channel.toml`` of commit 4b3dd2b (8 cores), with the bands of the plan.

* The rectifier keeps its node. With equation (4) the model's tone shift was
  54.7, 45.3 and 62.2 mV at tt, ss and ff against 50.8, 37.1 and 61.3 mV
  extracted, so ss lay 22 % above the channel, outside the 15 % band. Each
  period the rectifier node rises from its rest (about 54 mV, where T5 is in
  triode) to T7's turn-on (0.38 V at tt, 0.42 V at ss and 0.33 V at ff), and
  the charge on the node never reaches the output. The model now has the node,
  T5's weak-inversion triode law, T7's exponential law and the node's
  capacitance. The sizing surveys T7 at I_K and the devices' capacitance on the
  node (9 fF), and the design file carries a wiring allowance of 51 fF for it
  (``wiring_r``, from the extraction of the same run, 51.3 fF), as it does for
  nodes 1 and 2. The tone shifts became 50.5, 38.2 and 59.6 mV.
* T1 and T2 follow the EKV law. With exponential laws the model's f0 at 2 nA
  of bias was 2056 Hz against 1952 Hz extracted (5.3 % off). T1's local slope
  factor is 1.512 at its design current (2.3 nA), 1.648 at twice it and 1.870
  at four times it at tt (the sizing's gate sweep of ``rufmatch.sizing.devices``
  at each current), because T1 carries about a fifth of its specific current,
  so its gm over I falls with the bias. The sizing now surveys T1 and
  T2 at twice their currents (``n1_doubled`` and ``m2_doubled``), and the card
  writer fits each device's weak-inversion slope factor and specific current to
  the two slopes. The 2 nA f0 became 1961 Hz. The law fitted to the first two
  slopes gives 1.851 at four times the current, 1.0 % under the sweep.

The per-corner figures of the comparison come from the sign-off run's
``spec/values.csv`` (f0 and Q) and from the logs of its nominal ac, op and tone
runs (peak gain, rest output and tone shift), because ``report.json`` holds only
the worst value of each row.
