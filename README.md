# rufmatch

rufmatch is a Python library of matched layout primitives for IHP SG13G2, the
1.2 V CMOS of the open kit in `$PDK_ROOT/ihp-sg13g2`. It is proved by the blocks
of one micropower cochlear channel (bandpass, half-wave rectifier, log-domain
lowpass) and the buffer that reads the channel out. Every netlist and layout is
built from source, and the sign-off command `signoff` judges each block over
corners, mismatch and extraction.

The channel follows A Speech Feature Extraction Circuit Suitable for Chip
Technology, section 2. The bandpass section is laid out so far. Every design
value of the channel (bandpass, rectifier and lowpass) comes from the sizing
study, which writes `build/sizing/channel.json`. The netlists, the layouts and
the benches all read that file. `doc/sizing.rst` is the guide to the study.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, Magic, Netgen
and the sign-off command `signoff` on the path. Then run:

    make
    make check

`make` creates a virtual environment in `.venv` with the pinned packages of
`pyproject.toml`, sizes the channel, and writes every netlist and GDS under
`build/`. `make check` runs the tests, the centroid check on every built cell
(`make centroid`), the gradient test of the input pair (`make gradient`),
`signoff run signoff/channel.toml` and `signoff run signoff/buffer.toml`, then
the tests that read the sign-off runs, and prints the open items of
`signoff/pending`.

Two targets write generated files that are committed. `make portraits` draws
the phase portraits of `doc/figures/` (it installs matplotlib, the `plot`
extra of `pyproject.toml`), and `make doc-tables` writes the tables of
`doc/generated/` from the design file. Run both after a change to the sizing.

## Sign-off

`signoff` is a tool the project needs and does not contain. Only a last line
`SIGNOFF PASS` means that a block is signed off. `SIGNOFF OPEN` means that all
that failed is on the pending list, which `make check` prints. Nothing is signed
off while `signoff/pending` holds a row.

Every bench powers its block up before the analysis. `benches/powerup.py` runs
the bench deck as a 10 ms transient from all nodes at zero, with supply and bias
rising together over 1 ms, sets every node to the end of that transient, and
then solves the bench's own analysis by plain Newton iteration at reltol 1e-5.
ngspice's fallback, which takes the last point of a 10 us transient as the
operating point when gmin and source stepping fail, is switched off in every
run, and a run whose log shows it fails. `doc/design_review.rst` (P1) gives the
case and the runs.

The specification is in `signoff/channel.limits.toml` and
`signoff/buffer.limits.toml`, copies of the locked files that the project never
edits. `signoff/channel.toml` includes the first and lists the cells, benches
and faults of the channel. `signoff/buffer.toml` includes the second. Its only
cell so far is `input_pair`, on which signoff runs DRC, LVS and RC extraction,
and it holds the pair's two faults. The buffer's own rows have no bench yet and
stay on the pending list.

## Matching checks

Two checks of the project's own prove that matched devices are matched in the
built GDS. signoff does not make them.

| check | command | what it holds |
|---|---|---|
| centroid | `make centroid` | In every built cell, the devices of each matched group (the design file's `matched` lists) have centroids within 5 nm. Each unit's position is the centre of its gate region, and its device is named from the nets of its gate and chain ends in the layout. A label that disagrees with those nets fails. |
| gradient | `make gradient` | A threshold gradient of 0.1 mV/um along x, then y, moves the input pair's offset by at most 0.1 mV at its tail current, in ngspice at tt and 27 C. |

Each check prints one line per group or axis and fails on a missing or
unreadable input. A matched group lists equal-ratio copies of one gate: the
bandpass's PMOS mirror (MP0, MP1, MP2, MP3) and NMOS mirror (MN0, MN1), and the
input pair (M1, M2). Single unequal devices such as the cascodes are in no
group.

## Status

The bandpass is laid out, and the rows it can hold are met on its extracted
netlist. The channel is not signed off while the pending list holds rows. The
figures below are from `signoff run signoff/channel.toml` of the matching
proof (the pair primitive, the centroid check and the mended PMOS mirror), on
the bandpass cell alone. The quiescent_current row is measured on the bandpass
until the rectifier and lowpass join it, so it holds only part of the channel's
current. Two rows of the project's own hold the quiescent current and the bias
diode's current at all 27 crossings of tt, ss and ff with 0 C, 27 C and 70 C
and 1.08 V, 1.2 V and 1.32 V (4.893 nA to 4.898 nA, and 0.9997 nA to 1.0000
nA). The zero_shift and area rows need the whole channel and stay on the
pending list.

| row | tt | ss | ff |
|---|---|---|---|
| centre_frequency (Hz) | 1039.8 | 945.7 | 1153.9 |
| q | 5.395 | 5.365 | 5.437 |
| gain_sigma (dB, 40 samples) | 0.121 | 0.320 | 0.536 |
| quiescent_current (nA, bandpass only) | 4.895 | 4.895 | 4.896 |

The bandpass cell is 93.92 um by 160.85 um (15107 um2). Its PMOS mirror is a
grid of 5 rows of 9 units at one pitch in x and y, in which every device's row
and column sums put its centroid on the grid's centre, and the NMOS mirror is
3 rows of 9. The centroid check reads 0.000 nm for both groups.

`input_pair`, the NMOS input pair of the buffer, is two sg13_lv_nmos devices of
4 units of 5 um by 3 um in the cross pattern (ABBA over BAAB), 41.42 um by 14.46
um, at a tail current of 0.5 uA. The kit's coefficient (3.9 mV um) gives it an
offset sigma of 0.712 mV, against its share of 1 mV of the buffer's 2 mV
offset_sigma row. DRC, LVS and RC extraction pass on it in `signoff run
signoff/buffer.toml`, its centroid distance is 0.000 nm, and the gradient test
gives under 1 nV along x and y, where the same units drawn ABAB give 0.580 mV
along the row.

The sizing study predicts the whole channel at 6.99 nA, a zero_shift of 4.9 %
at 3 sigma at ss (3.9 % at tt, 3.4 % at ff) and about 28000 um2, and it finds
the lowpass_ripple stretch row out of reach with a 50 Hz cutoff (38 % to 61 %).
`doc/sizing.rst` gives these predictions and what each rests on.

The bias PMOS are thick-oxide devices, where the plan has thin-oxide ones.
`doc/plan_changes.rst` gives the reasons, and `doc/design_review.rst` the
review of that change.

## Layout

| folder | content |
|---|---|
| `rufmatch/` | technology rules read from the kit, unit patterns, primitives, placement, router, netlist writer, power-up of a bench |
| `rufmatch/checks/` | the project's own checks: the centroid check, the gradient test, and the check of ngspice's transient fallback |
| `rufmatch/sizing/` | the sizing study (python3 with numpy, scipy and sympy) |
| `blocks/` | one file a block (the bandpass, the input pair): its schematic and its layout |
| `benches/` | ngspice benches that `signoff` runs on the extracted netlist, and the power-up driver that runs them |
| `scripts/` | entry points for the netlist writer and for KLayout |
| `doc/` | the sizing guide with its generated tables and figures, the design review table and changes to the plan |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere |

The layout code runs inside `klayout -zz -r` with `KLAYOUT_PATH` set to the
kit's KLayout folder, because the kit's PCells live there. It imports no scipy
or sympy.
