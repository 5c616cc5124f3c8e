Crossing study of the channel
=============================

The channel is specified at tt, ss and ff, each at 27 C and 1.2 V, and it must
work over 0 C to 70 C and 1.08 V to 1.32 V. T1 and T2 run in weak inversion, so
their transconductance is I/(n Vt). With a constant 1 nA bias f0 then follows
1/T, which gives 1.099 times the 27 C value at 0 C and 0.875 times it at 70 C.
A bias current proportional to absolute temperature holds f0, so the channel
needs one. The crossing study runs the benches of the extracted channel at
the ends of that range, with the passive corners set against the transistor
corners, and once more with a proportional bias.

Running the study
-----------------

Run the study from the project's root after ``make``:

.. code-block:: text

   make crossings JOBS=3

The target runs ``scripts/crossings.py``, which starts one ``signoff sim`` after
another on ``signoff/crossings.toml``, each with ``-j`` set from ``JOBS``
(default: the number of cores). CI never runs this configuration. It carries
its own corners, because ``--at cap=bcs`` leaves a corner's cap_typ section in
place, and a corner added to the sign-off configuration would be judged by
every binding row. It includes no part of the specification and has no
``[[spec]]`` row, because ``signoff sim`` runs a bench without one.

Every bench files a record of each run in ``build/crossings/records/``. The
script clears that folder first, prints each record as it is filed, keeps each
run's output in ``build/crossings/logs/`` and its decks and ngspice logs in
``build/crossings/sim/``. It then writes ``doc/generated/crossings.rst``, which
names the commit and the command. The script exits non-zero, after the page is
written, where a record is missing, cannot be read, belongs to another point or
is unsolved, where the proportional bias of a record is not 1 nA x T/300.15 K
within 1e-4, or where a ``signoff sim`` exits non-zero.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - resistors and MIM
   * - tt
     - tt
     - typical
   * - ss
     - ss
     - wcs
   * - ff
     - ff
     - bcs
   * - ss_bcs
     - ss
     - bcs
   * - ff_wcs
     - ff
     - wcs
   * - tt_bcs
     - tt
     - bcs
   * - tt_wcs
     - tt
     - wcs

Points
------

Each run is one ``signoff sim`` at every crossing of its corners,
temperatures and supplies, without mismatch.

.. list-table::
   :header-rows: 1

   * - run
     - corners
     - temp (C)
     - vdd (V)
     - benches
   * - process
     - tt, ss, ff
     - 0, 27, 70
     - 1.08, 1.2, 1.32
     - ac, ac_ptat, op, tone
   * - passive
     - ss_bcs, ff_wcs
     - 27
     - 1.2
     - ac, ac_ptat, op
   * - tt_bcs
     - tt_bcs
     - 0, 27
     - 1.2
     - ac, ac_ptat, op
   * - tt_wcs
     - tt_wcs
     - 27, 70
     - 1.2
     - ac, ac_ptat, op
   * - shift_ss
     - ss
     - 0
     - 1.08
     - shift
   * - shift_ff
     - ff
     - 70
     - 1.08
     - shift

The passive corners set the capacitors against the transistors. At ss_bcs and
ff_wcs the two move f0 in opposite directions and partly cancel. At tt_bcs, 0 C
and tt_wcs, 70 C the temperature and the capacitor move f0 the same way. tt_bcs
and tt_wcs also run at 27 C, which is the reference of their f0 ratio.

The tone bench runs at all 27 crossings of tt, ss and ff. A single tone run at
tt (``signoff sim signoff/crossings.toml tone --corner tt --samples 0`` on one
core) took 133 s, of which about 30 s were the extraction and the netlist, 17 s
the nominal rest point and 85 s the tone transient. That is under 3 min of one
core, so the tone output, the ripple and the tone's stop rule are known at every
crossing rather than only at ss, 0 C, 1.08 V and ff, 70 C, 1.08 V. The shift
bench runs at those two crossings. Without mismatch its sample is the nominal,
so zero_shift is 0 there by construction, and the run shows that the bench
solves at both.

Benches and figures
-------------------

