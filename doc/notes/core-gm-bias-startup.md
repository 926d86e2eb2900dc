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
