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
