# rufmatch

rufmatch is a Python library of matched layout primitives for IHP SG13G2, the
1.2 V CMOS of the open kit in `$PDK_ROOT/ihp-sg13g2`. It is proved by the blocks
of one micropower cochlear channel (bandpass, half-wave rectifier, log-domain
lowpass) and the buffer that reads the channel out. Every netlist and layout is
built from source, and the sign-off command `signoff` judges each block over
corners, mismatch and extraction.

The channel follows A Speech Feature Extraction Circuit Suitable for Chip
Technology, section 2. It is laid out as one cell, `channel`, with the ports
vdd, vss, ibias (1 nA sunk by an external source), bp (node 2, where the input
current enters) and out (the lowpass output). Drive bp with an AC current
that has no DC part, from a source that adds little capacitance. Node 2 is
biased by I_E0 alone, so a DC current at bp moves T2's bias and a capacitance
at bp adds to C2. Both move f0, which lies only about 5 % inside the window
of the centre_frequency row at ss and ff. One bias diode feeds every
mirror of the bandpass, the rectifier and the lowpass. Every design value comes
from the sizing study, which writes `build/sizing/channel.json`. The netlists, the layouts and
the benches all read that file. `doc/sizing.rst` is the guide to the study.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, Magic, Netgen,
xschem, OpenROAD, OpenVAF and the sign-off command `signoff` on the path. Then run:

    make
    make check

`make` creates a virtual environment in `.venv` with the pinned packages of
`pyproject.toml`, sizes the channel, and writes every netlist and GDS under
`build/`, and the channel's views under `build/views/` (see Views below). `make check` runs the tests, the centroid check on every built cell
(`make centroid`), the gradient test of the input pair (`make gradient`), the
guard-ring check on every built cell (`make guard-ring`), `signoff run signoff/channel.toml` and `signoff run signoff/buffer.toml`, then
the tests that read the sign-off runs, and prints the open items of
`signoff/pending`.

Two targets write generated files that are committed. `make portraits` draws
the phase portraits of `doc/figures/` (it installs matplotlib, the `plot`
extra of `pyproject.toml`, which `make` installs), and `make doc-tables` writes the tables of
`doc/generated/` from the design file. Run both after a change to the sizing.

Four studies run outside CI and write generated pages that are committed with
their guides. Set the cores with `JOBS=N` (every core when it is not given).

| target | what it runs | guide |
|---|---|---|
| `make mc SAMPLES=300` | the gain_sigma and zero_shift rows with SAMPLES samples (300 when not given) at tt, ss and ff through `signoff sim --samples`, after a `signoff run signoff/channel.toml`, whose 40-sample figures it prints beside its own | `doc/mc.rst` |
| `make consonants` | the consonant bench on all 20 consonants of the formant table at tt, ss and ff, at the tone's level and 6 dB below it, and on KA (initial) with five noise seeds, from `signoff/consonants.toml`, beside an integration of state equation (1) | `doc/consonants.rst` |
| `make consonant-analysis` | state equation (1) of each corner's loop and its linear form under all 20 consonants at the tone's level, seed 1, each rectified as equation (4) does with the design's dead zone, without a simulator | `doc/consonants.rst` |
| `make crossings` | the ac, op and tone benches at every crossing of 0 C, 27 C and 70 C with 1.08 V, 1.2 V and 1.32 V at tt, ss and ff, the passive corners against the transistors, the shift bench at two crossings, and the ac bench again with a bias proportional to absolute temperature, from `signoff/crossings.toml` | `doc/crossings.rst` |

All but `make consonant-analysis` read the records that the project's bench commands file, one JSON file
for each run, under `build/mc/` (or the folder that `RUFMATCH_RECORDS` names,
which the crossing and consonant studies set to folders of their own under
`build/`).

## Sign-off

`signoff` is a tool the project needs and does not contain. Only a last line
`SIGNOFF PASS` means that a block is signed off. `SIGNOFF OPEN` means that all
that failed is on the pending list, which `make check` prints. Nothing is signed
off while `signoff/pending` holds a row.

