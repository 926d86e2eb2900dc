# Varactor unit cell, orientation, VB and frequency plan

The bank is AC-coupled to the tank through one 8 pF kit MIM per side and biased at VB through
500 ohm feeds. Each unit cell holds one PMOS varactor of 2 fingers (2.7 um by 0.5 um) on each side,
its AOI21 decoder and a 91 fF MIM from the shared control node to VSS. We kept
orientation (a): the gates are on the bank nodes BP and BN, and source, drain and n-well form the
control node. With the control node at VDD the channel is inverted (high capacitance), and with it
at 0 the device is depleted (low capacitance). A 1 on the cell's lines drives the control node
to 0, so a higher code gives a higher frequency.

## C-V bench

`benches/cv_unit.sp` drives one cell's BP and BN differentially with a 5.5 GHz sine around VB
through 1 ohm, and takes the capacitance and the loss of one side from the fundamental of the
current over 20 cycles. The control node is held through 3 kohm (the decoder) with the same
decoupling MIM as the cell, and the bench also reports the control node's peak-to-peak ripple. Both orientations are simulated in one run, at VB of 0 to 0.3 V for (a)
and 0.8 to 1.0 V for (b), at 0.35 V peak per side (the bank's share of the regulated 0.8 V
differential swing) and at 1.5 times that.

Each column is one run of the bench on the schematic, with the development configuration,
`signoff sim CONFIG cv_unit --corner C --at vdd=V --at temp=T`. The corner sets the MOS process
(tt, ss, ff). The supply and temperature are overridden to the two ends of the range. The figures
below are capacitance per side in the high and the low state, in fF, and their ratio.

| Orientation | VB (V) | Swing (V) | ss / 1.08 / -40 C | tt / 1.08 / -40 C | ff / 1.08 / -40 C | ss / 1.32 / 85 C | tt / 1.32 / 85 C | ff / 1.32 / 85 C |
|---|---|---|---|---|---|---|---|---|
| a | 0.0 | 0.35 | 32.7 / 9.7 (3.38) | 33.6 / 10.0 (3.38) | 34.6 / 10.4 (3.31) | 32.0 / 10.2 (3.13) | 32.9 / 10.9 (3.02) | 33.8 / 11.9 (2.84) |
| a | 0.0 | 0.53 | 32.5 / 10.6 (3.07) | 33.5 / 11.4 (2.93) | 34.5 / 12.5 (2.76) | 31.9 / 11.8 (2.70) | 32.8 / 12.9 (2.55) | 33.7 / 14.1 (2.39) |
| a | 0.1 | 0.35 | 32.5 / 9.9 (3.30) | 33.6 / 10.1 (3.33) | 34.6 / 10.3 (3.36) | 32.0 / 10.2 (3.13) | 32.9 / 10.5 (3.14) | 33.8 / 10.9 (3.09) |
| a | 0.1 | 0.53 | 32.1 / 10.1 (3.17) | 33.2 / 10.6 (3.15) | 34.3 / 11.2 (3.06) | 31.9 / 11.1 (2.88) | 32.8 / 11.8 (2.79) | 33.7 / 12.7 (2.66) |
| a | 0.2 | 0.35 | 32.2 / 10.1 (3.18) | 33.3 / 10.3 (3.22) | 34.4 / 10.5 (3.27) | 32.0 / 10.6 (3.02) | 32.9 / 10.8 (3.05) | 33.8 / 11.0 (3.07) |
| a | 0.2 | 0.53 | 30.8 / 10.3 (2.98) | 32.4 / 10.6 (3.07) | 33.9 / 10.9 (3.12) | 31.8 / 11.1 (2.88) | 32.7 / 11.5 (2.86) | 33.7 / 12.0 (2.80) |
| a | 0.3 | 0.35 | 31.2 / 10.5 (2.97) | 32.7 / 10.7 (3.05) | 34.0 / 10.9 (3.12) | 31.8 / 11.2 (2.85) | 32.8 / 11.4 (2.88) | 33.8 / 11.6 (2.92) |
| a | 0.3 | 0.53 | 28.8 / 10.8 (2.65) | 30.6 / 11.0 (2.77) | 32.5 / 11.3 (2.89) | 31.5 / 11.7 (2.69) | 32.6 / 12.0 (2.72) | 33.6 / 12.3 (2.73) |
| b | 0.8 | 0.35 | 31.5 / 10.4 (3.02) | 32.9 / 10.6 (3.10) | 34.2 / 10.8 (3.16) | 30.8 / 13.7 (2.25) | 32.1 / 13.9 (2.30) | 33.3 / 14.2 (2.34) |
| b | 0.8 | 0.53 | 29.2 / 10.7 (2.73) | 31.0 / 10.9 (2.84) | 32.9 / 11.1 (2.95) | 29.5 / 14.6 (2.03) | 31.1 / 14.8 (2.09) | 32.5 / 15.1 (2.15) |
| b | 0.9 | 0.35 | 32.3 / 10.1 (3.21) | 33.4 / 10.3 (3.25) | 34.5 / 10.5 (3.29) | 31.5 / 12.3 (2.56) | 32.5 / 12.5 (2.60) | 33.6 / 12.7 (2.64) |
| b | 0.9 | 0.53 | 31.2 / 10.3 (3.04) | 32.7 / 10.5 (3.11) | 34.0 / 10.9 (3.13) | 30.8 / 13.1 (2.36) | 32.1 / 13.3 (2.41) | 33.2 / 13.6 (2.45) |
| b | 1.0 | 0.35 | 32.6 / 9.8 (3.32) | 33.6 / 10.0 (3.35) | 34.6 / 10.3 (3.37) | 31.8 / 11.3 (2.81) | 32.8 / 11.5 (2.84) | 33.8 / 11.7 (2.88) |
| b | 1.0 | 0.53 | 32.2 / 10.1 (3.18) | 33.3 / 10.7 (3.12) | 34.4 / 11.4 (3.01) | 31.5 / 11.9 (2.64) | 32.5 / 12.1 (2.68) | 33.6 / 12.4 (2.70) |

