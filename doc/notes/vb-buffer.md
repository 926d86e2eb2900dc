# Bank bias VB: gate filter, power-up bypass and sink

This buffer is not in `cells/vb_buf.spice` yet. On the extracted core it took `swing_code0` at
slow, first code 0, under its 0.7 V floor (below, "Swing at slow"), so the cell keeps its plain
follower and 300 ohm sink, and this note keeps the design and its runs for the next attempt.
The subcircuit tried, with the 300 ohm sink of the last run, is at the end of this note.

VB biases every varactor through the 500 ohm feeds, so any noise on it moves the frequency.
`vb_buf` keeps the PMOS threshold replica (`XmRep`, `XmRepSink` on NB) and the NMOS source
follower, and now filters the follower's gate instead of VB itself. The replica node G reaches
the follower's gate GF through 2 Mohm of rhigh (`XrFil`), and GF has 5 pF of MIM to VSS (`XcFil`).
That is a 16 kHz corner at tt (11 kHz at slow, 25 kHz at fast), so at 1 MHz the replica's and
gm_bias's noise is cut by about 60 and what is left on VB is the follower, the sink and the
filter resistor itself. The follower still drives VB at 1/gm, so a band jump moves VB for a few
nanoseconds and not for the microseconds of the filter.

We took a MIM for the filter. A MOS capacitor would be five times smaller, but GF sits near an
NMOS threshold at slow (0.55 V), so an NMOS capacitor loses much of its value there, and a PMOS
capacitor to VDD would couple the supply into VB above the corner. Any gate leakage would also
flow through 2 Mohm. The MIM is 58 um by 58 um.

## Power-up

A 2 Mohm and 5 pF filter would take about 50 us to charge, so it is bypassed while the supply
comes up. PU is a node coupled up by the ramp (`XcPU`) and pulled down by a small mirror of NB
(`XmPUPull`), much like the start-up node of gm_bias. Two inverters with different thresholds
turn it into two signals:

| Signal | Drives | Released after the ramp (schematic) |
|---|---|---|
| PASS, PASSB | transmission gate G to GF (`XmPassN`, `XmPassP`) | 25 to 30 ns |
| BOOST, BOOSTB | a second replica at ten times the current (`XmRepBoost`, `XmRepSinkBoost`) | 35 to 60 ns |

The replica alone runs at 20 uA and has about 2.5 kohm at G, which would charge 5 pF in
tens of nanoseconds. The boost replica has ten times the width at ten times the current, so G
stays at the same level with a tenth of the impedance. The boost is released after the pass
gate, so G can move freely once GF is isolated. Both switches of the boost carry no DC current:
the boost diode's gate is switched between G and VDD, and the boost sink's switch sits in its
drain, where the sink is saturated.

## Sink

The sink is a 600 ohm rppd (`XrSink`). It draws half the standing current of the former 300 ohm
and makes almost no noise. A band jump's charge enters through the feeds, whose own 500 ohm and
the bank's capacitance set most of VB's excursion, so the sink's value moves the excursion less
than its current suggests (table below).

## Results

Noise on VB, `signoff sim signoff/anavarlc.toml vb_noise --corner C` (schematic of vb_buf and
gm_bias, the feeds as 500 ohm rppd into the coupling MIM and 2 pF of varactors). Before is commit
69d8fa6 in run folders `/work/runs/vb-noise-base-C`, after is this cell in `/work/runs/vb-noise-new-C`.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| noise at 100 kHz (nV/sqrt(Hz)) | 103.1 | 26.3 | 61.7 | 12.1 | 128.8 | 45.8 |
| noise at 1 MHz (nV/sqrt(Hz)) | 36.1 | 3.66 | 22.0 | 2.38 | 44.2 | 4.93 |
| noise at 10 MHz (nV/sqrt(Hz)) | 18.6 | 1.65 | 11.3 | 1.64 | 21.7 | 1.74 |
| VB (V) | 0.176 | 0.191 | 0.034 | 0.039 | 0.337 | 0.359 |
| buffer supply current (mA) | 0.618 | 0.345 | 0.121 | 0.075 | 1.282 | 0.701 |

