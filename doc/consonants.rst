Consonant bench of the channel
==============================

The specification ends with an acceptance test. Synthetic consonant spectra
drive the channel, and its rectified mean is compared with that of a linear
reference that has the same small-signal response, as A Speech Feature
Extraction Circuit Suitable for Chip Technology does in section 3. The row
consonant_agreement (``consonant.deviation_pct``) is a stretch row with a
limit of 20 %. ``signoff run`` measures and prints it at tt, ss and ff, and it
gates nothing.

The inputs
----------

The consonants are the 20 rows of Table 1 of A Study on the Korean Consonants
Synthesis using Switched-Capacitor Filter, section 3: the centre F, the -3 dB
width B and the peak gain G of up to five formants of each consonant. A
triangle in the table marks a formant that was not found, and that formant is
left out. ``scripts/consonant_table.py`` reads the table from a copy of the
paper and writes ``tests/fixtures/consonants.tsv``, which keeps every cell as
the table prints it and puts the row labels into English (initial, tense,
aspirated and final). CI reads only the fixture. To write it again, run::

    make consonant-table PAPER=path/to/the/paper.txt

The synthesiser (``rufmatch/consonants.py``) drives one second-order bandpass
per formant with the same seeded white noise, sums their outputs and scales
the sum so that its rms equals that of the shift bench's tone, I_E0/sqrt(2)
(141.4 pA) at the tone's level. Each bandpass is the analog section
g w s/(s^2 + w s + w0^2) taken through the bilinear transform at 32 kHz, with
its centre prewarped to F and its width chosen so that the digital -3 dB edges
lie exactly B apart, so each resonator peaks at F with the gain G. The noise
runs for 0.25 s before the part that is kept, so every resonator is in its
steady state when the input starts. The bench plays the samples through a
behavioural current source, ``pwl(time, ...)``, which sets no breakpoints. A
PWL source stops the transient at each of its points, and took four times the
time points.

The linear reference
--------------------

The reference is the paper's linear system, a second-order bandpass from the
input current to a voltage, built from ideal transconductors and two equal
capacitors:

.. code-block:: text

   C dv/dt = i - v/R - gm u        C du/dt = gm v
   v/i = (s/C) / (s^2 + s/(R C) + (gm/C)^2),  w0 = gm/C,  Q = gm R,  peak = R

Its f0, Q and peak gain are those of an ac run of the same netlist at the same
corner, made in the same bench run with the ac bench's own deck, and never
those of the sizing. The review found why: KA (initial)'s strongest formant
(1188 Hz, +23 dB) sits 4.8 dB down a reference centred on 1043 Hz but 0.4 dB
down the ff channel.

The reference's output voltage, added to the rest voltage of bp, drives the bp
port of a second instance of the extracted channel through an ideal voltage
source. Both systems therefore share the same extracted T5, rectifier,
turn-round mirror and lowpass, with their node capacitance, and both sit in one
deck and see the same input current. The rest voltage is the first channel's
bp through an ideal lowpass of 1000 s, which holds the operating point exactly
and moves by under a microvolt in a run (``rest_drift_uv``). This differs from
the paper in one point. There an ideal V-I stage turns the reference's voltage
into the rectifier's current, and here T5 itself does, so the comparison
isolates the bandpass.

Holding bp opens the second channel's loop. Its node 1 integrates the
difference between its T1 and its I_D0 source, and under a signal the mean of
T1's exponential current rises, so that node wanders over hundreds of
millivolts (under the centre tone on the schematic at tt it went from 0.617 V
at rest to 0.123 V at 5 ms and 0.322 V at 25 ms). Node 1 drives only T2,
whose current goes into the ideal source. Under the same tone the second
channel's rectified mean agrees with the sizing study's rectifier and lowpass
alone, driven by the same linear node 2 swing, within 0.04 %
(``test_the_reference_under_the_tone_matches_the_sizing_rectifier``), so its
rectifier does not see node 1 there.

The bench
---------

``benches/consonant.py`` runs these steps at each corner:

1. The ac bench's deck, powered up and solved as every bench is, gives f0, Q
   and the peak gain.
2. The op bench's nominal rest point of the corner (computed once and cached,
   as for the other benches) gives the starting point of both channels. The
   reference's two nodes start at zero.
