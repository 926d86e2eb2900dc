# Production test

In test mode anavarlc divides its oscillator by 16 and counts the result (DIVCLK) over a window
of reference cycles. The tester steps D[7:0] through all 256 codes, reads one count at each,
turns the counts into frequencies and checks that the codes cover 5.15 to 5.85 GHz with every
step between 2 and 15 MHz. The arithmetic is in `meas/tester.py`, which the test program can
call or copy, and `python3 -m meas.tester FILE --wsel 8` checks a file of `code count` lines.

## Set-up

| Pin | Tester setting |
|---|---|
| VDD | 1.2 V (the part is specified from 1.08 to 1.32 V) |
| IBIAS | 50 uA sourced into the pin (40 to 60 uA allowed), compliance-limited to VDD, or switched off whenever TEST_EN is low |
| TEST_EN | 1 for the whole test |
| REFCLK | 50 MHz, free-running |
| WSEL[3:0] | 8 (1000), static |
| RST_N | low at power-up, then high |
| START | low between readings |
| SCK | low unless the count is shifted out |
| D[7:0] | the code under test |

IBIAS needs the compliance limit because the pin has no path to either rail once the divider's
bias is cut, and an unlimited 50 uA source then drives it to 1.87 to 2.00 V (datasheet,
Operating conditions), above what its devices are rated for. A missing IBIAS stops the divider,
and every count then reads 0.

The frequency is measured with TEST_EN high. Switching test mode moves the tank by at most
1.45 MHz (datasheet, Test mode), which is less than one code step there, so a frequency read here
is within that of the same code in normal operation.

## Sequence

1. Power up with TEST_EN low and RST_N low, then raise TEST_EN and turn IBIAS on.
2. Release RST_N on a falling REFCLK edge. RST_N is asserted asynchronously and its release is
   not synchronised inside the counter, so it must stay clear of the rising edge. DONE and COUNT
   now read 0, which is a cheap check of the reset.
3. Wait 1 us. The oscillator reaches its swing within 30 ns (3.46 ns worst in the sign-off run in
   the CI run of commit de97ccf, extracted core), and in the testmode bench DIVCLK ran steadily 3.0 to 10.6 ns
   after a supply ramp with TEST_EN rising alongside (schematic, design note on the testmode
   bench).
4. For each code:
   - Set D[7:0] and wait 100 ns. After the largest step (code 0 to 255) the swing is back within
     5 % in at most 30 ns (14.9 ns worst in the same run), and a one-code step disturbs it far
     less. The counter adds two more REFCLK cycles before its window opens.
   - Raise START for at least two REFCLK cycles and drop it before DONE. START is synchronised to
     REFCLK, the window opens on the third REFCLK edge after START rises and lasts
     4 x 2^WSEL cycles, and DONE rises one cycle after the window closes. At WSEL 8 DONE comes
     at most 1028 REFCLK cycles (20.56 us) after START. A new START also clears DONE. A START
     seen on the first REFCLK edge after DONE opens its window one cycle later than usual,
     because the counter clears its count on that edge.
   - Read COUNT[13:0] once DONE is high, or shift the count out on SDO (below). D[7:0] must
     not change between START and DONE.
5. Check the 256 readings as described under Pass limits.

DONE rises on time even when DIVCLK is dead, so a part that does not oscillate reads 0 and never
hangs the tester. COUNT holds its value until the next DONE.

COUNT is latched on the edge that raises DONE, one REFCLK cycle after the window closes, so the
count must have settled by then. Its last edge comes at most two DIVCLK periods after the window
closes, and at the slow library the routed counter adds 1.78 ns of clock-to-Q, setup, insertion
and uncertainty to that (0.781 + 2 T + 0.999 <= 20.074 ns). The latch is therefore safe for
DIVCLK above 109 MHz (T <= 9.147 ns), and DIVCLK is at least 275 MHz (4.4 GHz / 16) in a working
part. The arithmetic is in the design note on the counter sequence.

## Reading SDO

The latched count is on SDO MSB first. When DONE rises SDO already shows COUNT[13]. The tester
then gives 14 SCK pulses, each at least 8 REFCLK cycles high and 8 low (SCK at most REFCLK/16,
so 320 ns a bit), and samples SDO on every rising edge. The counter moves SDO to the next bit
within 3 REFCLK cycles of each falling SCK edge, so the bit is stable for over 100 ns before the
next rising edge. SCK must already be low when DONE rises, because a falling edge before the
first sample would lose the MSB. After 14 bits SDO reads 0. The shift-out takes 4.48 us.

