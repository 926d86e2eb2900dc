# Test path at the crossings

The chirped bench (`benches/testpath_sweep.sp`) was run once at the crossings that the
specification's ranges allow, outside CI, with a development configuration that lists these
corners and no others. Each run sweeps the input from 4.3 to 7.1 GHz and judges every DIVCLK
period while the input is between 4.4 and 7.0 GHz. The figure is the worst number of input
cycles in a DIVCLK period less 16, and the divider_sweep row allows 0.5. Every figure is from the
schematic, without mismatch, with the chain of two CML dividers and two TSPC stages.

| Corner | Process | VDD | Temperature | res, cap, hbt | IBIAS | 0.25 V a side | 0.55 V a side |
|---|---|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs | 40 uA | 0.028 | 0.028 |
| ff_hot_low | ff | 1.08 V | 85 C | bcs | 60 uA | 0.028 | 0.027 |
| ss_bcs | ss | 1.08 V | -40 C | bcs | 40 uA | 0.039 | 0.038 |
| ff_wcs | ff | 1.32 V | 85 C | wcs | 60 uA | 0.023 | 0.022 |
| ss_hot_low | ss | 1.08 V | 85 C | wcs | 40 uA | 0.040 | 0.039 |

No period was wrong at any crossing, and every run saw 65 or 66 whole periods. The slow corner
itself (ss, 1.08 V, -40 C, wcs) is one of the row's corners and reads 0.040 at worst over five
mismatch samples. The first eight runs took 5.4 minutes on two cores, about 80 s of CPU each.

The last line, ss at 1.08 V and 85 C, is not one of the specification's crossings. It was added
because the first cut stopped there between 6.6 and 7.0 GHz (testpath-converter-slow.md).
