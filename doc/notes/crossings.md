# Runs at the crossings

The three corners of the specification pair slow transistors with cold, low supply and slow
passives, and fast with hot, high supply and fast passives. These runs cross them. Each block's
shortest bench ran once at each crossing with `make crossings`, which uses
`signoff/dev/crossings.toml` (the sign-off configuration plus five corners) outside CI. Every
figure is from the schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.08 V | -40 C | typical |
| ss_cold_high | ss | 1.32 V | -40 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

## Blocks

| Crossing | gm_bias start-up | gm_bias current | Encoder errors | Set point, 5 mismatch samples |
|---|---|---|---|---|
| ss_cold_low | 1.72 ns | 15.9 uA | 0 | 0.691 to 0.732 V |
| ss_cold_high | 0.87 ns | 19.0 uA | 0 | 0.783 to 0.824 V |
| ff_hot_low | 1.09 ns | 23.7 uA | 0 | 0.800 to 0.828 V |
| ss_bcs | 1.78 ns | 18.3 uA | 0 | 0.649 to 0.688 V |
| ff_wcs | 0.55 ns | 24.1 uA | 0 | 0.877 to 0.900 V |

gm_bias starts within 1.8 ns everywhere (row limit 10 ns), and the encoder decodes all 256 codes
up and down with no wrong or marginal output. The gm_bias and set-point columns are from
`signoff sim signoff/dev/crossings.toml gm_bias amp_setpoint` with the start-up sense device at
1 um. With it at 0.3 um, the start-up device leaked into PB at ss_cold_high, where the reference
read 19.8 uA and the set point up to 0.940 V. The encoder column is from the earlier `make
crossings` run, and the encoder has not changed since.

The set point still misses the plan's 0.7 to 0.9 V window at ss_bcs (0.649 V), at the edge at
ss_cold_low (0.691 V) and ff_wcs (0.900 V). Before the set point was moved to the reference
follower's source (see the set point note) it read 0.68 V at ss_cold_low and 0.87 V at
ss_cold_high with no mismatch, because its mirror ran out of headroom at 1.08 V. What is left is
the supply dependence of gm_bias (15.9 against 19.0 uA at ss and -40 C) and the spread of rhigh
against rppd at bcs. These cases need corners that the locked limits do not have, so they stand
in `signoff/pending` with their figures.

The test path's crossings are in the test path's notes.

## Core

The core bench ran at the two crossings that decide coverage: slow transistors with fast
passives at code 0, where the tank has least capacitance, and fast transistors with slow passives
at code 255, where it has most. The plan asks for 3 % margin there: code 0 at most 5.00 GHz and
code 255 at least 6.03 GHz.

| Crossing | Run | f code 0 (GHz) | f code 255 (GHz) | Swing 0 / 255 (V) | t_start (ns) | Settle (ns) | stress_v (V) |
|---|---|---|---|---|---|---|---|
| ss_bcs | first_code 0, VB lifted | 4.846 | 6.698 | 0.61 / 0.67 | 7.53 | 11.7 | 1.551 |
| ff_wcs | first_code 255, VB lifted | 4.623 | 5.888 | 0.97 / 1.04 | 2.56 | 6.6 | 1.398 |
| ff_wcs | first_code 255, as committed | 4.612 | 6.022 | 0.96 / 1.03 | 2.55 | 6.5 | 1.455 |
| ss_bcs | first_code 0, extracted core, fixed MIMs 10 um | 4.904 | 6.561 | 0.62 / 0.66 | 3.42 | 12.2 | 1.607 |
| ff_wcs | first_code 255, extracted core, fixed MIMs 10 um | 4.723 | 6.042 | 0.97 / 1.03 | 1.44 | 6.7 | 1.440 |

Code 0 keeps 6 % at ss_bcs. Code 255 at ff_wcs missed the plan's 6.03 GHz with VB lifted by 0.1 V,
so the lift was taken back (see the stress note), which gives 6.022 GHz there, 2.9 % over the
limit on the schematic. The swing at ff_wcs, 1.04 V at code 255, is
above the plan's 0.9 V and pushes the low-capacitance state toward accumulation, and the swing at
ss_bcs, 0.61 V at code 0, is close to the 0.6 V that start-up is timed to.

On the extracted core (revision G, fixed MIMs cut to 10 um to take back what the bank wiring
cost, see the core results note) code 0 keeps 4.8 % at ss_bcs and code 255 keeps 3.3 % at ff_wcs,
so both meet the plan's 3 %. These two runs are `signoff sim signoff/dev/crossings.toml core` in
a copy of commit fe12aee, which has the same core cells as the sign-off run of revision G.

## gm_bias against the supply

At ss and -40 C the reference gives 15.9 uA at 1.08 V and 19.0 uA at 1.32 V, 19.8 % apart. At
1.08 V the beta multiplier has little drain voltage left on XmP1 and XmN2, so their output
conductance sets the current. Besides the longer PMOS mirrors of the set-point note, three sizings
were run in a copy of the cell, each with `signoff sim signoff/dev/crossings.toml gm_bias
--corner ss_cold_low,ss_cold_high,tt` (schematic). None was kept.

| Change | 1.08 V | 1.32 V | Apart | tt | Start-up at ss_cold_low |
|---|---|---|---|---|---|
| as drawn | 15.9 uA | 19.0 uA | 19.8 % | 21.3 uA | 1.72 ns |
| XmN1 and XmN2 at 2 um, W/L kept | 13.4 uA | 15.6 uA | 16.2 % | 19.7 uA | 1.80 ns |
| the same with XmP1 and XmP2 at 2 um | 12.1 uA | 13.8 uA | 14.2 % | 18.1 uA | 4.05 ns |
| every device four times wider, XrS halved | 21.5 uA | 26.1 uA | 21.5 % | 31.9 uA | 2.53 ns |

The bench reads the current through a 2 um mirror on PB, so the last line is four times what it
printed. Longer devices take off only a quarter of the spread and lower the current and the
start-up speed with it. What is left needs a loop that holds XmN2's drain at NB's level, or a
cascode that the 1.08 V supply at -40 C has no room for.