With L = 10 log10(K^2 S / (2 df^2)) and K_VB at tt of 0.04, 0.07 and 0.16 GHz/V, 3.66 nV/sqrt(Hz)
gives -140, -135 and -128 dBc/Hz at 1 MHz for codes 0, 149 and 255 (36.1 nV/sqrt(Hz) gave -120,
-115 and -108). The row `vb_noise` holds the 1 MHz figure at 10 nV/sqrt(Hz) at every corner,
which is -126 dBc/Hz at code 149 and -119 dBc/Hz at code 255. The fast corner leaves a factor of 2.
The bench prints the densities only when the kit's rhigh and rppd each show their 4kTR in .noise
(ratios 1.000 to 1.003 at the three corners), so a silent resistor fails the row.

The planted fault `vb_filter_cap` leaves `XcFil` out. The bench then reads 68.8, 39.3 and
86.1 nV/sqrt(Hz) at tt, slow and fast (`/work/runs/vb-fault-C`), more than without any filter,
because the 2 Mohm's own noise now reaches GF unfiltered.

VB from the supply ramp, `signoff sim signoff/anavarlc.toml vb_startup --corner C` (schematic,
the same load with the varactors on VDD as at code 0). The error is against the operating point
of a copy on a settled supply.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| VB error 10 ns after the ramp (mV) | 3.9 | -0.4 | 29.3 | 54.0 | -2.1 | -10.4 |
| last time outside 5 mV (ns) | 8.4 | 5.6 | 26.5 | 36.1 | 5.6 | 13.8 |
| VB error at 300 ns (mV) | 0.0 | 2.8 | 0.0 | -2.2 | 0.0 | 3.8 |

The slow tail is the bank's charge draining through the weaker sink. The few millivolts left at
300 ns are the pass gate's charge and the boost's small offset, held on GF. They decay through
the filter over about 10 us, which moves code 255 by well under 1 MHz.

A band jump, 0.32 mA for 10 ns into the two bank nodes and later out of them, in a short deck of
the same load (not committed, `/work/runs/vb-explore`, `try.py step`):

| VB excursion (mV) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| peak, charge in | 22 | 38 | 38 | 62 | 17 | 30 |
| 10 ns after the jump, charge in | 4.5 | 10.2 | 12.5 | 28.0 | 2.2 | 5.2 |
| 20 ns after the jump, charge in | 1.0 | 2.9 | 4.3 | 12.7 | 0.3 | 1.0 |
| peak, charge out | -20 | -31 | -30 | -44 | -16 | -26 |

In the macro, `signoff sim signoff/anavarlc.toml core --corner tt --at first_code=0` (extracted
core). Before is the clean-clone CI run of revision 69d8fa6, after is `/work/runs/vb-core-tt0`.

| Figure | Before | After |
|---|---|---|
| f_min (GHz) | 4.8573 | 4.8584 |
| f_max (GHz) | 6.5170 | 6.5085 |
| tuning range (%) | 29.18 | 29.03 |
| t_start (ns) | 1.378 | 1.381 |
| t_bias (ns) | 1.451 | 2.331 |
| loop_settle (ns) | 6.158 | 5.971 |
| stress (V) | 1.635 | 1.622 |
| swing at code 0 / 255 (V) | 0.818 / 0.865 | 0.815 / 0.864 |
| mode pull (MHz) | 0.319 | 0.153 |
| frequency at step + 20 to 25 ns against step + 55 to 60 ns | -0.54 % | -0.49 % |

VB at 20 ns and 55 ns after the step differs by 3 mV, which is 0.007 % at code 255, so the drift
in the last row comes from the swing's slow tail after the step and not from VB. It misses 0.2 %
before and after. At power-up the tank's common mode rises to about 0.86 V within 1.5 ns and
couples through the 8 pF MIMs into the bank, which lifts VB to 0.56 V (0.42 V before). VB is
within 10 mV of its level from about 31 ns (21 ns before). The start-up time and the frequency
windows, which open 40 ns after power-up, are not affected.

The same bench at slow with first code 255 (`--corner slow --at first_code=255`, extracted core,
`/work/runs/vb-core-slow255`) steps from 255 to 0, so the bank's charge comes back into VB.