3. The deck ``benches/consonant.sp`` holds both channels and the reference.
   Every node is held at the rest point for the transient's operating point
   (``.ic``, without ``uic``), because Newton from that point circled on the
   second channel's node 1 on the schematic. The transient runs with the
   sparse solver KLU, which took a third of the time of the default solver on
   the two extracted channels with the same result to 5 uV, and with a largest
   step of a third of a sample (10.4 us). Against a run at a sixth of a sample
   the rectified means came out 3.6 % low at one step a sample and 0.3 % low at
   a third.

The rectified mean of each system is the mean of its output from 20 ms to
100 ms after the input starts, less its own output at rest. deviation_pct is
the largest difference between the two systems' rectified means over the set,
divided by the largest rectified mean of the reference over the set, in
percent. The bench also prints each system's mean and their ratio, each mean
over the two halves of the window, the swing of bp and of the reference's
output, and it writes them to ``consonant.json`` in its run folder. It exits
non-zero when the reference's largest mean lies below 1 mV, because both
outputs then carry only T7's leakage.

In CI the set is KA (initial) alone, at the tone's level, noise seed 1. In the
``.ci/run`` of a clean clone of commit 391cc05 on 2 cores the three runs took
220 s (tt), 214 s (ss) and 199 s (ff), each reading both nominal points of its
corner from the caches that the ac and op benches had filled. The sign-off
figures of that run are 37.9 % at tt, 24.5 % at ss and 43.3 % at ff.

