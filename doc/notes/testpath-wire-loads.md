# Test path with wire loads

The test-path cells were simulated without any wire load, although every schematic must carry
estimated ones until it is drawn. With them in place the chain stopped dividing at the slow
corner below the 7.0 GHz that the test path must reach.

## Loads

Each cell now carries its own estimates as kit `cparasitic` capacitors to VSS, including the line
to the next cell on its output.

| Cell | Nodes | Load |
|---|---|---|
| cml_div2 | MP, MN, QP, QN (latch nodes with the load bodies, output line) | 5 fF |
| cml_div2 | CKP, CKN (clock gates behind the coupling MIMs) | 3 fF |
| cml_div2_second | MP, MN, QP, QN | 5 fF (4 fF before the pairs were widened) |
| cml_div2_second | GP, GN | 2 fF |
| cml2cmos | XD, XO, OUT / X1, X2 | 3 fF / 2 fF |
| tspc_div2 | X, Y, QB / OUT | 2 fF / 3 fF |
| test_buf | G | 2 fF |

## Failure

The runs below are `signoff sim signoff/anavarlc.toml testpath_sweep --corner slow --samples 0
--at amp=A` in copies of the project whose bench chirps on to 8.8 GHz (f_high 8.9 GHz, f_last
8.8 GHz, 280 ns). The highest input is where DIVCLK last has a period of 16 input cycles within
half a cycle, read from the bench's waveform. All figures are from the schematic.

| Second divider | Loads | Highest input, 0.25 V a side | Highest input, 0.55 V a side |
|---|---|---|---|
| 50 uA a side, 4.8 kohm, 2 um pairs | none | 8.14 GHz (the review's run, chirp to 8.7 GHz) | |
| 50 uA a side, 4.8 kohm, 2 um pairs | as above | 6.53 GHz | |
| coupling MIM 3.6 um, otherwise as before | as above | 6.74 GHz | |
| 100 uA, 2.4 kohm, 2 um pairs | as above | divides nowhere | |
| 100 uA, 2.4 kohm, 4 um pairs, 2 um clock devices, 3.7 um MIM | as above | 7.40 GHz | 8.39 GHz |

At 6.7 GHz with the loads and the old second divider, the first divider still gave 0.5 V
differential at 3.35 GHz, but the second divider's output was lopsided (-0.11 to +0.22 V) at no
clean sub-multiple, so the converter and the TSPC stages never toggled. The second divider's 4.8
kohm loads and 4 fF of wire set a time constant of about 50 ps against a 150 ps half period.

## Fix

The second divider is scaled by two: twice the current at half the load, twice the device widths
and twice the clock coupling. The node voltages stay as they were and the fixed wire load counts
half as much. It costs 0.1 to 0.2 mA more in test mode. Twice the current with half the load but
the old 2 um pairs did not divide at all. We take it that the latch's gain fell with the halved
load at unchanged widths, and did not look further.

With the fix the chain divides by 16 up to 7.40 GHz at 0.25 V a side, 5.7 % over the test path's
range, and up to 8.39 GHz at 0.55 V a side. The `divider_sweep` row judges 4.4 to 7.0 GHz at both
swings with 5 mismatch samples at every corner.

The second divider was resized again, for gain where the loads are at bcs, and its wire loads
rose to 5 fF with it (testpath-second-divider-gain.md).
