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
| `cml_div2_second` | VDD VSS CKP CKN NB QP QN | CML divider by 2 of the same kind at a quarter of the current, clocked by the first divider through 10 fF MIMs; the clock gates are biased from NB through 40 kohm. It is off while NB is clamped |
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
1 um copies of the diode (about 50 uA each at tt), clocked from QP and QN through 10 fF MIMs and
biased from NB through 40 kohm rhigh resistors. The loads are 4.8 kohm and the latch pairs 2 um.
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

On a plain 10 fF capacitor in place of the divider, `div_cin.sp` reads 10.08 fF on both sides.

The host's IBIAS source in the benches gives the corner's `ibias` until the pin comes within
about 0.15 V of VDD, so the pin rises there and the source stops when the diode is cut. A stopped
divider reads as `ratio = 0`. A run of `testpath.sp` takes about 35 s at 4.4 GHz, `div_cin.sp`
about 15 s and `testpath_idle.sp` about 4.5 min, each on one thread.

## Results

Schematic runs with `signoff sim` on a development configuration that lists the five cells and
these benches. The corners are those of the specification (tt 1.2 V 27 C, slow ss 1.08 V -40 C,
fast ff 1.32 V 85 C), 250 mV per side unless noted.

| Bench | Corner | fin | ratio | i_cml_ma | i_cmos_ma | t_divclk_ns |
|---|---|---|---|---|---|---|
| testpath | tt | 4.4 GHz | 16 | 1.07 | 0.14 | 1.49 |
| testpath | tt | 5.5 GHz | 16 | 1.11 | 0.18 | 1.49 |
| testpath | tt | 7.0 GHz | 16 | 1.14 | 0.22 | 1.49 |
| testpath | slow | 4.4 GHz | 16 | 0.78 | 0.13 | 2.21 |
| testpath | slow | 7.0 GHz | 16 | 0.79 | 0.19 | 2.21 |
| testpath | fast | 4.4 GHz | 16 | 1.37 | 0.16 | 2.30 |
| testpath | fast | 7.0 GHz | 16 | 1.47 | 0.26 | 2.78 |
| testpath | fast at 1.08 V | 4.4 GHz | 16 | 1.12 | 0.13 | 1.41 |
| testpath | fast at 1.08 V | 7.0 GHz | 16 | 1.18 | 0.20 | 1.41 |
| testpath | fast, 200 mV | 4.4 GHz | 16 | 1.35 | 0.16 | 2.72 |
| testpath | slow, 200 mV | 7.0 GHz | 0 (fails) | 0.73 | 0.00 | |
| testpath | slow at 85 C | 7.0 GHz | 0 (fails) | 0.71 | 0.00 | |

The budgets at tt are met: 1.14 mA for the divider and converter at 7.0 GHz (budget 1.2 mA) and
0.22 mA for the TSPC chain and buffer (budget 0.4 mA). IBIAS is 50 uA. Note that the divider and
converter have only 5 % of margin at 7.0 GHz and tt.

| Bench | Corner | Figures |
|---|---|---|
| testpath_idle | fast | i_off_ua 0.19, i_on_ma 1.68 |
| testpath_idle | tt | i_off_ua 0.004, i_on_ma 1.33 |
| div_cin | tt | cin_on_ff 8.60, cin_off_ff 8.71, cin_diff_ff -0.11 |
| div_cin | slow | cin_on_ff 8.98, cin_off_ff 8.96, cin_diff_ff 0.03 |
| div_cin | fast | cin_on_ff 8.19, cin_off_ff 8.42, cin_diff_ff -0.23 |

The TSPC stage alone, clocked through a 2/1 um inverter with 30 ps edges and loaded by two more
stages, divides at 4.2 GHz at tt, slow and fast (development deck, not part of the project).

## Limits and open items

- At slow the chain divides at 7.0 GHz only at -40 C with 250 mV. At 85 C it divides at 6.2 and
  6.6 GHz and fails at 7.0 GHz (development deck with the same cells). In the failing runs the
  divider's outputs still toggle at 3.5 GHz, so the converter is the limit: its output is a slow
  triangle at 3.5 GHz and the inverters after it lose the pulse. The tank's
  highest frequency at slow is about 6.2 GHz, so the margin there is about 6 %, short of the
  1.2 times that the TSPC stages have.
- The MIM's bottom-plate capacitance is not in the kit's model. The bottom plate is placed on
  the gate side so that it loads the clock gate rather than the tank, and it will lower the
  coupling by a few percent once extracted.
- The benches were run once per corner as listed. No mismatch run was made, and the
  start device's 20 mV was not compared with the divider's offset under mismatch.