| Figure | Before | After |
|---|---|---|
| f_min (GHz) | 4.8195 | 4.8197 |
| f_max (GHz) | 6.5653 | 6.5608 |
| tuning range (%) | 30.67 | 30.60 |
| t_start (ns) | 3.138 | 3.082 |
| t_bias (ns) | 2.243 | 3.340 |
| loop_settle (ns) | 17.52 | 18.94 |
| stress (V) | 1.394 | 1.375 |
| swing at code 0 / 255 (V) | 0.7009 / 0.7473 | 0.7001 / 0.7309 |
| frequency at step + 20 to 25 ns against step + 55 to 60 ns | -0.45 % | -0.43 % |

Every row holds, but swing_code0 is now 0.09 mV above its 0.7 V limit (0.9 mV before), so any
further change that touches the swing at slow must be checked against it. After the step VB
rises to 0.146 V and is still 40 mV above its level 20 ns later (25 mV before), which is about
1.6 MHz at code 0 and a small part of the -0.43 %.

t_bias rises by 0.9 ns at tt and 1.1 ns at slow because NB now also drives the gates of `XmPUPull` (0.5 um by 8 um) and
`XmRepSinkBoost` (10 um by 0.5 um). In the short ramp deck either one alone adds about 0.5 ns.

## What was tried

- A pass gate with its PMOS well on VDD and a 12 to 20 ns window. At slow G is 0.55 V and both
  devices were near cut-off, and GF ended 34 to 40 mV below G at every corner. The PMOS well now
  sits on G and the window is longer.
- Switches in the source of the boost diode and of the boost sink. Their drop lifted G by 12 to
  18 mV during the boost at slow, and GF kept it after the pass gate opened. The switches now sit at the
  diode's gate and the sink's drain.
- A 10 pF filter behind 1 Mohm. GF ended 18 mV short at slow. 5 pF behind 2 Mohm has the same
  corner, settles twice as fast and reads 3.66 against 3.42 nV/sqrt(Hz) at tt (4.93 against 4.47
  at fast).
- A sink mirrored from NB. Unfiltered, NB's noise put 42 nV/sqrt(Hz) on VB at fast. Filtered
  and fed from its own boosted diode, it read 5.8, 2.5 and 7.5 nV/sqrt(Hz) at tt, slow and fast,
  drew 0.37, 0.12 and 0.65 mA, took a band jump no faster than the 600 ohm, and left VB 83 mV
  high 10 ns after the ramp at slow. It was not kept.
- A longer follower. 120 um by 0.4 um takes 0.8 nV/sqrt(Hz) off at 1 MHz, but the longer channel
  has a lower threshold here and lifts VB by 0.12 V at every corner, which moves the bank's
  operating point. The follower stays at 0.13 um.

## Swing at slow

The core bench at slow, first code 0 (`signoff sim signoff/anavarlc.toml core --corner slow --at
first_code=0`, extracted core, run folder /work/runs/int-core-slow0) read swing_code0 = 0.6855 V
with this buffer, against 0.7006 V with the plain one in the CI run of 69d8fa6. At slow the
amplitude loop has no gain at code 0 (VG sits at 0.17 V, where the OTA's load leaves
saturation), so the swing follows VB. The tank lifts VB to 0.32 V at power-up, and the 600 ohm
sink brings it down to 0.069 V by 40 ns, against 0.037 V with 300 ohm. The bypass's release then
moves VB by about 8 mV inside the bench's swing window (41 to 49 ns), where the envelope dips
from 0.698 to 0.682 V.

With the 300 ohm sink back (the rest as above), the short start-up bench at slow settles VB
within 5 mV by 25 ns (36 ns with 600 ohm, 26.5 ns with the plain buffer), VB sits at 0.028 V
against 0.034 V before, and the noise at 1 MHz is 3.42, 1.97 and 4.65 nV/sqrt(Hz) at tt, slow and
fast (`vb_noise`, run folders /work/runs/int-vbnoise-A-*). Its core run at slow, first code 0
(/work/runs/int-core-slow0-vbA), still read swing_code0 = 0.6867 V, so the sink is not the cause.
Both runs also show t_bias at 3.35 ns against 2.25 ns with the plain buffer, since the bypass's
power-up mirror and the boost sink load NB. At slow code 0 the loop is out of gain and the swing
sits on whatever the bias gives it, so the next attempt must find which of the new loads on NB
or the lower VB moves it, before the cell changes.