.. list-table::
   :header-rows: 1

   * - bench
     - figures in the tables
   * - ac
     - f0 and Q with the constant 1 nA bias (``benches/ac.sp``)
   * - ac_ptat
     - f0 and Q with the proportional bias, and that bias at the solved point
       (``benches/ac_ptat.sp``)
   * - op
     - Iq, the rest output, and the current of the rectifier diode T7 at rest
       (``--diode-pa r``, printed in pA as r_diode_pa)
   * - tone
     - the settled mean output under the full-scale centre tone (1043.35 Hz,
       amplitude I_E0) and its peak-to-peak ripple over the tone shift, on the
       nominal circuit
   * - shift
     - the rest output, the nominal tone output and zero_shift

The ratio columns divide f0 by the f0 of the same corner, supply and bias at
27 C. The proportional bias is a B source in the testbench,
1 nA x (T + 273.15 K)/300.15 K, which is 1 nA at 27 C, 0.9100 nA at 0 C and
1.1433 nA at 70 C. It is an ideal element of the testbench only. The project
rows centre_frequency_ptat and q_ptat of the sign-off configuration hold f0 and
Q with this bias inside the windows below at 0 C and 70 C with 1.08 V and
1.32 V, at tt, ss and ff, in CI.

Stop rules
----------

The channel stops working at a point where any of these holds:

* A bench files no record, or an unsolved one. The operating point did not
  solve, or the bench refused its figure (the record gives the reason).
* The settled tone output is not above the rest output of the same nominal run.
  A rectifier that never conducts for the full-scale tone leaves the output at
  its rest level, so this rule catches it as well. The tone bench refuses such
  a run, and the study reads both outputs from the refusal.
* With the proportional bias, f0 lies outside 886.85 Hz to 1199.85 Hz or Q
  outside 4.343 to 6.513 (the windows of centre_frequency and q, both ends
  inside).

f0 or Q outside its window with the constant bias is no stop. Such a point is
listed in a table of its own with the proportional-bias figures beside it.

Results
-------

.. include:: generated/crossings.rst

Misses
------

The tables above come from ``make crossings JOBS=6``, run after ``make`` on a
clean clone of commit c3c40ac on 6 cores of an 8-core machine. It took 1488 s
from cold caches and found no stop. Every bench solved at every point, the tone
output lies above the rest output at all 27 crossings of tt, ss and ff, and f0
and Q with the proportional bias lie inside their windows at every point. The
least margin is that of f0 at ss, 70 C and 1.08 V (928.4 Hz, 4.7 % above the low
edge).

With the constant bias, f0 leaves its window at eight points, and the
proportional bias brings each of them back inside:

.. list-table::
   :header-rows: 1

   * - point
     - f0, constant bias (Hz)
     - f0, PTAT bias (Hz)
     - action
   * - ss, 70 C, 1.08 V to 1.32 V
     - 817.5 to 817.9
     - 928.4 to 928.9
     - No change to the channel, which needs a proportional bias.
   * - ff, 0 C, 1.08 V to 1.32 V
     - 1241.2 to 1241.9
     - 1135.8 to 1136.4
     - No change to the channel, which needs a proportional bias.
   * - tt_bcs, 0 C, 1.2 V
     - 1235.6
     - 1130.8
     - No change to the channel, which needs a proportional bias.
   * - tt_wcs, 70 C, 1.2 V
     - 821.1
     - 932.6
     - No change to the channel, which needs a proportional bias.

With the constant bias the ratio to the 27 C f0 is 1.0936 to 1.0943 at 0 C, a
little under the 1.099 of 1/T, and 0.8750 to 0.8766 at 70 C, at or a little
above the 0.875 of 1/T. With the proportional bias it is 1.0010 to 1.0014 at
0 C and 0.9938 to 0.9952 at 70 C. Q stays between 5.235 and 5.414 with either
bias.

The lowpass ripple under the full-scale tone runs from 19.7 % (ss, 70 C) to
72.4 % (ff, 0 C), against the 10 % of the lowpass_ripple stretch row, which is
out of reach at 27 C already. T7 carries 0.2 fA (ss, 0 C) to 0.88 pA (ff, 70 C) at rest, rising
with temperature, so the rectifier stays off at rest at every point.

Note that the nominal rest point and tone of the shift bench are cached under
a key that holds the extracted netlist, and the extraction names the pieces of
a net differently in each ``signoff sim``. Each run of the study therefore
computes its own nominal (about 200 s for the shift run at ss, 0 C). The cache
still serves every sample of one run.
