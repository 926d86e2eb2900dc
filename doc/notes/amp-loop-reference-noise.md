# Swing noise from the amplitude loop's reference

Inside its bandwidth the amplitude loop holds PK against PR, so any noise between the two
becomes swing noise, and the varactors turn the swing into frequency (-20 MHz/V at code 149,
-0.25 GHz/V at code 255 on the drawn core). The phase-noise budget gives this term -122 dBc/Hz
at code 149. With L = 10 log10(K^2 S / (2 df^2)) at 1 MHz that allows 56 nV/sqrt(Hz) of swing
noise, and we aim at 50 nV/sqrt(Hz) or less, which gives -123 dBc/Hz at code 149 and -101 dBc/Hz
at code 255.

## The noise deck

`benches/loop_noise.sp` holds amp_loop, gm_bias and vb_buf at their operating point and runs
`.noise` on Sparse. CT is held, and P and N are held at CT + A/2 and CT - A/2, so only XmDetP
conducts, as at the peak of a cycle. A servo moves A until the OTA balances with VG at
`vg_level`. It sees VG through a 1 MH, 1 F low pass, so it is closed at DC and open at every
offset. The AC source sits in A itself, so the input-referred density is already in volts of
differential peak swing. The deck prints two figures at 100 kHz, 1 MHz and 10 MHz:

| Figure | Output node | What it holds |
|---|---|---|
| `swing_ref_*_nv` | PK - PR | the reference, detector and follower, gm_bias |
| `swing_loop_*_nv` | VG | the same plus the OTA, referred through its gain |

It also prints the operating point (`a_dc_v`, `pk_dc_v`, `pr_dc_v`, `vg_dc_v`), the servo's
error against `vg_level` (`servo_vg_error_mv`), the detector's gain dPK/dA at 1 MHz
(`detector_gain`) and the noise of a lone rhigh and rppd against ideal resistors of the same
value (`rhigh_noise_ratio`, `rppd_noise_ratio`). The ratios are 1.0 for rppd and 1.08 to 1.29
for rhigh at 10 uA, whose 1/f part still counts at 1 MHz, so the kit resistors make noise here.

A caller sets `ct_level` and `vg_level` for its own corner and code (defaults 0.63 and 0.40 V,
code 149 at typical, interpolated from the core bench). We used 0.67 and 0.22 V at slow and 0.64
and 0.58 V at fast. A result is valid only if `a_dc_v` is above the servo's 0.05 V floor and
`servo_vg_error_mv` is a few millivolts. Note that the free-running CT is 0.60 to 0.72 V over the
codes and corners, not the 0.9 V of the core bench's `pair_vcm` replica. The DC equivalent of
the swing is near 0.6 V where the running tank has 0.8 V, because the detector conducts all the
time here. The detector's gain is 0.42 at every corner.

A run takes about 1.5 CPU-seconds (`signoff sim signoff/anavarlc.toml loop_noise --corner tt`).

## Today's figures

Schematic, `signoff sim signoff/anavarlc.toml loop_noise --corner C` with `--at ct_level=...
--at vg_level=...` at slow and fast, run folders /work/runs/loopref-noise-before-C.

| Corner | 100 kHz | 1 MHz | 10 MHz | 1 MHz through VG |
|---|---|---|---|---|
| tt | 944 | 332 | 175 | 327 |
| slow | 975 | 350 | 188 | 350 |
| fast | 880 | 303 | 150 | 293 |

Densities in nV/sqrt(Hz) of swing. The 332 nV at typical gives -107 dBc/Hz at code 149. The
noise contributions at 1 MHz (typical) come mostly from gm_bias through PB and XmSet: XmP2 49 %,
XmP1 17 %, XmN1 13 %, XmSet 11 %. The detector and the follower are about 1 % each.

## A quieter reference that is not in yet

We tried a quieter reference on the schematic. It keeps the loop's structure and the OTA, and
changes the following:
- XmSet's gate is fed through a 1180 um rhigh (about 3 Mohm) with 1.9 pF of MIM, from a local
  diode (XmSetDiode) that runs at four times the set current.