Every bench powers its block up before the analysis. `benches/powerup.py` runs
the bench deck as a 10 ms transient from all nodes at zero, with supply and bias
rising together over 1 ms, sets every node to the end of that transient, and
solves the operating point by plain Newton iteration (reltol 1e-5, abstol 0.1
pA, vntol 1 uV). Where Newton does not converge from there, it ramps again for
40 ms. This nominal point of each corner is kept under `build/cache/start/`,
and every mismatch sample of the corner solves its own circuit by Newton from
it, or from its own ramp where it does not converge. A crossing of temperature
and supply starts from its corner's nominal point too: two DC sweeps carry that
point to the crossing's supply (steps of at most 20 mV) and then to its
temperature (at most 3 K), and Newton solves from the end, or from the
crossing's own ramp where a sweep fails. Each solve sets one node of each
extracted net (the net itself or its first piece), because ngspice's cost of a
nodeset grows with the size of the whole circuit. The run's log says how long it
waited on the lock of a nominal that another run was computing. A mismatch sample
of the ac bench sweeps only the two frequencies of the nominal's sweep around
1043.35 Hz, between which its gain row is read. ngspice's fallback, which
takes the last point of a 10 us transient as the operating point when gmin and
source stepping fail, is switched off in every run, and a run whose log shows
it fails. `doc/design_review.rst` (P1) and `doc/plan_changes.rst` give the
cases and the runs.

