# Amplitude loop phase margin

The amplitude loop has one integrating node, the OTA's output VG, where XcComp sets the dominant
pole. The architecture asks for a phase margin of at least 60 degrees. With XcComp at 22 by
22 um we read an equivalent second-order margin of 38 to 52 degrees on the extracted core over
tt, slow and fast at codes 0 and 255, worst at slow, code 255. A second MIM of 1.1 pF now hangs
on VG through 2.9 kohm, and the loop shows no overshoot in any of the six cases. This note gives
the measurement, the figures, the cause and the fix.

## Measurement

The envelope has no small-signal operating point, so the loop is measured in a transient.
`benches/loop_margin.sp` powers the whole macro up at a fixed code with test mode off, waits
40 ns (`tsettle`), then steps a current of 4 uA into VG with a 100 ps edge and runs 30 ns more.
`meas/loop_margin.py` averages PK - PR (the OTA's input), VG and the tank's RMS over every
carrier cycle, which removes the detector's ripple at twice the carrier. The level before the
step is the mean of the last 3 ns before it, and the final value the mean of the last 5 ns.

We watch PK - PR rather than the envelope. With a current i injected into VG and the OTA
acting as a transconductance gm from PK - PR into VG, PK - PR answers with (i / gm) x T / (1 + T),
where T is the whole loop gain (top source, tank, centre tap, detector, set-point follower and
the VG node). Nothing outside the loop shapes that response. A step of the set point would first
pass through the set point's own RC (XrSet and XcRef, a few ns), and the envelope carries the
inverse of the detector's and the centre tap's response on top of T / (1 + T). The envelope's
overshoot is printed for comparison only. It ranges from 1 % (fast, code 255) to 60 % (slow,
code 255) where PK - PR gives 16 % and 32 %.

The margin comes from the overshoot Mp of PK - PR. For a second-order loop
T(s) = wn^2 / (s (s + 2 zeta wn)):

    zeta = -ln(Mp) / sqrt(pi^2 + ln(Mp)^2)
    k    = sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)        crossover wc = k wn
    PM   = atan(2 zeta / k)

For example 9.5 % overshoot gives zeta = 0.6 and 59.2 degrees, so the 60 degree aim needs an
overshoot under about 9 %. The formula assumes that:

- the loop is a dominant pole with one further pole, the higher poles lumped into it;
- the OTA is a plain transconductor up to the crossover (its mirror pole at D1 is far above it)
  and ignores the common mode that PK and PR share;
- the step is small. At tt, code 0 on the schematic, steps of +2, +4 and -2 uA gave 45.6, 45.1
  and 45.0 degrees;
- the loop's DC gain is large. A finite DC gain gives a two-pole loop with the same overshoot
  more margin, so in that respect the figure is a lower bound (see below).

As a check the post also fits a second-order step with a delay (gain, zeta, wn and delay) to the
whole response by least squares. Its damping gives `loop_pm_fit_deg`, and its wn gives
`loop_crossover_mhz`. The delay, 0.3 to 0.5 ns, stands for the slow start that the poles
beyond the second give, and the fit leaves 0.3 to 0.7 % of the step as residual.

## Results

With XcComp at 22 by 22 um, extracted core (Magic) with every other block on the schematic, 4 uA into VG after 40 ns,
`signoff sim signoff/dev/loop.toml loop_margin --corner C --at code=K --out build/signoff/loop-CK`
with the deck of commit 6b680db, whose 40 ns became the `tsettle` parameter later without other
change. The post is that of commit e5ec1b7, except for slow, code 0, whose envelope figures come
from the post's first version, which took each cycle's sampled maximum.

