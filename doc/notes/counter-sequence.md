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
| e9 | DONE rises, COUNT latched and loaded into the shift register, SDO shows the MSB, count clear asserted |

The count is held cleared from the REFCLK side whenever no window is in progress (after reset and
from the edge that latches COUNT). We release the clear on the same edge that opens the window. That is
safe because the clear also holds both synchroniser flops, so the enable is still low on the first
DIVCLK edge after the release and every count flop sees D = Q = 0 there. Doing it this way saves
two REFCLK cycles against a clear pulse after START followed by a separate opening, and the
testmode bench needs that time (see below).

A START while the window is open or closing is ignored. A START after DONE starts a new window
from a count of zero, so a second START never adds to the first count. If DIVCLK is dead, the
count stays cleared and DONE still rises at e9 with COUNT = 0.

COUNT is latched two REFCLK cycles after the window closes, when the DIVCLK-side count has been
still for at least one cycle. This needs DIVCLK faster than about 100 MHz (two DIVCLK edges within
20 ns) or stopped. In test mode it runs at 290 to 440 MHz.

## START on the first cycle after DONE

The first version set the clear one cycle after DONE. A START that reached the edge detector
during the last closing cycle was taken on the first cycle after DONE, before the clear had
been asserted, so the new window counted on from the old count (51 instead of 25 in the
testbench, DIVCLK at 312.5 MHz, WSEL = 0). The clear is now set on the edge that latches COUNT.
The count flops reset a clock-to-Q and a reset-to-Q delay after that edge, so the latch still
takes the final count. The testbench case "START after DONE" covers it.

## Shift-out

SCK is sampled by two flops and its falling edge is detected against a third. The shift register
moves on the third REFCLK edge after a falling SCK, so the next bit is on SDO within 3 REFCLK
cycles (60 ns). The tester samples SDO on the rising SCK edge, half an SCK period (160 ns at
REFCLK/16) after the fall. After 14 bits SDO reads 0.

## Testmode run time

From START to DONE takes 8 REFCLK cycles plus the wait for the first edge (about 161 ns for
WSEL = 0). The testmode bench raises START 1 ns into the run, just before the first REFCLK edge
at 2 ns, so the window opens 41 ns after the supply ramp ends, when DIVCLK has been running for
some time, and the run stops 1.5 ns after DONE, at 163.5 ns. The post checks that DIVCLK has at
least three rising edges before the window opens and that the window sits on the third REFCLK
edge after START, and fails otherwise.
