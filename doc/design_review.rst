Design review
=============

The plan was reviewed once before any design work, by three reviewers who saw
only the requirements and the plan, and a second time by reading the plan and
the specification (nothing was simulated in that second review). The changes
that the bandpass made to the plan had a review of their own. Every finding is
listed here with the test or run of this project that covers it, or with the
step of the plan's order of work that still has to cover it.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - finding
     - covered by
   * - R1
     - A 1:1 lv NMOS mirror at 0.2 nA runs 1.4 to 2.3 times high at ff, because
       its diode sits at 25 to 35 mV.
     - The NMOS bias mirrors are hv. ``tests/test_mirror.py`` holds the I_E0
       copy at ff within 5 % of its design value (ratio and current). The
       sizing code refuses a design with a mirror diode under 4 Vt at tt, ss
       and ff, and at ss, 0 C and 1.08 V (``tests/test_headroom.py``). The
       centre_frequency row at ff, in ``signoff run``.
   * - R2
     - With lv T1 and T2, node 1 leaves the T1 cascode about 40 mV at ff, and Q
       fell to 3.0 to 3.8.
     - T1 and its cascode are hv. The sizing headroom check refuses a design
       with less than 4 Vt on any held device of the whole channel at tt, ss
       and ff at 0 C, 27 C and 70 C, and at ss, 0 C and 1.08 V
       (``tests/test_headroom.py`` reads its record in the design file). The
       q row at ff, in ``signoff run``.
   * - R3
     - An lv T7 is not off at rest, so the rest output carries the I6/I5
       mismatch.
     - T7, T8 and T9 are hv in the sizing study's schematic.
       ``tests/test_rectify.py`` runs an ngspice op of the channel schematic
       at ff and 70 C and holds I7 at rest below 1 % of I_K (0.88 % in the
       ``make`` run of the sizing study). The design file records I7 at rest
       at every corner and temperature. On the extracted channel,
       ``tests/after_signoff/test_rest_leakage.py`` solves the op bench at ff,
       70 C and 1.2 V and reads T7's current (0.882 % of I_K on the netlist of
       this issue's sign-off runs). The zero_shift
       row in ``signoff run``, on the extracted channel.
   * - R4
     - gain_sigma is read at 1043.35 Hz, on the skirt at ss and ff.
     - The sizing code predicts the gain sigma at each corner's own f0 by
       sampling its transfer function with drawn mirror errors, and sizes both
       mirrors for 0.5 dB. The gain_sigma row at tt, ss and ff, in ``signoff
       run``. ``tests/after_signoff/test_gain_sigma.py`` holds the prediction
       within a factor of 1.5 of the 40-sample sigma of the run at ss and ff
       (ratios 0.78 and 0.79 on the whole channel). At tt the prediction reads
       0.060 dB against 0.102 dB (ratio 0.59), and the test lists tt as a
       known miss, because the samples' f0 spreads by 1.07 % where the
       study's mirror and MIM errors give less. The cause is not found.
   * - R5
     - zero_shift at ss: the tone falls on the skirt and the full-scale tone
       compresses the node 2 swing.
     - The sizing study integrates (1) for the full-scale centre tone at each
       corner, and ``tests/test_dynamics.py`` holds the compressed swing within
       10 % of an ngspice transient of the bandpass schematic at tt. The study
       drives the rectifier and lowpass schematic with that period, chooses
       the dead zone, T9 and the gain for a predicted zero_shift of 5 % or less
       at 3 sigma at every corner (4.8 % at ss), and records the predictions
       in the design file. The zero_shift row at tt, ss and ff, with 40
       samples each, in ``signoff run`` on the extracted channel, and
       ``tests/after_signoff/test_tone_shift.py``, which holds the shift
       bench's nominal tone shift at tt within a factor of 1.5 of the study's
       large-signal prediction (50.82 mV against 56.34 mV in this issue's
       sign-off runs).
   * - R6
     - The CI estimate was made for 8 cores; on 2 cores it is about 115
       minutes.
     - ``.ci/run`` prints the time of each step and the core count; the
       closing note of each issue reports them. Mismatch runs are AC only.
   * - R7
     - The crossings paired cold with high caps and hot with low caps, which
       cancel.
     - Not built yet: ``make crossings`` (order of work, step 4).
   * - R8
     - An lv T9 puts the channel output near VSS.
     - T9 is an hv array shaped for a rest output of at least 0.22 V at ff
       and 70 C. The sizing study records the rest output at every corner and
       temperature (0.27 V to 0.47 V). The op bench of the whole channel
       prints the output level (out_v) at every corner and crossing of
       ``signoff run``.
   * - M1
     - The models are valid only up to L = 10 um.
     - ``tests/test_netlist.py`` reads every built netlist for a length over
       10 um, and the writer refuses one.
   * - M2
     - The nominal tone cache can go stale or be read half-written.
     - The cache (``rufmatch/nominal.py``) is keyed by a hash of the plain
       header, the netlist without its comment lines, the bench decks, the
       code and a fingerprint of ngspice and the kit's ngspice files. It is
       written to a temporary file and renamed, under an exclusive lock that
       the other runs of the key wait on. ``tests/test_shift.py`` holds that
       a stale key, a garbled file, a missing field and a failed run fail or
       are rebuilt, never read as a number, and that four waiting runs read
       one cache.
   * - M3
     - An lv NMOS output device leaks 26.5 nA when off at ff.
     - Not built yet: the buffer (order of work, step 6).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - case
     - covered by
   * - S1
     - T7, T8 and T9 are all hv NMOS, so T8 can only sink, and it subtracts
       the rectified current from I_K: the output falls under signal where it
       should rise. zero_shift and lowpass_ripple divide by this shift and pass
       with the wrong sign.
     - The channel turns T8's current round through a PMOS mirror (MR0, MR1)
       into the output node, and the study's tone runs refuse an output that
       does not rise (``tests/test_rectify.py`` feeds them a falling one). The
       shift and tone benches exit non-zero unless the nominal tone output
       lies above the rest output: ``tests/test_shift.py`` runs both with the
       tone output equal to the rest output and 1 uV below it, which fail,
       and 1 uV above, which passes. The zero_shift row in ``signoff run``.
   * - S2
     - The lowest supply is never run at the slow, cold corner, where headroom
       is least.
     - The sizing code refuses a design without 4 Vt on every device at ss, 0
       C and 1.08 V (the least margin there is T1 at 0.118 V against 0.094 V,
       ``make`` of this issue). ``signoff sim signoff/channel.toml ac --corner
       ss --at temp=0 --at vdd=1.08`` on the schematic gave f0 1020.9 Hz and Q
       5.31. The crossing of ss, wcs, 0 C and 1.08 V for both blocks, with the
       tone and buffer step benches, is on the pending list under the
       crossings.
   * - S3
     - The centroid check trusts labels, so units labelled ABBA but wired ABAB
       pass.
     - The centroid check (``rufmatch/checks/centroid.py``) extracts the nets
       of the built GDS itself, joins series segments into chains, and sorts
       the units into devices by the nets of their gate and chain ends. Every
       unit of one wired device must carry the same label, each label one
       wired device, and one mapping of the schematic's nets onto the layout's
       must hold for all devices and port labels at once. The case is
       ``test_abba_labels_on_abab_wiring_fail`` in ``tests/test_centroid.py``
       (ABBA labels on ABAB wiring fail), beside
       ``test_swapped_labels_in_the_built_bandpass_fail`` (one MP1 and one MP2
       label swapped in a copy of the built bandpass fail). ``make check``
       runs the check on every built cell, and the interdigitated_pair fault
       of ``signoff/buffer.toml`` holds it in ``signoff run``.

