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

## DONE one REFCLK cycle after the window (kept)

The counter now raises DONE and latches COUNT on the REFCLK edge after the window closes instead
of the second one, so the testmode bench stops at 143.5 ns instead of 163.5 ns (counter sequence
note). The run is otherwise the same: same window, same DIVCLK edges, and the count and power
agree to every printed digit. Each run below is `signoff sim signoff/anavarlc.toml testmode
--corner tt --at code=128` on the whole macro with the extracted core, timed with `/usr/bin/time
-v` (user plus system time, ngspice included).

| Run | Counter | Time points | CPU | Wall | count_err | p_mw | DONE after the ramp |
|---|---|---|---|---|---|---|---|
| /work/runs/base-testmode | DONE two cycles after the window (commit 166842c) | 32840 | 876.9 s | 14:38 | -0.70536 | 8.3992 | 161.05 ns |
| /work/runs/counter-testmode-tt | DONE one cycle after (commit b6cec98) | 28828 | 845.4 s | 14:05 | -0.70536 | 8.3992 | 141.05 ns |
| /work/runs/counter-paired-main | DONE two cycles after (commit 166842c) | 32840 | 1022.4 s | 17:01 | -0.70536 | 8.3992 | 161.05 ns |
| /work/runs/counter-paired-counter | DONE one cycle after (commit e771ee5) | 28828 | 914.2 s | 15:14 | -0.70536 | 8.3992 | 141.05 ns |

The first pair ran at different times under different loads from other jobs on the machine, and
saved only 3.6 %. We therefore ran the second pair side by side, started together, so that both
saw the same load. It saved 108 s of 1022 s (10.6 %), close to the 12.2 % fewer time points, and
that is the figure we take. Over the nine testmode runs of the sign-off that is about 16
CPU-minutes. The absolute times of the two pairs differ by 15 %, which is the machine's load and
not the deck.
