# TSPC stage too slow at slow

The first TSPC stage had 1 um devices (0.5 um for the input NMOS). Clocked at 4.2 GHz at slow
through a 2/1 um inverter, its output swung only between about 0.15 and 1.1 V and the next stage
miscounted (ratio 6 instead of 4 over two stages). The stacked NMOS of the second and third
stages and the output inverter, which drives the next stage's clock gates, were too weak.

The stacked NMOS are now 2 um, the PMOS 1.5 to 2 um and the output inverter 3/1.5 um. The stage
divides at 4.2 GHz at tt, slow and fast and fails at 4.6 GHz at slow (development deck,
schematic). The requirement at slow is 3.72 GHz, 1.2 times the 3.1 GHz that the first stage sees
there.
