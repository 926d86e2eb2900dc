# Test path

The test path divides the tank by 16 for the counter. A CML master-slave divider by 2 takes the
tank nodes P and N through small MIM capacitors, and a second, lighter CML divider by 2 follows
it. A converter turns the second divider's output into a CMOS clock, two TSPC dividers by 2
follow, and a gated buffer drives DIVCLK. Everything is biased from the host's IBIAS and is
switched off by TEST_EN = 0.

The second CML divider replaced the first TSPC stage of the first cut, which stopped near 6.4 to
7.0 GHz at slow (see testpath-slow-hole.md). With it the converter runs at no more than 1.75 GHz
and the first TSPC stage at no more than 1.75 GHz as well, so the CMOS part of the chain has a
large margin at every corner.

## Blocks

| Cell | Ports, in order | Function |
|---|---|---|
| `bias` | VDD VSS IBIAS TEST_EN NB | IBIAS into a 1 um diode NMOS, whose gate NB is the mirror gate. TEST_EN = 0 opens the gate-drain transmission gate and clamps NB to VSS |
| `cml_div2` | VDD VSS P N TEST_EN NB QP QN | CML divider by 2 with rppd loads. P and N reach the clock devices through 20 fF MIMs; the clock gates are biased from NB through 20 kohm |
| `cml_div2_second` | VDD VSS CKP CKN NB QP QN | CML divider by 2 of the same kind at about four fifths of the current, clocked by the first divider through 16 fF MIMs; the clock gates are biased from NB through 40 kohm. It is off while NB is clamped |
| `cml2cmos` | VDD VSS INP INN TEST_EN NB OUT | NMOS pair with a PMOS mirror, tail mirrored from NB, then three inverters. OUT is low while TEST_EN = 0 |
| `tspc_div2` | VDD VSS CLK TEST_EN OUT | TSPC divider by 2 (QB fed back to D) with an output inverter. TEST_EN = 0 holds QB high |
| `test_buf` | VDD VSS IN TEST_EN DIVCLK | NAND2 of IN and TEST_EN and an inverter, so DIVCLK is low while TEST_EN = 0 |

No other leaf cell is used. Each block makes its own TEST_EN complement with a small inverter.

The blocks join as follows. NB runs from `bias` to both CML dividers and `cml2cmos`, which are the
only users of the mirror.

```
Xbias  VDD VSS IBIAS TEST_EN NB bias
Xcml   VDD VSS P N TEST_EN NB QP QN cml_div2
Xcml2  VDD VSS QP QN NB Q4P Q4N cml_div2_second
Xconv  VDD VSS Q4P Q4N TEST_EN NB CLK1 cml2cmos
Xtspc1 VDD VSS CLK1 TEST_EN CLK2 tspc_div2
Xtspc2 VDD VSS CLK2 TEST_EN CLK3 tspc_div2
Xbuf   VDD VSS CLK3 TEST_EN DIVCLK test_buf
```

| Stage | Input at 4.4 GHz | Input at 7.0 GHz |
|---|---|---|
| `cml_div2` | 4.4 GHz | 7.0 GHz |
| `cml_div2_second` | 2.2 GHz | 3.5 GHz |
| `cml2cmos`, first `tspc_div2` | 1.1 GHz | 1.75 GHz |
| second `tspc_div2` | 0.55 GHz | 0.875 GHz |
| `test_buf` | 275 MHz | 437.5 MHz |

In the macro P and N are OUTP and OUTN. DIVCLK carries the counter's clock pin and its wire, about
20 fF, which the benches model with the kit's `cparasitic` and one gate of 0.74/1.12 um.

## CML divider

The clock devices have no tail below them. Each is a 3.5 um copy of the 1 um diode, so its DC
current is 3.5 times IBIAS, and the tank swing rides on top of that bias
through the MIM. A fixed clock bias does not track the process, so the clock gates take their DC
from NB through 20 kohm rhigh resistors. The loads are 1.9 kohm, and the data and hold pairs are
6 um. A PMOS header between VDD and the loads opens with TEST_EN = 0, because the clock gates
still swing about 0.2 V around VSS while the tank runs and would otherwise draw current.

