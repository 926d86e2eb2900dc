# Phase noise: every term at the code nearest 5.5 GHz

The model bench (`python3 -m meas.model`) gives the phase noise as a sum of terms at the code
nearest 5.5 GHz. The pair, tank and feeds are Leeson's estimate, as before. Every other source
reaches the phase by moving the frequency, so its term is an FM term

    L(df) = 10 log10(K^2 S / (2 df^2))

with K the pushing factor in Hz per unit of the source and S the source's one-sided density. The
total is the power sum of the pair, VB, amplitude-loop and top-source terms. Every figure here is
an estimate from .noise and from transients of the extracted core, and it says so in its name or
beside it. The locked `phase_noise` row still reads Leeson's term alone (`model.pn_1mhz_dbc`).

| Term | Pushing K | Density S | Figure at 1 MHz |
|---|---|---|---|
| pair, tank and feeds | Leeson's expression | F from .noise of the driven core | `pn_pair_1mhz_dbc` |
| VB | df/dVB, VB at -25 and +25 mV | .noise at VB with vb_buf, gm_bias and the feeds and bank as load | `pn_vb_1mhz_dbc` |
| amplitude loop | df/dA along VG | .noise of PK against PR with VG held, over dPK/dA squared | `pn_loop_1mhz_dbc` |
| top source | df/dI along VG | drain current noise of the top source alone at its operating point | `pn_top_bound_1mhz_dbc` |
| supply | df/dVDD | the density that would hold this term at -122 dBc/Hz | `supply_density_1mhz_nv_rthz` |

The same figures exist at 100 kHz and 10 MHz (`100khz`, `10mhz`), and `pn_total_*_dbc` is the sum.
The supply is not in the sum.

## How the bench gets them

