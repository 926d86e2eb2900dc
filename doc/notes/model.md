# Van der Pol model of the tank

`model/anavarlc_dco.va` is one Verilog-A element between the tank nodes P and N. It holds the
code's capacitance, the tank's own loss and the cross-coupled pair as a cubic conductance, and it
is used with the same `coil` subcircuit as the macro (1.0 nH and 3.456 ohm differential), which
stays in SPICE. With v = V(P) - V(N) the element carries

    i = c dv/dt + g v - g1 v + g3 v^3

from P to N. `make model` compiles it with OpenVAF into `build/model/anavarlc_dco.osdi`, and a deck
loads it with `pre_osdi` in its control block. The element uses continuous-time constructs only.

| Parameter | Unit | Meaning |
|---|---|---|
| c | F | tank capacitance of the code between P and N (half the per-side figure) |
| g | S | tank loss beside the coil's series resistance, between P and N |
| g1 | S | small-signal negative conductance of the pair |
| g3 | A/V^3 | compression of the pair |

All four are instance parameters, so `alter @n1[c] = ...` moves one code to the next. Ports are `p`
and `n`. A model card with no values gives the defaults (1 pF, 1 mS, 5 mS, 5 mA/V^3), which
oscillate but mean nothing.

## What the equations give

The coil's series R has the parallel conductance R C / L at the tank's own frequency, where
R^2 + w^2 L^2 = L / C. The cubic's describing function is -g1 + (3/4) g3 A^2 for a differential
peak A, so the tank settles at

    A = sqrt(4 (g1 - G) / (3 g3)),   G = g + R c / L

and the linear part rings at w^2 = 1 / (L c) - (R / L)^2. The cubic's harmonics lower that by
eps^2 / 16, with eps = (g1 - G) / (w c), the classic van der Pol result. At the tank's figures eps is
about 0.07 and the correction 0.03 %, but `tests/test_model_va.py` uses a tank with eps of 0.24,
where the correction is 0.36 %, so that it is checked as well. There the model reads 0.004 % from
the frequency and 0.08 % from the amplitude of the equations at a 0.25 ps step, and the test holds
it to 0.02 % and 0.5 %. The same comparison rejects the model with twice g3, half of g1, twice c or
a larger loss, and four edited sources (the sign of g1 or g, a factor of 2 on g3, half of c).

## How the bench fits it

The `model` bench (`python3 -m meas.model`) writes its own decks into `$SIGNOFF_DIR` on
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the core is Magic's extraction and every other block
is its schematic. The tank sees what it sees in the macro with TEST_EN low: amp_loop, gm_bias,
vb_buf, the CML divider's input with its bias, and 15 fF of LO load a side. The encoder's lines are
held at the encoder's own DC levels, which come from a DC pass of the encoder at the same codes, as
in the sweep. That saves about 16 % of a free-running run.

| Step | Deck | What it gives |
|---|---|---|
| Resistors | `resistors.sp`: one rppd and one rhigh alone, DC and .noise | their thermal noise against 4kTR |
| Free-running core | `free_128.sp`, `free_0.sp`, `free_255.sp`: the coil, the core and the loop, code held | the transistors' frequency, swing, VG, CT and top-source current |
| Driven core | `driven_<code>.sp`: P = CT + v/2 and N = CT - v/2 at the free-running swing, VG held, CT floating | per-code capacitance, total conductance, the bank's share of the swing |
| Code nearest 5.5 GHz | arithmetic on codes 0 and 255, checked at 128 | the Leeson code |
| Replica | `replica.sp`: the pair and the top source at their schematic sizes, driven as above at 0.8 to 1.2 times each code's swing | g1 and g3 at the operating current, the pair's own noise |
| Model | `model.sp`: the element across the coil at the four codes, 1 ps and 0.5 ps steps | the model's frequency and amplitude |
| Target's own run | `free_<code>.sp` at the target code, 20 ns from the loop's levels at the nearest check code | the settled swing, VG, CT and VB that the target's fits and P_sig use |
| Noise at the target | `held_noise.sp`: VG held, .noise at VB, at PK against PR and on the top source's current | the densities of the phase-noise terms |
| Held runs | `held_steps.sp`, `held_vb_low.sp`, `held_vb_high.sp`: VG and VB from sources, steps of VG, VDD and VB | the pushing factors |

**Operating point.** VG is held in the driven decks at the level that the loop reached in the
free-running run, so the top source feeds the pair the current that the loop settles to. CT is left
floating behind its own MIM, so it finds the common mode at which the pair's mean current equals
the top source's, as in oscillation. It starts at its free-running level by `.ic`.

**Capacitance and loss.** The fundamental of (i_P - i_N) / 2 over one cycle, after two cycles of
settling at 5.5 GHz and 100 points a period, gives the differential admittance Y. Then c = Im Y /
w. A 1 pF ideal capacitor in the same drive reads 0.09 % high, so the model's frequencies read
about 0.05 % low from this alone. The replica gives the pair's own conductance at the same swing,
and g = Re Y less that. What is left is the loss of the feeds, the bank, the fixed MIMs, the
detector, the divider input and the LO load.

