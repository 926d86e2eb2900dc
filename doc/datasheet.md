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

| Parameter | Slow | Typical | Fast | Limit | Unit |
|---|---|---|---|---|---|
| Frequency at code 0 | 4.638 | 4.695 | 4.748 | at most 5.15 | GHz |
| Frequency at code 255 | 6.370 | 6.383 | 6.283 | at least 5.85 | GHz |
| Tuning range | | 30.5 | | 30 (stretch) | % |
| Start-up to 600 mV differential, worst code | 8.5 | 4.2 | 3.3 | at most 30 | ns |
| gm_bias at 90 %, in the core bench | 9.1 | 5.0 | 2.4 | at most 10 | ns |
| Amplitude settling after a 0 to 255 or 255 to 0 step | 32.5 | 11.7 | 9.0 | at most 30 | ns |
| Peak device voltage from power-up | 1.64 | 1.64 | 1.62 | at most 1.5 | V |
| Test-mode count error at code 0, 128, 255 | -0.19 to 0.75 | -0.46 to 0.52 | 0.26 to 0.68 | within 1 | counts |
| Power in test mode, code 0 / 255 | 5.90 / 4.84 | 8.89 / 7.04 | 12.61 / 10.77 | 15 at typical | mW |
| Test path current with TEST_EN = 0 | | | 0.19 | at most 1 | uA |
| Divider input capacitance, TEST_EN 1 less 0 | 0.03 | -0.11 | -0.23 | within 1 | fF |

Two figures miss their limits, and both are listed as open in `signoff/pending`. The envelope
takes 32.5 ns to settle after the step from code 255 to code 0 at the slow corner. The largest
device voltage is 1.64 V, reached at power-up at code 0 and by the varactors that stay at high
capacitance just after a step to code 255 (see the design notes on core stress).

Steps between codes, monotonicity under mismatch, phase noise and the model's agreement are not
measured yet, because the sweep bench and the Verilog-A model are not built yet.

![Envelope of the core bench](img/core_envelope.png)

The plot shows the differential peak of the tank in the core bench at the three corners: power-up
at code 0, a step to code 255 50 ns after the ramp and TEST_EN raised 61 ns later. The swing settles near
0.65 V at slow, 0.8 V at typical and 0.9 V at fast. It is drawn by `doc/plots.py` from the same
run as the table.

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
