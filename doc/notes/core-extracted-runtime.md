# Run time on the extracted core

The extracted core simulates about 1.6 times slower than the schematic core. In the sign-off run
of revision G a core bench run took 18 to 21 minutes with a CPU of its own (eight runs on eight
cores), against the 12 minutes that we allowed it, and 26 to 29 minutes when development runs
shared the machine as well. The testmode bench, 163 ns of the whole
macro, took 16 to 17 minutes a run in the same sign-off run.

## Cause

Magic writes every finger of a drawn device as a transistor of its own. The core has 1504
transistors in the extracted netlist against 660 in the schematic, where a multi-finger device is
one instance with `ng`. Most of them are the varactor fingers (518) and the fingers of the
control-node decoupling devices (528). The decoupling devices keep their four 1 um fingers because
they must hold K at twice the tank frequency, and a single long finger would put about 1.7 kohm of
channel in series with them. In a 6 ns piece of the core bench at ff with wcs passives, the
matrix load (the device models) took 63 of 79 CPU-seconds, at 3.3 Newton iterations a time point.

## What was tried

| Change | CPU for the 6 ns piece | Result |
|---|---|---|
| none (Sparse 1.3) | 79.0 s | reference |
| `klu` in the configuration's options | 65.9 s | same 5242 iterations and 1603 time points, kept |
| parallel fingers merged into one device with `ng` | 46.6 s | tank capacitance changed, not used |

The testmode deck's maximum step was also raised from 5 to 10 ps in a copy (`signoff sim
signoff/anavarlc.toml testmode --corner tt --at code=255`, extracted core). The run took 1088 s
against 1008 s for the same run in the clean-clone CI run of revision e59dc8c (count error
-0.12 against 0.52), so the larger limit saved no time. The deck
keeps 5 ps.

KLU gives exactly the same iterations and time points and saves 17 %, so it is in the options of
both configurations. In the sweep's decoder pass it took 72 s against 91 s, and the control nodes
agreed within 1.2 uV.

Merging the fingers of Magic's netlist into one device each (same gate, bulk, length and pair of
source and drain nets) was tried in a copy, because `signoff help drawn` allows a project's own
extracted netlist. It is not used. The kit's model gives a multi-finger device less fringe
capacitance than the same fingers as separate devices (its `cfrw` is divided by `ng`), about
0.8 fF less for one four-finger varactor. Over the bank and the pair this lowered the driven
core's capacitance by 2.8 % at code 0 and 5.7 % at code 255 at slow, so the merged netlist reads
roughly 1.4 % and 2.9 % higher in frequency. Magic's own netlist is the conservative one for
coverage at the top of the band, and it is the one that `signoff` extracts, so every extracted
figure here comes from it. The difference is a measure of how far the kit's models leave the
layout's capacitance open, and it is about the size of the margin at the ff/wcs crossing.

Runs: `ngspice` on copies of the core bench deck of the ff/wcs crossing run (first code 255, fixed
MIMs at 11 um) cut to 6 ns, once with Sparse 1.3, once with KLU and once with KLU on the merged
core; the sweep's `core.sp` of the slow run with the same MIMs, once with Magic's core and once
with the merged core; and its `decoders.sp`, once with Sparse 1.3 and once with KLU.

## The sweep's decoder pass

The decoder pass is a DC sweep of the extracted core over the 256 codes, and in the sweep at tt
it took about half of every sample (40 to 47 of 85 to 95 CPU-seconds, run folder
`/work/runs/decoders-sweep-base`, `signoff sim signoff/anavarlc.toml sweep --corner tt -j 1`).
ngspice's `rusage` on the deck of sample 1 gave 7589 Newton iterations for the 256 points, and
41.8 of the 43.9 s of analysis were matrix load. A point where no line moves takes 2 iterations,
and a point where a cell flips takes about 30, whatever the tolerances. With reltol 1e-2 or 1e-4,
vntol 1e-3, abstol 1e-9, gmin 1e-10 or itl2 10 a 16-code piece took 483 to 500 iterations against
499, and half or quarter steps of the index (the lines moving in two or four parts) took 11304 and
10319 iterations for the whole pass. Visiting the codes in code order in place of Gray order took
8179. None of these was kept.

What was kept is a smaller circuit. Two thirds of the core's transistors are varactor fingers
and decoupling fingers, whose drain, source and bulk are one net. They carry no DC current and set
no DC level, but every Newton iteration evaluates them. `dc_core` in `meas/sweep.py` now writes the
core subcircuit into the decoder deck as `core_dc` without them (1046 of 1504 transistors on the
extracted core), and the deck instantiates that. The rule reads the device's nets only, so it holds
when the cells' decoupling becomes a MIM or the varactors lose fingers. In a schematic run the
fingers sit inside the cell subcircuits and stay.

| Sweep at tt, 5 samples | Before (`decoders-sweep-base`) | After (`decoders-sweep-after`) |
|---|---|---|
| decoders, ngspice CPU a sample | 40.4 to 46.9 s | 13.0 to 14.7 s |
| whole sample (cells, encoder, decoders, core) | 85.0 to 95.4 s | 59.3 to 64.0 s |
| `/usr/bin/time -v` of the run, user + system | 458.0 s | 322.4 s |
| step_min | 3.6388 to 3.7116 MHz | 3.6388 to 3.7116 MHz |
| step_max | 12.346 to 12.372 MHz | 12.346 to 12.372 MHz |

Both runs are on the extracted core of the same commit's layout, with the same seeds. Every
control node at all 256 codes agreed within 21 uV in each of the five samples, and no cell changed
state, so each sample's `codes.txt` (frequency and tank capacitance of every code) is the same to
the last printed digit. The largest difference is on K nodes at VDD (1.199979 V before, 1.2 V
after), which is the gate leakage of the decoupling NMOS that the DC core leaves out. The CPU
figures include the extraction that each `signoff sim` runs once. The machine was shared with
other simulations during both runs.

## The column-line fault

The planted column-line fault used to fail step_min, so a fault check reran the sweep's 15
samples (5 at each corner), about 30 CPU-minutes in CI. It now fails the row `bank_states` of its
own short bench (see the note on bank states), a DC pass of the extracted core's decoders at 64
codes with the DC core above. On a patched copy of the worktree the three corners took 22.6
CPU-seconds for the whole `signoff sim` (3.8 to 5.0 s of ngspice a corner, run folder
`/work/runs/decoders-fault-bank`), and the design itself took 22.9 CPU-seconds
(`/work/runs/decoders-bank-design`). The fault check therefore drops from about 30 CPU-minutes
to under half a minute, and the new row adds about as much to the main pass.

