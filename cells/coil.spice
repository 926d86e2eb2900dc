* Lumped tank coil, 1.0 nH differential with Q = 10 at 5.5 GHz
.subckt coil P N CT
L1 P LP 0.5n
R1 LP CT 1.728
L2 N LN 0.5n
R2 LN CT 1.728
.ends coil