## The circuit tried

```
* Bank bias VB, a PMOS threshold replica filtered at the gate of a source follower
.subckt vb_buf VB NB VDD VSS

* replica: G sits one PMOS Vsg below VDD
XmRep G G VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
XmRepSink G NB VSS VSS sg13_lv_nmos w=1u l=0.5u

* gate filter, 16 kHz at tt
* VB reaches every varactor, so the replica's and gm_bias's noise is cut here, ahead of the
* follower. MIM, not a MOS capacitor: it cannot leak into the 2 Mohm, and it keeps its value at
* the slow corner, where GF sits near an NMOS threshold.
XrFil G GF VSS rhigh w=0.5u l=600u
XcFil GF VSS cap_cmim w=58u l=58u

* power-up pulse
* PU is coupled up with the supply and pulled down by a trickle from NB. It crosses the pass
* gate's threshold 25 to 30 ns after the ramp and the boost's 10 to 30 ns later.
XcPU VDD PU VDD VDD sg13_lv_pmos w=6u l=1u
XmPUPull PU NB VSS VSS sg13_lv_nmos w=0.5u l=8u
XmPassInvP PASSB PU VDD VDD sg13_lv_pmos w=1u l=0.13u
XmPassInvN PASSB PU VSS VSS sg13_lv_nmos w=1u l=0.13u
XmPassBufP PASS PASSB VDD VDD sg13_lv_pmos w=4u l=0.13u
XmPassBufN PASS PASSB VSS VSS sg13_lv_nmos w=2u l=0.13u
* low threshold, so the boost outlasts the pass gate
XmBoostInvP BOOSTB PU VDD VDD sg13_lv_pmos w=0.3u l=2u
XmBoostInvN BOOSTB PU VSS VSS sg13_lv_nmos w=2u l=0.13u
XmBoostBufP BOOST BOOSTB VDD VDD sg13_lv_pmos w=2u l=0.13u
XmBoostBufN BOOST BOOSTB VSS VSS sg13_lv_nmos w=1u l=0.13u

* filter bypass
* The PMOS well sits on G. At slow G is only 0.55 V, and with the well on VDD the pair was too
* weak to settle GF in the window.
XmPassN G PASS GF VSS sg13_lv_nmos w=40u l=0.13u ng=20
XmPassP G PASSB GF G sg13_lv_pmos w=80u l=0.13u ng=40

* replica boost, ten times the current at the same density
* It gives G the drive to charge XcFil within the window. The boost diode's gate is switched,
* and the boost sink's switch sits in its drain, so neither switch moves G.
XmRepBoost G GB VDD VDD sg13_lv_pmos w=120u l=0.5u ng=60
XmBoostGateN G BOOST GB VSS sg13_lv_nmos w=8u l=0.13u ng=4
XmBoostGateP G BOOSTB GB G sg13_lv_pmos w=16u l=0.13u ng=8
XmBoostOff GB BOOST VDD VDD sg13_lv_pmos w=1u l=0.13u
XmRepSinkBoost BD NB VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5
XmBoostSink G BOOST BD VSS sg13_lv_nmos w=8u l=0.13u ng=4

* follower, VB = VDD - Vsg - Vgs
* VB follows the supply, so a varactor at high capacitance sees about 1 V plus the bank swing
* across its oxide at any VDD.
* 0.13 um: a longer channel has a lower threshold here and lifts VB by 0.12 V (120 um by
* 0.4 um), for only 0.8 nV/sqrt(Hz) less at 1 MHz. 40 um puts VB within 22 mV of the former
* buffer's level at every corner.
XmFol VDD GF VB VSS sg13_lv_nmos w=40u l=0.13u ng=16

* 600 ohm sink
* It drains a band jump's 3.2 pC within about 20 ns at tt, at 0.35 mA of standing current,
* half the former 300 ohm's.
XrSink VB VSS VSS rppd w=4u l=4.3u
.ends vb_buf
```
