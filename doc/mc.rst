Mismatch of the channel over many samples
=========================================

Two rows of the specification hold the channel over mismatch. gain_sigma is
the sigma of the gain at 1043.35 Hz (``ac.gain_db``) and must stay under
1 dB. zero_shift is the zero-input output shift of each sample from the
nominal, over the nominal tone shift (``shift.zero_shift_pct``), and its mean
minus and plus 3 sigma must lie within -10 % and +10 %. Both rows bind at tt,
ss and ff with 40 samples in ``signoff run``. At 40 samples the 95 %
interval of a sigma runs from 0.82 to 1.28 times the sigma measured, so a row
that sign-off meets can still be unmet in the circuit. ``make mc`` runs the same
rows with more samples and says at what confidence each row is shown.

Running the study
-----------------

Run ``make`` and ``signoff run signoff/channel.toml`` first, then::

    make mc SAMPLES=300 JOBS=6

``scripts/mc.py`` reads the last sign-off run (``build/signoff/channel/``)
before it starts, so a missing or mixed-up run stops it at once. It then
runs ``signoff sim signoff/channel.toml ac`` and ``signoff sim
signoff/channel.toml shift`` with ``--samples SAMPLES`` at tt, ss and ff,
with seeds 1 to SAMPLES at each corner. It takes 300 samples when SAMPLES is
not given, and every core of the machine when JOBS is not given.

``signoff sim`` writes only the statistic of each row to its
``spec/values.csv``. The per-sample figures come from the bench commands
themselves. The power-up driver and the shift bench file one record per run
under ``build/mc/BENCH/`` (``CORNER_tempT_vddV_seedS.json``), solved or not.
A record holds the bench, the corner, the temperature, the supply, the seed,
whether the run solved, the figures it printed and its error.

What the script requires and computes
-------------------------------------

For each row and corner the script requires a record for each seed from 1 to
SAMPLES and no other, each readable, of the right point, solved and holding the
row's figure. It fails naming every sample that breaks this, after it has
written the table, which lists the unsolved samples. It also requires the
row's lines in ``values.csv`` at that corner for the same sample count, and
fails where its own statistic differs from signoff's by more than the
printing of ``values.csv`` and 1e-12 of the value (the order of summation). It
also fails where a ``signoff sim`` it started exited non-zero, naming the
bench, even when every record of that run is present.

Each table gives, for each corner:

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - mean, sigma
     - the sample mean and the sample sigma (divisor n - 1), as signoff
       computes them
   * - 95 % interval of sigma
     - sigma times sqrt((n - 1) / chi2), with the chi-square quantiles at
       97.5 % and 2.5 % of n - 1 degrees of freedom, which holds for normal
       samples
   * - mean - 3 sigma, mean + 3 sigma (zero_shift)
     - signoff's 3sigma statistic, with the 2.5 % and 97.5 % percentiles of
       10000 bootstrap resamples (generator seed 16)
   * - verdict at 95 %
     - shown where the whole interval lies inside the row's limits
       (the upper bound of sigma for gain_sigma, the lower bound of mean - 3
       sigma and the upper bound of mean + 3 sigma for zero_shift), else not
       shown
   * - last sign-off
     - the 40-sample statistic of the same row and corner in the last
       ``signoff run``

The worst corner of a row is the one with the least margin between its
statistic and the row's limits.

The run of commit 8198921
-------------------------

The tables below were written by ``scripts/mc.py`` in ``make mc SAMPLES=300
JOBS=5``, run on a clean clone of commit 8198921 after ``make`` and ``signoff
run signoff/channel.toml`` (SIGNOFF PASS) in the same clone. It took 2932 s on
5 cores of an 8-core machine (1519 s for the 903 ac runs and 1413 s for the 900
shift runs). Every one of the 1800 samples solved. Of the 900 shift samples,
one at each corner computed the nominal rest point and tone while the others
of that corner waited for its cache (the sample logs under
``build/mc/sim/shift/`` hold 3 "not cached, computing it" lines at each
corner, for the nominal rest, the tone and its start, and 897 "read from the
cache").

.. include:: generated/mc.rst

Both rows are shown at 95 % confidence at every corner. The upper bound of the
gain sigma at ff (0.541 dB) is the closest to its limit, and the widest 95 %
bound of zero_shift (mean + 3 sigma at ss, 6.68 %) still leaves 3.3 % to the
limit. The 300-sample sigmas lie 17 % to 21 % under the 40-sample figures of
sign-off for gain_sigma and 10 % to 12 % under for zero_shift, within the
interval that 40 samples leave (0.82 to 1.28 times the sigma).

.. figure:: figures/mc_gain.png

   Gain at 1043.35 Hz over 300 samples at tt, ss and ff, with the mean
   (solid) and mean -/+ sigma (dashed).

.. figure:: figures/mc_zero_shift.png

   Zero-input output shift over 300 samples at tt, ss and ff, with the mean
   (solid) and mean -/+ 3 sigma (dashed).

The chi-square interval holds for normal samples. The gain at tt is not normal
(skewness -1.16, and 6 samples lie below mean - 3 sigma). At tt the centre
frequency (1025.2 Hz) lies within 2 % of 1043.35 Hz, near the top of the
resonance, where the gain falls whichever way a sample moves f0, so the
distribution has a long low tail. At ss and ff 1043.35 Hz lies on a flank and
the gain is close to normal (skewness -0.14 and 0.08). The tt sigma is 0.084 dB
against its 1 dB limit, so the error of its interval is of no consequence.
The zero-shift samples are close to normal at every corner (skewness 0.23 to
0.24), and 2 samples at each corner lie above mean + 3 sigma. The largest
zero shift of any sample is 6.95 % (ss).

The skewness, the normality and the counts beyond 3 sigma above were computed
from the records of the same run with scipy, outside ``scripts/mc.py``.