Review of the changes to the plan
---------------------------------

The changes of the bandpass (thick-oxide bias PMOS, the loop-free cascode bias
chain, the 2:1 I_E0 mirror, and a fixed C2/C1 with a tuned MIM unit) were
reviewed by one reviewer who saw only the specification, the plan and the page
of changes. The reviewer built an own bandpass deck with ideal sources on the
kit's models, so the figures below are for the reviewer's sizes.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - finding
     - severity
     - covered by
   * - D1
     - Node 1 keeps its headroom at ss, wcs, 0 C and 1.08 V: MP1 has 4.9 Vt and
       its cascode 7.5 Vt, and the full tone lifts node 1 only to 0.83 V.
     - none
     - The sizing headroom check, binding at ss, 0 C and 1.08 V
       (``tests/test_headroom.py`` reads its record in the design file).
   * - D2
     - The hv gate current is zero by the kit's model, not by measurement, and
       the lv leakage is 3 % rather than 4 % at the diode's own bias. Headroom,
       not leakage, decides the change.
     - none
     - The page of changes was reworded.
   * - D3
     - With the slope factors of both devices, the hv PMOS mirror needs 2.5
       times the area of an lv one, not four times.
     - minor
     - The sizing code uses the slope factors it measures (``slope_p`` and
       ``slope_n`` in the design file); the page of changes was corrected.
   * - D4
     - From the zero-current state and from a supply ramp, 54 reviewer runs
       (tt, ss, ff at 0, 27 and 70 C and 1.08, 1.2 and 1.32 V) all reached the
       operating point.
     - none
     - ``tests/test_startup.py`` solves the bandpass from the zero-current
       state at ss, 0 C, 1.08 V, at tt, and at ff, 70 C, 1.32 V.
   * - D5
     - The 2:1 mirror needs the least gate area for a 0.5 dB gain sigma
       (3170 um2 against 3680 for 5:1 and 3590 for 1:1 in the reviewer's
       sizes), and a 40-sample run matched the arithmetic.
     - none
     - The gain_sigma row in ``signoff run``.
   * - D6
     - The 0.5 dB design target leaves more margin than the 40-sample sigma
       needs; 0.7 dB would save area.
     - minor
     - Kept at 0.5 dB, because the bandpass fits in 15399 um2 with the MIM
       array and its ring of dummy units over the devices (``make`` and
       ``signoff run`` of the first bandpass issue).
   * - D7
     - A one-unit C1 inside a dummy ring would spend 72 % of the area row on
       MIM, and would make the halved-C1 fault impossible.
     - minor
     - C1 is fixed at ten units and C2 at forty. The array keeps its ring of
       dummy units, as the plan's cap array has it, so that every signal unit
       sees the same neighbours, and lies over the device rows. The area row
       waits for the whole channel (order of work, step 3).
   * - D8
     - Equal units keep C2/C1 at exactly four at every MIM corner; one MP1 unit
       moves Q by 2 %.
     - none
     - The q row in ``signoff run``.
   * - D9
     - The I_K mirror and T6 of the rectifier and lowpass cost about 2.5 times
       the area as hv PMOS; MP3 needs no matching.
     - minor
     - Not built yet: the rectifier and lowpass (order of work, step 3), whose
       area budget must count it.

