Verilog-A model of the channel
==============================

The model (``views/veriloga/channel.va``, module ``rufmatch_channel``) predicts
the cochlear channel in a fraction of a second where the extracted transistor
channel takes minutes, so that you can simulate a bank of 16 channels under a
consonant. It has the ports of the cell (vdd, vss, ibias, bp, out) and is
compiled by OpenVAF for ngspice. Its cards come from the design file, never
from a sign-off figure, and a test after every sign-off holds the model against
the extracted channel at tt, ss and ff.

What the model computes
-----------------------

The model is the description of A Speech Feature Extraction Circuit Suitable
for Chip Technology, section 2, in the MOS form of the sizing study.

* The bandpass is state equation (1) on node 1 (C1, inside the model) and node
  2 (bp, C2). T1 sinks node 1 under the control of node 2, and the follower T2
  feeds node 2 from node 1. Each node carries its output conductance (g1 and
  g2 of the sizing's survey), because g1 alone takes Q down by about 8 %.
* T1 and T2 follow the EKV law I = Is ln^2(1 + exp(x/2)), which is the
  exponential law of the paper where the current is small against the
  specific current Is. T1 carries about a fifth of its specific current at
  1 nA of bias, so its gm over I falls as the bias rises, and the centre
  frequency rises by about 1.91 times, not 2, when the bias doubles.
* The rectifier is equation (4) with the design's dead zone, with the
  rectifier node kept. T6 sources I6 into it, T5 copies T1 and holds the node
  low in its triode region at rest, and the diode T7 takes the rest. Each
  period the node must rise from about 54 mV to T7's turn-on (0.33 V to 0.42 V
  over the corners), and that charge never reaches the output, as in the
  circuit. The node's capacitance is the devices' (from the sizing's survey)
  and a wiring allowance of 51 fF from an earlier extraction, which
  ``tests/after_signoff/test_extracted_wiring.py`` holds within 25 % of every
  sign-off. With no capacitance on the node, the model is equation (4).
* The lowpass is equation (5) with I_K and the mirrored T7 current into the
  output and T9 out of it, on Co.
* The bias port drives a diode (MP0), and every mirror current is its ratio
  times the diode's current. A bias proportional to temperature, a trimmed
  bias or the bank's bias table therefore works as in the circuit. The supply
  current is drawn from vdd.

Loading it in ngspice
---------------------

``make`` compiles the model into ``build/views/channel.osdi`` and writes the
cards into ``build/views/veriloga/channel.inc``. The committed copy,
``views/veriloga/channel.inc``, holds one card for each corner (channel_tt,
channel_ss, channel_ff), and ``signoff run`` fails where it differs from the
one just built. A deck loads the model with ``pre_osdi`` and places it as an N
device:

.. code-block:: spice

   * one channel from its model
   .include views/veriloga/channel.inc
   vdd vdd 0 1.2
   ibias ibias 0 dc 1n
   iin 0 bp dc 0 ac 1
   nchan vdd 0 ibias bp out channel_tt
   .control
   pre_osdi build/views/channel.osdi
   ac dec 200 300 4k
   .endc
   .end

Note that the bias is a sink from the ibias port, as in the cell. The model
needs no kit models and no power-up ramp. Solve it at reltol 1e-5 or tighter,
as the channel's own benches do. The decks of ``views/veriloga/decks/`` (ac, op
and tone) measure the model as ``benches/ac.sp``, ``benches/op.sp`` and
``benches/tone.sp`` measure the channel, and ``rufmatch/views/model.py`` runs
them.

Parameters
----------

``scripts/model_card.py`` writes each card from ``build/sizing/channel.json``.
The values are in ``views/veriloga/channel.inc``.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - parameter
     - meaning
     - source in the design file
   * - vt, ibias_nom
     - thermal voltage of the card, and the bias of its levels
     - ``figures.CORNER.V_t``, ``values.ibias``
   * - np, vsg0
     - slope factor of the bias diode MP0, and its source-gate voltage at
       ibias_nom
     - ``figures.CORNER.slope_p``, ``figures.CORNER.vsg0``
   * - r_d0, r_e0, r_mn0, r_nc, r_5, r_k, r_8, gain
     - mirror ratios to the bias (I_D0, I_E0, the MN0 diode, the cascode bias
       chain, T5 over T1, I_K, T8 over T7, and T7 to the output)
     - ``currents`` and the unit counts of ``values``
   * - dead
     - dead zone d = 1 - I6/I5
     - ``rectifier.dead_zone.CORNER.d``
   * - n1, is1, v20
     - T1's weak-inversion slope factor and specific current, and node 2's
       level where T1 carries I_D0
     - fitted from ``figures.CORNER.n1`` and ``n1_doubled`` (the local slope
       factor at I_D0 and at twice it), ``figures.CORNER.V2``
   * - kappa, m2, is2, v10
     - T2's gate coupling, weak-inversion source slope and specific current,
       and node 1's level where T2 carries I_E0
     - ``figures.CORNER.kappa``, fitted from ``m2`` and ``m2_doubled``,
       ``figures.CORNER.V1``
   * - g1, g2
     - output conductance of node 1 and node 2 at ibias_nom, scaled with the
       bias
     - ``figures.CORNER.g1``, ``g2``
   * - n7, vr7
     - T7's slope factor and its gate voltage at I_K
     - ``rectifier.node.CORNER``
   * - n9, vout0
     - T9's slope factor and its gate voltage at I_K
     - ``rectifier.n9.CORNER``, ``rectifier.t9_vgs.CORNER``
   * - c1, c2, cr, co
     - capacitance of node 1, node 2, the rectifier node and the output
     - the MIM units at the corner's MIM corner, with the devices' and the
       wiring allowances for nodes 1, 2 and the rectifier node