For example a count of 6099 arrives as 01011111010011 (bit 13 first).

## Window and resolution

One count is one DIVCLK cycle, or 16 tank cycles, over the window, so

    f = 16 x COUNT / window = COUNT x 4 x f_REF / 2^WSEL

and at WSEL 8 with REFCLK at 50 MHz one count is 0.78125 MHz. WSEL 9 to 15 give the same window
as 8. The frequency scales with the tester's REFCLK, so a REFCLK 100 ppm fast reads 5.5 GHz
0.55 MHz low, which moves the coverage figures but hardly the steps.

Every reading is within one count of f x window / 16, because both window edges reach the
DIVCLK counter through the same synchroniser. On transistors the test_count and main rows show
this with the 4-cycle window at codes 0, 128 and 255, and the counter's own testbench checks
the window length for every WSEL and the count at two frequencies. A step is the difference of
two readings, so it can be off by two counts.

| WSEL | Window | One count | COUNT at 5.5 GHz | Guarded step limits | START to DONE | 256 codes, COUNT |
|---|---|---|---|---|---|---|
| 0 | 0.08 us | 200 MHz | 27.5 | none | 0.16 us | 0.07 ms |
| 4 | 1.28 us | 12.5 MHz | 440 | none | 1.36 us | 0.37 ms |
| 6 | 5.12 us | 3.125 MHz | 1760 | 8.25 to 8.75 MHz | 5.20 us | 1.36 ms |
| 7 | 10.24 us | 1.5625 MHz | 3520 | 5.125 to 11.875 MHz | 10.32 us | 2.67 ms |
| 8 | 20.48 us | 0.78125 MHz | 7040 | 3.5625 to 13.4375 MHz | 20.56 us | 5.29 ms |

The sweep time includes the 100 ns wait after each code step. Only WSEL 7 and 8 leave a usable
band for the steps once the quantisation is guarded, and the design's steps (3.40 to 13.06 MHz,
below) fit only WSEL 8, so we test at WSEL 8. The count saturates at 16383, which at WSEL 8 is
12.8 GHz and cannot happen in a working part. `tester.recommended_wsel(resolution)` gives the
shortest window for a wanted resolution.

A count of 0 means that DIVCLK did not run (TEST_EN, IBIAS or a dead oscillator) and a count of
16383 that the counter saturated. `meas/tester.py` treats both as errors rather than as
frequencies, and so it does a code that is missing or read twice.

## Pass limits

The steps are taken in code order, whatever order the readings come in, so a code that lowers
the frequency shows up as a negative step. Each reading may be one count off, and each step
two, so the limits on the readings are tightened by that much.

| Check | Specification | Guard | Limit on the readings at WSEL 8 |
|---|---|---|---|
| Lowest frequency | at most 5.15 GHz | 1 count | at most 5.149219 GHz (COUNT 6591) |
| Highest frequency | at least 5.85 GHz | 1 count | at least 5.850781 GHz (COUNT 7489) |
| Every step, in code order | 2 to 15 MHz, monotonic | 2 counts | 3.5625 to 13.4375 MHz (5 to 17 counts) |

`tester.check_sweep` sorts every result into one of three classes. A reading outside the
specification's own limits fails the part. One inside those limits but outside the guarded ones
is marginal and fails unless it is retested. A part passes when nothing failed and nothing is
marginal.

### Marginal steps

The guard does not fit in the design's margin at the bottom of the range, and only just at the
top. The smallest steps of the design are 3.40 to 3.84 MHz, at the lowest codes, and the largest
10.76 to 13.06 MHz, at the highest (sweep bench, extracted bank wiring, 5 mismatch samples at
each corner, sign-off run in the CI run of commit de97ccf). A 3.64 MHz step is 4.66 counts, so a
single pair of readings gives 3, 4, 5 or 6 counts, and 3 or 4 is marginal. With DIVCLK's phase
at START spread evenly, that happens in about 38 % of the readings of such a step. Steps grow
with f^3, so every step under 4.69 MHz (6 counts) near the bottom of the range and every step
over 11.72 MHz (15 counts) near the top can read marginal, and a good part should be expected to
show some marginal steps in a single sweep.