Review of the revised plan
--------------------------

After the bandpass landed, one reviewer read the requirements, the revised plan
and the next work items, with short ngspice and numpy runs of its own. The plan
was changed as each row says.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - finding
     - covered by
   * - P1
     - At ss and 0 C the benches on the extracted bandpass read a point of
       ngspice's transient fallback, which is no solution of the circuit.
     - Repaired. Every bench powers the block up and solves by Newton from
       there, and every run fails where its log shows the fallback. The rows
       quiescent_current_crossings and bias_equilibrium hold all 27 crossings
       in ``signoff run``. The case, the runs and the fix are the row F1 of
       the next section.
   * - P2
     - A cache key that hashes the whole sample header reruns the tone for
       every sample.
     - The key drops the header's comment and seed lines, replaces every
       mismatch section by its plain one, and drops the netlist's comment
       lines, in which signoff names the bench. ``tests/test_shift.py`` holds
       that two samples of one corner and its nominal share a key, that the
       shift and tone benches of one corner share it, and that two corners,
       temperatures, supplies or netlists do not.
   * - P3
     - The first-order gain-sigma prediction reads about half the measured
       sigma at tt, where the tone sits near the peak.
     - The study samples the transfer function with drawn mirror and MIM
       errors (``rufmatch/sizing/sampling.py``), and
       ``tests/after_signoff/test_gain_sigma.py`` holds it against the
       40-sample sigma at every corner. ``tests/test_sampling.py`` holds the
       sampled figure above the first-order one at tt.
   * - P4
     - A quasi-static rectifier overstates the rectified mean at 1043 Hz by up
       to 2.6 times, because the rectifier node slews on I6 - I5 alone.
     - The study takes the mean from an ngspice transient of the rectifier and
       lowpass schematic driven by the integrated node 2 period, with T7, T8
       and the turn-round mirror kept small (within 6 % of the quasi-static
       mean at every corner). ``tests/test_rectify.py`` holds both means
       together at 10 Hz.
   * - P5
     - A fault planted in the sizing source is sized away by the next round.
     - Both faults are patches of ``blocks/channel.py``, where the channel
       reads the design file, and their build remakes only the channel's
       netlist and GDS. mirror_doubled doubles the I_E0 mirror's output (MN1)
       and c1_halved halves C1. Both fail spec:centre_frequency in ``signoff
       run`` (f0 from 1310 Hz to 1591 Hz, and from 1303 Hz to 1578 Hz, in the
       faults-only run of this issue).

The transient fallback
----------------------

This row records the case of P1 on the bandpass of the sizing study, the runs
that showed it, and the repair. Each command runs from the project's root after
``make``. The old benches are those of commit 107975e (``git show
107975e:benches/op.sp``), and their runs need the ``[spice]`` table of
``signoff/channel.toml`` taken out, because that table now turns the fallback
into an ngspice error.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - id
     - case
     - runs
     - fix
   * - F1
     - ngspice's gmin and source stepping fail on the extracted bandpass at
       some crossings. ngspice then takes the last point of a 10 us transient
       from zero as the operating point, and prints only a note (Transient op
       started). That point is no solution. signoff counts such a run as a
       good one, so a bench prints a figure of a snapshot. The plan met the
       case at ss and 0 C with the first bandpass (2342 nA).
     - The old op bench, a plain ``op``, at the 27 crossings
       (``signoff sim signoff/channel.toml op --samples 0 --at
       temp=0,27,70 --at vdd=1.08,1.2,1.32``) fell back at ss, 27 C, 1.32 V
       (2336.4 nA, bp at 3.1 mV) and at ff, 0 C, 1.32 V (2265.1 nA). Of the
       other 25, 24 needed gmin stepping and one source stepping. The old ac
       bench found no peak at the same two crossings. Ramping every source
       from zero by source stepping alone failed at 11 crossings, because
       the ideal bias source drives the bias node below ground at a few
       millivolts of supply. Newton iteration from zero failed at ss, 0 C,
       1.2 V, the one crossing where it was tried, because the bias node sees
       1 nA into an off diode.
     - ``benches/powerup.py`` runs every bench. It ramps supply and bias
       together over 1 ms in a 10 ms transient from all nodes at zero (Gear,
       because the trapezoidal rule stalled on the bias node at ss, 0 C,
       1.08 V), sets every node to the transient's end by ``.nodeset``, and
       solves the bench's analysis by Newton iteration alone (``optran 1 0 0
       0 10u 0``) at reltol 1e-5. A point that Newton does not reach from
       there voids the run. ``rufmatch/checks/fallback.py`` fails a run whose
       log shows the fallback or that is missing or garbled, and the sizing
       runs and signoff's own deck runs carry ``optran 1 1 1 0 10u 0``.
       The same op command at the 27 crossings solves every one (iq 4.8924 nA
       to 4.8985 nA, bias diode 0.99971 nA to 1.00000 nA), and so does the ac
       bench (``signoff sim signoff/channel.toml ac --samples 0 --at
       temp=0,27,70 --at vdd=1.08,1.2,1.32``, f0 830.8 Hz at ss, 70 C to
       1268.7 Hz at ff, 0 C). Start-up transients at ss, 0 C, 1.32 V with
       supply ramps of 1 us, 100 us and 10 ms, and the bias rising with the
       supply and ahead of it (over a tenth of the ramp), all end within
       0.03 % of the solved current and 0.1 mV of its bp 20 ms after the ramp
       (``tests/after_signoff/test_powerup_extracted.py``, which also solves
       ss with bcs caps at 0 C, 1.2 V and 1.32 V).

