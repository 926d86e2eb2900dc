# anavarlc datasheet

anavarlc is an 8-bit digitally controlled LC oscillator for the local oscillator of a 5 GHz radio,
on IHP SG13G2 with sg13_lv devices only. The code D[7:0] sets the frequency from about 4.8 GHz
(code 0) to about 6.5 GHz (code 255), so the band of 5.15 to 5.85 GHz is covered with margin at
every corner. The tank is a differential 1.0 nH coil with a Q of 10 and a tail-less cross-coupled
NMOS pair, fed from a PMOS source at the coil's centre tap. An amplitude loop sets that source's
current so that the differential swing stays near 0.8 V peak. In test mode the oscillator is
divided by 16 and counted against the reference clock, so a tester reads the frequency as a
number on one serial pin (see the production test document).

The tank core (pair, top source, fixed and coupling MIMs, the 8 by 8 varactor array with its
half and quarter cells) is drawn. Every figure below says where it comes from: the extracted
core (Magic's extraction of the drawn core, with every other block on its schematic with
estimated wire loads), the schematic alone, or the Verilog-A model, whose parameters are fitted
to the extracted core in the same run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| D[7:0] | in | frequency code, CMOS levels; 0 is the lowest frequency |
| OUTP, OUTN | out | tank nodes, common mode about 0.7 V; at most 15 fF of load per side |
| TEST_EN | in | 1 runs the divider, buffer and counter; 0 leaves them at leakage |
| IBIAS | in | 50 uA +-20 % sourced into the pin, the divider's bias; the source must not drive the pin above VDD (see below) |
| REFCLK | in | 50 MHz reference |
| RST_N | in | counter reset, asserted asynchronously |
| START | in | rising edge opens one counting window |
| WSEL[3:0] | in | window of 4 x 2^WSEL reference cycles (4 to 1024); 9 to 15 act as 8 |
| SCK | in | shift clock, at most REFCLK/16 |
| SDO | out | latched count, MSB first, moving after each falling SCK edge |
| DONE | out | count ready |
| COUNT[13:0] | out | latched count in parallel |
| DIVCLK | internal | oscillator divided by 16, the counter's clock |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| IBIAS | 40 | 50 | 60 | uA |
| REFCLK | | 50 | | MHz |

IBIAS is a current input with no path to either rail while TEST_EN = 0, because the divider's
bias is then cut. An ideal 50 uA source drives the pin to 1.87, 1.95 and 2.00 V at slow, typical
and fast (schematic runs of the bias block alone), which is over the 1.5 V that its devices are
rated for. The host's source must therefore be compliance-limited to VDD, as the benches model it,
or switched off together with TEST_EN. With IBIAS missing in test mode the count reads 0.

The corners are typical (tt, 1.2 V, 27 C, IBIAS 50 uA), slow (ss, MIM and resistors at their
worst case, 1.08 V, -40 C, IBIAS 40 uA) and fast (ff, best case, 1.32 V, 85 C, IBIAS 60 uA).

## Electrical characteristics

Every figure comes from the sign-off run in the clean-clone CI run of commit da687f5
(`signoff run signoff/anavarlc.toml`, inside `.ci/run`). Steps and codes come from the sweep
bench (per-cell capacitance and the extracted bank wiring, 5 mismatch samples a corner). The
core bench ran twice at each corner, from code 0 and from code 255; the swing columns give the
lower of the two runs at slow and the higher at fast.