We therefore retest each marginal step. Both of its codes are read 13 times at WSEL 8. The first
START of a code follows its 100 ns at once, and each later START comes 3, 3, 3, 5, 3, 3, 4, 3,
3, 3, 5 and 4 half windows after the one before, a half window being 512 REFCLK cycles.
`tester.retest_waits()` gives the wait before each START, which is that spacing less the 1028
REFCLK cycles a reading takes from its START (0, then 508, 1020 or 1532 cycles).
`tester.retest_step` judges the step between the two means with a guard of half a count a code,
or one count a step. The step limits then become 2.78 to 14.22 MHz at WSEL 8. A step that is
still marginal after the retest fails the part.

The spacing is what keeps the mean close. DIVCLK runs f x window / 16 cycles in a window, so a
START n half windows after the first finds it n x (f x window / 32) cycles further on, and only
the fraction of that counts. At 4.765 GHz f x window / 16 is 6099.2, and a START 3 half windows
later comes 9148.8 DIVCLK cycles on, 0.8 of a cycle further in phase. The phases of all 13
readings, and with them the error of the mean, are therefore set by the phase at the first START
and by f x window / 16 modulo 2, which repeats every 1.5625 MHz across the band. The spacings
were chosen so that for every value of f x window / 16 modulo 2 no arc of DIVCLK's cycle holds
many more or fewer of the 13 phases than its share. This needs every START to be exact to the
REFCLK cycle, because one cycle more or less moves DIVCLK's phase by a fraction that depends on
f alone. The tester must therefore time START from REFCLK.

A code within 1.5625 MHz of 4.8, 5.6 or 6.4 GHz (16 x REFCLK times 6, 7 or 8), where DIVCLK
slips fewer than two cycles a window against REFCLK, keeps the full guard of one count in the
retest. The tests in `tests/test_tester.py` feed the retest with ideal counts from
`tester.ideal_retest_counts` (the DIVCLK phase at each START from the waits and the 1028 cycles
of each reading) at 4.765, 4.8 and 5.3 GHz, 40 trials a case. Steps of 3.40 and 13.06 MHz always
passed, steps of 1.9 and 15.2 MHz never did, and every step read within 0.4 MHz of its size.

Those trials start the retest at random phases, but a fixed list of waits can leave the phases
bunched at some frequencies, so the worst starting phase matters more than the typical one.
`meas/retest_scan.py` takes the same ideal counts every 10 kHz from 4.7 to 6.5 GHz, each at 32
phases of DIVCLK when the retest begins, and pairs every frequency with each one 2 to 15 MHz
above it, each code at its own worst phase. The step error is the step read less the true step,
and the step margin is the pair's guard less that error. The scan also gives the least margin of
the design's good steps against the retest's step limits, for steps of 3.40 to 3.84 MHz with
both codes between 4.72 and 4.83 GHz (the bottom band) and of 10.76 to 13.06 MHz with both
between 6.33 and 6.50 GHz (the top band), both with and without the pairs in which a code can
read near lock. Its phases are 1/96, 4/96 and so on to 94/96 of a cycle. At whole-hertz
frequencies all the other phases in the model are fractions over powers of 2 and 5, so this
offset keeps DIVCLK edges off the window edges. On such a tie the count would come from
floating-point rounding, and with STARTs whole half windows apart several readings can share one
phase.

Six wait lists were scanned, the earlier random list and five candidates for its place. Every
figure in the table was printed by `python3 -m meas.retest_scan --waits LIST` at commit 30e6818,
or by the same command without `--waits` for the list kept, once on the default grid and once
with `--freq-step 1e3` (1800001 frequencies). The good-step margins are the bottom band's on the
1 kHz grid. The retest time is 100 ns and the readings of each code, twice.

| Waits | Readings | Worst code error, 10 / 1 kHz (counts) | Worst step error, 10 / 1 kHz (counts) | Least good-step margin, off lock / with near lock (counts) | Retest time a step (ms) |
|---|---|---|---|---|---|
| Earlier list, random from 0 to 1023 (seed 1) | 16 | 0.618 / 0.625 | 1.105 / 1.142 | -0.185 / -0.435 | 1.024 |
| Random from 0 to 1023 (seed 1) | 32 | 0.446 / 0.447 | 0.784 / 0.841 | +0.128 / -0.310 | 1.964 |
| Earlier list after a search | 16 | 0.518 / 0.565 | 1.029 / 1.102 | -0.123 / -0.498 | 1.041 |
| Whole windows apart: 2 2 2 2 3 3 2 2 3 3 | 11 | 0.351 / 0.352 | 0.703 / 0.704 | +0.167 / -0.333 | 1.024 |
| Half windows apart: 3 3 3 4 3 5 3 4 3 5 3 | 12 | 0.393 / 0.393 | 0.783 / 0.786 | +0.273 / -0.227 | 0.840 |
| Half windows apart: 3 3 3 5 3 3 4 3 3 3 5 4 (kept) | 13 | 0.377 / 0.378 | 0.754 / 0.756 | +0.209 / -0.291 | 0.902 |

