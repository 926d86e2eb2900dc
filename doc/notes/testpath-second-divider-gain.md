# Second divider without gain at fast passives

## What failed

At ss with bcs passives, 1.08 V and -40 C, with IBIAS 40 uA, the whole macro in test mode
latched a count of 0 at both ends of the code range: 0 against 24.55 at code 0 (4.909 GHz) and 0
against 33.11 at code 255 (6.622 GHz), from `signoff sim signoff/dev/crossings.toml testmode
--corner ss_bcs --at code=0,255` on the extracted core. The tank swung 0.62 V differential peak,
but DIVCLK stayed under 1 mV peak to peak.

The chirped test-path bench (4.4 to 7.0 GHz, schematic) showed the same with the chain alone. No
DIVCLK edge came at ss_bcs with 0.25 or 0.31 V a side, at the same corner at 85 C, at ss with
wcs passives at 85 C and 1.08 V (`ss_hot_low`), or at fast with IBIAS 40 uA (`fast_40`, 0.25 V
a side). At ss_bcs with 60 uA it divided. At ss_bcs, 5.5 GHz and 0.31 V a side the first
divider's output swung 0.63 V peak to peak differential, while the second divider's output Q4P - Q4N swung 0.10 V peak to peak around a common mode 0.17 V under VDD,
against 0.64 V at the slow corner, so its latches sat at their balanced point.

The locked slow corner pairs ss with wcs passives, where the rppd loads are 22 % higher than at
bcs, and the fast corner runs at 60 uA. The crossing runs of the test path had been made before
the second divider was resized for the wire loads, and the core bench at ss_bcs reads only the
tank.

## Cause

The second divider's latch swing is its clock devices' current times its 2.4 kohm loads, and its
regeneration is the hold pair's gm times the load. With clock devices at twice the diode and
4 um pairs the chain divided at the slow corner, whose loads are at wcs. rppd at bcs is 10 %
under typical, and at 85 C the pairs' gm per unit current falls. We take it that the latch
gain fell under one there, since the latches no longer left their balanced point and enough
swing or pair gm brought the division back.

## Fix

The pairs are 8 um (four fingers), the clock devices 2.75 times the diode, and the coupling MIMs
3.3 um (about 16 fF). The latch wire loads went from 4 to 5 fF for the wider pairs.

The sizes come from a parameterised copy of the cell in the chirped bench, taken on to 8.0 GHz,
at ss_bcs at -40 and 85 C with 40 and 60 uA, ss_hot_low, fast_40, fast, slow and slow at 60 uA,
and at ss_bcs at 85 C and fast_40 with IBIAS 34 uA for margin (schematic, no mismatch). Each
lever alone failed somewhere:

| Change, the rest as before | Result |
|---|---|
| 8 or 10 um pairs | divides at ss_bcs at 85 C, but stops at 6.59 GHz there with 34 uA |
| hold pairs 12 to 14 um, tracking pairs 4 to 6 um | the second divider stops at 6.4 to 7.0 GHz at slow |
| loads 3.2 kohm with 4 um pairs | fails at ss_bcs at 85 C |
| 10 um pairs, clock devices 2.5 times the diode, 10 fF MIMs | fails at ss_hot_low with 0.25 V a side |
| 8 um pairs, clock devices 3 times the diode, 10 fF MIMs | loses 4.4 to 4.75 GHz at ss_bcs at 85 C, where the latch runs too fast on its own for the weak clock |
| 8 um pairs, clock devices 2.5 times the diode, 20 fF MIMs | tops out at 7.01 GHz at ss_hot_low |

The coupling MIM trades two ends. It loads the first divider, which sets the chain's top
frequency at slow with 60 uA: with 8 um pairs that top was 7.14 GHz with 10 fF and clock devices
at 3 times the diode, 7.06 GHz with 16 fF at 2.75 times and 7.04 GHz with 20 fF at 2.5 times.
Too little of it leaves the second divider short of clock at the low end when it is hot.

## Runs of the mended chain

Schematic, `signoff sim` with the configuration named. The crossing rows and the top frequency
at the crossings are in testpath-crossings.md.

| Run | Result |
|---|---|
| `divider_sweep`, anavarlc.toml, tt, slow and fast, 0.25 and 0.55 V, 5 samples | 0.024 to 0.044 cycles, no wrong period |
| `divider_ratio` at 4.4, 5.5 and 7.0 GHz, 0.25 V, IBIAS 40, 50 and 60 uA at each corner | 15.999 to 16.000 in all 27 runs |
| Chirp to 8.0 GHz at slow, 0.25 V, 5 samples | right up to 7.18 to 7.52 GHz (7.26 to 7.67 before) |
| Chirp to 8.0 GHz, IBIAS 34 uA, ss_bcs at 85 C and fast_40 | right up to 7.26 GHz and over the whole chirp |
| `testpath_idle` and `mode_input` | 0.19 uA at fast; -0.24 to 0.06 fF |

The CML side (bias, both dividers and the converter) draws 1.51 mA at tt and 7.0 GHz, against
1.35 mA before the change and the plan's budget of 1.2 mA (testpath bench). The power row is far
from its limit.

## Still open

The chain's top frequency at 0.25 V a side is within 2 % of 7.0 GHz at slow with 60 uA and at
ss_hot_low, two conditions that the locked limits do not have, and the first divider sets it
there (testpath-crossings.md). The CML side's current is listed as open in `signoff/pending`.
