# Bank states

The bank_states bench checks that every cell of the drawn bank is wired to the lines that the
encoder expects. It holds the row, column, DH and DQ lines at the encoder's logic levels, runs a
DC pass of the extracted core's local decoders and reads the control node K of all 66 cells (64
units, the half and the quarter). Each node is judged against the state that the code asks for:
units u < K>>2 at low capacitance (K at 0), then the half cell for K[1] and the quarter for K[0],
and unit 63, the dummy, always high. The row `bank_states` counts the cells that are in the wrong
state at any code, or whose node sits between 20 % and 80 % of VDD, and allows none at every
corner.

| Item | Value |
|---|---|
| Bench | `bank_states`, command bench, `python3 -m meas.bank_states` |
| Blocks | the extracted core (`$SIGNOFF_NETLIST`), with var_unit, var_half and var_quarter for a schematic run |
| Codes | 4n + (n mod 4) for n = 0 to 63, in that order |
| Lines | ideal sources at 0 or VDD from the encoder's equations (`expected_lines` in `meas/encoder_post.py`) |
| Figure | `wrong_cells`, cells wrong at one code or more |
| Row | `bank_states`, at most 0 cells, at tt, slow and fast |

## Choice of codes

Only the partial row listens to the column lines. Rows below it are held low by RF and rows above
it are held high, whatever the columns say. A cell tapped onto the wrong column line therefore
shows only while its own row is the partial one, and only at a fill that sets the two columns
differently. We take every unit count n from 0 to 63, so each row is the partial row at each of
its eight fills, in both column polarities (even rows fill from column 0, odd rows from column 7).
The two LSBs walk through 00, 01, 10 and 11 with n, so the half and the quarter are seen in both
states 32 times each. The 64 codes include 0 and 255.

The states are judged from a different rule than the one that drives the lines. The lines come
from the encoder's equations, and the expected states from the unit numbers, so a mistake in the
serpentine mapping of either would show as wrong cells. `tests/test_bank_states.py` checks that
the two agree at all 256 codes through K = not(RF + RP.C).

## Net names

The K nets are found by `control_nets` in `meas/sweep.py`, the same function that the sweep uses.
Where the extraction names a net `xu10_k` it is taken by name. A cell whose lines are the same as
another cell's (the planted fault ties units 10 and 11 to the same lines) keeps the extractor's
name for its well. Such wells are found as the drain, source and bulk of a varactor gated by BP,
and each goes to a missing cell of the same row line (or DH, DQ, or no line for the dummy), in name
order. Nothing depends on the number of fingers or on the decoupling devices.

The DC pass runs on `core_dc`, a copy of the core subcircuit without the MOS devices that have
drain, source and bulk on one net (see the note on run time on the extracted core).

## Results

`signoff sim signoff/anavarlc.toml bank_states --corner tt,slow,fast -j 1` on the extracted core
of commit 2973109 (run folder `/work/runs/decoders-bank-design`):

| Corner | wrong_cells | Highest node meant low | Lowest node meant high | ngspice CPU |
|---|---|---|---|---|
| tt | 0 | 0.3 uV | 1.200 V | 3.9 s |
| slow | 0 | 3.3 nV | 1.080 V | 5.1 s |
| fast | 0 | 27 uV | 1.320 V | 4.4 s |

The whole `signoff sim` of the three corners took 22.9 CPU-seconds (`/usr/bin/time -v`), Magic's
extraction and netgen included.

## Planted fault

`tests/cases/faults/core_column_line.patch` ties unit 10 (row 1, column 5) to column line C4, in
the schematic and in the layout script. The fault entry now fails this row in place of step_min.
On a copy of the worktree with the patch applied and `make layout` rerun, the same command (run
folder `/work/runs/decoders-fault-bank`) gave:

| Corner | wrong_cells | Cell and code | Level |
|---|---|---|---|
| tt | 1 | xu10 at code 47 | 1.200 V, expected 0 |
| slow | 1 | xu10 at code 47 | 1.080 V, expected 0 |
| fast | 1 | xu10 at code 47 | 1.320 V, expected 0 |

Code 47 is unit count 11, where row 1 is partial with three units filled from column 7, so C5 is
set and C4 is not. Units 10 and 11 share one set of lines in the faulted layout, so the extraction
names neither K net, and both wells read the level of a C4 cell. The three corners took 22.6
CPU-seconds, against 15 sweep samples for step_min before, at 85 to 95 CPU-seconds each at tt on
this machine (`/work/runs/decoders-sweep-base`) and 113 to 153 s in the CI run of a65b7f1.

## Problems met

- The first run of the bench stopped in ngspice on its own deck. `subckt_body` returns the rest of
  the `.subckt` line with the body, so the copied core carried its port list as a device line.
  `dc_core` now splits the ports off before it filters the devices.