At ngspice's default reltol of 1e-3 the solved point depended on where Newton
started. The ss centre frequency read 958.2 Hz from the ramp and 950.7 Hz from
the ladder, and at reltol 1e-4 or less both read 949.9 Hz. The benches
therefore solve at reltol 1e-5, abstol 1 fA and vntol 10 nV, and the sign-off
figures of the repair differ from those before it by up to 0.1 % in Q and
0.3 % in f0. The sizing study's runs keep ngspice's default tolerances.
On the whole channel these tolerances were relaxed to abstol 0.1 pA and vntol
1 uV, because Newton circled at the solution (the page of changes, Solve
tolerances of the whole channel).

Review of the whole channel's sign-off
--------------------------------------

The changes of the whole channel (mismatch samples solved from the nominal
point of their corner, a longer ramp where Newton fails, one nominal tone for
the shift and tone benches, the channel as the one sign-off cell with benches,
and the 7 by 9 PMOS grid with MPK at its centre) were reviewed by one reviewer
who saw only the specification, the plan and the page of changes. The
reviewer ran short ngspice decks of its own circuits on the kit's models, with
its own unit sizes, so its figures are for those sizes.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - finding
     - severity
     - covered by
   * - E1
     - A one-unit MPK copies I_K with about three times the sigma of I_D0. In
       the reviewer's sizes (11.5 um2 units) that alone gave a rest output
       sigma of 1.28 mV, 7 % to 11 % of the tone shift at 3 sigma.
     - serious
     - The channel's unit is 60 um2 (three 2 um / 10 um segments), and the
       sizing study's output sigma counts MPK against MP0 and T9
       (``output_sigma`` in ``rufmatch/sizing/rectify.py``). The zero_shift
       row in ``signoff run`` measures the whole spread on the extracted
       channel with 40 samples at each corner.
   * - E2
     - The dead zone depends on four devices (T6 against MP1, T5 against T1),
       not two, and one sample whose T7 conducts at rest fails the row.
     - serious
     - The study's dead zone already takes the sigma of all four devices
       (``dead_zone`` in ``rufmatch/sizing/rectify.py``, 4.8 sigma at every
       corner). The shift bench now prints the rectifier node of every sample
       (r_v), so a sample with T7 on at rest shows in its log
       (``test_a_sample_prints_its_rectifier_node_and_needs_it``).
   * - E3
     - Sample 27 of tt and ss, which solved only from the nominal point, was
       not compared with an independent solve.
     - minor
     - Both were solved once more from their own ramps (10 ms, then 40 ms).
       The ac figures agree within 3 parts in 10^6 (tt f0 1022.051 Hz against
       1022.049 Hz) and the rest output to the printed digits (0.385793 V at
       tt, 0.429251 V at ss). ``test_a_sample_solves_as_from_its_own_ramp`` in
       ``tests/test_powerup.py`` holds the same on a test diode.
   * - E4
     - The cache keys do not see a kit or simulator change in place.
     - minor
     - Both keys now hold a fingerprint of ``ngspice --version`` and every file
       of the kit's ngspice folder (models, compiled devices, init file).
       ``test_the_simulator_fingerprint_follows_the_kit_files``.
   * - E5
     - The start-point cache was given no lock, atomic write or failure on an
       unreadable file.
     - minor
     - It uses the same routine as the tone cache (``rufmatch/nominal.py``).
       ``test_a_damaged_start_cache_fails`` and
       ``test_a_missing_start_cache_is_rebuilt`` in ``tests/test_powerup.py``.
   * - E6
     - The bandpass that is still built has the 5 by 9 grid, not the channel's
       7 by 9, and a doubled MP1 would not fit the full 7 by 9 grid.
     - minor
     - The centroid check runs on the channel as well as on the bandpass
       (``make centroid``, 0.000 nm for all five groups of the channel). The
       bandpass stays a built cell of the library. The doubled-mirror fault
       doubles MN1 (the I_E0 mirror), and its build passes in ``signoff run``.