**Settled swing.** The target code now has a free-running run of its own, 20 ns with the loop
closed, starting from the loop's levels at the nearest check code (128). Leeson's P_sig is
A^2 G / 2 with A the transistors' swing over the last 2 ns of that run, not the model's amplitude.
The swing's drift there is printed as `swing_drift_5g5_pct_ns`. If it is above 0.1 %/ns the bench
says that the phase-noise figures are bounds. A 25 ns copy of this run (the bench's deck with a
longer settle, run with ngspice in /work/runs/pn-settle-137 on the extracted netlist of the
clean-clone CI run of 2268700) showed the swing at 0.8426 V at 20 ns and 0.8414 V at 23 ns, heading for about 0.839 V, so the 20 ns reading is within
0.5 % of settled (about 0.04 dB in Leeson's term).

**Pushing factors.** VG and VB are held by sources at the settled run's levels, so the loop is
open, and the core oscillates on its own with the coil. One run starts from its operating point
and steps VG down and up, then VDD down and up, with a base window between and after. Each
condition gets 2.5 ns to settle and then a 0.95 ns window with PWL corners every 4 ps, which holds
ngspice's step near 1 ps, as in the free-running runs. The VG step is 5 % of the top source's
current over its gm (10.3 mV at tt). VB is not stepped in that run, because the feeds (rppd, about
0.5 kohm) charge the bank side of the coupling MIM with a time constant of a few nanoseconds.
Instead, two short runs start from their own operating points at VB - 25 mV and VB + 25 mV, and are
read at the same time as the first base window. All windows use the same step and options, so
differences of a few MHz are resolved where the absolute frequency is good to 0.2 %.

Each difference is printed beside its check:

- `df_base_spread_mhz`, the spread of the base windows after the steps, for the VG and VDD pairs;
- `df_vb_midpoint_mhz`, the mean of the two VB runs less the first base window, which was read at
  the same time from the start.

**Densities.** One deck holds VG at its level with the tank at its DC operating point and runs
three .noise analyses: at VB, at PK against PR, and on the drain current of a top-source copy
(schematic size) with its drain held at CT's level. It also gives VB's gain from VDD at 1 MHz and
the top source's gm. It runs on Sparse, since ngspice gives no .noise with KLU.

**Amplitude loop.** Inside the loop's bandwidth (crossover 114 to 127 MHz at tt, doc/notes/amp-loop-margin.md)
the OTA holds PK against PR, so the noise between them becomes swing noise of S / (dPK/dA)^2, and
that moves the frequency by df/dA. We take all three offsets as inside the bandwidth. With a DC
loop gain of about 15 the swing follows only T / (1 + T) of that noise, so the term reads about
0.6 dB high. The OTA's own input noise is not in S.

**Top source.** Its noise current moves the frequency by df/dI, which the bench prints as an
open-loop bound. Inside the bandwidth the loop takes most of it back (by about 1 + T).

**Supply.** The VDD step holds VG and VB, so df/dVDD there includes the top source's Vsg. The bench
gives two supply factors. With the swing held by the loop, VG takes back dA/dVDD over dA/dVG, and VB
follows VDD through vb_buf with its measured gain: `k_supply_mhz_v`. With VG held, only VB's path
is added: `k_supply_open_mhz_v`. For each it prints the supply density that would hold the term at
-122 dBc/Hz.

## Results at typical

Run: `signoff sim signoff/anavarlc.toml model --corner tt --out /work/runs/pn-model2`, typical
corner (1.2 V, 27 C), no mismatch, extracted core, amp_loop, gm_bias and vb_buf as they stand at
commit c471bc8. Code 137 is nearest 5.5 GHz. These are the figures before the VB filter and the
loop's new reference.

| Offset | Pair, tank, feeds | VB | Amplitude loop | Top source (bound) | Total |
|---|---|---|---|---|---|
| 100 kHz | -96.0 | -82.8 | -78.6 | -94.3 | -77.1 |
| 1 MHz | -116.0 | -111.9 | -107.7 | -124.3 | -105.8 |
| 10 MHz | -136.0 | -137.7 | -133.3 | -153.8 | -130.5 |

All in dBc/Hz. The total misses the specification's -110 dBc/Hz at 1 MHz by 4.2 dB. Leeson's term
alone (-116.0 dBc/Hz) still meets the locked row and the stretch row.

| Factor or density | Value |
|---|---|
| swing at code 137, settled run | 0.8435 V (drift -0.09 %/ns), P_sig 1.292 mW |
| df/dVB | -99.2 MHz/V (-4.961 MHz for 50 mV; VB runs' midpoint -0.091 MHz from the base) |
| df/dVG | +77.6 MHz/V (+1.601 MHz for 20.6 mV; base spread 0.043 MHz) |
| df/dA | -22.3 MHz/V |
| df/dI | -4.02 MHz/mA |
| df/dVDD, VG and VB held | -143.3 MHz/V (-7.164 MHz for 50 mV) |
| dPK/dA | 0.457 |
| VB's gain from VDD at 1 MHz | 0.609 |
| VB noise | 103, 36.1, 18.6 nV/rtHz at 100 kHz, 1 MHz, 10 MHz |
| PK against PR | 340, 120, 62.8 nV/rtHz |
| top source drain current | 676, 215, 71.6 pA/rtHz (gm 21.0 mS at 4.34 mA) |
| supply factor, swing held / VG held | -122.6 / -203.7 MHz/V |
| supply density for -122 dBc/Hz at 1 MHz | 9.2 nV/rtHz (5.5 nV/rtHz with VG held) |

Leeson's term moved from -116.9 dBc/Hz in the clean-clone CI run of 2268700 to -116.0 dBc/Hz,
because P_sig now comes from the settled swing (0.843 V) rather than the model's amplitude
(0.949 V then, 0.880 V at the settled operating point now).

### Why the total misses -110 dBc/Hz

Two terms are above Leeson's. The amplitude loop's (-107.7 dBc/Hz) is the set point and detector
noise between PK and PR, 120 nV/rtHz at 1 MHz, much of it flicker, turned into swing noise of
about 260 nV/rtHz, which the swing's pull on the frequency (-22 MHz/V) turns into phase. VB's
(-111.9 dBc/Hz) is vb_buf's 36 nV/rtHz at the bank through -99 MHz/V. The fixes belong in
those cells: a quieter loop reference (PR and its current, and the detector's sink) in amp_loop and
gm_bias, and a filter on VB in vb_buf. To reach -110 dBc/Hz at 1 MHz with the pair's and the top
source's terms unchanged, the loop's and VB's terms together must fall below about -111.5 dBc/Hz,
for instance the loop's by 7 dB and VB's by 3 dB (total -110.2 dBc/Hz).

### Limits of these figures

- PR follows CT through an RC of about 5 ns, so it has not settled in the 2.5 ns after each step.
  Across the VG pair PK - PR moved 0.313 V a volt of swing against 0.457 for PK alone. The loop's
  noise is referred by dPK/dA. Had PR settled to the 0.313 slope, the loop's term would read
  3.3 dB higher. PK itself lags a little after a downward step, which reads dPK/dA low and the
  loop's term high.
- The first base window and the VB runs are read 6 ns after the start, while the swing still
  falls by about 0.4 %/ns. Both VB runs fall alike, and their midpoint sits 0.09 MHz from the
  base window, against a VB difference of 4.96 MHz.
- The detector's noise is taken at the DC operating point with no swing, where the detector
  conducts steadily rather than at the peaks.
- Flicker noise is in the .noise of VB, the loop and the top source, which is why those terms
  fall by less than 20 dB a decade. It is not in Leeson's term.

## Band edges

`make phase-noise-edges` runs the same bench at the codes nearest 5.15 and 5.85 GHz
(`--at f_target=5.15e9,5.85e9`, which the bench reads as `SIGNOFF_F_TARGET`). It is not part of CI.
Its run at commit c471bc8 (typical, extracted core, run folder
`build/signoff/phase-noise-edges` of the worktree, 10 min 55 s of wall time for both targets side
by side, 1264 s of user time) gave:

| Target | Code | Swing (drift) | Pair | VB | Loop | Top (bound) | Total at 1 MHz |
|---|---|---|---|---|---|---|---|
| 5.15 GHz | 73 | 0.833 V (-0.04 %/ns) | -116.5 | -126.3 | -123.8 | -140.7 | -115.4 |
| 5.5 GHz | 137 | 0.844 V (-0.09 %/ns) | -116.0 | -111.9 | -107.7 | -124.3 | -105.8 |
| 5.85 GHz | 187 | 0.855 V (-0.11 %/ns) | -115.6 | -106.1 | -100.5 | -117.2 | -99.3 |

All in dBc/Hz. The pushing factors grow steeply with the code, because the bank's share of the
tank rises: df/dVB is -18.9, -99.2 and -194.5 MHz/V and df/dA -3.4, -22.3 and -51.9 MHz/V at codes
73, 137 and 187. At code 187 the swing still drifted 0.11 %/ns at the end of its settled run, so
the bench printed those figures as bounds. The supply density that holds the supply's term at
-122 dBc/Hz at 1 MHz (swing held by the loop) is 25.6, 9.2 and 5.4 nV/rtHz.

## Run time

The bench took 9 min 43 s of wall time and 581 s of user time at tt in /work/runs/pn-model2, with
the machine shared by a full sign-off run (573 s of it ngspice), against 226 s of ngspice CPU in
the clean-clone CI run of 2268700. The new runs cost 83 s (the target's settled run), 7 s (.noise)
and 281 s (held runs: 204, 42 and 35 s). The first run of the same decks, /work/runs/pn-model,
took 11 min 1 s and 658 s. The configuration allows the bench 30 minutes.