Two devices are unusual. A 0.2 um copy of the diode pulls 10 uA from one master output, which
unbalances the master by about 20 mV. The divider then leaves its balanced point as soon as
TEST_EN rises, always in the same phase. Two PMOS capacitors (1.2/0.5 um) hang on the clock gates
with source and drain on the TEST_EN complement. They are inverted while the divider is off and
depleted while it runs, which makes up for the gate capacitance that the clock devices lose when
they are off (see testpath-mode-pull.md).

## Second CML divider

The second divider is a copy of the first in kind, scaled to its input. Its clock devices are
2.75 um copies of the diode (about 140 uA each at tt), clocked from QP and QN through 16 fF MIMs
and biased from NB through 40 kohm rhigh resistors. The loads are 2.4 kohm and the latch pairs
8 um. These sizes hold its latches' gain where the loads are at bcs and at 85 C
(testpath-second-divider-gain.md).
A first try with a tail and a clock pair DC-coupled to QP and QN failed at slow at every
frequency. QP and QN sit near 0.75 V there, which left the tail node at 0.15 V and the latch
with 30 mV of swing.

The divider needs no header. While TEST_EN = 0 the clamped NB holds its clock devices off, so
every output sits at VDD through its load and nothing draws current. A 0.15 um copy of the diode
on MN makes it leave that balanced state in one phase as soon as NB rises, as in the first
divider.

## Converter, TSPC and buffer

The converter is a mirror-load differential amplifier on the second divider's outputs, with a
tail 3 times the diode, followed by a chain of inverters with a fanout of about 2 into the first
TSPC's 7 um of clock gates. Its pair is 3 um because it loads the second divider. While
TEST_EN = 0 the tail is off and XO is held high, so OUT rests low. The TSPC stages use 1.5 to
2 um devices. Clocked through the converter's inverters by a chirped clock, two stages divide
correctly up to 5 GHz at slow, tt and fast (development deck, schematic), against the 2.1 GHz
(1.2 times 1.75 GHz) that the first stage must reach.

While TEST_EN = 0 every clock is low and a PMOS holds QB high, so X is driven low, Y is driven
high and no node floats (see the design review, R12). When TEST_EN rises every stage starts from
that state.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| `benches/testpath.sp` | Tank-like drive, a sinusoid of `amp` (250 mV) per side through 150 ohm at 0.7 V common mode and `fin` (5.5 GHz), supply ramp, TEST_EN rising at 3 ns. The post `meas/testpath_post.py` counts DIVCLK over 512 input cycles from 15 ns | `ratio`, `fdiv_mhz`, `divclk_edges`, `t_divclk_ns` (first DIVCLK edge after TEST_EN), `vin_se_mv`, `i_cml_ma` (bias, divider and converter), `i_cmos_ma` (TSPC chain and buffer), `i_ibias_ua` |
| `benches/testpath_idle.sp` | The same path, TEST_EN high from 3 to 40 ns and then low for 2 us, tank swinging 400 mV per side | `i_off_ua` (VDD plus the IBIAS pin over the last 100 ns), `i_on_ma` |
| `benches/div_cin.sp` | 400 mV per side at 5.5 GHz through 150 ohm, 50 input cycles with TEST_EN low and 50 with it high. The capacitance is the quadrature part of the fundamental of the pin current over the pin voltage | `cin_on_ff`, `cin_off_ff`, `cin_diff_ff` and each side's values |
| `benches/testpath_sweep.sp` | The same drive with its phase from a B source: 4.3 GHz until 15 ns, a linear chirp to 7.1 GHz over 200 ns, then 7.1 GHz. The post (`meas/testpath_post.py --sweep`) counts the input's own zero crossings in each DIVCLK period while the input is between 4.4 and 7.0 GHz, and a gap of more than 16 cycles from the window's start to the first edge, or from the last edge to its end, counts as well. It fails on a cut or missing waveform and when the input at the window's ends is more than 1 % off 4.4 or 7.0 GHz | `sweep_dev_cycles` (worst input cycles in a period less 16), `sweep_wrong_periods` (periods off by more than half a cycle), `sweep_periods`, `sweep_fin_start_ghz`, `sweep_fin_stop_ghz`, `sweep_vin_se_mv` |

On a plain 10 fF capacitor in place of the divider, `div_cin.sp` reads 10.08 fF on both sides.

