# gm_bias start-up too slow

gm_bias is a 4:1 beta multiplier on a kit rppd (about 21 uA at typical). Its start-up device
(`XmStart`) pushes current from the PMOS diode into the NMOS diode until NB has risen, and a sense
device then pulls the start-up gate SU low.

## What failed

The first version had 1 um mirror lengths, a 0.3/8 um pull-up on SU and a 2/0.5 um sense device.
At typical it reached 90 % of its final current 23.4 ns after the supply ramp (limit 10 ns). SU
charged slowly through the long pull-up, the sense device turned the start-up off while NB was
still near 0.3 V, and the loop then crept up on its own from a few microamps. Inside the core
bench the same cell gave 26 ns.

## Fix

- SU is coupled to VDD by a PMOS capacitor (`XcSU`), so it rises with the ramp and the start-up
  device conducts from the first nanosecond.
- The sense device is weak (0.3/1 um), so SU stays high until NB is close to its final level.
- The mirror lengths are 0.5 um, which cuts the gate load on PB and NB by half.

After the fix the gm_bias bench gives 5.5 ns and 21.3 uA at typical, and the core bench gives
4.7 to 5.4 ns at typical (schematic, development configuration, benches `gm_bias` and `core`,
corner tt).

The bench must fail when the start-up device is missing. It prints `t_bias_ns` from the first
time the mirrored current reaches 90 % of its final value, with a floor of 5 uA on that final
value, so a reference stuck at zero never crosses and reads 1e9 ns.

## Second fix: the start-up device lost its drive at slow

After the first fix the reference still needed 9.1 to 9.4 ns at slow (-40 C, 1.08 V) against the
10 ns limit, which mismatch and extraction would use up. The gm_bias bench at slow showed the
current at half its final value only 6.2 ns after the ramp, with PB at 0.55 V, NB at 0.42 V and
SU still at 1.0 V. `XmStart` ran from PB into NB, so its gate drive was SU - NB, about 0.58 V
against a threshold near 0.55 V at that corner: it was nearly off while NB climbed, and the loop
crept up on its own gain. A stronger device did not help (1.0, 2.0 and 4.0 um gave 9.41, 9.20 and
9.57 ns), because the drive, not the width, was missing.

`XmStart` now pulls PB to VSS (0.3 by 0.5 um). Its gate drive is the whole of SU, the PMOS diode
then mirrors a large current into NB, and the sense device turns SU off as NB arrives. The
gm_bias bench gives 1.48, 0.91 and 0.63 ns at slow, tt and fast (schematic, `signoff sim
signoff/anavarlc.toml gm_bias --corner slow,tt,fast`), with the final currents within 0.5 % of
the old ones (13.98, 21.29 and 31.71 uA). The last figure is 0.16 uA higher than before, which is
the start-up device's leakage at fast and 85 C. The planted fault that removes `XmStart` still
reads 1e9 ns at slow. At the crossings (see the crossings note) it starts within 1.6 ns.