- A pass gate, held on by an RC timer for about 50 ns after power-up, bypasses the resistor.
- The follower's set-current sink and the detector and follower sinks mirror a copy of the
  filtered set current, so gm_bias's NB reaches the swing only through the local diode.
- The detector and follower devices are 8u/0.26u, and the set current is four times larger into
  about a third of the resistance.

It gave 46, 48 and 44 nV/sqrt(Hz) at 1 MHz at tt, slow and fast (-17 dB, about -124 dBc/Hz at
code 149 and -102 dBc/Hz at code 255). Through VG it gave 72, 70 and 73 nV/sqrt(Hz), because the
OTA's own noise is now about as large as the reference's. On the extracted core it kept every
row of the core bench that held before (table below), and it raised the slow swing at code 0.
It is not in the design, because the set-point row missed under mismatch.

| Core bench, first code 0 | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| swing_code0_v | 0.818 | 0.825 | 0.7006 | 0.714 |
| swing_code255_v | 0.865 | 0.858 | 0.745 | 0.740 |
| t_start_ns | 1.38 | 1.38 | 2.61 | 2.62 |
| t_bias_ns | 1.45 | 1.94 | 2.25 | 3.22 |
| loop_settle_ns | 6.16 | 6.62 | 14.8 | 10.7 |
| stress_v | 1.635 | 1.635 | 1.627 | 1.630 |

Before: the clean-clone CI run of 69d8fa6. After: /work/runs/loopref-core-K-tt and
/work/runs/loopref-core-K-slow, extracted core, 923 and 886 CPU-seconds. The stress row was
already missed before the change.

## What failed

The first attempts kept XmSet on PB through the RC and shorted the resistor at power-up. PB is a
20 uA diode node, and it could not charge 1 to 4 pF in time. The MIM to VDD also coupled SG up
with the supply ramp, so after the bypass opened SG sat 70 to 280 mV away from PB and the
driven set-point bench settled at 0.41 to 0.55 V of swing. We then gave the gate filter its own
diode at four times the set current, with the MIM to VSS so that SG starts low and the diode
pulls it up fast. SG then settles within 30 ns at slow.

Longer gm_bias devices (4 times L, and 2 times) slowed its start-up only a little (3.9 ns at
slow, alone) but moved its current from 14 to 10.5 uA at slow against 21 to 18 uA at typical,
so every mirror of NB at 0.5 um (the OTA tail, vb_buf's replica sink) would have moved with the
corner. With the set point filtered, gm_bias's share of the swing noise is under 10 %, so we left
gm_bias as it is.

The set-point row then read 0.690 to 0.834 V at slow over its five samples (row minimum
0.7 V), against 0.722 to 0.766 V before, and 0.785 to 0.883 V at typical. Sample 4 was the
lowest in every variant, also with the old detector devices, so the spread comes from the set
current. It is taken from NB through gm_bias's 1u x 0.5u XmN1, whose mismatch now moves Vset
directly. Before, it came through PB, where the reference current is set by XrS.

Feeding the local diode from PB instead (a 16u x 2u PMOS into a 4u x 1u NMOS diode), with
gm_bias's XmP1 and XmP2 made 8u x 2u to match, brought the set-point row back: 0.716 to 0.783 V
at slow, 0.809 to 0.854 V at typical and 0.816 to 0.838 V at fast (five samples each, run folders
/work/runs/loopref-setpoint-Mp-C). The swing noise stayed at 46, 48 and 44 nV/sqrt(Hz) at 1 MHz.
The longer PMOS devices slowed gm_bias, though: the bias_alone bench read 7.2, 9.3 and 14.7 ns at
slow, typical and fast (row maximum 10 ns, /work/runs/loopref-gmb-Mp-C). The next step is a PB
feed that leaves gm_bias at 0.5 um, with its own larger PMOS mirror pair inside amp_loop, and then
the core bench at every corner and both first codes.

The sweep, model, testmode and loop-gain benches were not run on either variant, nor the core
bench at fast or at first code 255.
