# CML divider stuck at its balanced point

## What failed

The first divider had 2 um data and hold pairs, 4 um clock devices and 0.8 kohm loads. At tt and
5.5 GHz both outputs stayed within 8 uV of each other for the whole 110 ns run, so DIVCLK never
moved. The hold pair's gain (gm times the load) was below 1, so the balanced orbit was stable,
and a simulated circuit has no noise to push it off. With 6 um pairs and 1 kohm loads the
divider left the balanced point only 10 to 50 ns after TEST_EN rose at 5.5 GHz and never at
4.4 GHz.

## Fix

- The pairs are 6 um and the loads 1.9 kohm (rppd 1 by 7 um). A sweep of the load length with
  the start device below, at 180 mV per side, showed 5 um failing at 4.4 GHz at tt and fast,
  6 um failing at 4.4 GHz at fast and 7 um toggling at 4.4 and 7.0 GHz at tt, slow and fast
  (development deck, schematic).
- A start device, a 0.2 um copy of the bias diode, draws 10 uA from one master output. The
  divider then leaves the balanced point at once and always in the same phase. DIVCLK has its
  first edge 1.4 to 2.8 ns after TEST_EN rises (testpath bench, schematic, all three corners).
