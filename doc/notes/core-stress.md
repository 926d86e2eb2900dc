# Device stress at power-up and after a code step

The core bench prints `stress_v`, the largest |Vds|, |Vgd| or |Vgs| over the whole run of the pair,
the top source and the varactors (the kit rates lv devices at 1.5 V). Two cases exceed it.

## Power-up overshoot of the pair

At power-up the top source's gate is held at VSS by `XrDown`, so the pair gets the full current
before gm_bias and the OTA are alive. The swing then grows well past the set point and the drain
of the pair (`P`, `N`) peaks at CT plus half the swing. In the first core runs at typical, with a
60 um top source and no limiter, the drain peaked at 1.47 V about 6.5 ns after the ramp. With the
90 um top source that slow start-up needs, it reached 1.69 V at typical (code 0) and 1.54 V at
fast (code 255).

We added a limiter that needs no bias: two NMOS in series from the larger tank node to the top
source's gate (`XmLimP`, `XmLimN`, `XmLimD` in amp_loop). It lifts VG once a drain rises about two
thresholds above it, which happens only well above the set point, and the OTA's compensation
capacitor was cut to 0.73 pF so that the limiter can move VG within a few cycles. With 30 um
devices the stress at fast, code 255, fell to 1.45 V. The limiter is not strong enough at code 0,
where the drain still peaks at 1.56 V at typical and 1.67 V at fast about 3 ns after the ramp
(1.36 V at slow). This is open. A lower limiter threshold would fight the OTA at the set point,
so the next step is a smaller full start-up current at fast, for example a top source gate
pulled to a replica level instead of VSS.

