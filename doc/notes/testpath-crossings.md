# Test path at the crossings

The chirped bench (`benches/testpath_sweep.sp`) runs at the crossings that the specification's
ranges allow, outside CI, with `make crossings`, which uses `signoff/dev/crossings.toml`. Each run
sweeps the input from 4.3 to 7.1 GHz and judges every DIVCLK period while the input is between
4.4 and 7.0 GHz. The figure is the worst number of input cycles in a DIVCLK period less 16, and
the divider_sweep row allows 0.5. Every figure is from the schematic, without mismatch, from
`signoff sim signoff/dev/crossings.toml testpath_sweep --samples 0 --at amp=0.25,0.31,0.55` on
the chain with the second divider of the gain note (testpath-second-divider-gain.md).

| Corner | Process | VDD | Temperature | res, cap, hbt | IBIAS | 0.25 V a side | 0.31 V a side | 0.55 V a side |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | ss | 1.08 V | -40 C | typical | 40 uA | 0.043 | 0.043 | 0.043 |
| ss_cold_high | ss | 1.32 V | -40 C | typical | 40 uA | 0.031 | 0.031 | 0.031 |
| ff_hot_low | ff | 1.08 V | 85 C | typical | 60 uA | 0.032 | 0.032 | 0.031 |
| ss_bcs | ss | 1.08 V | -40 C | bcs | 40 uA | 0.042 | 0.042 | 0.042 |
| ff_wcs | ff | 1.32 V | 85 C | wcs | 60 uA | 0.026 | 0.026 | 0.026 |
| ss_hot_low | ss | 1.08 V | 85 C | wcs | 40 uA | 0.066 | 0.044 | 0.044 |
| ss_bcs_hot | ss | 1.08 V | 85 C | bcs | 40 uA | 0.043 | 0.042 | 0.042 |
| ss_bcs_60 | ss | 1.08 V | -40 C | bcs | 60 uA | 0.041 | 0.041 | 0.040 |
| slow_60 | ss | 1.08 V | -40 C | wcs | 60 uA | 0.047 | 0.043 | 0.043 |
| fast_40 | ff | 1.32 V | 85 C | bcs | 40 uA | 0.027 | 0.027 | 0.027 |

No period was wrong in any of the 30 runs, and each saw 65 or 66 whole periods. The 0.066 at
ss_hot_low comes from the last periods before 7.0 GHz, where the chain nears its limit of
7.11 GHz there.

The crossing row `divider_sweep_low_gain` holds the runs at ss_bcs, ss_bcs_hot, ss_bcs_60,
ss_hot_low and fast_40 with 0.25 and 0.31 V a side to 0.5 cycles. 0.31 V a side is the tank's
swing at code 0 at ss_bcs. Before the second divider was resized, DIVCLK never toggled at ss_bcs,
ss_bcs_hot and ss_hot_low with either swing and at fast_40 with 0.25 V.

The row `test_count_ss_bcs` runs the whole macro in test mode at ss_bcs with IBIAS 40 uA, the
extracted core and the counter in d_cosim (`signoff sim signoff/dev/crossings.toml testmode
--corner ss_bcs,ss_bcs_60 --at code=0,255`).

| Corner | Code | Tank | Count | Expected | count_err | First steady DIVCLK edge |
|---|---|---|---|---|---|---|
| ss_bcs | 0 | 4.909 GHz | 24 | 24.55 | -0.55 | 7.2 ns |
| ss_bcs | 255 | 6.622 GHz | 33 | 33.11 | -0.11 | 6.6 ns |
| ss_bcs_60 | 0 | 4.909 GHz | 25 | 24.55 | +0.45 | 6.6 ns |
| ss_bcs_60 | 255 | 6.622 GHz | 33 | 33.11 | -0.11 | 6.1 ns |

Every DIVCLK period after 10 ns is within 1 % of 16 tank cycles. Before the change each of
these runs at ss_bcs latched 0.

The highest input at which DIVCLK stays right, with the chirp taken on to 8.0 GHz at 0.25 V a
side, is 7.06 GHz at slow_60, 7.11 GHz at ss_hot_low, 7.41 GHz at slow and 7.85 GHz at
ss_bcs_hot, and fast_40 is right over the whole chirp. At slow_60 and ss_hot_low the first CML
divider is the first stage to go wrong. The highest tank frequency in these runs is
6.62 GHz (ss_bcs, code 255), so test mode keeps at least 6 % there.
