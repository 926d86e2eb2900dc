# Code sweep

The sweep bench gives the frequency of all 256 codes and the steps between them, judged by the
rows step_min (at least 2 MHz) and step_max (at most 15 MHz) with 5 mismatch samples at tt, slow
and fast. A driven transient of the whole core at every code would cost 9 to 13 minutes a sample,
so we build the tank by superposition instead. Every bank cell is measured on its own in both
states, a DC pass says which state each cell is in at each code, and the tank's equation turns the
sum into a frequency. Three driven transients of the whole core at codes 0, 128 and 255 give the
fixed part of the tank and check the result. `meas/sweep.py` writes and runs the decks and does the
arithmetic. It is a command bench, so it takes every block from `$SIGNOFF_NETLIST`.

## How it works

| Step | Deck | What it gives |
|---|---|---|
| Cells | `cells.sp`: the 64 units (63 switched and the dummy), the half and the quarter, each its own instance, BP and BN driven at 0.35 V peak, 5.5 GHz, around VB from gm_bias and vb_buf | per-side capacitance of every cell, high and low |
| Encoder | `encoder.sp`: the encoder alone, DC sweep over all 256 codes | the level of every row, column, DH and DQ line at every code |
| Decoders | `decoders.sp`: the core without its varactor and decoupling fingers (`core_dc`), its lines held at the encoder's DC levels, DC sweep over all 256 codes | the control node K of every cell at every code |
| Core | `core.sp`: the core with gm_bias, vb_buf, amp_loop, the CML divider input (bias, TEST_EN = 0) and the 15 fF LO load a side, P and N driven at 0.4 V peak (0.8 V differential, the loop's set point) around 0.65 V, its lines at the encoder's levels for codes 0, 128 and 255 in three runs | input admittance and the bank's share of the swing at codes 0, 128 and 255 |

Each cell's capacitance comes from the fundamental of its drive current over two whole cycles,
after two cycles of settling. The P and N sides are averaged. One run holds every cell high, and a
second run on the same instances (so on the same mismatch draws) holds them low. Each run starts
from its own operating point. All cells share one transient, so they see exactly the same fixed
time step (100 points a period, 1.82 ps) and integration method (gear). Units are separate
instances and never m copies, so each has its own draw. The fingers of one varactor share a
draw, as they do in the kit.

A cell's state is read from its control node. K near 0 is low capacitance, K near VDD is high, and
a node between 20 % and 80 % of VDD fails the bench. A cell wired to the wrong line therefore
shows up as the wrong state at some codes, whatever the schematic says it should do.

The three core runs share one instance, so they see the same mismatch draws, and each starts from
its own operating point, so the bank starts at its DC bias (in a longer trial run at tt the mean of
BP moved by under 1 mV over 12 cycles). They give, per side, the input admittance Y and the ratio k
of the bank swing (BP - BN) to the tank swing (P - N). With Y = Yfixed + Ycouple (1 - k) at codes 0
and 255 we solve for the fixed part (pair, fixed MIMs, tank wires, amp_loop's detector, the divider
input and the LO load) and the coupling MIM. The bank side then holds Ycouple (1 - k) / k, and what
is left after the sum of the cells is the bank lines' own capacitance (wires and feeds). We take
the mean of the values at codes 0 and 255. The tank of code n is then, per side,

    C(n) = Cfixed + Ccouple (Clines + Cbank(n)) / (Ccouple + Clines + Cbank(n))

and its frequency follows from the coil read from the `coil` subcircuit (1.0 nH and 3.456 ohm
differential), w^2 = 1 / (L C(n) / 2) - (R / L)^2. The steps are f(n + 1) - f(n) in code order, so
a code that lowers the frequency gives a negative step_min, which no sorting can hide.

The bench prints step_min_mhz and step_max_mhz, the frequencies f0_ghz, f128_ghz and f255_ghz,
and check0_mhz, check128_mhz and check255_mhz, the sweep's frequency less that of the driven core
at the same code through the same equation. Code 128 is a true prediction. At codes 0 and 255 the
check only shows how well one line capacitance fits both ends. It also prints the parts it found
(c_fixed_ff, c_couple_ff, c_bank_lines_ff) and the mean unit capacitance in both states.

## Net names

The decks reach two kinds of core nets, BP and BN of the core and K of every cell. `core_net` in
`meas/sweep.py` is the one place that names them. In the schematic K of unit 10 is `xcore.xu10.k`.
An extracted core is flat and its net reads `xu10_k`, so the name becomes `xcore.xu10_k`. BP and
BN must keep their labels in the layout.

## Results on the extracted core

Once the core was drawn, the sweep reads the extracted core through `$SIGNOFF_NETLIST`. The
extraction is flat, so the bench now lists `var_unit`, `var_half` and `var_quarter` among its
cells and measures each cell on its schematic, while the decoders, the bank wiring and the fixed
part come from the extracted core. The figures below are from the sign-off run of revision G
(`signoff run signoff/anavarlc.toml`, commit 1ca4b45, fixed MIMs at 10 um), 5 mismatch samples a
corner.

| Corner | step_min (MHz) | step_max (MHz) | f0 (GHz) | f128 (GHz) | f255 (GHz) | check 0 / 128 / 255 (MHz) | Bank lines (fF) | CPU a sample (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.64 to 3.71 | 12.35 to 12.37 | 4.764 to 4.765 | 5.370 to 5.372 | 6.466 to 6.472 | -35 / -2 to 0 / +112 to +114 | 227 | 99 to 111 |
| slow | 3.77 to 3.84 | 13.03 to 13.06 | 4.727 to 4.728 | 5.356 to 5.358 | 6.506 to 6.509 | -35 / -2 to 0 / +114 to +115 | 238 | 110 to 117 |
| fast | 3.40 to 3.47 | 10.76 to 10.84 | 4.808 | 5.368 to 5.371 | 6.347 to 6.355 | -34 / -2 to -1 / +100 to +102 | 223 | 89 to 98 |

Both rows hold at every corner. Against the core bench on the same extracted core (same run) the
sweep reads about 1 % low at code 0 (4.765 against 4.814 GHz at tt) and 1.4 to 1.8 % high at
code 255 (6.47 against 6.37 GHz at tt), because one bank-line capacitance fitted at codes 0 and 255
does not hold at both ends. Its span is therefore about 2.5 % wider than the core bench's, and
both step figures read a little high. A sample takes 89 to 117 CPU-seconds, over the 90 s aimed
for, most of it in the decoders' DC pass over the extracted core (see the note on run time on the
extracted core).

## Results on the schematic

All figures in this section are from the schematic with estimated wire loads, before the core was drawn.
The mismatch figures come from one run, `signoff run` of a development configuration that holds
only this bench and the column-line fault with the locked limits (`--only faults`, `-j 2`). Its
clean pass ran the rows step_min and step_max over 5 samples at each corner, and both passed.
The nominal figures (no mismatch) come from `signoff sim` of this bench with `--samples 0`, one
corner a run.

| Corner | step_min (MHz) | step_max (MHz) | f0 (GHz) | f128 (GHz) | f255 (GHz) |
|---|---|---|---|---|---|
| tt, nominal | 3.70 | 12.47 | 4.715 | 5.322 | 6.428 |
| slow, nominal | 3.77 | 12.81 | 4.661 | 5.280 | 6.413 |
| fast, nominal | 3.50 | 11.15 | 4.775 | 5.344 | 6.353 |
| tt, 5 samples | 3.63 to 3.70 | 12.48 to 12.54 | 4.714 to 4.716 | 5.319 to 5.324 | 6.422 to 6.432 |
| slow, 5 samples | 3.71 to 3.78 | 12.83 to 12.89 | 4.660 to 4.662 | 5.278 to 5.282 | 6.409 to 6.417 |
| fast, 5 samples | 3.44 to 3.51 | 11.12 to 11.24 | 4.773 to 4.776 | 5.341 to 5.347 | 6.345 to 6.359 |

The worst figures are 3.436 MHz (fast, sample 4) and 12.892 MHz (slow, sample 3), as the run
reported them. The smallest step is always at the bottom (codes 0 to 3) and the largest at the top
(codes 251 to 254). The top step is largest at slow, not at fast, because slow carries the
capacitor corner wcs, which makes the coupling MIM 8.8 pF against 7.2 pF at fast (bcs), and a
larger series MIM passes more of each step to the tank.

| Corner | Cfixed (fF) | Ccouple (fF) | Clines (fF) | Unit high / low (fF) |
|---|---|---|---|---|
| tt | 500 to 501 | 8014 to 8016 | 87 to 88 | 33.2 / 10.5 |
| slow | 532 to 533 | 8816 to 8818 | 95 to 97 | 32.6 / 9.7 |
| fast | 468 to 470 | 7217 to 7218 | 78 to 80 | 33.8 / 11.9 |

Checks against the driven core, in MHz:

| Run | Code 0 | Code 128 | Code 255 |
|---|---|---|---|
| tt, nominal | +0.91 | -1.39 | -2.42 |
| slow, nominal | +0.86 | -1.11 | -2.47 |
| fast, nominal | +1.31 | -2.40 | -3.28 |
| tt, 5 samples | +0.48 to +1.09 | -2.07 to -0.94 | -3.03 to -0.98 |
| slow, 5 samples | +0.42 to +1.05 | -1.80 to -0.60 | -3.12 to -1.00 |
| fast, 5 samples | +0.89 to +1.48 | -3.05 to -2.05 | -3.83 to -1.97 |

The checks stay within 4 MHz at every corner, with and without mismatch. The driven core has its
own draws, which are not those of the separate cells, and the sampled checks spread by about 2 MHz
from that.

The core bench, with the pair oscillating, reads 4.695 and 6.383 GHz for codes 0 and 255 at tt
(`signoff sim signoff/anavarlc.toml core --corner tt --at first_code=0` on these cells), and 4.638
and 6.370 GHz at slow and 4.748 and 6.283 GHz at fast (the last sign-off run, in the core results
note). The sweep reads 0.4 to 1.2 % higher. Most of that is the core bench's 5 ps maximum time
step, which reads the tank 0.7 to 1.0 % low. The design review of the first cut (finding V3)
recorded 4.730 and 6.438 GHz for the macro at tt with a 1 ps step, within 0.3 % of the sweep.
The datasheet compares the two.

## Crossings

The crossings of process, capacitor corner, supply and temperature ran once each, without
mismatch, from a development configuration that holds this bench and the corners below
(`signoff sim CONFIG sweep --corner C`).

| Process, capacitors, supply, temperature | step_min (MHz) | step_max (MHz) | f0 (GHz) | f255 (GHz) |
|---|---|---|---|---|
| ss, bcs, 1.08 V, -40 C | 3.86 | 14.14 | 4.833 | 6.695 |
| ss, bcs, 1.32 V, 85 C | 3.70 | 12.29 | 4.864 | 6.567 |
| ff, bcs, 1.08 V, 85 C | 3.64 | 12.34 | 4.780 | 6.471 |
| ff, wcs, 1.08 V, -40 C | 3.67 | 12.60 | 4.571 | 6.285 |
| ff, wcs, 1.32 V, 85 C | 3.38 | 9.89 | 4.606 | 6.069 |

Every crossing meets both rows. The top step at ss with bcs capacitors, 1.08 V and -40 C is
14.14 MHz, above the 13 MHz that the frequency plan keeps to and 0.86 MHz under the limit. The bcs
corner shrinks every MIM by 10 %, so the band moves up (code 255 at 6.69 GHz) and the steps grow
as f^3, more than the smaller coupling MIM takes back. With 5 mismatch samples at that crossing
(`--samples 5`, same configuration) the top step read 14.16 to 14.22 MHz and the smallest step
3.80 to 3.87 MHz. The extracted core will add capacitance and lower the top of the band,
which lowers this step too. Code 255 at ff with wcs capacitors, 1.32 V and 85 C reads 6.069 GHz
here. The oscillating core reads up to 0.3 % lower than the sweep with a 1 ps step (see the
comparison above), about 6.05 GHz, which still clears the plan's 6.03 GHz at that crossing.

## Run time

A sample took 46 to 63 s of one CPU in the clean pass of the run above and up to 68 s with the
fault, against a budget of 90 s. The cells take 8 to 13 s, the encoder 6 to 12 s, the decoders 15
to 31 s and the driven core 14 to 23 s, with slow the slowest corner. The machine was shared with
other simulations, which spreads these figures. The fault check of that run took 907 s on two cores
for 30 samples (15 clean, 15 with the fault), so the rows and the fault together cost about 30
CPU-minutes in CI.

## Assumptions and limits

- The tank common mode is held at 0.65 V. The core bench at tt settles at 0.68 V at code 0 and
  0.61 V at code 255. Moving it from 0.6 to 0.7 V moved Cfixed by 3.8 fF, f255 by 10 MHz and the
  top step by 0.06 MHz (nominal runs at tt), so over the codes it shifts each step by about
  0.05 MHz. The other corners were not run at another common mode.
- The bank's swing is taken as 0.35 V for every cell at every code. Behind the MIM it is 0.31 V
  at code 0 and 0.36 V at code 255 (k = 0.78 and 0.91 at tt). Nominal runs at tt with every
  cell driven at 0.31 V and at 0.37 V gave step_min 3.70 and 3.69 MHz and step_max 12.55 and
  12.43 MHz, against 3.70 and 12.47 MHz at 0.35 V, so the steps move by under 1 %.
- The cells are measured as separate instances of the cell subcircuits, so an extracted core
  adds its parasitics only through the driven core, that is through Cfixed, Ccouple and Clines.
  Parasitics that differ from cell to cell are not seen.
- The DC pass holds VB at 0.2 V and the tank at 0.65 V, since only logic levels count there.
- Both DC passes run with reltol 1e-3, because they need logic levels only.
- The decoder pass leaves out every MOS device of the core whose drain, source and bulk are one
  net. At tt the control nodes moved by at most 21 uV and no cell changed state at any code (see
  the note on run time on the extracted core).

## Planted fault

`tests/cases/faults/core_column_line.patch` ties unit 10 to column line C4 instead of C5, in the
schematic and in the layout script alike, so it switches with unit 11. Codes 44 to 47 then repeat
the bank of codes 40 to 43. On the schematic core the first sign-off run caught it on step_min at
every one of its 15 samples, with step_min from -13.16 to -12.06 MHz (from code 43 to 44) and
step_max from 20.32 to 22.24 MHz (from code 47 to 48).

On the extracted core units 10 and 11 become interchangeable, so the match names neither K net
and the first extracted fault run stopped on a missing net. `control_nets` in `meas/sweep.py`
now finds such nets as the wells of varactors gated by BP and gives each to an unnamed cell of the
same row line (DH, DQ, or no line for the dummy), never by the number of fingers, which stopped
telling the half cell from the quarter cell once both were drawn with one finger a side.
`signoff sim signoff/anavarlc.toml sweep --corner tt --samples 0` on a copy with the patch applied
gave step_min -12.85 MHz and step_max 21.75 MHz, and -13.43 and 22.78 MHz with the bank cells of
two 2.7 um fingers and the decoupling MIM.

The fault now fails the row `bank_states` of a short DC bench in place of step_min, so its check
no longer reruns the sweep's 15 samples (see the note on bank states).

## Problems met

- The first cells deck switched every cell from high to low halfway through one transient. The
  low state read 16.1 fF instead of 10.5 fF, because K discharges through the decoder's 0.3 um
  NMOS into about 170 fF and needs about 2 ns. The two states now run as two transients, each from
  its own operating point.
- One DC pass of the encoder and the core together took 81 s. Every flip deep in the encoder took
  about 40 Newton iterations, and each iteration evaluated the whole bank. The encoder now runs
  alone, the core runs with its lines held at the encoder's levels, and both visit the codes in
  Gray order, so one input moves at a time. The two passes took 21 to 43 s together in the
  run above.
- The driven core first ran the three codes on three copies, each with its own draws. The fit
  divides the difference between the copies at codes 0 and 255 by the change of k (about 0.13),
  so the copies' bank mismatch reached Ccouple several times over, and the sampled checks spread
  from -14.2 to +4.7 MHz (the steps moved by under 0.5 %). One copy now runs the three codes in
  turn.
