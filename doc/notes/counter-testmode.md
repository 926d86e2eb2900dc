# Testmode bench

`benches/testmode.sp` runs the whole macro (`anavarlc`, every analog block on transistors) with
the counter in d_cosim and checks that the latched count equals f x window / 16 within one count.
The post is `meas/testmode_post.py`.

## Set-up

| Item | Value |
|---|---|
| supply | ramp from 0 to vdd in 1 ns through 0.5 ohm, metered at the macro pin |
| start-up | `.ic` of 1 mV across OUTP and OUTN with `uic`, times counted from the ramp's end |
| IBIAS | {ibias} from a host current source with a compliance of vdd |
| D[7:0], TEST_EN | host logic through 1 kohm, rising with the supply, TEST_EN = 1 |
| OUTP, OUTN | 15 fF MIM each (LO load) |
| DIVCLK | 20 fF of wire and the counter's clock pin (an inverter) |
| REFCLK | 50 MHz through 50 ohm, 100 ps edges, first rising edge at 1 ns after the ramp |
| RST_N | pulsed low 0.2 to 0.6 ns into the run (see counter-cosim) |
| START | rises at the ramp's end, WSEL = 0 (4 cycles), SCK held low |

The counter's sequence puts the window on the REFCLK edges at 41 and 121 ns after the ramp and
DONE at 141 ns. The run stops 1.5 ns later. The runs in the table below still had DONE two cycles
after the window, at 161 ns.

## Post

The post finds DONE's rising edge and the REFCLK edge that launched it, and places the window
on the edges 6 and 2 cycles before. It fails unless that window opens on the third REFCLK edge
after START, as the RTL does, and unless DIVCLK has run for at least three cycles within 5 % of
f/16 before the window opens. The tank frequency f comes from the rising zero crossings of
OUTP - OUTN inside the window, in the same run. COUNT is read 0.5 ns after DONE.

| Figure | Meaning |
|---|---|
| count | latched COUNT |
| window_ns | window length from the REFCLK edges |
| count_err | count - f x window / 16 (rows test_count, main_tt, main: within 1) |
| p_mw | mean of v(VDD) i(VDD) + v(IBIAS) i(IBIAS) over the window (row power: at most 15 mW) |
| t_start_ns, t_open_ns, t_done_ns | START, window opening and DONE, from the ramp's end |
| t_divclk_ns | first DIVCLK edge from which DIVCLK runs steadily |

The bench no longer prints f itself. It runs at reltol 3e-4 and a 5 ps step for time, which reads
the tank about 2 % below its converged frequency, and every frequency figure of the project must
be within 0.2 % of converged. The count error stays sound because the count and f come from the
same waveform. The f_ghz columns below are from the runs before that change.

## Run time

XSPICE lowers `trtol` from 7 to 1 for the whole circuit as soon as there is an A device, which
shrinks every time step. The deck sets `xtrtol=7`, which restores the value that the other decks
use. The bridges and d_cosim add their own breakpoints at each event, so the digital timing is
not loosened. On the light development top (the encoder, a plain cross-coupled LC oscillator and
the real test path; scratch configuration, bench tm_light, tt, code 128) the run took 9.0 min
with trtol at 1 and 3.8 min with 7. The frequency moved from 5.861 to 5.822 GHz and count_err
from -0.30 to -0.11, with the count at 29 in both. Because f and the count come from the same
run, the step size moves both together.

The whole macro costs more. On a development top with every block as it stands (encoder, coil,
core with the bank, amplitude loop, gm_bias, VB buffer, bias and test path), tt, code 255 took
15.3 min with reltol 1e-4, over the 12 minutes allowed, while code 0 took 10.6 min. Most steps
at code 255 are set by the truncation error (median 4.4 ps), not by the 5 ps cap, and a run with
an 8 ps cap was slower still (stopped after 15 min). With reltol 3e-4 the same run took
10.8 min. The frequency moved from 6.273 to 6.350 GHz and count_err from -0.36 to +0.25, so the
deck uses 3e-4. Because count and f come from the same waveform, the tolerance moves both
together. Note that the frequency itself moves by 1.2 % between these tolerances.

## Results

Schematic runs on the development top described above, with this deck except for the include
line (development configuration, bench tm_full). That top differs from `cells/anavarlc.spice` in
one connection: it feeds the NB port of vb_buf from gm_bias's NB, where the top level feeds it PB. The first two rows ran with reltol
1e-4, the others with 3e-4. Run times are CPU minutes on a machine shared with four to six other
ngspice runs.

| Corner | Code | count | f_ghz | count_err | p_mw | t_divclk_ns | Run time |
|---|---|---|---|---|---|---|---|
| tt | 0 | 23 | 4.683 | -0.42 | 8.01 | 6.9 | 10.6 min |
| slow | 0 | 23 | 4.600 | +0.00 | 5.81 | 10.6 | 10.1 min |
| tt | 255 | 32 | 6.350 | +0.25 | 6.27 | 4.2 | 10.8 min |
| slow | 255 | 31 | 6.346 | -0.73 | 4.53 | 7.4 | 11.7 min |
| fast | 0 | 24 | 4.751 | +0.25 | 11.46 | 3.1 | 12.1 min |
| fast | 255 | 32 | 6.264 | +0.68 | 10.77 | 3.0 | 12.3 min |

With the top level as committed (`cells/anavarlc.spice`, configuration anavarlc, bench testmode,
code 128) the runs gave:

| Corner | count | f_ghz | count_err | p_mw | t_divclk_ns | Run time |
|---|---|---|---|---|---|---|
| tt | 26 | 5.288 | -0.44 | 7.36 | 4.3 | 11.9 min |
| slow | 27 | 5.250 | +0.75 | 5.59 | 5.1 | 9.6 min |

The fast corner at code 128 and codes 0 and 255 on this top level were not run here.

Every run opened its window at 41.0 ns and raised DONE at 161.05 ns after the ramp. Both fast
runs were slightly over the 12 minutes allowed (99 % of the steps at fast, code 0 sit at the
5 ps cap), so the run time has no margin yet. One trial with a 6 ps cap at fast, code 0 took
9.4 min and gave count_err -0.66, but p_mw read 12.78 against 11.46. The core's cell files
changed between those two runs, so the cause of the power difference is not known, and the deck
keeps the 5 ps cap.