| Corner | Code | PK - PR step | Overshoot | Peak after | zeta | PM from overshoot | PM from fit | Crossover | Envelope step | Envelope overshoot |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | -7.56 mV | 22.6 % | 4.48 ns | 0.428 | 45.7 deg | 45.5 deg | 114 MHz | -20.3 mV | 21.6 % |
| tt | 255 | -7.70 mV | 25.5 % | 4.10 ns | 0.399 | 43.0 deg | 42.9 deg | 127 MHz | -20.1 mV | 22.4 % |
| slow | 0 | -9.67 mV | 19.2 % | 5.92 ns | 0.465 | 48.9 deg | 49.1 deg | 83 MHz | -25.2 mV | 35.3 % |
| slow | 255 | -9.39 mV | 31.1 % | 4.65 ns | 0.348 | 38.2 deg | 38.8 deg | 114 MHz | -26.0 mV | 59.2 % |
| fast | 0 | -6.15 mV | 23.6 % | 3.54 ns | 0.418 | 44.8 deg | 44.4 deg | 146 MHz | -16.1 mV | 11.9 % |
| fast | 255 | -6.26 mV | 16.5 % | 3.52 ns | 0.498 | 51.6 deg | 51.4 deg | 144 MHz | -16.7 mV | 1.1 % |

The envelope step is 2 to 4 % of the swing. VG rose by 5.5 to 8.6 mV in every run.

At slow the start-up has not quite settled after 40 ns. PK - PR was still drifting by 8 and 10 %
of the step over 30 ns (`loop_drift_pct`), against at most 3 % at tt and fast. Runs with
`--at tsettle=80n` (folders `loop-slow0-settle80` and `loop-slow255-settle80`) drifted by under
0.2 % and gave 47.7 and 37.5 degrees (fit 48.2 and 38.6), so the slow figures above are good to
about a degree.

## DC loop gain

The OTA's gain can be read from the two codes at one corner: VG moves by 82, 92 and 61 mV for
7.5, 7.2 and 7.2 mV of PK - PR at tt, slow and fast, so about 11, 13 and 8.5. Each run gives
the rest of the loop's DC gain as the ratio of the PK - PR and VG steps (1.07 to 1.52). Their
product puts the loop's DC gain between 9 (fast) and 19 (slow, code 255). A two-pole loop with
that DC gain and the measured damping has 2 to 6 degrees more margin than the table, from
40 degrees at slow, code 255 to 57 degrees at fast, code 255. It is an estimate, because the
OTA's gain is a secant over a large change of VG, but it leaves every case under 60 degrees.

## Cause

The loop crosses over at 83 to 146 MHz. XcComp with the OTA's output resistance does make VG the
dominant pole, but with a DC gain of only 9 to 19 the crossover lands within a factor of two of
the loop's other poles: the peak detector (about 1 ns on its 15 by 15 um hold MIM), the tank's
envelope and the centre tap with its 50 by 50 um decoupling MIM. Their phase at the crossover
is what takes the margin down to 40 to 50 degrees. The margin is least at slow, code 255, where
the swing moves most for a millivolt of VG (1.52 mV of PK - PR against 1.07 to 1.36 elsewhere),
so the loop gain is highest there.

A trial in a copy of the deck, not committed, put a second MIM from VG to VSS at slow, code 255
(same bench and run length). A 22 by 22 um MIM, about doubling XcComp, gave 8.0 % overshoot,
60.9 degrees (fit 60.8) and a crossover of 66 MHz. A 31 by 31 um MIM gave 1.6 %, 69.7 degrees and
45 MHz. With the extra capacitor the start-up was still settling when the step came (drift 21 and
34 % of the step), so these two figures are looser than the table's.

## Fix

Each change below was run in a copy of the project with only amp_loop changed, at slow, code 255
with the 80 ns settle (`signoff sim signoff/dev/loop.toml loop_margin --corner slow --at
code=255 --at tsettle=80n`), and in the core bench at fast, first_code 0 (`signoff sim
signoff/anavarlc.toml core --corner fast --at first_code=0`), where the pair's drain peaks at
power-up. Every run is on the extracted core.

| Change | Overshoot | PM from overshoot | PM from fit | Crossover | stress_v, fast, first_code 0 |
|---|---|---|---|---|---|
| none, XcComp 22 by 22 um (0.73 pF) | | 37.5 deg | 38.6 deg | | 1.61 V |
| XcComp 31 by 31 um | 10.2 % | 58.4 deg | 58.7 deg | 68.5 MHz | not run |
| XcComp 35 by 35 um | 5.4 % | 64.1 deg | 64.5 deg | 54.8 MHz | 1.698 V |
| 22 um and 1.1 pF through about 1 kohm (rppd 3.5 um) | stopped | | | | 1.635 V |
| 22 um and 1.1 pF through 2.9 kohm (rppd 11 um), kept | 0.03 % | at least 73.8 deg | 76.0 deg | 94.6 MHz | 1.610 V |

