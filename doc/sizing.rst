Sizing of the cochlear channel
==============================

The channel nearest 1 kHz is sized by code. ``make`` runs ``python -m
rufmatch.sizing``, which measures the devices of the kit in short ngspice runs,
chooses every current, ratio and capacitor of the bandpass, the rectifier and
the lowpass, predicts each row of the specification at tt, ss and ff, and writes
everything to ``build/sizing/channel.json``. The netlists, the layouts and the
benches read that file, so a design value is never typed twice.

This guide follows the study in the order the code takes it. The tables are
generated from the design file by ``make doc-tables`` (``scripts/sizing_tables.py``)
and the two phase portraits by ``make portraits`` (``scripts/phase_portraits.py``).
Both are committed with the generator that wrote them. Every figure below comes
from the ``make`` run of the revision that carries this page, unless a sign-off
run is named.

Centres and the Q design value
------------------------------

The 16 centres are spaced evenly on the Mel scale from 200 Hz to 4000 Hz, both
ends included. The channel nearest 1 kHz sits at 1043.35 Hz. Its Q design value
(5.428) puts the -3 dB band on its own Mel band, half a Mel spacing on each
side. ``rufmatch.sizing.mel`` refuses a range whose low end lies above its high
end and a count under 2.

The bandpass loop
-----------------

State equation (1) of A Speech Feature Extraction Circuit Suitable for Chip
Technology, section 2, is used in its MOS form. T1 is an hv NMOS in weak
inversion, T2 an lv NMOS follower whose gate draws no current, so the
1/(1+beta) term is gone. With v1 and v2 the deviations of node 1 and node 2 from
rest, and g1 and g2 the output conductance measured at each node:

.. code-block:: text

   C1 dv1/dt = I_D0 (1 - exp(v2/(n1 Vt))) - g1 v1
   C2 dv2/dt = I_E0 (exp((kappa v1 - v2)/(m2 Vt)) - 1) - g2 v2 + iin

``rufmatch.sizing.transfer`` writes these terms in sympy and solves the
linearised equations for V2/Iin. With g1 = g2 = 0 and m2 = 1 the result is the
paper's (3) without its base-current terms. ``rufmatch.sizing.dynamics``
integrates the large-signal equation with scipy, finds the rest point from a
start away from it, and takes the eigenvalues of the numeric Jacobian there.
Both eigenvalues have a nonzero real part at every corner, so the rest point is
hyperbolic, and by Hartman's theorem the phase portrait of (1) near it is
equivalent to that of its linearisation, as the paper argues. The symbolic (3)
and the numeric linearisation agree to about 1e-8, both in the transfer function
and in the poles.

.. include:: generated/sizing_dynamics.rst

.. figure:: figures/phase_large.png

   Large-signal phase portrait of (1) at tt, no input (compare the paper's
   Figure 2 (a)).

.. figure:: figures/phase_small.png

   Small-signal phase portrait of the linearised loop at tt (Figure 2 (b)).

The full-scale centre tone overdrives the loop. At the centre T2 must swing
sqrt(1 + Q^2) times I_E0 about I_E0, and it cannot carry less than zero, so the
node 2 swing is compressed and skewed downward. The integration of (1) gives the
swings in the table above. ``tests/test_dynamics.py`` runs the same tone
through an ngspice transient of the bandpass schematic at tt and holds both
swings of the integration within 10 % of it. Both sides see the bandpass cell
with the wiring allowance of the design file, and the run of this revision gave
+10.61 mV and -14.62 mV in ngspice against +10.53 mV and -14.77 mV integrated. The rectifier study below is driven by this
compressed period, never by the linear amplitude.

Currents and capacitors
-----------------------

Every bias current is a mirror ratio of the 1 nA bias input. Both gm values are
set by current, because W barely moves gm in weak inversion. Q follows the
current ratio I_D0/I_E0 with C2 fixed at four times C1, so the code first picks
the MP1 unit count whose predicted Q is nearest the design value, then trims
the MIM unit side on a 10 nm grid so that f0 at tt leaves equal log margins to
the window at ss and ff. It repeats measurement and choice until the integer
design settles. The predicted Q includes the measured output conductance.

.. include:: generated/sizing_currents.rst

.. include:: generated/sizing_devices.rst

T1 is an array of nine 1 um / 10 um units (three in series, three in parallel),
where the first bandpass had one unit. The array keeps the W/L of one unit, so
node 2 stays near 0.5 V, and its threshold sigma sets the dead zone of the
rectifier (below). T5 is the same array on the same gate and source, so I5
equals I_D0 at rest.

Gain sigma
----------

