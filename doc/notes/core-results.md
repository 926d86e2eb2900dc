# Core results

The sections Extracted core and Revision G are on the extracted core and say so in each table.
In every other section each figure comes from the `core` bench on the schematic, run with
`signoff sim` in a
development configuration, one first_code per run. That configuration includes a development top
level with the same subcircuit name and ports as the macro. It holds coil, core, amp_loop, gm_bias
and vb_buf, a behavioural stand-in for the encoder (bench-side sources that decode D[7:0] through
2 kohm and 5 fF) and kit MIMs of 15 fF a side for the divider input. One run (marked int) used the
integrated top level instead, with the real encoder and test path, and so did every run in the
section on the amplitude loop's OTA below. No crossing corner, no mismatch sample and no
extracted netlist was run.

## Blocks

| Cell | Ports |
|---|---|
| coil | P N CT |
| core | P N CT VG VB RF0..RF7 RP0..RP7 C0..C7 DH DQ VDD VSS |
| var_unit, var_half, var_quarter | BP BN RF RP C VDD VSS |
| amp_loop | P N CT VG PB NB VDD VSS |
| gm_bias | PB NB VDD VSS |
| vb_buf | VB NB VDD VSS |

The half and quarter cells use the unit's decoder with RF = DH (or DQ) and RP = C = VSS, and unit
63 has all three inputs at VSS, so it stays at high capacitance.

## Runs

Revision A had 1 kohm bank feeds and a 500 ohm VB sink. Revision B has 500 ohm feeds and a
300 ohm sink. Revision C added twice the OTA tail current to B. It shortened the slow settling by
only 0.7 ns and pushed gm_bias to 11.1 ns at slow, so it was taken back out. Slow with
first_code = 0 has not been run on revision B in this configuration. Revisions D and E changed
the OTA and are in the next section. E is the one in the cells now.

