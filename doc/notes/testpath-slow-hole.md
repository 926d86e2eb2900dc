# Test path stopping near 6.4 to 7.0 GHz at slow

## What failed

With one CML divider, the converter and three TSPC stages, the testpath bench at slow gave
ratio 16 at 4.6, 5.2, 5.8, 6.2 and 7.0 GHz but 0 at 6.6 GHz with 250 mV a side, and 0 at 6.6
and 7.0 GHz with 400 mV a side. At 6.37 GHz (code 255 at slow) it gave 0 with 360 and 300 mV
and 24.1 with 220 mV. The divider_ratio row samples only 4.4 and 7.0 GHz at 250 mV, so it passed.

The chirped bench (`benches/testpath_sweep.sp`, old chain, development configuration,
schematic, slow) shows the hole in one run. With 250 mV a side the first wrong period starts at
6.33 GHz, and DIVCLK stops from 6.40 to 6.93 GHz (worst deviation 238 input cycles). With
400 mV a side it reads 291 cycles.

## Cause

We probed every stage in the failing case (slow, 6.6 GHz, 400 mV a side, old chain, schematic).
QP - QN and the converter's output CLK1 toggle at 3.3 GHz, but CLK1 is above VDD/2 for only
32.5 % of each 303 ps period, about 99 ps. The first TSPC stage evaluates while its clock is
high. In that window its node Y has to discharge through the two stacked 2 um NMOS and QB then
has to charge through the 2 um PMOS. Y takes about 75 ps to fall, so QB is still rising when the
clock falls and Y precharges again. QB peaks at 0.72 V of the 1.08 V supply and the stage's
output stays high, so everything after it stops. The converter's duty cycle moves with the
swing and the frequency, which is why the hole opens and closes with both and did not follow
the input frequency monotonically.

The converter itself was the other weak stage at 3.5 GHz (see testpath-converter-slow.md), and
a TSPC stage driven from it had no margin against the 1.2 times its highest input that the
design requires (4.2 GHz).

## Fix

A second CML divider by 2 (`cml_div2_second`) now sits between the first one and the converter,
and two TSPC stages follow, so the ratio stays 16. The converter and the TSPC stages then run
at no more than 1.75 GHz and 0.875 GHz. The new stage is AC-coupled and tail-less like the first,
with copies of the bias diode as clock devices, so it costs about 0.2 mA at tt. The converter's
tail went from 6 to 3 times the diode to pay for it, which it can afford at half the frequency,
and its pair from 8 to 3 um so that it loads the second divider less. The CML side stays at
1.14 mA at tt and 7.0 GHz, as before the change.

## Attempts

| Change | Run | Result |
|---|---|---|
| Second divider with a tail, clock pair DC-coupled from the first divider's outputs | dev testpath bench, slow, 4.4 to 7.0 GHz | fails everywhere: the first divider's outputs sit near 0.75 V at slow, the tail node at 0.145 V, and the latch swings only 30 mV |
| Second divider AC-coupled, tail-less, 1 um clock devices, 4.8 kohm loads | dev testpath bench, slow, 4.4 and 7.0 GHz at 250 mV | ratio 16; the CML side draws 1.29 mA at tt, over the 1.2 mA budget |
| Converter tail 3 times the diode, pair 6 um, mirror 3 um | dev testpath bench at tt; chirped bench at slow, tt and fast with 250 and 550 mV | 1.14 mA at tt; every period 16 input cycles |
| Same, chirp taken on to 8.4 GHz to find the margin | chirped bench, 250 mV a side, slow and fast | fast divides to 8.4 GHz; slow stops at 6.97 GHz because the converter loses its input: the second divider's swing falls from 0.29 V differential at 2.2 GHz to 0.17 V at 3.5 GHz under the 6 um pair's load |
| Converter pair 3 um, mirror 2 um | chirped bench to 8.6 GHz, 250 mV a side, slow | both CML dividers divide to 8.6 GHz, CLK1 to 8.3 GHz and DIVCLK is right to 8.1 GHz, 16 % above 7.0 GHz; the CML side draws 1.14 mA at tt and 7.0 GHz |
| Second divider's loads 3.7 kohm, with the 3 um converter pair | chirped bench to 8.6 GHz, 250 mV a side, slow | DIVCLK right only to 7.4 GHz, so the loads stay at 4.8 kohm |

Every run above is on the schematic with the specification's corners.