The 32 random waits are `random.Random(1).sample(range(1024), 32)`, whose first 16 are the
earlier list. The searched list (0, 909, 898, 518, 1014, 660, 967, 896, 468, 192, 999, 202, 443,
354, 51, 991) came from 3000 trials on the earlier list, each putting a random wait from 0 to
1023 in one place (seed 1) and kept when the worst mean error over a grid of DIVCLK-to-REFCLK
ratios did not grow. Its first wait was then set to 0, which only moves the starting phase. The
three spaced lists are the best of exhaustive searches over spacings of 2 and 3 windows for 11
readings, and of 3, 4 and 5 half windows for 12 readings (up to 23557 REFCLK cycles a code) and
for 13 readings (up to 22533). That search took each code's worst mean error over the starting
phase exactly, on a grid of f x window / 16 modulo 2 every 0.002 count or finer, and ranked the
whole-window lists on the worst mean error and the half-window lists on the smaller of the step
margin and the bottom band's margin off lock. It is not in the repository, and only the scan's
figures are given here. The top band's least margin was +0.13 count or more for every list.

We keep the 13-reading list. Its worst step error is 0.76 count on both grids, a quarter of a
count inside the guard, and every good step off lock passes at every phase with 0.21 count (0.16
MHz) to spare, while the retest takes 0.90 ms a step, 0.12 ms less than before. Random waits
need 32 readings and twice the time just to bring the worst step under the guard (0.84 count on
the 1 kHz grid), and the search over lists of 16 did not bring it under at all. The 12-reading
list is 0.06 ms faster and has more good-step margin, but its mean averages fewer readings. With
it in `meas/tester.py` at commit 30e6818 (not committed), `test_retest_clears_good_steps_only`
in `tests/test_tester.py` failed at 4.765 GHz, where a 15.2 MHz step read 14.78 MHz, more than
0.4 MHz off. The kept list holds every one of those trials within 0.4 MHz.

The scan of the kept list is given below, from the same commit. The default grid took 3.1 s of
CPU, the 1 kHz grid 35.9 s and `--phases 256` 24.4 s. The test in `tests/test_tester.py` runs the
default grid.

| Grid | Worst mean error of a code (counts) | Worst step error (counts) | Worst step (GHz) | Least step margin (counts) |
|---|---|---|---|---|
| 10 kHz, 32 phases | 0.377 at 6.409910 | 0.754 | 6.396340 to 6.409910 | +0.246 |
| 1 kHz, 32 phases | 0.378 at 4.707277 | 0.756 | 4.723973 to 4.732277 | +0.245 |
| 10 kHz, 256 phases | 0.377 at 6.403660 | 0.754 | 6.390090 to 6.403660 | +0.246 |

No frequency has a code mean more than half a count off at any phase, so the guard of a step
holds with about a quarter of a count to spare. Near lock it does not hold for the smallest good
steps. The bottom band's least margin, -0.29 count, is a 3.40 MHz step from 4.798880 to 4.802280
GHz, whose lower code is within 1.5625 MHz of 4.8 GHz. Its full guard raises the lower step
limit to 3.17 MHz, and a step there needs about 0.23 MHz more to pass at every phase. With the
spacing above a code near lock is no worse than any other, so it is the full guard that costs
this margin. The sweep bench puts code 0 of the fast corner, where the 3.40 MHz steps are, at
4.808 GHz, above that range, while the typical and slow corners, whose steps are 3.64 MHz or
more, reach 4.8 GHz 35 and 73 MHz above their code 0. `tests/test_tester.py` keeps the near-lock
case as an expected failure.