The host's IBIAS source in the benches gives the corner's `ibias` until the pin comes within
about 0.15 V of VDD, so the pin rises there and the source stops when the diode is cut. A stopped
divider reads as `ratio = 0`. A run of `testpath.sp` takes about 35 s at 4.4 GHz, `div_cin.sp`
about 15 s, `testpath_sweep.sp` about 80 s and `testpath_idle.sp` about 4.5 min, each on one
thread.

The chirp changes the input by about 40 MHz from one DIVCLK period to the next, so about 65
periods cover the range. A divider that keeps a fixed latency reads a few hundredths of a
cycle long, because each period closes on an input that is slightly faster than the one it
counted. A wrong count moves the figure by a whole cycle or more.

## Results

Schematic runs with `signoff sim signoff/anavarlc.toml BENCH --corner CORNER` at the
specification's corners (tt 1.2 V 27 C 50 uA, slow ss 1.08 V -40 C 40 uA, fast ff 1.32 V 85 C
60 uA), 250 mV per side unless noted.

| Bench | Corner | fin | ratio | i_cml_ma | i_cmos_ma | t_divclk_ns |
|---|---|---|---|---|---|---|
| testpath | tt | 4.4 GHz | 16 | 1.52 | 0.08 | 1.63 |
| testpath | tt | 7.0 GHz | 16 | 1.51 | 0.13 | 1.63 |
| testpath | slow | 4.4 GHz | 16 | 1.12 | 0.07 | 3.46 |
| testpath | slow | 7.0 GHz | 16 | 1.08 | 0.11 | 3.46 |
| testpath | fast | 4.4 GHz | 16 | 1.92 | 0.09 | 1.29 |
| testpath | fast | 7.0 GHz | 16 | 1.94 | 0.14 | 1.29 |

With IBIAS at 40, 50 and 60 uA at each corner the ratio is 16 at 4.4, 5.5 and 7.0 GHz in all 27
runs (`--at ibias=40e-6,50e-6,60e-6 --at fin=4.4e9,5.5e9,7.0e9`). The TSPC chain and buffer draw
0.13 mA at tt and 7.0 GHz (budget 0.4 mA). The bias, both CML dividers and the converter draw
1.51 mA, over the plan's 1.2 mA, which is listed as open. The first DIVCLK edge comes 1.3 to
3.5 ns after TEST_EN rises.

The divider_sweep row runs `testpath_sweep.sp` with 5 fixed-seed mismatch samples at each corner
and each swing. No period was wrong in any of the 30 runs.

| Corner | 0.25 V a side | 0.55 V a side |
|---|---|---|
| tt | 0.031 to 0.032 | 0.031 to 0.032 |
| slow | 0.043 to 0.044 | 0.043 to 0.044 |
| fast | 0.025 to 0.026 | 0.024 to 0.025 |

The figures are the worst input cycles in a period less 16 over the samples (row limit 0.5).
Taken on to 8.0 GHz at slow with 250 mV per side, DIVCLK is right up to 7.18 to 7.52 GHz over
the 5 samples (development run of the same bench with `--at f_high=8.1e9 --at f_last=8.0e9`).
The crossings are in testpath-crossings.md.

| Bench | Corner | Figures |
|---|---|---|
| testpath_idle | fast | i_off_ua 0.19, i_on_ma 2.13 |
| div_cin | tt | cin_on_ff 9.51, cin_off_ff 9.62, cin_diff_ff -0.11 |
| div_cin | slow | cin_on_ff 10.10, cin_off_ff 10.04, cin_diff_ff 0.06 |
| div_cin | fast | cin_on_ff 8.91, cin_off_ff 9.15, cin_diff_ff -0.24 |

The whole macro's count and power in test mode are in the datasheet, from the sign-off run.

## Limits and open items

- The MIM's bottom-plate capacitance is not in the kit's model. The bottom plate is placed on
  the gate side so that it loads the clock gate rather than the tank (in the second divider, the
  first divider's output), and it will lower the coupling by a few percent once extracted.
- The mismatch runs cover the sweep only. The idle current and the input capacitance were run
  once per corner without mismatch.
- Nothing here is extracted. The first divider sets the chain's top frequency at slow with
  60 uA, and both dividers' wiring will matter once they are drawn.