The MIM corner follows the corner of the specification (typical at tt, worst
case at ss, best case at ff), and alone moves f0 by about -9 % and +11 %.
A local slope factor that grows by q/(1 - exp(-q)), with q = sqrt(I/Is), gives
both the weak-inversion slope and Is from the two surveyed currents
(``rufmatch.views.model.specific``).

What the model leaves out
-------------------------

* Mismatch. Every card is a nominal device. The mismatch figures of the
  channel are in ``doc/mc.rst``.
* Noise.
* Leakage of the devices and junctions, which the crossing study
  (``doc/crossings.rst``) shows growing at 70 C.
* The supply voltage. Every branch is taken as saturated, so the model does
  not show the headroom limits at 1.08 V.
* Temperature. A card holds at 27 C. Its thermal voltage and levels are those
  of the survey at 27 C, whatever ``.temp`` says.
* The turn-round mirror's own time constant, and the wiring of any node other
  than nodes 1 and 2, the rectifier node and (through its MIM units only) the
  output.

Comparison with the extracted channel
-------------------------------------

``tests/after_signoff/test_model_comparison.py`` runs after ``signoff run
signoff/channel.toml`` in ``make check``. At each corner it runs the model's
ac, op and tone decks and compares them with the extracted channel's figures of
the same sign-off run. f0 and Q come from ``build/signoff/channel/spec/values.csv``,
and the peak gain, the rest output and the tone shift from the logs of the ac,
op and tone benches in the same folder, because ``report.json`` holds only each
row's worst value. It also runs the channel's ac bench at 2 nA of bias on a
netlist from ``signoff extract`` and the model's ac deck at 2 nA, and compares
their f0. A figure outside its band is a listed miss that prints both values.

.. list-table::
   :header-rows: 1
   :widths: 20 10 24 24 24

   * - figure (model / extracted)
     - band
     - tt
     - ss
     - ff
   * - f0 (Hz)
     - 3 %
     - 1028.0 / 1025.2 (+0.28 %)
     - 937.1 / 934.4 (+0.29 %)
     - 1137.2 / 1134.6 (+0.23 %)
   * - Q
     - 5 %
     - 5.374 / 5.339 (+0.66 %)
     - 5.335 / 5.305 (+0.56 %)
     - 5.429 / 5.379 (+0.93 %)
   * - peak gain (Mohm)
     - 0.5 dB
     - 134.14 / 132.76 (+0.090 dB)
     - 133.98 / 132.81 (+0.076 dB)
     - 134.37 / 132.57 (+0.117 dB)
   * - rest output (V)
     - 10 mV
     - 0.386055 / 0.386077 (-0.022 mV)
     - 0.429524 / 0.429531 (-0.007 mV)
     - 0.340253 / 0.340309 (-0.056 mV)
   * - tone shift (mV)
     - 15 %
     - 50.50 / 50.82 (-0.63 %)
     - 38.24 / 37.11 (+3.05 %)
     - 59.62 / 61.27 (-2.69 %)
   * - ripple (% of the shift)
     - 20 %
     - 47.97 / 45.27 (+5.95 %)
     - 36.61 / 33.47 (+9.38 %)
     - 61.24 / 59.14 (+3.54 %)
   * - supply current (nA)
     - 2 %
     - 7.0000 / 6.9963 (+0.05 %)
     - 7.0000 / 6.9951 (+0.07 %)
     - 7.0002 / 6.9973 (+0.04 %)
   * - node 2 at rest (V)
     - 10 mV
     - 0.497787 / 0.497860 (-0.073 mV)
     - 0.541887 / 0.541966 (-0.079 mV)
     - 0.451365 / 0.451439 (-0.074 mV)

