# Converter too slow at the slow corner

## What failed

The first converter, a 2 um NMOS pair with a 2 um PMOS mirror and a 4 um tail, failed at 7.0 GHz
at slow: its output reached only 0.54 V. The divider's outputs sit near 0.73 V at slow, and with a
6 um pair and tail the tail node was at 0.05 to 0.1 V, so the tail ran in triode. A second try,
self-biased inverters AC-coupled from the divider, failed at slow at every frequency, because an
inverter biased at mid-rail at 1.08 V and -40 C is in weak inversion and has little gain at 2 to
3.5 GHz.

## Fix

The pair is 8 um and the mirror 4 um, for a lower Vgs and a smaller mirror drop, and the tail is 6
um. The inverter chain after the mirror has a fanout of about 2 from a light first inverter to the
first TSPC's clock gates. With 10 um pairs and the same chain the mirror output carried more
capacitance and 7.0 GHz was lost again, and an 8 um tail did not help, because its current is set
by headroom at slow.

## Still open

The chain now divides at 7.0 GHz at slow only at -40 C and 250 mV. At 85 C and 1.08 V it stops
between 6.6 and 7.0 GHz, and at -40 C with 200 mV it stops at 7.0 GHz (testpath bench and a
development deck, schematic). An AC-coupled pair with its gates biased at 0.78 or 0.88 of VDD,
meant to free the tail's headroom, did not divide at 7.0 GHz at slow either. A faster converter, for
example two mirror amplifiers on opposite phases driving a cross-coupled output, needs more
current than the 1.2 mA budget leaves.

## Later

The converter now follows a second CML divider and runs at no more than 1.75 GHz, so the cases
above no longer apply (testpath-slow-hole.md). Its tail is 3 times the diode and its pair 3 um.