| Parameter | Slow | Typical | Fast | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| Frequency at code 0 | 4.820 | 4.857 | 4.892 | at most 5.15 | GHz | extracted core |
| Frequency at code 255 | 6.566 | 6.517 | 6.364 | at least 5.85 | GHz | extracted core |
| Tuning range | | 29.2 | | 30 (stretch) | % | extracted core |
| Largest step, 5 mismatch samples | 14.30 | 13.51 | 11.81 | at most 15 | MHz | sweep, extracted bank wiring |
| Smallest step, 5 mismatch samples | 3.96 | 3.83 | 3.58 | at least 2 | MHz | sweep, extracted bank wiring |
| Start-up to 600 mV differential, worst code | 3.14 | 1.72 | 1.35 | at most 30 | ns | extracted core |
| gm_bias at 90 %, in the core bench | 2.25 | 1.45 | 1.02 | at most 10 | ns | extracted core |
| Amplitude settling after a 0 to 255 or 255 to 0 step | 17.5 | 11.7 | 6.4 | at most 30 | ns | extracted core |
| Differential peak swing, code 0 / 255 | 0.701 / 0.745 | 0.818 / 0.865 | 0.898 / 0.946 | 0.7 to 0.9 (project) | V | extracted core |
| Peak device voltage from power-up | 1.627 | 1.635 | 1.635 | at most 1.5 | V | extracted core |
| Phase noise at 1 MHz from 5.5 GHz, Leeson estimate | | -116.0 | | at most -110 | dBc/Hz | model |
| Phase noise at 1 MHz from 5.5 GHz, every term, estimate | | -105.8 | | at most -110 (project) | dBc/Hz | model, extracted core |
| Model against transistors, codes 0, 128, 255 | | 0.29 | | at most 1.5 | % | model, extracted core |
| Test-mode count error at code 0, 128, 255 | 0.01 to 0.60 | -0.11 to 0.83 | -0.28 to 0.55 | within 1 | counts | whole macro, extracted core |
| Power in test mode, code 0 / 255 | 6.35 / 4.77 | 9.41 / 7.57 | 13.35 / 11.63 | 15 at typical | mW | whole macro, extracted core |
| Test path current with TEST_EN = 0 | | | 0.19 | at most 1 | uA | schematic |
| Divider input capacitance, TEST_EN 1 less 0 | 0.06 | -0.11 | -0.24 | within 1 | fF | schematic |

Two figures miss their limits, and both are listed as open in `signoff/pending`. The largest
device voltage is 1.635 V, reached by the varactors that stay at high capacitance just after a
step from code 0 to code 255 (design note on core stress). The regulated swing rises over 0.9 V
at fast, code 255, and sits at 0.701 V at slow, code 0, just over its floor, because the
amplitude loop's OTA has a gain of only about 15 and the swing follows the gate voltage that
each code and corner needs (design note on the regulated swing). The tuning range, a stretch
goal, is 29.2 % against 30 %.

The phase-noise figures are estimates, because ngspice has no periodic noise analysis. Leeson's
formula takes the noise factor F = 3.20 from .noise of the driven extracted core at its operating
point, the loaded Q of 7.88, and a signal power of 1.29 mW from the transistors' settled swing
(0.843 V) and the tank's loss, at code 137 (5.502 GHz). The sum is
L = 10 log10(2 F kT / P (1 + (f0 / (2 Q df))^2)) with kT = 4.144 zJ, and it gives -96.0, -116.0
and -136.0 dBc/Hz at 100 kHz, 1 MHz and 10 MHz. The bank bias VB, the amplitude loop's
reference and the top source reach the frequency as well, each as an FM term
L = 10 log10(K^2 S / (2 df^2)) with K from runs of the extracted core with VG and VB held and S
from .noise (design note on phase noise). At 1 MHz they are -111.9 dBc/Hz for VB, -107.7 for the
loop and at most -124.3 for the top source, and the total is -105.8 dBc/Hz, which misses the
project's -110. The pair's flicker noise is in none of them. Supply noise reaches the frequency
at -123 MHz/V with the loop closed, so 9.2 nV/sqrt(Hz) at 1 MHz on VDD keeps its term at
-122 dBc/Hz.

## Model

`model/anavarlc_dco.va` is a van der Pol element between P and N, i = c dv/dt + g v - g1 v +
g3 v^3, used with the macro's own coil subcircuit. The model bench fits its parameters at the
corner it runs, from the extracted core and the amplitude loop at each code's operating point.