| Run | Rev | f code 0 (GHz) | f code 255 (GHz) | Range (%) | Swing 0 / 255 (V) | t_start (ns) | t_on (ns) | t_bias (ns) | Settle (ns) | stress_v (V) | Margin | Supply 0 / 255 (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 | A | 4.691 | 6.354 | 30.1 | 0.82 / 0.88 | 2.98 | 0.11 | 5.07 | 12.0 | 1.64 | 2.38 | 5.59 / 3.79 |
| tt, 255 | A | 4.690 | 6.349 | 30.1 | 0.82 / 0.88 | 2.90 | 0.14 | 5.06 | 11.6 | 1.41 | 2.38 | 5.59 / 3.80 |
| tt, 0, int | A | 4.698 | 6.371 | 30.2 | 0.82 / 0.88 | 2.87 | 0.10 | 5.14 | 12.2 | 1.64 | 2.39 | 5.58 / 3.78 |
| slow, 0 | A | 4.635 | 6.345 | 31.1 | 0.65 / 0.88 | 4.10 | 0.46 | 9.44 | 16.8 | 1.63 | 1.88 | 4.20 / 3.13 |
| slow, 255 | A | 4.632 | 6.337 | 31.1 | 0.68 / 0.89 | 4.86 | 0.54 | 9.21 | 36.4 | 1.43 | 1.88 | 4.30 / 3.20 |
| fast, 0 | A | 4.745 | 6.223 | 26.9 | 0.90 / 0.95 | 2.68 | 0.00 | 2.34 | 8.9 | 1.67 | 2.72 | 7.04 / 5.44 |
| fast, 255 | A | 4.745 | 6.222 | 26.9 | 0.90 / 0.95 | 2.18 | 0.00 | 2.18 | 9.4 | 1.45 | 2.72 | 7.04 / 5.44 |
| tt, 0 | B | 4.688 | 6.366 | 30.4 | 0.80 / 0.87 | 4.27 | 0.16 | 4.77 | 11.6 | 1.64 | 2.22 | 6.12 / 4.44 |
| slow, 255 | B | 4.630 | 6.348 | 31.3 | 0.65 / 0.84 | 5.62 | 0.58 | 9.09 | 32.3 | 1.44 | 1.76 | 4.52 / 3.47 |
| fast, 0 | B | 4.742 | 6.269 | 27.7 | 0.89 / 0.94 | 3.36 | 0.00 | 2.36 | 8.7 | 1.62 | 2.54 | 7.92 / 6.37 |
| fast, 255 | B | 4.742 | 6.269 | 27.7 | 0.89 / 0.94 | 2.31 | 0.00 | 2.24 | 8.9 | 1.48 | 2.54 | 7.92 / 6.37 |
| slow, 255 | C | 4.630 | 6.349 | 31.3 | 0.65 / 0.84 | 5.62 | 0.58 | 11.08 | 31.6 | 1.44 | 1.76 | 4.51 / 3.46 |
| fast, 0 | C | 4.742 | 6.269 | 27.7 | 0.89 / 0.94 | 3.26 | 0.00 | 3.05 | 8.2 | 1.62 | 2.54 | 8.00 / 6.41 |

Settle is `loop_settle_ns` after the step away from first_code, and Margin is
`startup_margin_x`, gm/2 - gds/2 over the estimated code 0 tank loss (see the slow headroom note).
The supply current is that of the whole development top level (core, amp_loop, gm_bias and
vb_buf). Each run took about 6 to 8 minutes of one CPU, and 11 minutes for the integrated top.

## Amplitude loop OTA

On the integrated top level, revision B settled in 32.5 ns at slow after the step from 255 to 0,
over the 30 ns limit. The swing fell to 0.35 V within 6 ns, mostly because the tank's parallel
resistance drops with f^2 while the top source's current is unchanged, and it then crept back to 0.65 V
over 30 ns as VG moved from 0.24 to 0.17 V. The OTA's NMOS inputs were the cause. PR sits near
0.35 V at slow, so the tail node was at 2 mV and the OTA sank only 2.8 uA into VG with its
inputs fully unbalanced. A short testbench of gm_bias and amp_loop with sine drive on P and N
and VG held at 0.2 V gives that figure.

Revision E turns the OTA over: PMOS inputs (16 um by 0.5 um) with an NMOS mirror load, and a
PMOS tail at six times the NB current, mirrored through its own PMOS diode from an NMOS on NB.
The same testbench gives 37 uA into VG at slow, and 56 and 41 uA at typical and fast (34 and
25 uA before). A tail mirrored straight from PB put 3.7 ns on gm_bias's start-up at slow, and
the diode keeps the load on NB as it was, so t_bias did not move. Revision D is E with a raised
VB as well (see the stress note), which was taken back.

The runs below used the sign-off configuration's `core` bench with a copy of the sign-off
configuration, one corner and first_code per run, on the schematic. Revision B is the committed
design of the last full sign-off run. The supply current is that of the whole macro.

| Run | Rev | f code 0 (GHz) | f code 255 (GHz) | Range (%) | Swing 0 / 255 (V) | t_start (ns) | t_on (ns) | t_bias (ns) | Settle (ns) | stress_v (V) | Margin | Supply 0 / 255 (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 | B | 4.695 | 6.383 | 30.5 | 0.80 / 0.87 | 4.16 | 0.16 | 4.75 | 11.7 | 1.64 | 2.23 | 6.12 / 4.44 |
| slow, 255 | B | 4.638 | 6.370 | 31.5 | 0.65 / 0.84 | 5.58 | 0.57 | 9.10 | 32.5 | 1.44 | 1.76 | 4.51 / 3.47 |
| fast, 0 | B | 4.748 | 6.283 | 27.8 | 0.89 / 0.94 | 3.34 | 0.00 | 2.36 | 8.8 | 1.62 | 2.54 | 7.92 / 6.37 |
| fast, 255 | B | 4.748 | 6.283 | 27.8 | 0.89 / 0.94 | 2.30 | 0.00 | 2.23 | 9.0 | 1.48 | 2.54 | 7.92 / 6.37 |
| slow, 255 | D | 4.653 | 6.310 | 30.2 | 0.62 / 0.72 | 5.51 | 0.56 | 9.15 | 16.3 | 1.28 | 1.77 | 5.02 / 3.74 |
| fast, 0 | D | 4.771 | 5.996 | 22.8 | 0.92 / 0.98 | 3.22 | 0.00 | 2.42 | 6.8 | 1.61 | 2.56 | 8.98 / 8.19 |
| tt, 0 | E | 4.695 | 6.383 | 30.5 | 0.82 / 0.87 | 4.16 | 0.15 | 5.07 | 9.3 | 1.64 | 2.23 | 6.40 / 4.68 |
| slow, 255 | E | 4.637 | 6.372 | 31.5 | 0.62 / 0.72 | 5.58 | 0.55 | 9.12 | 12.1 | 1.40 | 1.76 | 4.51 / 3.14 |
| fast, 0 | E | 4.748 | 6.275 | 27.7 | 0.92 / 0.97 | 3.24 | 0.00 | 2.42 | 7.9 | 1.63 | 2.54 | 8.39 / 6.87 |
| fast, 255 | E | 4.748 | 6.275 | 27.7 | 0.92 / 0.97 | 2.29 | 0.00 | 2.36 | 8.2 | 1.48 | 2.54 | 8.39 / 6.87 |

The slow settling is now 12.1 ns. The loop rings once on the way (the swing overshoots to 0.70 V
about 10 ns after the step, against 0.62 V final) and is inside the 5 % band after that. The OTA now holds the set
point at slow, where the old one stalled above it at code 255, so the swing at slow reads 0.62
and 0.72 V against 0.65 and 0.84 V before. At fast it reads 0.92 and 0.97 V, 0.03 V higher,
and this lifts the fast stress terms by about 0.01 to 0.03 V (pair drain at power-up 1.55 V,
VDD - BP after the step 1.63 V, both at fast, first_code 0). The swing's spread over the
corners is the set point's temperature coefficient, which the set point note covers.

## Revision E taken back

Revision E failed the whole-circuit run. In the sign-off run of `signoff/anavarlc.toml` with E,
the testmode bench at slow, code 255 gave no count: the tank ran at 6.37 GHz with 0.715 V
differential peak (0.36 V a side), and DIVCLK came out with a period of 5.03 ns instead of
2.51 ns, so the divider chain divided by 32. With revision B the same run swings 0.84 V and
divides by 16 (count 32, count error +0.23). The row test_count had been met with B, so E was
taken back and the cells are at revision B again. The loop settling at slow (32.5 ns with B)
stays open. A fix must keep the slow swing at code 255 near 0.84 V, for example a set point
that rises at the cold corner, or must give the test path more input sensitivity at slow near
6.4 GHz. The other figures of that run (schematic, revision E): settling 7.9 to 18.1 ns at every
corner, coverage 4.64 to 4.75 and 6.27 to 6.38 GHz, stress 1.40 to 1.64 V.

## Extracted core

Once the core was drawn, `signoff/anavarlc.toml` got the core's `layout` key and the estimated
wire loads left `cells/core.spice`, so the benches now simulate Magic's extracted netlist of the
core (capacitance only) in place of the schematic. The run below is
`signoff sim signoff/anavarlc.toml core --corner tt --at first_code=0` on revision B, set beside
the same command on the schematic with its wire estimates (the sign-off configuration's runs of
revision B in the table above). The fast run is the same command with `--corner fast`.

| Run | Netlist | f code 0 (GHz) | f code 255 (GHz) | Range (%) | Swing 0 / 255 (V) | t_start (ns) | t_on (ns) | t_bias (ns) | Settle (ns) | stress_v (V) | Margin | Supply 0 / 255 (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 | schematic | 4.695 | 6.383 | 30.5 | 0.80 / 0.87 | 4.16 | 0.16 | 4.75 | 11.7 | 1.64 | 2.23 | 6.12 / 4.44 |
| tt, 0 | extracted | 4.597 | 5.909 | 25.0 | 0.80 / 0.85 | 2.19 | 0.07 | 5.56 | 11.5 | 1.62 | 2.15 | 6.27 / 4.77 |
| fast, 0 | schematic | 4.748 | 6.283 | 27.8 | 0.89 / 0.94 | 3.34 | 0.00 | 2.36 | 8.8 | 1.62 | 2.54 | 7.92 / 6.37 |
| fast, 0 | extracted | 4.646 | 5.840 | 22.8 | 0.88 / 0.93 | 1.99 | 0.00 | 2.11 | 8.7 | 1.60 | 2.45 | 8.11 / 6.69 |

The extracted runs took 18.9 and 21.4 minutes of wall time (18.7 and 21.3 CPU minutes) at tt
and fast on a machine loaded by other runs, against about 15 minutes of wall time for a
schematic run under the same load.

Extraction costs 2.1 % at code 0 and 7.4 % at code 255. Most of it sits on the bank nodes, which
carry 353 fF (BP) and 333 fF (BN) of wiring against the 80 fF that the schematic assumed. About
3 fF a unit lies between the varactor's gate and its own contacts. It stays at 2.9 fF in a unit
cell extracted without its bank line, so the generator's device sets it, not the routing. The
rest is spread over the bank lines, their straps and spines and the coupling MIM's bottom
plate. The bank's
share weighs most at code 255, where the varactors are at low capacitance, so the tuning range
falls from 30.5 % to 25.0 %. The top of the band keeps 1 % over the specification's 5.85 GHz at
typical, but at fast it reads 5.840 GHz and the coverage row is missed by 10 MHz. The tank alone with the coil (the `tank` row of `signoff/core.toml`, 1 ps step, VG and
VB held) reads 6.055, 6.029 and 5.979 GHz at tt, slow and fast. The macro bench reads 2.4 % below
the tank alone at typical, because of its 5 ps step and the loads of the amplitude loop and the
divider.

The fixed MIMs can take the extraction back. In a copy of the project with XcFixP and XcFixN
at 13 um square instead of 14.7 um (the schematic and `fix_side` in the layout script), the
same fast run gave 4.713 GHz at code 0 and 5.973 GHz at code 255 (range 23.6 %), and the tank
alone at fast read 6.116 GHz against 5.979 GHz. That change is not in the cells, because it
moves the frequency plan of the varactor note.

The start-up is faster on the extracted core (2.19 ns against 4.16 ns). P and N are no longer
exact mirrors in the netlist (63.3 and 63.5 fF, 353 and 333 fF on the bank nodes), so the supply
ramp itself probably gives the tank a larger first kick than the 1 mV seed. We have not checked
this in a separate run.

## Against the targets

- Coverage: met with margin at the three corners (code 0 at most 4.75 GHz, code 255 at least
  6.22 GHz, 6.27 GHz at fast on revision B). The crossings are estimated in the varactor note, with about 0.2 % to spare at the
  top.
- Tuning range at typical: 30.1 to 30.4 %.
- Start-up: 2.2 to 5.6 ns to 600 mV, t_on under 0.6 ns, margin 1.76 or more at slow.
- gm_bias: 9.1 to 9.4 ns at slow in the core bench, which meets the 10 ns limit with little to
  spare. The gm_bias bench gives 9.41, 5.51 and 2.91 ns at slow, tt and fast.
- Loop settling: 32.5 ns at slow after the step from 255 to 0 with revision B, the version in
  the cells, because its OTA has no headroom at slow. Revision E met it at every corner but
  broke the divider at slow (see above).
- Swing: 0.65 V at slow, code 0 (under 0.7 V) and 0.94 V at fast, code 255 (over 0.9 V) with
  revision B. See the set point note.
- Stress: over 1.5 V on the varactors just after the step to 255 at every corner (1.62 to
  1.64 V), and at the pair's drain at power-up at fast, code 0 (1.52 V with revision B). See the
  stress note.
- Current: 5.6 to 6.1 mA at typical, code 0, in the development runs, over the 4.5 mA budget for
  the core. The power row (15 mW in test mode) still has room.
- mode_pull_mhz: the stand-in divider input does not change with TEST_EN, so the figure of the
  development runs is the drift of the frequency between the two windows (up to 1.4 MHz in
  revision A, under 0.05 MHz in revision B). The integrated run with the real divider gave
  -0.87 MHz, which still includes that drift of revision A.

## Revision F

Revision F is E (the PMOS-input OTA) with the set point on the reference follower's source, VB
lifted by 0.1 V, gm_bias's start-up device pulling PB to VSS, and the frequency windows at a fine
step (see the set point, stress, gm_bias and frequency step notes). E came back once the test path
divided at its smaller swing. The runs below are the sign-off configuration's `core` bench on the
schematic with the whole macro, `signoff sim signoff/anavarlc.toml core --corner C --at
first_code=K`. The first_code 0 rows are from the run with 330 ohm feeds, which were taken back
to 500 ohm before the first_code 255 runs (see the stress note).

| Run | Feeds | f code 0 (GHz) | f code 255 (GHz) | Range (%) | Swing 0 / 255 (V) | t_start (ns) | t_bias (ns) | Settle (ns) | stress_v (V) | Margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 | 330 | 4.735 | 6.384 | 29.7 | 0.80 / 0.85 | 5.16 | 1.24 | 4.9 | 1.530 | 2.12 |
| slow, 0 | 330 | 4.676 | 6.412 | 31.3 | 0.69 / 0.73 | 10.9 | 1.88 | 14.4 | 1.549 | 1.68 |
| fast, 0 | 330 | 4.790 | 6.196 | 25.6 | 0.89 / 0.94 | 3.77 | 0.88 | 3.5 | 1.505 | 2.41 |
| tt, 255 | 500 | 4.736 | 6.383 | 29.6 | 0.81 / 0.86 | 3.10 | 1.25 | 7.0 | 1.380 | 2.26 |
| slow, 255 | 500 | 4.677 | 6.412 | 31.3 | 0.69 / 0.74 | 5.66 | 1.89 | 9.5 | 1.323 | 1.79 |
| fast, 255 | 500 | 4.790 | 6.193 | 25.5 | 0.90 / 0.95 | 2.30 | 0.88 | 5.6 | 1.439 | 2.58 |

The loop now settles within 15 ns at every corner, steps both ways, against 32.5 ns at slow with
revision B. gm_bias reaches 90 % within 1.9 ns. The frequencies are about 0.7 % above those of
revision B at tt because they are now converged, and code 255 is 60 to 90 MHz lower because of
VB's lift. A core run took 14 to 15 minutes of one CPU under a load of eight.

## Revision G: the band re-centred on the extracted core

Revision G is F with the fixed MIMs cut from 14.7 um to 10 um square (`XcFixP`, `XcFixN` and
`fix_side` in the layout script), to take back what extraction cost at the top of the band. The
size was chosen from extracted runs of the core bench at the two crossings that decide coverage,
fast transistors with wcs passives at code 255 and slow with bcs at code 0, and from the sweep at
slow for the largest step. Each is `signoff sim` in a copy of the project with the MIMs at that
size (`--corner fast --at first_code=0`, `signoff/dev/crossings.toml core --corner ff_wcs --at
first_code=255` and `--corner ss_bcs --at first_code=0`, `sweep --corner slow --samples 0`). The
10 um row's fast figures and largest step come from the sign-off run below instead.

| Fixed MIMs | fast, code 0 / 255 (GHz) | ff_wcs, code 255 (GHz) | ss_bcs, code 0 (GHz) | Largest step at slow (MHz) |
|---|---|---|---|---|
| 12 um | 4.783 / 6.097 | 5.888 | 4.833 | 11.90 |
| 11 um | 4.818 / 6.169 | 5.967 | 4.870 | 12.46 |
| 10 um | 4.850 / 6.236 | 6.042 | 4.904 | 13.03 to 13.06 (5 samples) |

At 10 um code 255 keeps 3.3 % over 5.85 GHz at ff_wcs and code 0 keeps 4.8 % under 5.15 GHz at
ss_bcs, which meets the 3 % that the plan asks for at both crossings. The largest step keeps 13 %
under its 15 MHz limit. The swing at ff_wcs is 0.97 V at code 0 and 1.03 V at code 255 and at
ss_bcs 0.62 V and 0.66 V, and the stress figure there is 1.44 and 1.61 V.

The sign-off run of revision G (`signoff run signoff/anavarlc.toml`, commit 1ca4b45, the
extracted core with every other block on the schematic) gives the figures below. It also holds
the test path's wire loads and second divider and gm_bias's 1 um sense device, which moved
t_bias by 0.1 to 0.4 ns. Each core run took 18 to 21 minutes of wall time, one CPU each with
eight runs at once.

| Run | f code 0 (GHz) | f code 255 (GHz) | Range (%) | Swing 0 / 255 (V) | t_start (ns) | t_bias (ns) | Settle (ns) | stress_v (V) | Margin | Supply 0 / 255 (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 | 4.814 | 6.374 | 27.9 | 0.82 / 0.86 | 1.59 | 1.45 | 8.4 | 1.628 | 2.32 | 6.21 / 4.65 |
| tt, 255 | 4.814 | 6.374 | 27.9 | 0.82 / 0.86 | 1.78 | 1.45 | 7.3 | 1.420 | 2.32 | 6.21 / 4.65 |
| slow, 0 | 4.776 | 6.415 | 29.3 | 0.698 / 0.74 | 3.08 | 2.25 | 14.9 | 1.623 | 1.85 | 4.74 / 3.23 |
| slow, 255 | 4.776 | 6.415 | 29.3 | 0.699 / 0.74 | 3.46 | 2.25 | 10.0 | 1.389 | 1.85 | 4.73 / 3.24 |
| fast, 0 | 4.850 | 6.236 | 25.0 | 0.90 / 0.943 | 1.47 | 1.02 | 6.7 | 1.613 | 2.63 | 8.05 / 6.69 |
| fast, 255 | 4.850 | 6.236 | 25.0 | 0.90 / 0.943 | 1.31 | 1.03 | 5.7 | 1.414 | 2.63 | 8.05 / 6.69 |

Coverage holds with 6.6 % (code 255 at fast) and 5.8 % (code 0 at fast) to spare at the three
corners. The tuning range at typical is 27.9 %, under the 30 % stretch row, because the bank
lines' wiring weighs on the varactors' low state. The swing misses the project's 0.7 to 0.9 V at
slow, code 0 (0.698 V) and at fast, code 255 (0.943 V), and the stress row stays missed. The core
current at typical, code 0, is 6.2 mA against the 4.5 mA budget.
