# Counter in d_cosim

The testmode bench runs `rtl/counter.sv` inside ngspice through d_cosim and Icarus
(`simulation="ivlng"`). The image is built with

    sh rtl/build_cosim.sh

which writes `build/cosim/counter.vvp` (`make cosim` builds the same file). The deck names it
as `$ROOT/build/cosim/counter.vvp`, which signoff replaces with the project root and links into
the run folder.

## Bridges

Every input passes through the tester's 50 ohm source and an `adc_bridge` with its threshold at
vdd/2 and 10 ps of delay. d_cosim itself has `delay=10p` and the `dac_bridge` on DONE and COUNT
has 50 ps edges. XSPICE would otherwise put 1 ns on each of them, which is a twentieth of a
REFCLK cycle.

d_cosim maps the digital nodes to the module's ports in declaration order, and a vector MSB
first. The input list is therefore REFCLK, RST_N, START, WSEL[3] to WSEL[0], SCK, DIVCLK, and the
output list SDO, DONE, COUNT[13] to COUNT[0].

## Reset at time zero

The first run held RST_N low from time 0 and released it at 0.5 ns. Icarus never saw the reset,
so DONE, the state and COUNT stayed unknown and DONE never rose. d_cosim passes on no event at
time 0, and the low level of RST_N at the operating point is not an event. The bench now holds
RST_N high at time 0 and pulses it low from 0.2 to 0.6 ns, after which the sequence ran as
designed (a small deck of the counter alone driven by pulse sources, REFCLK 50 MHz, DIVCLK
345 MHz, DONE at 162 ns).