The limiter's speed still rests on that small capacitor. When XcComp was raised to 35 um for the
loop's phase margin, the drain peaked at 1.698 V at fast, code 0, 2.9 ns after the ramp
(sign-off run of commit d68a7b3, extracted core). The margin now comes from a second MIM behind
2.9 kohm instead, and with it the drain peaks at 1.598 V there (see the note on the amplitude
loop's phase margin).

## Varactors after a 0 to 255 step

A step from code 0 to 255 keeps the bank's charge while its capacitance falls, so the envelope
jumps by about f255/f0 before the loop can act, and the coupling ratio into the bank rises at
the same time. The bank nodes then swing about 0.6 V around VB for a few nanoseconds. The cells
still at high capacitance (the dummy unit 63, and the half and quarter cells at codes just below
255) have their control node at VDD, so their gate oxide sees VDD - VB plus that swing. The bench
reads 1.62 to 1.64 V about 3 to 4 ns after the step at all three corners. VB already follows VDD
(`vb_buf`) for this reason, which keeps the steady figure under 1.45 V. VB also moves after the
step, because the follower only sources current and the sink is a 300 ohm rppd.

This is open. A stiffer VB buffer would hold VB through the step, and moving VB up by another
0.1 V costs a little of the low state's ratio at 1.32 V and 85 C (see the varactor note).

## Where the figure comes from

With the integrated top level (the sign-off configuration's core bench, revision B, schematic)
the terms that set `stress_v` are these:

| Run | Pair drain at power-up | VDD - BP after the 0 to 255 step | stress_v |
|---|---|---|---|
| tt, first_code 0 | 1.45 V | 1.64 V | 1.64 V |
| slow, first_code 0 | 1.25 V | 1.64 V | 1.64 V |
| fast, first_code 0 | 1.52 V | 1.62 V | 1.62 V |
| fast, first_code 255 | 1.44 V | 1.48 V (at power-up) | 1.48 V |

After the step the bank's mean level drops by about 0.16 V, because the control nodes of the
switched cells fall by VDD through the varactors and the 500 ohm feeds take about 5 ns to refill
the bank. The envelope jumps at the same moment, so the bank swings about 0.45 V around that
lowered level. Both parts are fixed by the step itself, which leaves VDD - VB as the only
term the buffer can move.

## Raised VB, taken back

We tapped the follower's gate at 0.45 of the replica's Vsg below VDD, with two rhigh resistors
(0.5 um wide, 10.5 um and 12.8 um long) across the replica diode. The short testbench of gm_bias
and vb_buf with 500 ohm and 9 pF on each feed gave VB = 0.21, 0.37 and 0.52 V at slow, typical
and fast, about 0.18 V above the committed buffer. It was run together with the PMOS-input OTA
(revision D in the core results note), in the sign-off configuration's core bench on the
schematic.

| Run | stress_v | Set by | f code 255 |
|---|---|---|---|
| slow, first_code 255 | 1.28 V | VDD - BP, 17 ns after the ramp | 6.310 GHz |
| fast, first_code 0 | 1.61 V | pair drain at power-up | 5.996 GHz |

After the step the varactors at fast saw 1.44 V instead of 1.62 V, as intended. At fast the
pair's drain at power-up rose from 1.52 to 1.61 V, with the bank sitting higher during the
first few nanoseconds. Code 255 at fast fell by 0.29 GHz to 5.996 GHz, because the low state moves
toward accumulation at VB = 0.52 V, which leaves 2.5 % of margin to 5.85 GHz. The figure still
missed, so the tap was taken back out. It would need a power-up limiter that holds the fast
corner's drain under about 1.45 V, and a smaller lift at fast.

Revision E was later taken back because it broke the divider at slow, code 255 (see the core
results note), so the cells carry revision B and the stress figures of revision B: 1.64 V at tt
and slow and 1.62 V at fast, all in first_code 0 runs.

## Third attempt: VB lifted 0.1 V with a flatter set point

The terms after a step to code 255 at typical (core bench, schematic, revision E of the OTA):
BP's mean falls 0.16 V within 2 ns as the control nodes fall, VB dips 0.04 V because the follower
has to source the refill, and the swing jumps from 0.82 to 1.14 V. BP then reaches -0.445 V,
3 ns after the step, against 1.2 V on any cell still at high capacitance.

Three changes went in together. The follower's gate is tapped at 0.72 of the replica's Vsg below
VDD (`XrTopTap`, `XrTapG`, rhigh 16.8 and 6.5 um), which lifts VB by about 0.1 V at every corner.
The set point moved to the follower's source (set point note), which holds the swing nearer
0.8 V. The bank feeds went from 500 to 330 ohm to refill the dip faster.

| Run | stress_v | VDD - BP at | f code 255 | Start-up |
|---|---|---|---|---|
| tt, first_code 0 | 1.530 V | 2.6 ns after the step | 6.384 GHz | 5.16 ns |
| slow, first_code 0 | 1.549 V | 3.6 ns after the step | 6.412 GHz | 10.9 ns |
| fast, first_code 0 | 1.505 V | | 6.196 GHz | 3.77 ns |

The lift of VB did almost all of it. BP's mean still fell 0.18 to 0.2 V within 2 ns, faster than
either feed resistance refills it, so the 330 ohm feeds bought nothing at the peak while they
cut the start-up margin at slow from 1.78 to 1.68 and doubled the start-up time there. They were
taken back to 500 ohm, and the lift of VB stays. Code 255 at fast lost 85 MHz to the lift (6.28
to 6.20 GHz), since the low-capacitance state moves toward accumulation.

The row is still missed by 0.01 to 0.05 V after three attempts. What is left is set by the jump
of the swing itself and by the charge of the control nodes, which arrive within 2 ns of the
step, faster than the loop or any feed. The next step would be control nodes that move slowly
(a weaker local decoder against the control node's decoupling, about 10 ns), which spreads both
over the loop's response, at the cost of a slower code step.

## The lift of VB taken back

The core bench at the crossing of fast transistors with slow passives (ff, wcs, 1.32 V, 85 C,
`make crossings`) read code 255 at 5.888 GHz with the lift, 0.65 % above the coverage limit and
short of the plan's 6.03 GHz at that crossing, before any extraction. Coverage comes first, and
the stress row is missed with or without the lift (1.505 to 1.55 V with it, 1.62 to 1.64 V
without), so `vb_buf` is back at VB = VDD - Vsg - Vgs. The row stays open with its three
attempts: the bias-free limiter (kept), the raised VB of revision D, and this lift.

## On the extracted core

With the core drawn and the fixed MIMs at 10 um, the full sign-off run reads 1.61 to 1.63 V
after the step from code 0 to 255 at the three corners and 1.39 to 1.42 V in the runs that start
at code 255 and step down. At ss with bcs passives it reads 1.61 V. The extraction changed
nothing in the mechanism, and no fourth attempt was made, so the row stays in `signoff/pending`
with the best figure of the third attempt.
