# Counter sequence and timing

The counter (`rtl/counter.sv`) measures the divided oscillator in test mode. The window timer and
the sequence run on REFCLK, and only the 14-bit count and its two-flop enable synchroniser run on
DIVCLK. The window reaches the counter through that synchroniser, so the opening and the closing
edge see the same delay and the count is f x T_window / 16 within one count.

## Ports

| Port | Dir | Domain | Function |
|---|---|---|---|
| REFCLK | in | | 50 MHz reference |
| RST_N | in | async | clears everything, asserted asynchronously |
| START | in | REFCLK, synchronised | rising edge opens one window |
| WSEL[3:0] | in | static | window = 4 x 2^WSEL REFCLK cycles, 9 to 15 act as 8 |
| SCK | in | REFCLK, synchronised | shift clock, at most REFCLK/16 |
| DIVCLK | in | | oscillator divided by 16 |
| SDO | out | REFCLK | latched count, MSB first |
| DONE | out | REFCLK | count ready |
| COUNT[13:0] | out | REFCLK | latched count in parallel, held until the next DONE |

## Sequence

Edges are numbered from the first REFCLK edge that samples START high (e1), for WSEL = 0.

| Edge | Event |
|---|---|
| e1, e2 | START through the two-flop synchroniser |
| e3 | rising START detected: window opens, count clear released, DONE cleared, WSEL taken |
| e3 + 2 DIVCLK | enable reaches the counter |
| e7 | window closes (e3 + 4 x 2^WSEL) |
| e8 | DONE rises, COUNT latched and loaded into the shift register, SDO shows the MSB |
| e9 | count clear asserted |

The count is held cleared from the REFCLK side whenever no window is in progress (after reset and
from the edge after the one that latches COUNT). We release the clear on the same edge that opens
the window. That is safe because the clear also holds both synchroniser flops, so the enable is
still low on the first DIVCLK edge after the release and every count flop sees D = Q = 0 there.
Doing it this way saves two REFCLK cycles against a clear pulse after START followed by a separate
opening, and the testmode bench needs that time (see below).

A START detected before DONE rises is ignored. A START detected on e9 or later starts a new
window from a count of zero, so a second START never adds to the first count. If DIVCLK is dead,
the count stays cleared and DONE still rises at e8 with COUNT = 0.

## Latching one cycle after the window

COUNT is latched on the REFCLK edge after the window closes, so the count must have settled
within one REFCLK cycle. The window's falling edge reaches the counter through the two-flop
synchroniser. If the first DIVCLK edge after the fall still samples the window high (or resolves
a metastable sample high), the count moves on that edge and on the next two, so its last edge
comes at most two DIVCLK periods after the window flop's output has fallen and met the
synchroniser's setup time.

The numbers below are the routed counter at the slow library with the 5 % derate and the 0.1 ns
setup uncertainty, from an OpenSTA run of the flow's final database with the clock groups left out
(run folder /work/runs/counter-latch-sta). Times count from the REFCLK edge at the pin that
closes the window.

| Step | Delay |
|---|---|
| REFCLK insertion and window clock-to-Q, at the synchroniser's D | 0.778 ns |
| synchroniser setup, uncertainty and DIVCLK insertion (0.214 + 0.1 - 0.311) | 0.003 ns |
| two DIVCLK periods | 2 T |
| DIVCLK insertion, count clock-to-Q and the enable mux, at count_latched's D | 0.999 ns |
| latch edge: 20 ns plus REFCLK insertion, less uncertainty and setup (0.386 - 0.1 - 0.212) | 20.074 ns |

The latch is safe while 0.781 + 2 T + 0.999 <= 20.074 ns, which is T <= 9.147 ns, or DIVCLK
above 109 MHz (a tank above 1.75 GHz). The divider's lowest input is 4.4 GHz, so DIVCLK is at
least 275 MHz (T = 3.64 ns), and the count settles 9.05 ns after the closing edge, 11.0 ns ahead
of the latch. The same sum at the fast library (0.376 + 2 T + 0.419 <= 19.983 ns) allows T up to
9.594 ns. A dead DIVCLK never moves the count, so it reads 0.

The counter testbench checks this at 275 MHz with the oscillator started at 16 phases against
REFCLK, at WSEL 0 and 1. The count's last change must come at most two DIVCLK periods after the
window closes, and the latched COUNT must equal the settled count. The shortest time from the
count's last change to the latch was 12.85 ns (20 ns less two periods is 12.73 ns). The RTL has
no gate delays, so the margin above rests on the table, not on the testbench.

## Clear after the latch

Until this change the edge that latched COUNT also set the clear. The count flops then reset a
clock-to-Q and a reset-to-Q delay after that edge, and the latch took the final count only if
that path was longer than the latch's hold time plus the skew between the two clock trees. The
flow does not time that path, because the clear is asynchronous to DIVCLK and the two clocks are
in separate groups. The clear is now set on the edge after the latch (e9), so the latch has a
whole REFCLK cycle of hold time and no race is left.

A START that reaches the edge detector during e8 is seen on e9, the first cycle after DONE, just
as the clear is set. The counter then clears DONE on e9, remembers the START, and opens the
window on e10, after a full cycle of clear. A START seen on e10 or later opens its window at
once. An earlier version that set the clear one cycle after DONE took such a START before the
clear had been asserted, and the new window counted on from the old count (51 instead of 25 in
the testbench, DIVCLK at 312.5 MHz, WSEL = 0). The testbench cases "START on the first cycle after
DONE" and "START on the second cycle after DONE" cover both paths. Each reads 25, and DONE stays
high for exactly one and two cycles.

## Shift-out

SCK is sampled by two flops and its falling edge is detected against a third. The shift register
moves on the third REFCLK edge after a falling SCK, so the next bit is on SDO within 3 REFCLK
cycles (60 ns). The tester samples SDO on the rising SCK edge, half an SCK period (160 ns at
REFCLK/16) after the fall. After 14 bits SDO reads 0.

## Testmode run time

From START to DONE takes 7 REFCLK cycles plus the wait for the first edge (about 141 ns for
WSEL = 0). The testmode bench raises START 1 ns into the run, just before the first REFCLK edge
at 2 ns, so the window opens 41 ns after the supply ramp ends, when DIVCLK has been running for
some time, and the run stops 1.5 ns after DONE, at 143.5 ns. The post checks that DIVCLK has at
least three rising edges before the window opens and that the window sits on the third REFCLK
edge after START, and fails otherwise.