The gain_sigma row reads the gain at the fixed 1043.35 Hz. At ss and ff that
tone lies down the skirt of each corner's own peak, where the gain moves about
0.47 dB for each 1 % of f0. At tt it sits within 2 % of the peak, where the
first-order terms of the two mirror errors cancel and the curvature of the
resonance dominates, so a first-order prediction reads low there. The study
therefore draws the threshold offset of every mirror device (20000 draws, seed
1, the kit's coefficient over the root of each device's gate area) and the MIM
units of C1 and C2, scales I_D0, I_E0, C1 and C2 with them, and takes the sigma
of the sampled gain. The mirrors are sized for 0.5 dB at every corner on these
draws.

The sign-off cell is the whole channel, with T5 on node 2. The study also keeps
predictions for the bandpass built alone, whose f0 lies about 1.3 % above the
channel's (the table below). A test after the sign-off run holds the channel's
sampled sigma within a factor of 1.5 of the 40-sample sigma at every corner.

.. include:: generated/sizing_cell.rst

The first sign-off runs of the whole channel gave 0.102 dB, 0.372 dB and 0.623
dB at tt, ss and ff, against 0.060 dB, 0.290 dB and 0.490 dB predicted. The
ratios at ss and ff are 0.78 and 0.79, and at tt 0.59, outside the band. The
test lists tt as a known miss. The samples' f0 spreads by 1.07 % at every
corner, more than the study's mirror and MIM errors give, and the missing
source has not been found. Note how much the tt figure depends on where the
peak falls. With f0 at 1026 Hz the first bandpass measured 0.074 dB, and the
bandpass of the matching proof, with f0 at 1040 Hz, 0.121 dB.

Rectifier and lowpass
---------------------

T5 copies T1, so with signal I5 = I_D0 exp(v2/(n1 Vt)). T6 sources a fixed
copy of the bias, I6, into the rectifier node. Where I6 exceeds I5 the
difference flows into the diode T7, T8 copies it, and a PMOS mirror (MR0, MR1)
turns the copy round and sources it into the output node beside the keep-alive
current I_K. T9 is a diode from the output node to VSS and Co holds the node, so
the output follows equation (5) of the paper and rises with signal. Every device
of the rectifier and the lowpass that carries a bias or must be off at rest is
thick-oxide.

Dead zone
~~~~~~~~~

At rest I6 is below I5 by a dead zone d, so T5 sits in triode, holds the
rectifier node near 60 mV, and T7 is off. The rest output then depends only on
I_K and T9. The mismatch of ln(I6/I5) is that of two device pairs, T1 against
T5 and MP1 against T6, because the bias diode is common to both and drops out.
Each pair has the sigma of a difference of two devices, sqrt(2) times the kit's
per-device figure for equal devices. The code takes the most T6 units that keep
d at four sigma or more at every corner.

.. include:: generated/sizing_rectifier.rst

Rectified mean
~~~~~~~~~~~~~~

The rectifier node must slew from about 60 mV up to the gate voltage of T7 on
I6 - I5 alone each cycle, so the mean of I7 can fall short of the quasi-static
mean of equation (4), which assumes the node follows at once. The study
therefore drives node 2 of the rectifier and lowpass schematic (with its bias
diode and cascode chain) from an ideal source that repeats the integrated node 2
period (24 harmonics), runs an ngspice transient of 30 periods, checks that the
output mean moved by less than 1 % of the shift in the last 5 periods, and
measures the mean of I7 and the output. T7, T8 and the turn-round mirror are
small (0.5 um / 1 um and 1 um / 1 um), so the transient mean stays within 6 % of
the quasi-static one. ``tests/test_rectify.py`` drives the same schematic at
10 Hz with the full-scale swing, where both means must agree, and holds them
within 25 % (the run of this revision gave 99.28 pA and 99.93 pA).

Output, gain and cutoff
~~~~~~~~~~~~~~~~~~~~~~~

The tone shift is n9 Vt ln(1 + G <I7>/I_K), where G is the current gain from
T7 to the output node (T8 over T7 times MR1 over MR0). A sample's rest output
moves with the threshold of T9 and with the I_K copy MPK against the bias diode,
which gives the sigma of the rest output. zero_shift at 3 sigma is three times
that sigma over the nominal tone shift, and its mean is zero, because the rest
output is linear in the threshold offsets. The code shapes T9 (2 um / 10 um
units, series by parallel) for a threshold sigma of 0.5 mV or less and a rest
output of at least 0.22 V at ff and 70 C, then raises G from 1 until zero_shift
at 3 sigma is 5 % or less at every corner, half the row. Co is the whole number
of MIM units nearest I_K/(2 pi n9 Vt 50 Hz) with the slope factor of T9 measured
at I_K, and an ngspice AC run of the output node at rest gives the cutoff that
results.