Loss of one side for orientation (a), high and low state, in uS:

| VB (V) | Swing (V) | ss / 1.08 / -40 | tt / 1.08 / -40 | ff / 1.08 / -40 | ss / 1.32 / 85 | tt / 1.32 / 85 | ff / 1.32 / 85 |
|---|---|---|---|---|---|---|---|
| 0.0 | 0.35 | 1.69 / 0.15 | 1.79 / 0.16 | 1.89 / 0.18 | 1.62 / 0.17 | 1.71 / 0.21 | 1.81 / 0.29 |
| 0.0 | 0.53 | 1.67 / 0.21 | 1.77 / 0.29 | 1.88 / 0.42 | 1.61 / 0.31 | 1.70 / 0.42 | 1.80 / 0.58 |
| 0.1 | 0.35 | 1.67 / 0.16 | 1.78 / 0.16 | 1.89 / 0.17 | 1.62 / 0.17 | 1.71 / 0.18 | 1.81 / 0.19 |
| 0.1 | 0.53 | 1.63 / 0.17 | 1.75 / 0.18 | 1.87 / 0.23 | 1.61 / 0.21 | 1.70 / 0.25 | 1.80 / 0.33 |
| 0.2 | 0.35 | 1.64 / 0.17 | 1.76 / 0.18 | 1.88 / 0.18 | 1.61 / 0.19 | 1.71 / 0.20 | 1.81 / 0.20 |
| 0.2 | 0.53 | 1.60 / 0.18 | 1.70 / 0.19 | 1.83 / 0.20 | 1.60 / 0.22 | 1.70 / 0.23 | 1.80 / 0.24 |
| 0.3 | 0.35 | 1.58 / 0.18 | 1.70 / 0.19 | 1.84 / 0.20 | 1.60 / 0.22 | 1.70 / 0.23 | 1.81 / 0.23 |
| 0.3 | 0.53 | 1.62 / 0.22 | 1.69 / 0.22 | 1.78 / 0.23 | 1.58 / 0.29 | 1.68 / 0.29 | 1.79 / 0.30 |

The model has no well-to-substrate junction, so the figures for (b) leave out the well's
capacitance to the substrate, which would lower its ratio further.