The reviewer found no sample that reached a different state or stopped short
from the nominal point, no wrong point accepted after a short ramp, and no key
collision between corners, temperatures or supplies. It noted that a crossing
run at 27 C names its temperature differently from the nominal, and so ramps
on its own.

Review of the checks, studies and consonant bench
-------------------------------------------------

Before the guard-ring check, the mismatch target, the crossing study and the
consonant bench were planned, one reviewer read the requirements, the plan,
the locked specification and the sign-off command's help, applied the
guard-ring rule to the built layouts with a KLayout script, and probed the
sign-off command in a copy of the project. Its rows on the crossing study
(C1), the consonant bench (C2) and the mismatch target (C3) and its point on
parallel tone runs are covered as the second table below gives. The two
points on the guard ring are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - finding
     - severity
     - covered by
   * - G1
     - The tap stripes under the rails of the NMOS rows end on the ring and
       rely on the ring's pSD frame for their pSD enclosure. A fault that
       removed the ring's pSD with its tap would add DRC errors, and DRC
       rather than the guard-ring check would catch it.
     - minor
     - The guard_ring_deleted fault removes only the ring's Activ and
       contacts and keeps its pSD and Metal1. Run once outside CI, the
       faulty channel passes the kit's DRC ("pass channel: no violation")
       and LVS ("386 devices and 5 ports match") in ``signoff run
       signoff/channel.toml --only drc,lvs``, and only the guard-ring check
       fails on it, which ``signoff run`` holds as a fault.
   * - G2
     - A cut through the outer band of the NMOS ring beside a hole that holds
       no gate (the bandpass and the channel each have one, between two tap
       stripes) leaves every gate inside a closed hole.
     - minor
     - The check also requires the tap with its holes filled to equal its
       bounding box, and the same of the Metal1 over it.
       ``test_channel_ring_cut_beside_a_hole_fails`` cuts the channel's
       NMOS ring by one grid step beside a hole with gates and beside the
       hole without, and both fail.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - finding
     - severity
     - covered by
   * - C1
     - A crossing miss kept as a new row of ``signoff/pending`` fails the
       lock, a narrowed row under which nothing fails fails sign-off, a
       tt/bcs corner added to the sign-off configuration makes
       centre_frequency fail in CI, and ``--at cap=bcs`` leaves the cap_typ
       section in place, so ngspice stops on an undefined parameter.
     - serious
     - The passive corners against the transistors run from
       ``signoff/crossings.toml``, which has corners of its own (ss_bcs,
       ff_wcs, tt_bcs, tt_wcs) and which only ``make crossings`` runs. The
       run named in the crossing study found no stop, so no miss is listed.
       The proportional-bias case is held in CI by the project rows
       centre_frequency_ptat and q_ptat of ``signoff/channel.toml`` (ac_ptat
       bench, 0 C and 70 C with 1.08 V and 1.32 V), which passed in the
       ``signoff run signoff/channel.toml`` of the clean clone of commit
       8198921 (least f0 928.4 Hz at ss, 70 C, 1.08 V).
       ``test_the_study_configuration_stands_apart`` holds the corners of the
       study, and ``signoff lock`` passes with the file in place.
   * - C2
     - At 20 dB below the tone's level no consonant reaches T7's threshold
       (about -5 mV at node 2), so every ratio is leakage noise. At full
       level KA's rectified mean moves 6.5 % for each 0.01 of dead zone, and
       KA's F2 (1188 Hz, +23 dB) sits 4.8 dB down a reference centred on
       1043 Hz but 0.4 dB down the ff channel, so a reference from the design
       file is wrong at each corner. The rectifier input is an inner net of
       the extracted channel, and a schematic copy of the rectifier lacks its
       node capacitance.
     - serious
     - The consonant bench takes the reference's f0, Q and peak gain from an
       ac run of the same extracted netlist in the same bench run
       (``test_the_reference_takes_the_ac_benchs_figures`` holds them to the
       ac bench's figures of the same sign-off run at tt, ss and ff). The
       reference drives the bp port of a second instance of the extracted
       channel through an ideal voltage source at the rest voltage of bp, so
       both systems share the extracted rectifier and lowpass
       (``benches/consonant.sp``). Under the centre tone the reference's
       rectified mean agrees with the sizing study's rectifier and lowpass
       driven by the same linear swing within 0.04 % on the schematic at tt
       (``test_the_reference_under_the_tone_matches_the_sizing_rectifier``).
       The study's second level is 6 dB down, and the bench and the study
       fail a set whose reference's largest mean lies under 1 mV
       (``test_deviation_refuses_a_reference_under_the_floor``,
       ``test_a_set_under_the_floor_has_no_deviation``). The bench states its
       window (20 ms settling, 80 ms average), CI runs KA (initial) alone at
       each corner, and ``make consonants`` gives the spread over five seeds
       (``doc/consonants.rst``, ``make consonants JOBS=6`` on a clean clone of
       commit fc6b35b).
   * - C3
     - ``signoff sim`` writes only each row's statistic to values.csv, and
       with one unsolved sample the row reads "not measured", so the
       per-sample figures stand only in logs that the next run empties.
     - serious
     - The power-up driver and the shift bench file one record of every run
       under ``build/mc/`` (tests/test_records.py, and the driver tests of
       tests/test_powerup.py). ``scripts/mc.py`` requires exactly SAMPLES
       records for each row and corner and the row in values.csv, holds its
       statistic to signoff's, and fails naming a missing, garbled, foreign or
       unsolved sample (tests/test_mc.py, among them
       ``test_an_unsolved_sample_fails_naming_it``,
       ``test_the_script_fails_naming_an_unsolved_sample`` and
       ``test_own_statistic_against_signoff_on_a_real_run``). The 300-sample
       run of the mismatch study solved every one of its 1800 samples.
   * - parallel tone
     - Parallel samples that start before the first tone of a corner
       finishes each recompute it.
     - minor
     - The shift bench takes an exclusive lock on the nominal cache of its
       corner before it computes the rest point and the tone, and the others
       wait for the cache (``test_waiting_runs_read_one_cache``, four samples
       at once on a slow fake tone compute it once). In the 300-sample run on
       5 cores, one sample of each corner computed the nominal and the other
       897 read it from the cache.


Review of the hand-over views and the buffer
--------------------------------------------

Before the views and the buffer were planned, one reviewer read the
requirements, the plan and the buffer's lock and worked the cases by
arithmetic. Its serious rows belong to the views and the buffer and are added
with them. Its first minor point is covered now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - finding
     - severity
     - covered by
   * - sign-off time
     - The channel's sign-off takes about 25 minutes on 2 cores against the
       20 minutes of its line in the budget, and the consonant bench, the
       views and the buffer would take CI to about 55 minutes.
     - minor
     - The channel's sign-off is cut back to its line (``doc/plan_changes.rst``,
       "The channel's sign-off cut back to its line"). On a clean clone of
       commit 3f5c9c0, ``signoff run signoff/channel.toml`` took 1857 s and
       1498 s on 2 cores (taskset), and on a clean clone of commit e96c312, inside
       ``.ci/run``, it took 859 s with the consonant bench. Every figure of every
       run agrees with the run before the cut within its tolerance
       (``doc/generated/cut_comparison.rst``).
   * - V1
     - The model comparison can fail a sound model and pass a broken one. A
       card with only MOS figures per corner leaves C1 and C2 at the typical
       MIM value, about 10 % of f0 at ss and ff against a 3 % band. Without
       the output conductance of node 1 the model's Q reads about 8 % high
       and its gain 0.7 dB high. Every deck runs at 1 nA, so a model that
       fixes its bias inside passes.
     - serious
     - C1, C2 and Co of each card are taken at the corner's MIM corner
       (``test_capacitors_follow_the_mim_corner``), g1 and g2 come from the
       sizing's survey (``test_co_and_the_conductances_come_from_the_design_file``),
       and the model's f0 and Q are held to equation (3) of its own card with
       the conductances within 1 % (``test_f0_and_q_at_tt_match_equation_3``).
       After sign-off, ``test_model_matches_the_extracted_channel`` compares
       every corner and ``test_model_follows_another_bias_as_the_extracted_channel``
       runs both the model and the extracted channel at 2 nA and 0.5 nA. The
       faults bias_ignored and caps_swapped of ``signoff/channel.toml`` must
       fail ``tests/test_model.py`` and ``tests/test_model_card.py``.

