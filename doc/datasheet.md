# anavarlc datasheet

anavarlc is an 8-bit digitally controlled LC oscillator for the local oscillator of a 5 GHz radio,
on IHP SG13G2 with sg13_lv devices only. The code D[7:0] sets the frequency from about 4.7 GHz
(code 0) to about 6.3 GHz (code 255), so the band of 5.15 to 5.85 GHz is covered with margin at
every corner. The tank is a differential 1.0 nH coil with a Q of 10 and a tail-less cross-coupled
NMOS pair, fed from a PMOS source at the coil's centre tap. An amplitude loop sets that source's
current so that the differential swing stays near 0.8 V peak. In test mode the oscillator is
divided by 16 and counted against the reference clock, so a tester reads the frequency as a
number on one serial pin.

Every figure on this page comes from the schematic (every block on transistors, wire loads
estimated with the kit's `cparasitic`), from one `signoff run signoff/anavarlc.toml`, unless it
says otherwise. No layout has been drawn yet, and no figure comes from an extracted netlist or a
model.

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

The corners that sign-off runs are typical (tt, 1.2 V, 27 C), slow (ss, MIM and resistors at
their worst case, 1.08 V, -40 C) and fast (ff, best case, 1.32 V, 85 C).

## Performance

The figures come from the sign-off run of commit 1ca4b45 (`signoff run signoff/anavarlc.toml`).
The frequency, start-up, settling, swing and stress rows simulate the drawn core through its
extraction with every other block on the schematic, and the test-mode rows hold the whole macro
with the extracted core. The test-path rows are on the schematic.

| Parameter | Slow | Typical | Fast | Limit | Unit |
|---|---|---|---|---|---|
| Frequency at code 0 | 4.776 | 4.814 | 4.850 | at most 5.15 | GHz |
| Frequency at code 255 | 6.415 | 6.374 | 6.236 | at least 5.85 | GHz |
| Tuning range | | 27.9 | | 30 (stretch) | % |
| Largest step, 5 mismatch samples | 13.06 | 12.37 | 10.84 | at most 15 | MHz |
| Smallest step, 5 mismatch samples | 3.77 | 3.64 | 3.40 | at least 2 | MHz |
| Start-up to 600 mV differential, worst code | 3.46 | 1.78 | 1.47 | at most 30 | ns |
| gm_bias at 90 %, in the core bench | 2.25 | 1.45 | 1.03 | at most 10 | ns |
| Amplitude settling after a 0 to 255 or 255 to 0 step | 14.9 | 8.4 | 6.7 | at most 30 | ns |
| Differential peak swing, code 0 / 255 | 0.698 / 0.743 | 0.816 / 0.862 | 0.896 / 0.943 | 0.7 to 0.9 (project) | V |
| Peak device voltage from power-up | 1.62 | 1.63 | 1.61 | at most 1.5 | V |
| Test-mode count error at code 0, 128, 255 | 0.29 to 0.37 | -0.71 to 0.52 | -0.08 to 0.36 | within 1 | counts |
| Power in test mode, code 0 / 255 | 6.29 / 4.72 | 9.29 / 7.48 | 13.19 / 11.48 | 15 at typical | mW |
| Test path current with TEST_EN = 0 | | | 0.18 | at most 1 | uA |
| Divider input capacitance, TEST_EN 1 less 0 | 0.06 | -0.11 | -0.24 | within 1 | fF |

Three figures miss their limits, and each is listed as open in `signoff/pending`. The largest
device voltage is 1.63 V, reached by the varactors that stay at high capacitance just after a
step from code 0 to code 255 (see the design notes on core stress). The regulated swing falls
just under 0.7 V at slow, code 0, and rises over 0.9 V at fast, code 255, because the amplitude
loop's OTA has too little gain to hold it against the top source's gate (design review W2).

Phase noise and the model's agreement are not measured yet, because the Verilog-A model is not
built yet. The plots below are from the schematic's first cut and have not been redrawn.

![Envelope of the core bench](img/core_envelope.png)

The plot shows the differential peak of the tank in the core bench at the three corners: power-up
at code 0, a step to code 255 50 ns after the ramp and TEST_EN raised 61 ns later. The swing settles near
0.65 V at slow, 0.8 V at typical and 0.9 V at fast. It is drawn by `doc/plots.py` from the first
cut's sign-off run on the schematic, not from the run of the table above.

![Start-up at typical](img/core_startup.png)

## Test mode

With TEST_EN at 1 two CML master-slave dividers, a CML-to-CMOS converter and two TSPC stages divide
the tank by 16 and drive DIVCLK. A rising START is synchronised to REFCLK and opens a window of
4 x 2^WSEL reference cycles three REFCLK edges later. The window reaches the DIVCLK counter
through a two-flop synchroniser, so both window edges see the same delay and the count equals
f x window / 16 within one count. DONE rises two REFCLK cycles after the window closes, whether
DIVCLK runs or not, and COUNT is latched then. A dead oscillator therefore reads 0. SDO shows the
MSB when DONE rises and moves to the next bit within three REFCLK cycles of each falling SCK
edge, so the tester samples on the rising edge. With WSEL = 0 (80 ns) a 5.5 GHz tank gives a
count of about 27.5, and the frequency is 16 x COUNT / window.

Switching TEST_EN moves the tank frequency by at most 2.85 MHz (core bench figure
`mode_pull_mhz`, fast corner, code 255), which is less than one code step there. The divider's
input capacitance differs by at most 0.25 fF between the two modes (`benches/div_cin.sp`).
