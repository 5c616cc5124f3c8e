# rufmatch

rufmatch is a Python library of matched layout primitives for IHP SG13G2, the
1.2 V CMOS of the open kit in `$PDK_ROOT/ihp-sg13g2`. It is proved by the blocks
of one micropower cochlear channel (bandpass, half-wave rectifier, log-domain
lowpass) and the buffer that reads the channel out. Every netlist and layout is
built from source, and the sign-off command `signoff` judges each block over
corners, mismatch and extraction.

The channel follows A Speech Feature Extraction Circuit Suitable for Chip
Technology, section 2. The bandpass section is built so far. Its design values
come from the sizing code, which writes `build/sizing/channel.json`; the
netlist, the layout and the benches all read that file.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, Magic, Netgen
and the sign-off command `signoff` on the path. Then run:

    make
    make check

`make` creates a virtual environment in `.venv` with the pinned packages of
`pyproject.toml`, sizes the channel, and writes every netlist and GDS under
`build/`. `make check` runs the tests, then `signoff run signoff/channel.toml`,
then prints the open items of `signoff/pending`.

## Sign-off

`signoff` is a tool the project needs and does not contain. Only a last line
`SIGNOFF PASS` means that a block is signed off. `SIGNOFF OPEN` means that all
that failed is on the pending list, which `make check` prints. Nothing is signed
off while `signoff/pending` holds a row.

The specification is in `signoff/channel.limits.toml` and
`signoff/buffer.limits.toml`, copies of the locked files that the project never
edits. `signoff/channel.toml` includes the first and lists the cells, benches
and faults.

## Status

The bandpass is laid out, and the rows it can hold are met on its extracted
netlist; the channel is not signed off while the pending list holds rows.
Its figures from `signoff run signoff/channel.toml` of the first bandpass
issue are below. The quiescent_current row is measured on the bandpass alone
until the rectifier and lowpass join it, so it holds only part of the channel's
current. The zero_shift and area rows need the whole channel and stay on the
pending list.

| row | tt | ss | ff |
|---|---|---|---|
| centre_frequency (Hz) | 1026.2 | 932.5 | 1139.9 |
| q | 5.408 | 5.395 | 5.424 |
| gain_sigma (dB, 40 samples) | 0.074 | 0.289 | 0.481 |
| quiescent_current (nA, bandpass only) | 5.09 | 5.09 | 5.09 |

The bias PMOS are thick-oxide devices, where the plan has thin-oxide ones.
`doc/plan_changes.rst` gives the reasons, and `doc/design_review.rst` the
review of that change.

## Layout

| folder | content |
|---|---|
| `rufmatch/` | technology rules read from the kit, unit patterns, primitives, placement, router, netlist writer |
| `rufmatch/sizing/` | the sizing code (python3 with numpy, scipy and sympy) |
| `blocks/` | one file a block: its schematic and its layout |
| `benches/` | ngspice benches that `signoff` runs on the extracted netlist |
| `scripts/` | entry points for the netlist writer and for KLayout |
| `doc/` | design review table and changes to the plan |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere |

The layout code runs inside `klayout -zz -r` with `KLAYOUT_PATH` set to the
kit's KLayout folder, because the kit's PCells live there. It imports no scipy
or sympy.