Review of the cut of the channel's sign-off
-------------------------------------------

The cut (one nodeset per extracted net, each crossing swept by DC sweeps from
its corner's solved nominal point, and the ac bench's mismatch samples at the
two frequencies of the sweep around 1043.35 Hz) was reviewed by one reviewer
who saw the specification, the plan and the changed code. The reviewer ran
the changed and the old benches at every crossing on its own clone and built a
small circuit of its own for the case it suspected.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - finding
     - severity
     - covered by
   * - R22-1
     - Nothing in CI ramped a crossing from zero any more, so a channel that
       would not start at a crossing could pass. A self-biased reference
       whose start-up device sees 93 % of the supply starts at 27 C and
       1.2 V but not at 0 C and 1.08 V. Swept from its nominal point it
       reads 1687 nA there, and ramped from zero 1.12 nA.
     - serious
     - The suite after sign-off ramps the 12 crossings where a start is
       hardest (1.08 V at 0 C and 70 C, at tt, ss and ff, on the op and
       ac_ptat benches) from zero. At ten of them it requires every figure
       that the sign-off run printed, within its tolerance
       (``test_each_hard_crossing_starts_from_zero_as_swept``), and at ss,
       0 C, 1.08 V it holds the whole solved point to the swept one
       (``test_the_solved_point_is_the_old_paths``). The
       reviewer's reference is ``tests/cases/startup_reference.spice``, and
       ``test_a_crossing_that_would_not_start_from_zero_is_told_apart_by_its_ramp``
       shows the sweep hiding it and the ramp finding it. The crossing study
       (``make crossings``) still ramps every crossing from zero.
   * - R22-2
     - Every 70 C temperature sweep stopped at 67.13 C, because its step was
       written rounded up and ngspice drops a last point past the stop.
     - minor
     - The step is written rounded toward zero, and a sweep whose last point
       does not lie at its stop sends the crossing to its own ramp
       (``test_a_sweep_takes_equal_steps_no_larger_than_its_largest``,
       ``test_a_sweep_ends_at_its_stop_and_drops_its_own_scale``, and
       ``test_a_crossing_is_swept_from_its_corners_nominal``, which reads
       1.32 V and 70 C at the ends of the two sweeps).
   * - R22-3
     - The temperature sweep carried a nodeset on the supply sweep's own
       scale vector, v(v-sweep), which ngspice ignores with a warning.
     - minor
     - The last point of a sweep drops the raw file's scale vector (the same
       tests, which also require the temperature deck to hold no v-sweep).
   * - R22-4
     - At ss, 0 C and 1.08 V the op crossing's temperature sweep failed
       between 15 C and 12 C in the reviewer's run, so the crossing paid for
       both sweeps and then ramped for 10 ms and 40 ms (52.7 s of ngspice
       time).
     - minor (time)
     - Not changed. The fallback reached the right point, and in three clean
       clone runs after the cut (one before the review and the ``.ci/run`` of
       commits 30b8dd4 and e96c312) every crossing solved from its sweeps and
       none fell back. A retry with shorter steps would add a path that CI seldom runs.
   * - R22-5
     - The sample's two frequencies are written out in ``benches/ac.sp``, and
       a later change of the nominal's sweep or of the target would leave the
       samples reading a gain that the nominal does not interpolate.
     - minor
     - ``test_the_sample_sweeps_the_two_nominal_points_around_the_target``
       reads both sweep lines and the target of the gain row from the deck,
       and fails when one changes without the others.
       ``test_a_sample_reads_the_gain_of_the_whole_sweep`` runs the deck both
       ways on the schematic at tt and requires the same gain.