| Code | c (fF) | g (mS) | g1 (mS) | g3 (mA/V^3) | Model (GHz) | Transistors (GHz) | Model swing (V) | Free-running swing (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 1065.3 | 0.716 | 6.38 | 3.69 | 4.844 | 4.857 | 0.845 | 0.819 |
| 128 | 844.6 | 0.749 | 5.72 | 3.04 | 5.446 | 5.462 | 0.949 | 0.932 |
| 255 | 594.8 | 0.843 | 4.80 | 2.76 | 6.499 | 6.518 | 0.957 | 0.920 |

The figures are at typical, from the model bench of the same run. The model reads 0.28 to
0.29 % low in frequency. The last column is the transistors' swing in the model bench's own
free-running runs (14 ns at code 128, then 8 ns at codes 0 and 255), which had not settled. The
settled swings are those of the core bench in the table above.

## Test mode

With TEST_EN at 1 two CML master-slave dividers, a CML-to-CMOS converter and two TSPC stages divide
the tank by 16 and drive DIVCLK. A rising START is synchronised to REFCLK and opens a window of
4 x 2^WSEL reference cycles three REFCLK edges later. The window reaches the DIVCLK counter
through a two-flop synchroniser, so both window edges see the same delay and the count equals
f x window / 16 within one count. DONE rises one REFCLK cycle after the window closes, whether
DIVCLK runs or not, and COUNT is latched then. The count has settled by then for DIVCLK above
109 MHz, and a dead oscillator reads 0. A START seen on the first REFCLK edge after DONE opens
its window one edge later than usual, while the count is cleared. SDO shows the
MSB when DONE rises and moves to the next bit within three REFCLK cycles of each falling SCK
edge, so the tester samples on the rising edge. The frequency is 16 x COUNT / window, and one
count is 0.78125 MHz at WSEL 8.

| Timing | Value |
|---|---|
| START to window open | 3 REFCLK edges |
| Window | 4 x 2^WSEL REFCLK cycles (80 ns to 20.48 us) |
| Window close to DONE | 1 REFCLK cycle |
| DIVCLK for a settled count at DONE | above 109 MHz, or stopped |
| SCK | at most REFCLK/16, SDO sampled on the rising edge |

The test path divides by 16 from 4.4 to 7.0 GHz with 0.25 V a side or more. The chirped
test-path bench shows it at the three corners with 5 mismatch samples and at the crossings of
slow transistors with fast passives at -40 and 85 C, slow transistors at 85 C and 1.08 V, and
fast transistors with 40 uA (design note on the test path at the crossings). The fixed-frequency
bench gives ratio 16 at 4.4, 5.5 and 7.0 GHz with IBIAS 40, 50 and 60 uA at each corner. All of
these are schematic runs. At slow with 60 uA the chain stays right up to 7.06 GHz.

Switching TEST_EN moves the tank frequency by at most 1.70 MHz (core bench, fast corner, code
255 after the step from code 0, extracted core), which is less than one code step there. The divider's input capacitance differs by at most
0.25 fF between the two modes.

The counter is synthesised and routed with the kit's stock OpenROAD flow on the sg13g2 cells
(364 cells, 6040 um2). With a 5 % derate its worst setup slack is 0.255 ns at the slow library and
1.338 ns at the fast one, and its worst hold slack 0.386 ns and 0.134 ns, with DIVCLK
constrained at 2.2 ns and no routing violation.

## Curves

Each plot is drawn by `doc/plots.py` from the run folders of the clean-clone CI run of commit
935d528, whose core, sweep and model figures equal those above.

![Frequency against code](img/frequency_code.png)

![Step size against code](img/step_code.png)

Both plots come from the sweep bench, which builds every code's tank from each cell's
capacitance and the extracted bank wiring. Its band reads about 1 % low at code 0 and 1.5 to
2.0 % high at code 255 against the core bench (design review L5), so the frequencies in the table
above are the core bench's. The steps grow with the frequency, because the frequency moves as
C^-1/2 and the bank's capacitance steps are equal.

![Start-up at typical](img/core_startup.png)

![Amplitude loop](img/core_envelope.png)

The envelope shows power-up at code 0, a step to code 255 50 ns after the ramp and TEST_EN
raised 61 ns later, at the three corners.

![Phase-noise estimate](img/phase_noise.png)

![Core layout](img/core_layout.png)

The core layout is 449.7 x 189.5 um, drawn by `layout/core.tcl`.