**Pair.** Re Y of the replica at five swings is a straight line in A^2, -g1 + (3/4) g3 A^2, and the
fit leaves residuals under 1 % of g1. The replica's top source carries within 0.4 % of the
extracted core's at the same VG. The pair's junctions and wiring are not in this figure; the
replica is used for the conductance only, while every capacitance comes from the extracted core.

**Code nearest 5.5 GHz.** Per side, C = Cfixed + Ccouple (1 - k), and the bank side of the coupling
MIM holds Ccouple (1 - k) / k, where k is the bank's share of the tank swing. Codes 0 and 255 fix
Cfixed and Ccouple, and the bank side is taken as linear in the code. Code 128 checks it: 1735.3 fF
predicted against 1733.6 fF driven. The code whose frequency is nearest 5.5 GHz is then driven
itself. It has a free-running run of its own, long enough for the loop to settle, and its swing, VG and
CT come from there (doc/notes/phase-noise.md).

## Frequency accuracy

Every frequency figure is within 0.2 % of its converged value.

- The free-running run settles at the configuration's own step (gear, 5 ps maximum) and ends in a
  window with a PWL corner every 4 ps, as in the core bench. There the step is about 1 ps, and the
  frequency comes from at least three whole cycles. The note "Frequency figures read low at a 5 ps
  step" gives 4 ps corners within 0.06 % of 1 ps corners on this circuit. The 5 ps reading of the
  same run is printed beside it and sits 0.7 to 0.9 % lower.
- The frequency moves as the swing settles. Runs of 40 ns at each code (5 ps step, plain operating
  point, outside the bench) read the settled frequencies 0.009 %, 0.045 % and 0.063 % below the
  bench's 5 ps readings at codes 0, 128 and 255, so the transistors' figures read at most 0.06 %
  high.
- The model runs at 1 ps and 0.5 ps steps and the bench fails if the two differ by more than 0.1 %.
  They differ by 0.02 to 0.04 %, and the 0.5 ps figure is used.

## Start of the free-running runs

The extracted core costs about 30 ms of CPU a time point, and the loop's slowest mode, the set
point's RC on PR following CT, settles with a time constant of about 5 ns. A run from its plain
operating point starts with no swing, so CT and PR sit 0.11 to 0.19 V above their oscillating
levels and VG well below its own, and it takes about 14 ns to come within 2 % of the settled
current. Three such runs and the fine windows did not fit the bench's 8 minutes.

Code 128 therefore runs first from its plain operating point, with a 14 mA differential pulse of
50 ps into the tank, for 14 ns. Codes 0 and 255 start from an operating point with VG, CT and the
detector and set-point nodes held at the levels of code 128's last nanosecond, and run for 8 ns.
The hold is released at t = 0, so the loop finds its own level. The bench prints the swing's drift
over the operating window. Against the 40 ns runs:

| Code | Swing, bench (V) | Swing, 40 ns (V) | VG, bench (V) | VG, 40 ns (V) | Drift in the bench (%/ns) |
|---|---|---|---|---|---|
| 0 | 0.815 | 0.819 | 0.3589 | 0.3565 | -1.1 |
| 128 | 0.875 | 0.837 | 0.3896 | 0.3952 | -0.7 |
| 255 | 0.885 | 0.863 | 0.4333 | 0.4380 | +0.6 |

So the operating point that the fits take is within about 5 % in swing and 6 mV in VG of the
settled one, and code 128 is the furthest. The capacitance hardly moves with it (a swing 38 % above
the settled one moved the frequency by 0.04 % in the 40 ns run at code 0), but g1 and g3, and with
them the model's amplitude and the Leeson estimate, carry that error.

## Leeson's estimate

The phase noise is an estimate, in the 1/f^2 region of Leeson's expression:

    L(df) = 10 log10[(2 F k T / P_sig) (1 + (f0 / (2 Q df))^2)]

