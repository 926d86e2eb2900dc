# Counter testbench

`rtl/counter_tb.sv` checks the counter in Icarus around a behavioural DIVCLK (a clock whose
period the testbench sets, or stops). `python3 -m meas.counter_bench` builds it into
`build/counter/` and prints `failures` and `reset_unknowns`.

| Check | How |
|---|---|
| reset | every output bit known (not x or z) during and after RST_N, and DONE, COUNT and SDO at 0 |
| count | two windows at 5.5 and 4.7 GHz (divided by 16), count within 1 of f x window / 16 |
| window | exactly 4 x 2^min(WSEL, 8) REFCLK cycles, for every WSEL from 0 to 15 |
| DONE | exactly 1 REFCLK cycle after the window closes |
| latch at 275 MHz | DIVCLK started at 16 phases against REFCLK, WSEL 0 and 1: the count's last change at most two DIVCLK periods after the window closes, and COUNT equal to the settled count |
| dead DIVCLK | DONE rises on time and COUNT reads 0 after a non-zero count |
| START in a window | ignored, window and count unchanged |
| START after DONE | a START seen on the first cycle after DONE opens its window one cycle later, one seen on the second opens it at once, and both count from zero |
| saturation | 1 GHz for 1024 cycles reads 16383 |
| shift-out | SCK = REFCLK/16, SDO holds the MSB at DONE, each bit within 3 REFCLK cycles of the falling SCK, word sampled on rising SCK equals COUNT |
| reset in a window | RST_N clears DONE, COUNT, SDO and the DIVCLK-side count |
| hang | the testbench fails itself after 400 us of simulated time (a whole pass takes about 230 us) |

The planted fault of a window one reference cycle long fails the window check (72 failures with the sequence of DONE one cycle after the window).

## Clock resolution

The first runs failed at WSEL 10 and 13 with counts 3 above f x window / 16. The behavioural
clock toggled on a 1 ps grid, so its half period was rounded and over 20 us the error reached
three counts. The testbench now runs at 1 fs precision.
