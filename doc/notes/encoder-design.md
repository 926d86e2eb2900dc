# Encoder

The encoder turns the code D[7:0] into the row and column lines of the 8 by 8 varactor array and
the half and quarter controls. It is static CMOS at transistor level, built from the `enc_*` leaf
gates, one subcircuit a file. With N = D[7:2], the row index is D[7:5] and the number of filled
columns in the partial row is D[4:2].

| Output | Function | Gate before the driver |
|---|---|---|
| RF[r] | row r full, D[7:5] > r | NOR3, NOR2, AOI21, inverter, OAI21, NAND2, NAND3 on D[7:5] (RF7 is tied low through its driver) |
| RP[r] | row r partial, D[7:5] = r | NAND3 of the row literals |
| C[c] | T[c] in even rows, T[7-c] in odd rows, T[c] = D[4:2] > c | AOI22 (NAND2 for C0 and C7) |
| DH, DQ | D1, D0 | inverter |

Every output line has its own driver (`enc_drv`, 2 um n and 4 um p). A row or column line carries
8 decoder inputs (about 2.5 fF each) and about 25 fF of wire, 45 to 50 fF in all. In the macro the
wire loads sit in the core beside the lines, so the encoder cell itself holds none.

Unit 63 is never switched, because N = 63 gives row 7 with 7 filled columns in an odd row,
that is columns 1 to 7, while unit 63 is column 0 of row 7.

## Testbench

`benches/encoder.sp` steps the codes 0 to 255 in order and then back to 0, one every 2 ns, from
host sources of 1 kohm with 100 ps edges. Every line is loaded with 8 decoder inputs (MOS gates
of the decoder's sizes) and 25 fF of the kit's `cparasitic`, and DH and DQ with one input and
5 fF. The post (`meas/encoder_post.py`) samples every output at 95 % of each step and counts an
output as wrong if it has the wrong level or lies between 20 % and 80 % of vdd (`enc_errors`). The
settling time of a step is the last time any output is more than 10 % of vdd from its final
level, counted from the middle of the input edge (`enc_settle_ns`, the worst over all steps).
Ascending order passes every row and parity boundary (7 to 8, 15 to 16, 63 to 64, 127 to 128)
and the wrap from 255 to 0 switches every row line at once.

## Results

Schematic runs of `benches/encoder.sp` in a development configuration that lists the encoder
and its leaf cells (bench encoder), one run per corner.

| Corner | enc_errors | enc_settle_ns | Slowest step |
|---|---|---|---|
| tt (1.2 V, 27 C) | 0 | 0.42 | 11 to 12 |
| slow (ss, 1.08 V, -40 C) | 0 | 0.62 | 11 to 12 |
| fast (ff, 1.32 V, 85 C) | 0 | 0.32 | 11 to 12 |

The slowest step goes through the longest path, D2 to the column thermometer, its inverter, the
column AOI22 and the driver. The 10 to 90 % edges of the row and column lines are at most 113 ps
at tt and 85 ps at fast. The crossing of fast devices at low supply was not run.

Five steps make a line glitch past half the supply at tt: C0 on the steps 63 to 64, 127 to 128,
191 to 192 and 255 to 0, and RP1 on 255 to 0, each for less than 0.1 ns above vdd/2. The
inverted literals arrive one inverter earlier than the true ones, so a decoder briefly sees the
old and the new row at once. The glitches end within the settling time above. A unit cell that
sees one switches its varactor briefly, which moves the frequency only during the code step.