The first line's margins are the 80 ns runs of the Results section (`loop-slow255-settle80`),
and its stress is the fast corner's figure in the sign-off run of commit de97ccf. 31 um stays
under 60 degrees once start-up has settled, so the earlier trial's 60.9 degrees, taken while
start-up still drifted by 21 to 34 % of the step, read high.

35 um met the margin, and it was the first fix taken into the design (commit d68a7b3). Its
sign-off run (`signoff run signoff/anavarlc.toml --release`) then gave a peak of 1.698 V on the
pair's drain 2.9 ns after the supply ramp at fast, code 0, against 1.61 V before. The limiter
lifts VG at power-up by charging the pole capacitor, and with 2.5 times the capacitance it came
too late. The note on core stress explains why XcComp had been cut to 0.73 pF in the first place.

The kept fix leaves XcComp at 0.73 pF and adds XcSlow (27 by 27 um, 1.1 pF) through XrSlow, a
2.9 kohm rppd (2.6 to 3.2 kohm over the corners). The branch's time constant is about 3 ns, so
for the limiter's first nanoseconds VG sees little more than XcComp. The pair's drain then peaks
at 1.598 V at power-up, and stress_v, 1.610 V, is the varactors' figure after the code step. At the
loop's crossover the branch adds capacitance and, with its zero near 50 MHz, phase lead. The
step of PK - PR then rises without overshoot, so the overshoot is under the post's floor of
0.1 % and its margin reads 73.8 degrees, the floor's value. The second-order fit leaves 2.4 to
3.1 % of the step as residual against 0.3 to 0.7 % before, because a pole-zero pair adds a slow
tail that a second-order step cannot follow, so its margins are rough figures. In the core bench
at fast, code 0 the loop settled in 4.7 ns after the step (5.5 ns with the 35 um XcComp). The 1 kohm branch
was stopped, since its stress was already over that of the 2.9 kohm one.

With the kept fix, at every corner and code (the deck's settle is now 80 ns, so `make loop-margin`
reruns these):

| Corner | Code | PK - PR step | Overshoot | PM from overshoot | PM from fit | Fit residual | Crossover | Drift |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | -7.52 mV | 0.08 % | 73.8 deg | 82.2 deg | 2.9 % | 82 MHz | 0.10 % |
| tt | 255 | -7.67 mV | 0.09 % | 73.8 deg | 80.6 deg | 3.1 % | 100 MHz | 1.00 % |
| slow | 0 | -9.55 mV | 0.11 % | 73.8 deg | 83.7 deg | 2.4 % | 57 MHz | 1.12 % |
| slow | 255 | -9.23 mV | 0.03 % | 73.8 deg | 76.0 deg | 2.8 % | 95 MHz | 0.57 % |
| fast | 0 | -6.14 mV | 0.03 % | 73.8 deg | 81.5 deg | 3.1 % | 110 MHz | 0.00 % |
| fast | 255 | -6.26 mV | 0.17 % | 73.4 deg | 86.7 deg | 3.2 % | 88 MHz | 0.03 % |

The overshoot is at most 0.17 % (fast, code 255), so the margin from it is at least 73.4 degrees
in every case, and the least margin from the fit is 76.0 degrees (slow, code 255). The figures
are single runs into the folders `loop-slow255`, `loop-slow0` and `loop-margin-ttfast` of that
copy, with this deck and post and the settle given with `--at`.

## Runs

`make loop-margin` runs the six cases two at a time into `build/signoff/loop-margin`. The
figures above are from single runs into the folders named in the table. Each run took one CPU
for 440 to 791 s of wall time (6 to 11 CPU-seconds a simulated ns, the code 255 runs the slower),
and 736 and 1021 s with the 80 ns settle. The two trial runs took 845 and 842 s. The first tt
runs stopped in the post (551 and 812 s), because the cycle's sampled maximum beat with the 5 ps
step by about 2 mV and failed the settle check, so the post takes each cycle's RMS instead and
those two cases were run again. The runs of the Fix section took about 20 minutes each, one CPU
a run, beside a sign-off run, with `patience = 3` in the copy's `signoff/dev/loop.toml` after the
first two had hit the 30-minute time-out. That file now allows 45 minutes.