with f0 the model's frequency at the code nearest 5.5 GHz, Q = w0 c / G the loaded tank's Q (G is g
plus the coil's R c / L), P_sig = A^2 G / 2 from the transistors' settled swing at that code, and F
the noise factor. F
is the differential short-circuit noise current of the driven-core deck at its DC operating point
(the extracted core, its neighbours and the pair with each device at half the top source's
current), plus the coil's 4kT R c / L, over 4kT G. It is taken at 5.5 GHz, where the core's noise
is 24 % above its floor near 1 GHz. ngspice gives no .noise with KLU, which is in the
configuration's options and the header's `.option` line, so the two decks that run .noise add
`.option sparse` after the header.

The kit's poly resistors do make noise in .noise: an rppd of 494 ohm and an rhigh of 10.0 kohm
alone give 1.000 and 1.002 times 4kTR (the bench fails outside 0.9 to 1.1). The feeds' noise is
therefore in F.

The estimate leaves out flicker noise. The core's noise at the operating point is twice its level
at 5.5 GHz up to 15.9 MHz, so 1 MHz is well inside the devices' 1/f region. How much of that
reaches the phase depends on the waveform's symmetry, which Leeson's expression does not hold, and
the 1/f^3 corner of the phase noise is not known from this bench. The 1 MHz figure may therefore be
optimistic.

## Results

The tables below come from the bench before the target code had its own settled run. The
phase-noise terms and Leeson's term from the settled swing are in doc/notes/phase-noise.md.

Run: `signoff sim signoff/anavarlc.toml model --corner tt --out build/signoff/model-tt`, typical
corner (1.2 V, 27 C), no mismatch, extracted core, at commit 5e5f974; the run at c32d710 gave
the same figures. The transistors' figures are the free-running extracted core; the model's are
the Verilog-A element.

| Code | f, model (GHz) | f, transistors (GHz) | Error | c (fF, P to N) | g (mS) | g1 (mS) | g3 (mA/V^3) | Swing, model (V) | Swing, transistors (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 4.8013 | 4.8143 | -0.27 % | 1084.0 | 0.712 | 6.405 | 3.717 | 0.836 | 0.815 |
| 128 | 5.3757 | 5.3910 | -0.28 % | 866.8 | 0.747 | 5.688 | 3.233 | 0.896 | 0.875 |
| 255 | 6.3596 | 6.3755 | -0.25 % | 621.1 | 0.838 | 4.850 | 2.892 | 0.927 | 0.885 |
| 149 | 5.5001 | | | 828.4 | 0.759 | 5.550 | 3.179 | 0.899 | |

model.f_err_pct is 0.283 % (limit 1.5 %). The model reads low by the same 0.25 to 0.28 % at every
code, of which about 0.05 % is the driven runs' time step and up to 0.06 % the transistors' own
settling. Its swing is 2.5 to 4.8 % above the transistors', about what the operating point carries
from the settling.

The Leeson estimate at code 149 (model):

| Term | Value |
|---|---|
| f0 | 5.5001 GHz |
| Q, loaded | 7.90 (G = 3.622 mS: 0.759 mS beside the coil, 2.863 mS of coil) |
| P_sig | 1.464 mW (0.899 V differential peak) |
| F | 3.15 (core 1.416e-22 A^2/Hz, the pair's replica alone 0.992e-22, coil 0.475e-22, 4kT G 0.600e-22) |
| kT | 4.144e-21 J (300.15 K) |
| Estimate at 100 kHz, 1 MHz, 10 MHz | -96.7, -116.7, -136.7 dBc/Hz |

model.pn_1mhz_dbc is -116.7 dBc/Hz, which meets the specification's -110 dBc/Hz and the stretch
row's -115 dBc/Hz, as an estimate with the limits above.

## Run time

The bench is held to 8 minutes of wall time at tt on one CPU. Three runs of the same decks:

| Run | Load on the 8 cores | Wall time | ngspice CPU | Free-running runs, codes 128, 0, 255 |
|---|---|---|---|---|
| first, stopped at its last step on a noise table without its header line | near 1 | 6 min 20 s | | 112, 81, 108 s |
| commit 5e5f974 | about 3 | 7 min 12 s | 421 s | 119, 96, 145 s |
| commit c32d710 | 15 to 17 | 8 min 34 s | 502 s | 159, 120, 144 s |

The driven decks take 12 to 26 s each and the rest under 5 s. With a CPU of its own the bench
fits its 8 minutes, with about a minute to spare, but not when the machine is shared as in the last
run. The configuration allows it 12 minutes.

## Failures met while building the bench

- The first fine window (1.15 ns) held four whole cycles at code 0, where the bench then asked for
  five, and the bench failed there. The window is now 0.95 ns and three cycles are enough, since
  crossings interpolated at a 1 ps step fix the period far better than 0.01 %.
- .noise refused to run on a drive source without an AC value ("ac input not found"), and in the
  replica deck a `save` list from an earlier transient left .noise nothing to record. The source now
  has `ac 1`, and .noise runs before any `save`.
- Every code settling from its plain operating point for 14 to 16 ns put the bench over its 8
  minutes, which led to the start described above.
- With the bank cells decoupled by a MIM, the free run at code 128 stopped at 40 fs with
  "timestep too small" on the top source's branch, started from its operating point with KLU (CI
  run of 192411d). The same deck ran through on Sparse, and so did the old core on KLU. The free
  runs now use Sparse. `signoff sim signoff/anavarlc.toml model --corner tt` on 2268700 then gave
  f_err 0.29 % (code 128) and -116.9 dBc/Hz in 215 CPU-seconds.