Two further checks hold the output figures. A 1 mV shift in series with the
gate of T9 moves the rest output by 1 mV, and one on MPK moves it by n9/n_p mV
in ngspice, so the sigma of the rest output uses the right weights. The tone
shift of each transient lies within 10 % of n9 Vt ln(1 + G <I8>/I_K), and its
ripple within 25 % of the ripple of a linear output node fed by the harmonics of
the quasi-static output current.

At rest
~~~~~~~

.. include:: generated/sizing_rest.rst

I7 at rest stays under 1 % of I_K at every corner and temperature, and
``tests/test_rectify.py`` runs that op at ff and 70 C, the worst case.

Headroom
--------

The code refuses a design in which a mirror diode or saturated device has less
than 4 Vt from drain to source at any of tt, ss and ff at 0 C, 27 C and 70 C
and 1.2 V, and at ss, 0 C and 1.08 V. The other supplies of the operating range
are recorded in the design file without refusing. The check runs an ngspice
operating point of the whole channel schematic. T5 (in triode by the dead zone)
and T7, T8, MR0 and MR1 (off at rest) carry no saturated current at rest, so
their voltage is recorded and not held.

.. include:: generated/sizing_headroom.rst

Predictions
-----------

The rows of the specification are predicted at each corner from the corner's own
figures, so the fixed tone meets each corner's own peak. The area is an estimate
before layout: the larger of the device rows and the ringed MIM array, scaled
from the first bandpass layout (a test after the sign-off run holds the estimate
of the bandpass within 20 % of its layout).

.. include:: generated/sizing_predictions.rst

What the paper design leaves tight
----------------------------------

Against the rows of the specification the paper design stands as follows.

* zero_shift is the tightest binding row. The prediction at ss uses about half
  the row, because the tone falls on the skirt there and the compressed swing
  gives the smallest rectified mean.
* centre_frequency keeps about 5 % at each end of the window at ss and ff. The
  extraction and the mismatch of the whole channel must fit in that margin.
* gain_sigma at ff sits at the 0.5 dB design value, half the row.
* I7 at rest reaches 0.88 % of I_K at ff and 70 C, close to the 1 % that the
  study holds.
* area and quiescent_current leave wide room in this channel.
* lowpass_ripple, a stretch row, is not met. With a first-order lowpass the
  ripple over the shift is about pi (fc/f) x/ln(1 + x), with x the output current
  over I_K, which is at least 15 % at a 50 Hz cutoff for a 1043 Hz tone whatever
  the gain. Meeting 10 % needs a cutoff near 10 Hz, about five times Co, which
  would take the MIM array past the area row.

The 16-channel bank
-------------------

The bank keeps the ratios of this channel in every channel, so Q stays at the
design value, and f0 scales with the bias current over the capacitance. Two
floors hold every channel. The bias current stays at least that of this channel,
because below it the rest leakage of T7 passes 1 % of I_K and junction leakage
becomes a visible share of the bias. C1 keeps at least its ten units. Above
1043 Hz the capacitors stay and the bias current scales with f0. Below it the
bias stays and C1 and C2 scale with 1/f0, with the unit side trimmed so the
centre lands on its frequency, and Co stays, so the cutoff stays near 50 Hz.

.. include:: generated/sizing_bank.rst

The area row limits the three lowest channels, and the two above them come
within 80 % of it. Each of the three would fit only with a bias current below
the floor. The quiescent_current row limits no channel. The bank uses the one Q
design value, so its low channels are narrower than their own Mel bands and its
high channels wider.

Files
-----

.. list-table::
   :header-rows: 1

   * - file
     - content
   * - ``rufmatch/sizing/__main__.py``
     - the order of the study and the design file
   * - ``rufmatch/sizing/design.py``
     - device figures, the loop, the mirror sizes, the gain sigma
   * - ``rufmatch/sizing/dynamics.py``
     - state equation (1), rest point, eigenvalues, the check of (3), the tone
   * - ``rufmatch/sizing/sampling.py``
     - sampled gain sigma and the reading of the sign-off values
   * - ``rufmatch/sizing/rectifier.py``
     - topology of the rectifier, the lowpass and the whole channel
   * - ``rufmatch/sizing/rectify.py``
     - dead zone, T9, gain, Co, the tone transient and the rest point
   * - ``rufmatch/sizing/headroom.py``
     - the headroom rule
   * - ``rufmatch/sizing/area.py``, ``rufmatch/sizing/bank.py``
     - area estimate and the paper design of the bank