The reviewer found the ac_ptat bench's bias source following the temperature
sweep (1.14326 nA at 70 C, which is 343.15/300.15), the pieces of each
extracted net within 0.26 uV of each other, the two-point gain of the samples
equal to the whole sweep's at tt, ss and ff, and the same figures on the new
and the old path at all 27 op crossings and all 12 ac_ptat crossings. It did
not run a whole ``signoff run``, the faults, or the op and shift samples.

Second reading of the channel's symbol and LEF views
----------------------------------------------------

The symbol, its testbench, the LEF writer and OpenROAD's reading were read by
one helper that saw the requirements and the new code, after they were built.
This was a second reading of the code and not a design review of the plan,
which the views do not change. The helper ran its probes on copies of
commit a003c5b. It found the symbol's pin order unchanged with the symbol
rotated or flipped, every LEF coordinate on the 5 nm grid, no obstruction
within the minimum space of a pin, no drawn metal outside the pins and
obstructions, OpenROAD placing the macro where the GDS puts it (an instance
at 50 um, 50 um in a small DEF), 356 planar access points and no pin without
one in OpenROAD's pin access, and the writer refusing a GDS cut short at six
lengths.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - finding
     - severity
     - covered by
   * - V1
     - Every via obstruction could be left out with all tests and checks
       passing, because the test cell had no via and signoff's lef check
       covers metal only. Cuts sit on the signal pins (Via2 and Via3 on
       ibias, bp and out), so a router could place a cut too near one.
     - medium
     - ``test_a_via_is_obstructed`` draws a Via2 between the Metal3 wire and
       pin a and requires its obstruction rectangle.
   * - V2
     - The OpenROAD test passed on a LEF with ORIGIN 0 0, whose shapes all lie
       1.28 um and 242.62 um off the GDS. Only signoff's lef check failed.
     - low
     - The test now holds the origin to the boundary's corner within one grid
       step and each port label inside its pin's box
       (``test_an_origin_off_the_boundary_fails`` at 0 0, at 10 nm off and at
       5 nm off, which passes, and ``test_a_pin_moved_off_its_label_fails``).
   * - V3
     - Where xschem can read the netlist that the symbol includes, it orders
       the instance's nets by that netlist's ``.subckt`` line and matches the
       pins by name, so a symbol file with its pins in another order gives the
       same instance line. The generator's comment said that xschem follows
       the file's order.
     - information
     - The comment and the README say both rules now. The file's order is held
       by ``test_three_ports_give_three_pins_in_their_order`` and the rebuilt
       check.
   * - V4
     - The symbol used with an xschem set-up that does not set
       ``RUFMATCH_NETLISTS`` netlists to a line ``?`` and xschem exits 0.
     - low
     - The project's netlisting refuses such a line
       (``test_a_set_up_without_the_netlist_folder_fails``). The README says to start xschem with
       ``views/xschem/xschemrc``. A designer's own set-up gets no such check.
   * - V5
     - One rectangle over each merged region blocks more than the drawn metal
       (TopMetal2 13478 um2 against 2517 um2).
     - information
     - As the requirements ask. The README gives the areas of each such layer.