A study chooses the input with three run parameters, which it passes to
``signoff sim`` with ``--at`` and which the bench reads from signoff's
variables: ``consonant`` (the row of the table, from 1), ``level_db`` (relative
to the tone's level) and ``noise_seed``. The bench removes them from the header
before its ac and rest runs, so every run of a corner shares one cached rest
point. A run that a study chooses is one member of the study's set. It prints
its means only, and the study takes deviation_pct and the floor over the whole
set.

Running the study
-----------------

Run the study from the project's root after ``make``::

    make consonants JOBS=6

``scripts/consonants.py`` runs ``signoff sim signoff/consonants.toml
consonant`` twice at tt, ss and ff: all 20 consonants at the tone's level and
6 dB below it with seed 1, then KA (initial) at the tone's level with seeds 2
to 5. The second level lies just above the dead zone of T7 (at 20 dB down no
row reaches T7's threshold of about -5 mV at node 2). ``signoff/consonants.toml``
is a study configuration that CI never runs, with the specification's three
corners and no spec row. Each run files a record under
``build/consonants/records/``. The script requires a solved record with both
means for every run, and fails naming each one that is missing, garbled,
foreign or unsolved, each set whose reference stays under the floor, and each
``signoff sim`` that exits non-zero, after it has written the page.

The script also integrates state equation (1) of each corner's loop (the
sizing study's values) and its linear form under KA (initial), seed 1, at both
levels, rectifies both node 2 waveforms as equation (4) does with the design's
dead zone, and estimates the output from the mean rectified current as
n9 Vt ln(1 + gain I7/I_K). That estimate leaves out the ripple and the
rectifier's own dynamics.

It writes ``doc/generated/consonants.rst`` and the bar chart
``doc/figures/consonants.png``.

Results
-------

The page below is written by ``make consonants JOBS=6`` in a clean clone of
commit fc6b35b (the commit that its first line names), with 6 of the machine's
8 cores. Its 132 bench runs took 4823 s: 4260 s for the whole set at both
levels and 564 s for the other four seeds.

Over the whole set at the tone's level deviation_pct is 39.1 % at tt, 82.9 %
at ss and 43.3 % at ff, against the stretch row's 20 %. 6 dB down it is
40.3 %, 57.8 % and 57.6 %. Most of the consonants that pass T7's dead zone fall
into two groups (DA (tense), for one, lies in the first at ff and in the
second at ss).

- Consonants whose strongest formants lie near the centre (KA (initial),
  KA (tense), BA (initial), BA (tense)) give the channel a smaller mean than
  the reference at tt and ss, from 0.54 to 0.79 of it at the tone's level
  (at ff KA (initial) gives 0.57, KA (tense) 0.85, BA (initial) 0.91 and
  BA (tense) 1.09). The loop compresses the swing of node 2: under KA (initial)
  at tt, state equation (1) gives +13.5 / -16.9 mV where its linear form gives
  +25.6 / -26.1 mV, and in the set run of this study the bench's bp moved
  +14.0 / -16.7 mV about its rest and the reference +25.1 / -25.6 mV (the
  records' bp_max_v and bp_min_v less rest_bp_v, and lin_max_v and lin_min_v).
- Consonants whose strongest formants lie away from the centre (KA (final),
  DA (initial), DA (final), BA (final), RA (tense)) give the channel a larger
  mean than the reference at tt and ss, by up to 30.8 mV (KA (final) at ss,
  40.99 mV against 10.23 mV). Here the loop passes more than its linear form:
  under KA (final) at tt, state equation (1) swings node 2 by
  +25.3 / -33.1 mV and its linear form by +16.3 / -18.0 mV, and in the set run
  the bench's bp moved +28.1 / -35.9 mV and the reference +16.0 / -17.8 mV.
  The swing is lopsided, larger downwards, which is the side that T7 passes.

The largest difference of the set at the tone's level is KA (final) at tt and
ss (20.0 mV and 30.8 mV, the channel high) and KA (initial) at ff (20.6 mV,
the channel low).

Both groups appear in state equation (1) itself, so neither needs the layout
or the devices. ``make consonant-analysis`` (below) integrates (1) and its linear
form under every consonant with the sizing study's values and no simulator,
and it puts deviation_pct of the set at the tone's level at 49.9 % (tt), 91.9 %
(ss) and 39.1 % (ff). It finds the same two groups as the bench: KA (final)
comes out at 52.0 mV against 22.3 mV at tt, DA (final) at 40.1 mV against
18.4 mV and RA (tense) at 12.8 mV against 0.5 mV. For KA (initial) alone, the
row that CI measures, (1) gives 33.2 %, 21.6 % and 39.1 % against the bench's
37.9 %, 24.5 % and 43.3 % (the last table of the page below). The estimate
leaves out the ripple of the lowpass and the rectifier's own dynamics. It
agrees with the bench within 5 points for KA (initial) and within 11 points
for the whole set.

6 dB down, half the consonants or more at each corner fall under T7's dead
zone in both systems (their means are T7's leakage, about -10 uV at tt), and
the differences of those that pass it are divided by a smaller reference, so
the deviation is no smaller. The largest difference there is BA (tense) at
tt (the channel low), KA (final) at ss (high) and KA (initial) at ff (low).
The bench and the study compare the reference's largest mean with the floor
of 1 mV, and every set clears it (the smallest, ss at -6 dB, has 5.30 mV).

Over five noise seeds the deviation of KA (initial) alone at the tone's level
has a mean of 39.6 % at tt (33.1 % to 42.7 %, sigma 4.1), 29.9 % at ss
(13.6 % to 38.6 %, sigma 10.8) and 43.2 % at ff (42.6 % to 43.7 %, sigma 0.4).
An 80 ms window holds only about 80 periods of f0 of a noise input. The seed
moves the figure most at ss, where the reference's mean under KA (initial) is
smallest (11.8 mV, against 26.6 mV at tt and 47.5 mV at ff); there seed 3
brings KA (initial) alone to 13.6 %, under the row's 20 %, while the whole set
at ss stands at 82.9 %.

The consonant_agreement row is therefore out of reach for the paper's loop at
the level that the specification sets, at every corner: the compression of
the centre consonants alone puts KA (initial) above 20 % at tt and ff for every
seed, and over the whole set the figure is 39.1 %, 82.9 % and 43.3 %, led
by KA (final) at tt and ss. A design that met the row would need a loop whose
large-signal response follows its small-signal one, which is not the loop of
the plan. The row stays a
stretch row printed as unmet by every ``signoff run``, and
``tests/after_signoff/test_consonant.py`` lists it as a miss in the CI log.

.. include:: generated/consonants.rst

.. image:: figures/consonants.png
   :alt: rectified means of the transistor channel and of the linear reference for each consonant

State equation (1) under every consonant
----------------------------------------

Run it from the project's root after ``make``::

    make consonant-analysis JOBS=3

``scripts/consonant_analysis.py`` integrates state equation (1) of each
corner's loop and its linear form under all 20 consonants at the tone's level,
seed 1, rectifies both node 2 waveforms as equation (4) does with the design's
dead zone, and estimates the output as the study does. It runs no simulator,
took about 7 minutes on 3 cores, and writes ``doc/generated/consonant_analysis.rst``.

.. include:: generated/consonant_analysis.rst