The tables above come from the earlier cell, with four 1.35 um fingers a side and a pair of MOS
decoupling devices (6 um by 1 um, 4 fingers each) on the control node. The present cell was
compared with it on the same bench at tt, 1.2 V and 27 C (`signoff sim signoff/anavarlc.toml
cv_unit --corner tt`, schematic). With the 2.7 um fingers each side reads 0.42 to 0.43 fF more in
the high state and 0.31 to 0.34 fF more in the low state, so the swing between them grows by
about 0.1 fF, and the loss rises by 2.6 % (high) and 2 to 6 % (low). The MIM in place of the MOS
pair leaves the capacitance within 0.005 fF and the loss within 3 %, and it holds the control
node's ripple at twice the drive frequency within 3 % of what the MOS pair gave: 0.2 mV in the
high state and 2.4 mV in the low state at VB = 0 and the regulated swing, and at most 24.0 mV in
any case (23.4 mV with the MOS pair, both at VB = 0.8 V in orientation (b) at 1.5 times the swing).
With both changes the largest ripple is 23.6 mV. The waveform of K in a copy of that run holds
no fundamental and no drift over the 20 measured cycles, only twice and four times the drive
frequency (11.9 and 0.9 mV amplitude in the worst case).

## Choice

Orientation (a) keeps a ratio of at least 2.84 at the regulated swing for VB from 0 to 0.3 V in
every column, and at least 2.65 at 1.5 times the swing for VB from 0.1 to 0.3 V. Orientation (b)
at its best VB of 1.0 V gives 2.81 to 2.88 at 1.32 V and 85 C, a little under (a) at VB = 0.1 V,
because its low state moves toward accumulation as VDD rises. It also needs VB within 0.1 V of
VDD at 1.08 V, which a follower cannot give, and its well junction is missing from the figures. The high state of (a) loses
its inversion when VB plus the swing comes within a threshold of VDD, which sets the upper end
of VB at 1.08 V. Its low state reaches accumulation when VB plus the swing nears the flat band,
which sets the upper end at 1.32 V.

VB is made by `vb_buf` as VDD minus one PMOS Vsg (a diode at the gm_bias current) minus the Vgs
of an NMOS follower that drives the feeds. It follows the supply, so the gate oxide of a cell in
the high state sees VDD - VB plus the bank swing, and it tracks |Vth| at the same time. A short
testbench of gm_bias and vb_buf with 500 ohm and 9 pF on each feed gives VB = 0.03 V at ss,
1.08 V, -40 C, 0.18 V at tt, 1.2 V, 27 C, 0.13 V at ff, 1.08 V, -40 C and 0.34 V at ff, 1.32 V,
85 C (schematic, development configuration). All of these
lie in the range where the table shows a ratio near 3 at the regulated swing.

## Frequency plan

The coil is 1.0 nH differential. The typical aim of 4.70 to 6.40 GHz needs 2.29 pF per side at
code 0 and 1.24 pF at code 255. Per side, the tank holds the pair, the 8 pF coupling MIM in series
with the bank, a fixed kit MIM of 0.32 pF (14.7 um square), the 15 fF LO load, the 15 fF divider
input and the estimated wire loads. The fixed MIM and the finger width were set from the first
core runs at typical.

The core bench gives, on the schematic:

| Corner | Code 0 | Code 255 | Range |
|---|---|---|---|
| tt, 1.2 V, 27 C | 4.691 GHz | 6.354 GHz | 30.1 % |
| slow (ss, cap wcs, 1.08 V, -40 C) | 4.635 GHz | 6.345 GHz | 31.1 % |
| fast (ff, cap bcs, 1.32 V, 85 C) | 4.745 GHz | 6.222 GHz | 26.9 % |

These come from `core` runs with first_code = 0 in the development configuration with a
behavioural encoder, at the corners named, with the revision A bank feeds (the run list is in the
core results note). Revision B moves them by less than 0.05 GHz at typical and slow.

The crossings were not simulated, because the corners tie the capacitor corner to the process.
We estimate them from the capacitance split. At code 0 the bank sits behind the coupling MIM, so a
10 % change of every MIM and wire load moves the tank by about 0.08 pF, or 1.7 % in frequency.
Code 0 at ss with cap bcs, 1.08 V and -40 C is then about 4.635 x 1.035 = 4.80 GHz, under the 5.00
GHz target. At code 255 the fixed MIM and wires dominate that change, and code 255 at ff with cap
wcs, 1.32 V and 85 C is then about 6.222 x 0.97 = 6.04 GHz, just over the 6.03 GHz target. The
top end has the smaller margin, and a crossing run is needed before the corners close.