Review of the changes to the Verilog-A model
--------------------------------------------

The model's two changes of ``doc/plan_changes.rst`` ("The Verilog-A model keeps
the rectifier node and an EKV law") were reviewed by one helper that saw the
specification, the plan, section 2 of A Speech Feature Extraction Circuit
Suitable for Chip Technology and the proposed change, and not the code. It
worked its cases by arithmetic and with ngspice runs of single kit devices and of
stand-in rectifier and lowpass decks of its own. It measured T1's local slope
factor at 1.505, 1.635 and 1.848 at 2.3, 4.6 and 9.2 nA at tt, close to the
sizing's survey, and found the EKV fit to T1 well-posed from 0.5 nA to 9 nA.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - id
     - finding
     - severity
     - covered by
   * - M1
     - No compared figure depends on Co, because the settled mean of the
       lowpass does not. Doubling Co moved the tone shift by 0.9 % and halved
       the ripple in the reviewer's lowpass run.
     - medium
     - The comparison now holds the ripple of the tone (project's own band,
       20 %) at every corner, and ``test_co_and_the_conductances_come_from_the_design_file``
       holds Co to its units at the corner's MIM unit.
   * - M2
     - The 2 nA deck runs T1 at the second point of its fit, so it cannot show
       a wrong shape of the law, and it compares f0 alone, so a model whose
       rectifier and lowpass ignore the bias passes it.
     - medium
     - ``test_model_follows_another_bias_as_the_extracted_channel`` also runs the
       ac deck at 0.5 nA, where no survey point lies, and the op deck at 2 nA
       (rest output, supply current and node 2's level). Its figures are in
       ``doc/model.rst``.
   * - M3
     - Half the output conductance of node 1 moves Q by 3.9 % and the gain by
       0.34 dB, both inside their bands.
     - medium
     - The model's Q is held to equation (3) of its card within 1 %
       (``test_f0_and_q_at_tt_match_equation_3``), and the card's g1 and g2 to
       the survey. A wrong survey of g1 itself would pass both. It is the
       figure that predicts the channel's Q in the sizing.
   * - M4
     - A card holds at 27 C. The rest output of a T9 law fixed at 27 C lies
       46 mV off at 0 C and 78 mV at 70 C, more than the tone shift.
     - medium
     - Not covered. ``doc/model.rst`` says that a card holds at its own
       temperature whatever ``.temp`` says. Cards at 0 C and 70 C, and a deck
       against the crossing study, are not written.
   * - M5
     - The rectifier node's wiring allowance (51 fF, from one extraction)
       sets about 17 % to 21 % of the rectified mean, and its 25 % tolerance
       spans about 3 % to 4 % of tone shift, a quarter of the band.
     - low
     - ``tests/after_signoff/test_extracted_wiring.py`` holds the allowance to
       every sign-off's extraction (51.3 fF in the run of commit 4b3dd2b). The
       extraction gives one netlist for every corner, so one allowance
       serves all three. The tolerance is that of nodes 1 and 2.
   * - M6
     - A fit of T2 from two gate slopes is ill-conditioned (a slope ratio of
       1.0088 at tt, Is from 61 nA to 254 nA for 0.003 of it), fails where the
       slope first falls, and puts gm2 2 % high against the source slope.
     - low
     - The card fits T2 to its source slopes at node 2's level (the sizing's
       ``follower_kappa``), so the local source slope at I_E0 is the measured
       one by construction. The fit refuses a slope that does not grow
       (``test_a_slope_that_does_not_grow_or_grows_too_fast_fails``), and so
       does ``make``. Is of T2 stays poorly known, and matters little because
       T2 stays in weak inversion. The 0.5 nA and 2 nA decks hold its effect.
   * - M7
     - ac.gain_db is the gain at 1043.35 Hz, not a peak, and a scraped log
       could be a mismatch sample's.
     - low
     - The comparison reads peak_ohm, the maximum of the sweep, and only the
       nominal folders of each bench (``spec/BENCH/CORNER``). It refuses a
       sign-off run whose netlist hash differs from the build's.
   * - M8
     - The tone band admits about 30 % of error in the rectified mean current,
       and the rest band about 32 % in I_K.
     - information
     - The bands are the plan's. ``doc/model.rst`` gives what each band admits.
   * - M9
     - Supply current, node 2's level and the ibias pin are not compared, and
       the model has no mismatch.
     - medium
     - The supply current (2 %) and node 2's level (10 mV) are now compared at
       every corner and at 2 nA (project's own bands). The ibias pin's level
       is not compared. Mismatch is not modelled, and ``doc/model.rst`` says so.