Two scripts read a sign-off run's folders. `scripts/run_times.py --run TITLE
build/signoff/channel/spec` tables where the time of each bench goes (runs,
ramp, parse, Newton, analysis and waits on a lock, from the files of each run
and ngspice's `rusage`, which every power-up deck writes beside it), and
`scripts/compare_runs.py BEFORE AFTER` holds every figure of every run of two
runs against each other within the solve tolerance of its kind and fails on
one outside it. Copy a run's folder first, because the next run empties it.

The shift and tone benches are one command, `benches/shift.py`. For each
sample the shift bench solves the rest output of the channel with the sample's
mismatch, and prints zero_shift_pct against the nominal rest output and the
nominal tone output (1043.35 Hz, amplitude I_E0, 30 periods, mean of the last
5). The tone bench prints ripple_pct of the same tone. The nominal rest point
and tone of a corner are computed once, under a lock, and cached under
`build/cache/shift/`, keyed by the header without its mismatch, comment and
seed lines, the netlist without its comments, the decks, the code and a
fingerprint of ngspice and the kit's files. Both benches exit non-zero unless
the nominal tone output lies above the nominal rest output, and on an
unreadable cache.

The consonant bench, `benches/consonant.py`, drives the channel with a
synthetic consonant and compares its rectified mean with that of a linear
reference of ideal transconductors, which has the f0, Q and peak gain of an ac
run of the same netlist at the same corner and drives the bp port of a second
instance of the channel. It prints deviation_pct (the consonant_agreement
stretch row) for KA (initial) at the tone's level, noise seed 1, with the
means averaged from 20 ms to 100 ms after the input starts, and it exits
non-zero when the reference's mean lies below 1 mV. Both channels start from
the op bench's cached rest point. `doc/consonants.rst` is its guide.

The specification is in `signoff/channel.limits.toml` and
`signoff/buffer.limits.toml`, copies of the locked files that the project never
edits. `signoff/channel.toml` includes the first and lists the cells, benches
and faults of the channel. Its benches (ac, ac_ptat, op, shift, tone, consonant) run on the
extracted `channel`, and signoff also runs DRC and LVS on the `rectifier` and
`lowpass` cells, and holds the channel's LEF, symbol and model cards (see Views). Seven
faults are planted in the channel. Two sit where the
channel reads the design file, and both must fail the centre_frequency row:
mirror_doubled doubles the I_E0 mirror's output and c1_halved halves C1.
guard_ring_deleted draws the NMOS ring without its Activ and contacts (its pSD
and Metal1 stay, so DRC and LVS pass), and the guard-ring check must fail.
spacing_cut sets one TopMetal1 pad of the cap array 5 nm under the kit's
TM1.b space (1.64 um) from its neighbouring plate, and the kit's DRC must
fail. obstruction_dropped makes the LEF writer leave out the obstructions of
the metals that carry pins and copies its LEF over the committed one, and the
lef check must find the inner wires of Metal1 and Metal3 uncovered.
bias_ignored makes the Verilog-A model take its mirror currents from its card's
nominal bias instead of the ibias port, and `tests/test_model.py` must find its
f0 no longer following a doubled bias. caps_swapped makes the card writer swap
C1 and C2, and `tests/test_model_card.py` must find C1 away from its units,
devices and wiring.
`signoff/buffer.toml` includes the second. Its only
cell so far is `input_pair`, on which signoff runs DRC, LVS and RC extraction,
and it holds the pair's two faults. The buffer's own rows have no bench yet and
stay on the pending list.

## Own checks

Three checks of the project's own read the built GDS. Two prove that matched
devices are matched, and the third that every device sits in a closed guard
ring. signoff makes none of them.

| check | command | what it holds |
|---|---|---|
| centroid | `make centroid` | In every built cell, the devices of each matched group (the design file's `matched` lists) have centroids within 5 nm. Each unit's position is the centre of its gate region, and its device is named from the nets of its gate and chain ends in the layout. A label that disagrees with those nets fails. |
| gradient | `make gradient` | A threshold gradient of 0.1 mV/um along x, then y, moves the input pair's offset by at most 0.1 mV at its tail current, in ngspice at tt and 27 C. |
| guard ring | `make guard-ring` | In every built cell, each NMOS gate (GatPoly over Activ outside NWell) lies in a hole of a closed ptap ring (Activ under pSD outside NWell), and each PMOS gate in a hole of a closed ntap ring (Activ without pSD in NWell). A ring is closed when its tap is one polygon with holes that, filled, is its bounding box, the Metal1 over it is closed the same way, and no contact on its outer band is more than 2 um from its nearest neighbour ahead along the band. |

Each check prints one line per group, axis or ring and fails on a missing or
unreadable input. The guard-ring check also fails on a cell with no gate.
Rings that share a band, such as the tap stripes under the rails of a block's
rows, merge into one tap with several holes, which counts as one closed ring.
The contact spacing is held on the outer band only. Where a tap stripe runs
along the outer band, its contacts count as neighbours of the band's, so the
largest spacing reads about 0.50 um on such rings (0.405 um on the channel's
NMOS ring, which the ring primitive draws). A matched group lists equal-ratio copies of one gate. In the
channel they are the PMOS mirror from the bias (MP0, MP1, MP2, MP3, T6, MPK),
the I_E0 mirror (MN0, MN1), T1 with T5, T7 with T8, and the turn-round mirror
(MR0, MR1). The bandpass cell has the first two without T6 and MPK, and the
input pair has M1 and M2. Single unequal devices such as the cascodes are in no
group.

## Views

The channel is handed over with an xschem symbol, a LEF abstract and a
Verilog-A model. The symbol and LEF writers serve any block, and all three are
committed.

| view | committed | written by | proved in |
|---|---|---|---|
| symbol | `views/xschem/channel.sym` | `scripts/symbol.py` from the design file's ports and the directions in `blocks/channel.py` | xschem netlists `views/xschem/channel_ac.sch`, and ngspice runs that netlist |
| LEF abstract | `views/lef/channel.lef` | `scripts/lef.py` (KLayout Python) from `build/gds/channel.gds` | OpenROAD reads it after the kit's technology LEF |
| Verilog-A model | `views/veriloga/channel.va` and its cards `views/veriloga/channel.inc` | the model is source, and `scripts/model_card.py` writes the cards from the design file | OpenVAF compiles it to `build/views/channel.osdi`, and ngspice loads that in the model's decks and the comparison with the extracted channel |

`make` writes the symbol, the LEF and the cards under `build/views/`, and
`signoff run signoff/channel.toml` fails (check rebuilt) where a committed copy
differs from the one just built. After a change to the channel or to a
generator, run `make views` to copy the built views over the committed ones.
`doc/model.rst` is the guide to the model: how to load it, its parameters,
what it leaves out, its comparison with the extracted channel and its speed.
`make model-speed`, outside CI, times the model's tone against the extracted
channel's and drives a 16-channel bank of the model with KA (initial).

The symbol's pins carry the port names in the order of the `.subckt` line
(vdd, vss, ibias, bp, out). Where xschem can read the netlist that the symbol
includes, it writes the instance's nets in the order of that netlist's
`.subckt` line and matches them to the pins by name, and otherwise in the order
of the pins in the symbol file. Both give the same instance line, because the
generator writes the pins in `.subckt` order (held by `tests/test_symbol.py`
and the rebuilt check). Inputs and inouts (ibias, bp) are placed on the left,
outputs (out) on the right, power (vdd) on top and ground (vss) at the bottom.
Its `format` and `template` lines are those of the kit's subcircuit symbols,
and its `spice_sym_def` line includes the channel's netlist from the folder
that the Tcl variable `RUFMATCH_NETLISTS` names. To use the symbol in xschem,
start xschem with the project's set-up, which sources the kit's own set-up,
adds `views/xschem` to the symbol path and sets `RUFMATCH_NETLISTS` to
`build/netlists`:

    PDK=ihp-sg13g2 xschem --rcfile views/xschem/xschemrc views/xschem/channel_ac.sch

Note that PDK must name the kit, because the kit's set-up takes its paths from
it. The testbench `channel_ac.sch` places the symbol with a 1.2 V supply, a
1 nA sink on ibias and an ac current source into bp, and its code blocks load
the tt models and sweep |v(bp)| from 300 Hz to 4 kHz. `make` netlists it in
batch mode (`xschem -q -x -n -s`) into `build/views/xschem/channel_ac.spice`,
with HOME set to a folder under `build/views/xschem/` that holds an `.xschem`
folder, because xschem writes no netlist without one.
`tests/test_channel_symbol.py` runs that netlist and the ac bench deck
(`benches/ac.sp`) on the same schematic netlist at tt, and holds f0 and the
peak gain of the two within 0.1 %. The ac bench deck is solved there by
ngspice's own operating point at the power-up's tolerances, because the
power-up ramp stops with a time step too small on the schematic's ibias node,
which has no wiring capacitance. The same test netlists a copy of the symbol
whose pins bp and out exchange names, each staying where it is drawn, and that
copy must miss by more than 1 %. The source then drives the channel's out, and
|v(bp)| has no peak in the sweep.

The LEF abstract is a MACRO of CLASS BLOCK whose SIZE is the bounding box of
the cell, with ORIGIN set so that the box's lower left corner is the placement
point and the shapes keep the GDS coordinates. Each port is a PIN (vdd and vss
of USE POWER and GROUND, ibias INPUT, bp INOUT, out OUTPUT) made of the whole
merged metal under its label, in rectangles. Every other shape of Metal1 to
TopMetal2 and of Via1 to TopVia2 is obstructed by one rectangle over each
merged region. The contacts under Metal1 are not written. Note that a
rectangle over each merged region blocks more than the drawn metal. In
`views/lef/channel.lef` the obstructions of TopMetal2 cover 13478 um2 against
2517 um2 drawn, those of Metal2 6339 um2 against 341 um2, and those of
TopMetal1 21840 um2 against 15775 um2, of a cell of 26169 um2 (areas of the
LEF of commit a003c5b, read with KLayout). A router therefore finds less room
over the cell on those layers than the drawn metal leaves. The writer fails on a
missing or unreadable GDS, on a port without a label, on a label over no metal,
and on an obstruction rectangle that would cover a pin. `signoff run` holds
the abstract's size, pins and cover against the layout (check lef), and
`tests/test_openroad.py` has OpenROAD read the kit's technology LEF and then
the channel's:

    read_lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef views/lef/channel.lef

The test fails on any warning or error of the reader, on a size or an
origin more than one grid step from the GDS boundary, on a port label outside
its pin, and on a pin set other than the port list.

## Status

The whole channel is laid out as one cell and signed off on its extracted
netlist. Every binding row of `signoff/channel.limits.toml` is met at tt, ss
and ff, the four faults of the channel's circuit and layout are caught, and `signoff run
signoff/channel.toml` ends in SIGNOFF PASS. The figures below are from the
`signoff run signoff/channel.toml` (SIGNOFF PASS) in a clean clone of commit
8198921 on 5 cores, but for the consonant_agreement row, whose bench came later
(`.ci/run` on a clean clone of commit 391cc05 on 2 cores, whose sign-off run also ended in
SIGNOFF PASS). The project's own rows of `signoff/pending` (the buffer's
part of the crossing study, the buffer's views, and the datasheets) stay open,
so no release is cut.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| centre_frequency (Hz) | 1025.2 | 934.4 | 1134.6 | 886.85 to 1199.85 |
| q | 5.339 | 5.305 | 5.379 | 4.343 to 6.513 |
| quiescent_current (nA) | 6.996 | 6.995 | 6.997 | 100 |
| gain_sigma (dB, 40 samples) | 0.102 | 0.372 | 0.623 | 1 |
| zero_shift (%, mean - 3 sigma and mean + 3 sigma, 40 samples) | -5.01, 4.71 | -6.85, 6.44 | -4.13, 3.91 | -10 to 10 |
| centre_frequency_ptat (Hz, 0 C and 70 C, 1.08 V and 1.32 V) | 1018.5 to 1026.6 | 928.4 to 935.5 | 1128.8 to 1136.4 | 886.85 to 1199.85 |
| q_ptat (0 C and 70 C, 1.08 V and 1.32 V) | 5.267 to 5.369 | 5.235 to 5.335 | 5.279 to 5.414 | 4.343 to 6.513 |
| area (um2) | 26169 | | | 40000 |
| lowpass_ripple (%, stretch, unmet) | 45.3 | 33.5 | 59.1 | 10 |
| consonant_agreement (%, stretch, unmet, KA (initial)) | 37.9 | 24.5 | 43.3 | 20 |

The centre_frequency and q figures are small-signal figures of bp. They hold
for an ideal input current with no DC part and nothing else on bp, which is
how the ac and ac_ptat benches drive it.

The op bench gives the rest levels below, and the tone bench the nominal tone
shift (the settled mean output under the centre tone, less the rest output).
The output rises with signal at every corner. At the tone's level the loop is
overdriven, so a tone below the centre can raise the output more than the
centre tone does. In a band below the centre the output settles at one of two
levels, depending on whether the tone started from rest or followed a louder
one.

| figure | tt | ss | ff |
|---|---|---|---|
| rest output (V) | 0.386 | 0.430 | 0.340 |
| node 2 at rest (V) | 0.498 | 0.542 | 0.451 |
| tone shift (mV) | 50.8 | 37.1 | 61.3 |

The lowpass_ripple stretch row is out of reach with the 50 Hz cutoff that the
sizing study chose, as it predicted (38 % to 61 %). The consonant_agreement
stretch row is out of reach with the paper's loop at the tone's level. The
loop compresses the node 2 swing of the consonants near its centre and passes
more of those whose formants lie away from it than the linear reference does.
The consonant study (`doc/consonants.rst`, `make consonants JOBS=6` on a clean
clone of commit fc6b35b) puts deviation_pct of the whole set of 20 consonants
at 39.1 % (tt), 82.9 % (ss) and 43.3 % (ff), and that of KA (initial) alone
over five noise seeds at 33.1 % to 42.7 % (tt), 13.6 % to 38.6 % (ss) and
42.6 % to 43.7 % (ff). State equation (1) alone, with no simulator, gives the
same two groups (`make consonant-analysis`). Two rows of the project's own hold the
quiescent current and the bias diode's current at all 27 crossings of tt, ss
and ff with 0 C, 27 C and 70 C and 1.08 V, 1.2 V and 1.32 V (6.992 nA to
7.009 nA, and 0.99972 nA to 1.00000 nA). Two more hold f0 and Q at 0 C and 70 C with
1.08 V and 1.32 V on the ac_ptat bench, whose bias is a testbench source of
1 nA x T/300.15 K (table above). With the constant 1 nA bias f0 follows 1/T
and leaves its window at ss, 70 C and at ff, 0 C, so the channel needs a
bias proportional to absolute temperature.

The mismatch study (`doc/mc.rst`, `make mc SAMPLES=300 JOBS=5` on the same
clone) shows both mismatch rows at 95 % confidence at every corner. Its
300-sample figures are below.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| gain sigma (dB) and its 95 % interval | 0.0839 (0.0777 to 0.0912) | 0.295 (0.273 to 0.321) | 0.498 (0.461 to 0.541) | 1 |
| zero_shift mean - 3 sigma (%) and its bootstrap interval | -4.33 (-4.71 to -3.94) | -5.92 (-6.45 to -5.39) | -3.59 (-3.91 to -3.26) | -10 |
| zero_shift mean + 3 sigma (%) and its bootstrap interval | 4.46 (4.02 to 4.89) | 6.10 (5.50 to 6.68) | 3.71 (3.34 to 4.06) | 10 |

The crossing study (`doc/crossings.rst`, `make crossings JOBS=6` on a clean
clone of commit c3c40ac) found no point where the channel stops. Every bench solved at each of its points, the tone output lies above
the rest output at all 27 crossings of tt, ss and ff, and f0 and Q with the
proportional bias lie inside their windows at every point.

The channel cell is 98.90 um by 264.60 um. Its MIM array (C1, C2 and Co, 113
units in 24 by 8 places with a ring of dummies) lies over the device rows. The
PMOS mirror from the bias is a 7 by 9 common-centroid grid that holds MP0, MP1,
MP2, MP3, T6 and MPK, the I_E0 mirror is 3 by 9, and T1 and T5 share one
pattern. The centroid check reads 0.000 nm for all five matched groups.

Four cases of the tests after sign-off are listed misses, which do not fail CI.
pytest prints each again under "listed misses" at the end of its run:

| test | miss |
|---|---|
| `test_gain_sigma.py` | The sizing study predicts 0.060 dB of gain sigma at tt against 0.102 dB measured (ratio 0.59, outside the factor of 1.5). The samples' f0 spreads by 1.07 %, more than the study's mirror and MIM errors give. |
| `test_powerup_extracted.py`, start-up | With a 10 ms supply ramp and the bias ahead of it, ngspice stops with a time step too small on ibias at ss, 0 C and 1.32 V. The five other start-ups reach the solved point. |
| `test_consonant.py` | The consonant_agreement stretch row is unmet at every corner (table above). |
| `test_powerup_extracted.py`, ladder | ngspice's own gmin and source stepping do not converge on the extracted channel at tt. At ss, 0 C and 1.32 V they converged in the CI run of commit 9d7220a (and agreed with the solved point) but not in an earlier run, so both crossings are listed and either outcome is accepted there. |

`input_pair`, the NMOS input pair of the buffer, is two sg13_lv_nmos devices of
4 units of 5 um by 3 um in the cross pattern (ABBA over BAAB), 41.42 um by 14.46
um, at a tail current of 0.5 uA. The kit's coefficient (3.9 mV um) gives it an
offset sigma of 0.712 mV, against its share of 1 mV of the buffer's 2 mV
offset_sigma row. DRC, LVS and RC extraction pass on it in `signoff run
signoff/buffer.toml`, its centroid distance is 0.000 nm, and the gradient test
gives under 1 nV along x and y, where the same units drawn ABAB give 0.580 mV
along the row.

The sizing study predicted the whole channel at 6.99 nA, a zero_shift of 4.8 %
at 3 sigma at ss (3.9 % at tt, 3.4 % at ff), tone shifts of 56.3 mV, 45.5 mV
and 65.0 mV, and about 28200 um2. The extracted channel's tone shift is 10 % to
18 % smaller. A hand run of the shift bench on the schematic netlist gave 58.1
mV at tt, so extraction takes about 12 % off there. In the extracted netlist the
rectifier node and the turn-round node carry about 60 fF and 54 fF to other
nets, which slows both. That share was not measured apart from the rest. The
sign-off zero_shift at ss (mean minus 3 sigma, -6.85 %) is wider than the 4.8 %
predicted, both because the shift is smaller and because the measured spread
includes the sample mean.
`doc/sizing.rst` gives the predictions and what each rests on.

The bias PMOS are thick-oxide devices, where the plan has thin-oxide ones.
`doc/plan_changes.rst` gives the reasons, and `doc/design_review.rst` the
review of that change.

## Layout

| folder | content |
|---|---|
| `rufmatch/` | technology rules read from the kit, unit patterns, primitives, placement of a whole block, router, netlist writer, ngspice runner, power-up of a bench, the shift and tone benches and their nominal cache, the consonant inputs, the linear reference and the consonant bench, the records of bench runs, the statistics of the mismatch study, the judgement of the crossing study, the sets of the consonant study and the runner of the studies |
| `rufmatch/checks/` | the project's own checks: the centroid check, the gradient test, the guard-ring check, and the check of ngspice's transient fallback |
| `rufmatch/sizing/` | the sizing study (python3 with numpy, scipy and sympy) |
| `rufmatch/views/` | the port lists of blocks, the symbol and LEF writers, xschem's batch netlisting, OpenROAD's reading of a LEF, the model's card writer and deck runner, its comparison with the extracted channel and its speed benchmark |
| `views/` | the committed views: `views/xschem/` (the channel's symbol, its testbench and the xschem set-up), `views/lef/` and `views/veriloga/` (the model, its cards and its decks) |
| `blocks/` | one file a block (the bandpass, the rectifier, the lowpass, the whole channel, the input pair): its schematic and its layout |
| `benches/` | ngspice benches that `signoff` runs on the extracted netlist, and the power-up driver that runs them |
| `signoff/` | the sign-off configurations, the copies of the locked limits, the pending list, and the crossing study's own configuration |
| `scripts/` | entry points for the netlist writer, the symbol, LEF and model card writers, xschem's netlisting, the model's speed benchmark, for KLayout, for the generated pages and figures, for the writer of the formant table, and for the mismatch, crossing and consonant studies |
| `doc/` | the sizing guide, the model's guide, the mismatch, crossing and consonant studies, each with its generated tables and figures, the design review table and changes to the plan |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere |

The layout code runs inside `klayout -zz -r` with `KLAYOUT_PATH` set to the
kit's KLayout folder, because the kit's PCells live there. It imports no scipy
or sympy.
