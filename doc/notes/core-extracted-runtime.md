# Run time on the extracted core

The extracted core simulates about 1.6 times slower than the schematic core. In the sign-off run
of revision G a core bench run took 18 to 21 minutes with a CPU of its own (eight runs on eight
cores), against the 12 minutes that we allowed it, and 26 to 29 minutes when development runs
shared the machine as well. The testmode bench, 163 ns of the whole
macro, took 16 to 17 minutes a run in the same sign-off run.

## Cause

Magic writes every finger of a drawn device as a transistor of its own. The core had 1504
transistors in the extracted netlist against 660 in the schematic, where a multi-finger device is
one instance with `ng`. Most of them were the varactor fingers (518) and the fingers of the
control-node decoupling devices (528). In a 6 ns piece of the core bench at ff with wcs passives,
the matrix load (the device models) took 63 of 79 CPU-seconds, at 3.3 Newton iterations a time
point. The bank cells have since been redrawn with fewer devices (below), and the core now has
718 transistors in the extracted netlist against 528 in the schematic.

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

## Fewer devices in the bank cells

Two changes to the bank cells (`cells/var_unit.spice`, `cells/var_half.spice`,
`cells/var_quarter.spice` and `layout/core.tcl`) took the extracted core from 1504 to 718
transistors.

| Cell | Decoupling on K | Varactor, each side | Extracted transistors, whole core |
|---|---|---|---|
| before | MOS pair, 6 um by 1 um, 4 fingers each | unit 4, half 2, quarter 1 finger of 1.35 um | 1504 |
| decoupling MIM | cap_cmim 10 um by 6 um (91 fF) to VSS | as before | 976 |
| both | cap_cmim 10 um by 6 um (91 fF) to VSS | unit 2, half 1 finger of 2.7 um, quarter 1 of 1.35 um | 718 |

The P and N varactor currents add at twice the tank frequency on K, so K needs about 90 fF in
either state. The MOS pair gave it from one device or the other, and kept four 1 um fingers each
so that its channel did not sit in series. A MIM of the same value has no channel at all. The
kit's cap_cmim gives 1.5 fF/um², so 10 um by 6 um gives 90 fF plus 1.3 fF of edge. It sits over
each cell with its bottom plate on VSS (see the core layout note). On the C-V bench at tt the
MIM leaves the cell's capacitance within 0.005 fF and holds K's ripple within 3 % of the MOS
pair's in every case (the varactor note has the figures).

Two fingers of 2.7 um in place of four of 1.35 um halve the varactors' finger count. The unit
and the half cell keep the same finger, and the quarter keeps its one finger of 1.35 um. In the
model each side reads 0.42 fF more in the high state and 0.31 to 0.34 fF more in the low state.
The half and quarter cells keep their share of the unit's swing in the sweep's cells pass at tt
(sample 1): 0.499 and 0.248 of the unit's, against 0.498 and 0.249 before.
In the extraction the varactors' contacts and gate poly give less capacitance between the bank
lines and K (127 fF on BP against 197 fF), so the bank lines carry less fixed capacitance and
the frequencies and the top steps rise.

## Runs before and after

Each pair of runs below is the same command, one on main before the change and one on the
change, both on the extracted core and both with other simulations sharing the machine. CPU is
the user and system time of `/usr/bin/time -v` around `signoff sim`, which includes the
extraction.

| Run | Before (CPU-s) | Decoupling MIM (CPU-s) | Both (CPU-s) |
|---|---|---|---|
| `signoff sim signoff/anavarlc.toml core --corner tt --at first_code=0` | 1006 | 859 | 628 |
| `signoff sim signoff/core.toml tank --corner tt` | 210 | 141 | 127 |
| `signoff sim signoff/anavarlc.toml sweep --corner tt -j 1` (5 samples) | 475 | not run | 268 |

The core bench at tt moved as follows (extracted core, first code 0).

