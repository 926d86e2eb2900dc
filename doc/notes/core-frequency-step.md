# Frequency figures read low at a 5 ps step

The core bench ran gear with a 5 ps maximum step, and its coverage figures came out 0.7 to 1.0 %
below their converged values. With gear, an oscillator's simulated frequency falls with the time
step. An ideal 1 nH tank with 1.2 pF across it (4.5944 GHz exactly) gives these readings in
ngspice with reltol 1e-4, frequency over 30 cycles from 20 ns on:

| Time step | Frequency (GHz) | Error | Time points in 8 ns |
|---|---|---|---|
| 5 ps maximum step | 4.5636 | -0.67 % | 1,600 |
| 1 ps maximum step | 4.5931 | -0.03 % | 8,000 |
| PWL corner every 1 ps | 4.5943 | -0.002 % | 35,600 |
| PWL corner every 4 ps | 4.5930 | -0.03 % | 8,900 |
| PWL corner every 5 ps | 4.5923 | -0.05 % | 7,200 |

A pulse source with the same corners forced nothing, and its pulse count was ignored.

## Fix

The run keeps its 5 ps maximum step, and a bench-side PWL source with a corner every 4 ps over
each 3 ns frequency window forces the short steps only there. ngspice cuts the step after every
corner, so the average step inside the window is about 1 ps. The PWL is built in the control
block and loaded with `alter @Vfine1[pwl] = vector`, so the deck stays short. The post takes the
coverage frequencies from these windows (at least 10 cycles). The mode pull is a difference at
one frequency, where the step's error cancels, so it uses two plain windows.

The first version put a corner every 1 ps in three windows. Every corner cost about four time
points, so a core run took more than 25 minutes under load and timed out. Corners every 4 ps in
two windows add about 5,400 points to the 25,000 of a run.

## Check

`make converge` runs `benches/converge.sp` at typical for codes 0 and 255: the whole macro from
power-up at a fixed code, with a plain 5 ps window from 41 to 45 ns, a window with corners every
4 ps (as in the core bench) from 46 to 50 ns, and a reference window with corners every 1 ps from
51 to 55 ns. It prints the first two against the reference.

`make converge` at typical, schematic, with the PMOS-input OTA and the set point of the
set point note:

| Code | 5 ps step (GHz) | 4 ps corners (GHz) | 1 ps corners (GHz) | 5 ps error | 4 ps error |
|---|---|---|---|---|---|
| 0 | 4.70255 | 4.73528 | 4.73738 | -0.74 % | -0.044 % |
| 255 | 6.32141 | 6.38428 | 6.38757 | -1.04 % | -0.052 % |

So the core bench's frequency figures are within 0.06 % of the reference, inside the 0.2 % that
the model's agreement needs. Each run took about 17 minutes under a load of eight.