The retest has also been run on the counter RTL. `rtl/retest_tb.sv` holds `rtl/counter.sv` in
Icarus with an ideal 50 MHz REFCLK and a behavioural DIVCLK at f/16 of each code, and goes
through the sequence above. It releases RST_N on a falling REFCLK edge after TEST_EN has risen,
waits 1 us, and for each code waits 100 ns and takes the 13 readings, each after its wait, with
START high for three REFCLK cycles. A START therefore comes 1028 REFCLK cycles plus its wait
after the one before, as in the ideal counts, and `meas/retest_rtl.py` fails the run when the
testbench's START cycles say otherwise. DIVCLK's first edge comes half a period after
TEST_EN rises, and in one case every DIVCLK period has a Gaussian spread of 1 ps rms (seed 3).
`meas/retest_rtl.py` builds and runs the testbench in `build/retest` and judges the 26 counts
with `tester.retest_step`. The figures below were printed by
`python3 -m pytest -q -s tests/test_retest_rtl.py -k retest_on_counter` at commit e771ee5
(Icarus 13.0), which took 6.5 s of CPU. The mean error is the mean less f x window / 16.

| Case | Codes (GHz) | Step (MHz) | Means | Mean error (counts) | Step read (MHz) | Step limits (MHz) | Verdict |
|---|---|---|---|---|---|---|---|
| Smallest step at the bottom | 4.765000, 4.768400 | 3.40 | 6099.2308, 6103.4615 | +0.0308, -0.0905 | 3.3053 | 2.78 to 14.22 | pass |
| Largest step at the bottom, 1 ps jitter | 4.765000, 4.768840 | 3.84 | 6099.3077, 6104.0000 | +0.1077, -0.1152 | 3.6659 | 2.78 to 14.22 | pass |
| Largest step at the top | 6.455940, 6.469000 | 13.06 | 8263.6154, 8280.2308 | +0.0122, -0.0892 | 12.9808 | 2.78 to 14.22 | pass |
| Step too small | 4.765000, 4.766900 | 1.90 | 6099.2308, 6101.7692 | +0.0308, +0.1372 | 1.9832 | 2.78 to 14.22 | fail |
| Step too large | 6.453800, 6.469000 | 15.20 | 8260.9231, 8280.4615 | +0.0591, +0.1415 | 15.2644 | 2.78 to 14.22 | fail |
| Near lock | 4.799500, 4.802900 | 3.40 | 6143.3077, 6147.5385 | -0.0523, -0.1735 | 3.3053 | 3.17 to 13.83 | pass |

The good steps passed and the bad ones failed the part. Every one of the 156 readings was within
one count of f x window / 16, and the largest mean error was 0.17 count, in the near-lock case at
4.8029 GHz. The readings of each second code start one REFCLK cycle sooner than at commit 30e6818,
because DONE now comes one cycle after the window instead of two, so DIVCLK's phase at those STARTs
moved and the second code's means changed (the 1.9 MHz step, marginal before at 2.1034 MHz, now
reads 1.9832 MHz and fails outright). In the near-lock case the full guard raised the lower step
limit to 3.17 MHz, and the 3.40 MHz step read 3.3053 MHz, so it passed by 0.13 MHz.

The analog divider and the tank are still left out of the retest, and so are REFCLK noise and a
tester whose START is not tied to a REFCLK edge (the testbench raises it on a falling edge).

A retest takes 0.45 ms a code (100 ns, then 22532 REFCLK cycles for the 13 readings), so 0.90 ms
a step.

## Test time

At WSEL 8 a sweep of the 256 codes takes 5.29 ms with COUNT read in parallel and 6.44 ms with
the count shifted out on SDO after each window, plus about 1 us of set-up and 0.90 ms for
each marginal step that is retested. The counter reloads its shift register only at the next DONE,
so the shift-out of one code could overlap the next window and save 1.15 ms. No testbench has
run that overlap, so the sequence above keeps them apart.

## Worked example

Take a part at the typical corner whose code 0 runs at 4.765 GHz (the sweep bench's figure for
the extracted core). At WSEL 8 its count is 4.765 GHz x 20.48 us / 16 = 6099.2, so COUNT reads
6099 or 6100. Suppose it reads 6099, or 4.764844 GHz, which is under 5.149219 GHz, so the low
end of the band is covered. If code 1 then reads 6104, the step is 5 counts (3.906 MHz), inside
the guarded 3.5625 to 13.4375 MHz. If it reads 6103, the step is 4 counts (3.125 MHz), which is
inside 2 to 15 MHz but marginal. The tester then reads codes 0 and 1 thirteen times each, with
the STARTs spaced as above. Suppose the means are 6099.23 and 6103.92 (3 and 12 of the 13
readings on the upper count), a step of 4.69 counts or 3.67 MHz.
Neither code is within 1.5625 MHz of 4.8 GHz, so the retest limits are 2.78 to 14.22 MHz and
the step passes. At the top, code 255 at 6.469 GHz reads 8280 (6.46875 GHz), over the guarded
5.850781 GHz.