| Figure | Before | Decoupling MIM | Both |
|---|---|---|---|
| f_min (GHz) | 4.814 | 4.815 | 4.857 |
| f_max (GHz) | 6.374 | 6.373 | 6.517 |
| tuning range (%) | 27.88 | 27.87 | 29.18 |
| t_start (ns) | 1.50 | 1.49 | 1.38 |
| t_bias (ns) | 1.45 | 1.45 | 1.45 |
| loop_settle (ns) | 6.64 | 6.30 | 6.16 |
| stress (V) | 1.626 | 1.635 | 1.635 |
| swing at code 0 (V) | 0.817 | 0.817 | 0.818 |
| swing at code 255 (V) | 0.862 | 0.862 | 0.865 |

The envelope of the differential output (`core_wave.txt` of each run) keeps its shape. Power-up
peaks near 3 ns at 1.35 V before, 1.38 V with the MIM and 1.42 V with both changes, the loop
holds it near 0.82 V from 15 ns on, and the step to code 255 at 51 ns overshoots to 1.12 V
before and 1.15 V with both changes and settles at 0.86 V. The stress figure is VDD - BP just
after that step in every run. It rises by 9 mV with the MIM, which the 2.7 um fingers leave as it
is. The stress row was missed before as well.

With the decoupling MIM alone the frequencies and the tank bench stay within 0.5 MHz, so it is
kept on its own merit. The 2.7 um fingers save another 27 % of the core bench and move the band
up (below), and are kept because every step row still holds.

The steps of all 256 codes over five mismatch samples (`signoff sim signoff/anavarlc.toml sweep
--corner C -j 1`, extracted core, before and after) are:

| Corner | step_min before (MHz) | step_min after (MHz) | step_max before (MHz) | step_max after (MHz) | f0 / f255 before (GHz) | f0 / f255 after (GHz) |
|---|---|---|---|---|---|---|
| tt | 3.64 to 3.71 | 3.83 to 3.85 | 12.35 to 12.37 | 13.42 to 13.51 | 4.764 / 6.469 | 4.805 / 6.622 |
| slow | 3.77 to 3.84 | 3.96 to 3.99 | 13.03 to 13.06 | 14.19 to 14.30 | 4.727 / 6.507 | 4.770 / 6.667 |
| fast | 3.40 to 3.47 | 3.58 to 3.60 | 10.76 to 10.84 | 11.65 to 11.81 | 4.807 / 6.350 | 4.847 / 6.491 |

