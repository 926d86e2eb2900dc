# Encoder input buffers too weak

The first encoder buffered each of D[7:2] with two small inverters (0.5 um n, 1 um p). The tt run
of the encoder bench gave no logic errors but a worst settling time of 0.94 ns, on the step from
255 to 0, where RF0 fell only 0.8 ns after the input edge and RP1 glitched for 0.6 ns.

Each literal drives up to 20 gate inputs: D5 alone feeds the row NOR3, AOI21, OAI21 and NAND3,
four row NAND3s, six column AOI22s and a NAND2, about 42 um of gate or 60 fF. A 0.5 um NMOS
needs several hundred ps for that.

The input buffers now use the line driver (`enc_drv`, 2 um n and 4 um p). The worst settling
time fell to 0.42 ns at tt, with no other change (schematic, encoder bench, tt).