At other biases the test runs the extracted channel's ac and op benches at tt
with the bias line changed, on a netlist from ``signoff extract``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - figure (model / extracted)
     - band
     - 2 nA
     - 0.5 nA
   * - f0 (Hz)
     - 3 %
     - 1961.2 / 1952.3 (+0.46 %)
     - 531.9 / 527.4 (+0.85 %)
   * - rest output (V)
     - 10 mV
     - 0.410635 / 0.410681 (-0.046 mV)
     - not run
   * - supply current (nA)
     - 2 %
     - 14.0001 / 13.9929 (+0.05 %)
     - not run
   * - node 2 at rest (V)
     - 10 mV
     - 0.526030 / 0.525881 (+0.149 mV)
     - not run

The bands of f0, Q, peak gain, rest output and tone shift are the plan's. The
ripple, supply current and node 2 bands are the project's own. The ripple band
holds Co, which none of the other figures depends on. Note that the bands are
wider than they look for the output. The tone shift grows with the log of the
rectified current, so its 15 % band admits about 30 % of error in the mean
rectified current, and the 10 mV band of the rest output admits about 30 % in
I_K.

The figures are those of the ``signoff run signoff/channel.toml`` of commit
87943dc on 8 cores, read by ``tests/after_signoff/test_model_comparison.py``
with the cards and model of commit 0b07872, which has the same design file. The
spec check of that run passed 11 of 11 items and its faults check 7 of 7. Its
rebuilt check failed, because signoff reads a file named ``*.lib`` as Liberty
and the cards then had that name. They have been ``channel.inc`` since.

The model reached this agreement at its third form. The first, with
exponential laws and the quasi-static rectifier (4), gave tone shifts of 54.7,
45.3 and 62.2 mV at tt, ss and ff (ss 22 % above the extracted channel), and
an f0 of 2056 Hz at 2 nA (5.3 % above). Keeping the rectifier node brought the
tone shifts within 3.1 %, and the EKV law of T1 and T2 brought the 2 nA f0
within 0.5 %. Doubling the bias moves the model's f0 by 1.908, against 2 within
3 % that the model's own test asks, which stays a listed miss of
``tests/test_model.py`` because the extracted channel moves by 1.904.

Speed
-----

``make model-speed`` runs outside CI. It runs the channel's tone at tt (200 pA
at 1043.35 Hz for 30 periods, with a step and a largest step of a hundredth of
a period) on the model and on the extracted channel from ``signoff extract``,
and reads each transient's processor time from the kernel's per-thread
counters at the first step and at the end, because ngspice's ``rusage
trantime`` counts elapsed time in this build. The ramp and the operating point
are left out of both. It then drives a bank of 16 models, channel i with the
capacitors and the bias of row i of the sizing's bank table, with KA (initial)
of the consonant synthesiser (seed 1, 141.4 pA rms, 20 ms settling and an 80 ms
window), and prints each channel's rectified mean.

The figures below are from one ``make model-speed`` of commit 0b07872 on the
machine vm (8 cores, one ngspice thread, while a ``signoff run`` used the other
cores).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - run
     - transient CPU (s)
     - time points
     - tone shift (mV)
   * - model, tone at tt
     - 0.0655
     - 3810
     - 50.5
   * - extracted channel, tone at tt
     - 71.0
     - 3008
     - 50.82
   * - bank of 16 models, KA (initial), 100 ms
     - 0.856
     - 20603
     -

The extracted channel's transient took 1084 times the model's. The model's
time is so short (tens of milliseconds) that the ratio moves by tens of
percent from run to run, and an earlier run of the same code on the same
machine gave 1794. ngspice counted 3810 time points for the model and wrote
3410 rows, so about 400 of its steps were taken again, while the extracted
channel wrote all of its 3008.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - channel
     - centre (Hz)
     - rectified mean under KA (initial) (mV)
   * - 0
     - 200.0
     - 0.0001159
   * - 1
     - 304.8
     - 0.0003753
   * - 2
     - 421.9
     - 0.001193
   * - 3
     - 552.6
     - 0.02097
   * - 4
     - 698.5
     - 1.971
   * - 5
     - 861.4
     - 6.471
   * - 6
     - 1043.4
     - 17.44
   * - 7
     - 1246.4
     - 27.49
   * - 8
     - 1473.2
     - 32.46
   * - 9
     - 1726.4
     - 21.8
   * - 10
     - 2009.0
     - 1.282
   * - 11
     - 2324.6
     - 0.1623
   * - 12
     - 2677.0
     - 0.2811
   * - 13
     - 3070.4
     - 0.0004699
   * - 14
     - 3509.6
     - 0.0008695
   * - 15
     - 4000.0
     - 0.003322