## Demonstration on the model

`make tester-demo` runs the procedure once on the Verilog-A van der Pol model of the tank. Each
of five codes is one ngspice run in which the model, with the project's coil subcircuit, starts
from the 1 mV kick. The tank voltage is turned into a digital signal by an XSPICE `adc_bridge`
and divided by 16 by an XSPICE `d_fdiv`. Ideal parts are acceptable there because this shows the
tester procedure on the model and not the macro's own test path, which the testmode bench covers
on transistors. The counter is `rtl/counter.sv` in d_cosim (Icarus), with REFCLK at 50 MHz and the tester's pins through 50 ohm and `adc_bridge`s. The
window is WSEL 4 (1.28 us, 12.5 MHz a count), short enough that a run takes about half a minute. COUNT is
read 0.5 ns after DONE, and at code 128 the count is also shifted out on SDO with SCK at
REFCLK/16. `meas/tester.py` converts the counts. The model's own frequency comes from the zero
crossings of its tank voltage over the same window.

The first run took the model's parameters from `tests/cases/tester_demo_params.json`. Its tank capacitance puts codes 0, 128 and 255 at the sweep bench's
frequencies for the extracted core at typical (4.765, 5.371 and 6.469 GHz) and interpolates
codes 64 and 192. Its loss and pair conductances are not fitted, they only give a swing of 0.73
to 0.87 V. `make tester-demo PARAMS=FILE` runs it with a `model_params.json` instead.

Every figure below comes from the model, in the run of `make tester-demo` at commit 0db63a4
(ngspice 45, 2 ps maximum step, gear), folder `build/tester_demo`. The same command at commit e771ee5, with
DONE one REFCLK cycle after the window, gave the same figures to every printed digit.

| Code | COUNT | Model (GHz) | Read (GHz) | Read less model (MHz) | Count error |
|---|---|---|---|---|---|
| 0 | 380 | 4.754532 | 4.750000 | -4.532 | -0.363 |
| 64 | 402 | 5.027947 | 5.025000 | -2.947 | -0.235 |
| 128 | 428 | 5.353361 | 5.350000 | -3.361 | -0.269 |
| 192 | 466 | 5.824248 | 5.825000 | 0.752 | 0.060 |
| 255 | 515 | 6.432788 | 6.437500 | 4.712 | 0.376 |

The count error is COUNT less the model's frequency times the window over 16. Every reading lies
within one count (12.5 MHz) of the model's frequency, and SDO at code 128 gave
00000110101100, which is 428 as on COUNT. The model's frequencies sit 0.2 to 0.6 % under those
its parameters were set for. We expect that to be the 2 ps time step and the van der Pol tank's
harmonics, but no run separated the two. The count and the zero crossings come from the same waveform, so that does not enter the
comparison. The five runs took 157 s of wall time two at a time and 240 s of CPU, of which the
run with the shift-out took 127 s.

The procedure was then run once more on the model bench's own fits at typical, from the sign-off
run inside the CI run of commit de97ccf (`make tester-demo PARAMS=.../spec/model/tt/model_params.json`,
folder `build/tester_demo`). These are codes 0, 128, 149 (the code nearest 5.5 GHz) and 255,
with SDO read at code 149. Every figure comes from the model.

| Code | COUNT | Model (GHz) | Read (GHz) | Read less model (MHz) | Count error |
|---|---|---|---|---|---|
| 0 | 384 | 4.795904 | 4.800000 | 4.096 | 0.328 |
| 128 | 429 | 5.368433 | 5.362500 | -5.933 | -0.475 |
| 149 | 439 | 5.492322 | 5.487500 | -4.822 | -0.386 |
| 255 | 508 | 6.348231 | 6.350000 | 1.769 | 0.142 |

Every reading again lies within one count of the model's frequency, and SDO gave
00000110110111, which is 439 as on COUNT. The four runs took 257 s of wall time two at a time.