The frequencies here are the sweep's tank equation, not the core bench. The largest step grows
by about 9 % at every corner because the top of the band moves up by about 2.3 % and the bank
lines carry 90 fF less (137 against 227 fF in the sweep's fit at tt). It stays 0.70 MHz under
the 15 MHz limit at slow, which is the margin that is left there. The sweep itself took 268, 291
and 241 CPU-seconds at tt, slow and fast, against 475, 662 and 523 before.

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

## Sign-off run after the levers

`.ci/run` on a clean clone of 2268700 with an empty HOME took 2616 s of wall time (43.6 minutes)
and 19736 CPU-seconds (329 CPU-minutes), with one `make main` running beside it at nice 10. The
two configurations ran side by side, and `signoff/core.toml` finished within its first five
minutes. The six core runs took 15 to 18 minutes each and the nine testmode runs 12 to 14 (eight
runs sharing the machine), the sweep's samples 53 to 88 CPU-seconds, the model bench 266
CPU-seconds of ngspice, and the faults 21 s. The run of 192411d, whose model bench stopped at
once, took 2353 s and 302 CPU-minutes.

## Second round: the short benches' time steps, and the core bench's memory

The run of 2268700 spent its 19736 CPU-seconds mostly on the long transients of the whole macro
with the extracted core: the nine testmode runs 766 to 895 s each (7567 s), the six core runs 979
to 1205 s (6611 s), then the 30 runs of testpath_sweep 88 to 92 s (2751 s), the 15 sweep samples
(1073 s) and the three encoder runs about 215 s each (658 s); the rest is under 2000 s in all.
Each lever below was run before and after, side by side so that both saw the same load, with
`/usr/bin/time -v` (user time of signoff, ngspice and the post).

| Lever | Run | Before | After | Figures |
|---|---|---|---|---|
| testpath_sweep at 7 ps (1/(20 f_high)) instead of 3.5 ps | `signoff sim signoff/anavarlc.toml testpath_sweep --corner tt --at amp=A --samples 2 -j 2`, A = 0.25 and 0.55 | 184 and 189 CPU-s | 112 and 114 CPU-s | sweep_dev_cycles 0.0296 to 0.0305 before, 0.0298 to 0.0306 after; 65 periods and no wrong period in both; input 4.4013 to 6.9997 GHz in both |
| encoder bench at 40 ps at most between edges instead of 10 ps | `signoff sim signoff/anavarlc.toml encoder --corner tt` | 221 CPU-s, 53720 points | 105 CPU-s, 19526 points | enc_errors 0 in both; enc_settle_ns 0.4191 before, 0.4131 after |
| core bench saves only the vectors that its post reads | `signoff sim signoff/anavarlc.toml core --corner tt --at first_code=0` | 906 CPU-s, 1.14 GB resident | 898 CPU-s, 0.13 GB resident | every figure the same to its last printed digit |

The encoder's settling figure is read by linear interpolation between time points. A third run
at 20 ps at most read 0.4093 ns, so at any of these steps the figure carries about 10 ps from the
time grid; the encoder_logic row, which samples each output at the end of its code, does not
depend on it. The core bench's `save` keeps CPU time as it was but leaves 1 GB of memory per run
to the other runs.

Two core runs of the same deck took 626 CPU-s on a quiet machine (the table above, "Both") and
898 to 906 s here, where up to ten runs shared the eight cores for the first minutes and two
after. The CPU time of one run therefore moves by about 40 % with the machine's load, which is
why each lever is compared only within a pair.

Shortening the core bench, not kept. Its 50 ns before the step and 61 ns after it are waits for
the amplitude loop. Read from the six core waveforms of the run of 2268700, a bench with the
step at 36 ns and TEST_EN at 77 ns would put swing_code0 at slow at 0.693 V (0.701 V today,
limit 0.7), and the frequency over 5 ns at slow, first code 255, still rises by 0.19 % from 21 to
41 ns. The loop's slow tail sets the length, so the bench stays as it is until the loop is
redesigned.

## Sign-off run after the second round

`.ci/run` on a clean clone of 69d8fa6 with an empty HOME, and nothing else running, took 2130 s
of wall time (35.5 minutes) and 16464 CPU-seconds (274 CPU-minutes), against 2616 s and 19736 s
for 2268700. The run folders give these times, from each deck's start to its log:

| Runs | 2268700 (s) | 69d8fa6 (s) |
|---|---|---|
| testmode, 9 runs | 766 to 895, 7567 in all | 655 to 775, 6267 in all |
| core, 6 runs | 979 to 1205, 6611 in all | 843 to 971, 5404 in all |
| testpath_sweep, 30 runs | 88 to 92, 2751 in all | 57 to 72, 1926 in all |
| sweep, 15 samples | 1073 in all | 1053 in all |
| encoder, 3 runs | about 215 each, 658 in all | 125 to 129, 382 in all |

The two levers of this round account for about 1100 CPU-seconds. The rest of the difference is
the long runs, whose decks did not change, running 13 to 18 % faster: the run of 2268700 had a
`make main` beside it and this one had none. Every figure of the sign-off is the same as in the
run of 2268700 to its last printed digit, apart from the chirped divider bench (worst 0.0488
cycles against 0.044).

The clean-clone run of 935d528, whose model bench adds the phase-noise terms (about 560
CPU-seconds of ngspice against 227), took 2181 s of wall time (36.4 minutes) and 16743
CPU-seconds (279 CPU-minutes).
