# anavarlc

anavarlc is an 8-bit digitally controlled LC oscillator hard macro on IHP SG13G2 (sg13_lv devices
only), the local oscillator of a 5 GHz radio. A differential 1.0 nH coil drives a tail-less
cross-coupled NMOS pair fed from a PMOS source at the centre tap. An amplitude loop holds the swing
near 0.8 V differential, so the switched PMOS varactor bank keeps a large on/off ratio. The six
code MSBs switch an 8 by 8 array of unit cells in serpentine order through row and column
thermometer lines and a local decoder in every cell, and the two LSBs switch a half and a quarter
cell. The codes must cover 5.15 to 5.85 GHz at every corner. In test mode two CML dividers and two
TSPC stages divide by 16 and a counter counts DIVCLK over 4 to 1024 reference cycles, so a
production tester reads the frequency as a number.

```
 D[7:2] -> encoder -> rows RF/RP[7:0], columns C[7:0] ---------------+
 D[1:0] -> encoder -> half, quarter ---------------------------------+
                                                                     v
 VDD - top PMOS source - CT - coil (1.0 nH, Q 10) - P,N -+- cross-coupled NMOS pair
         ^                                               +- MIM - BP,BN - 8x8 unit cells + half + quarter
         |                                               |        (bank at VB, local decoders)
 gm_bias -> amp_loop (peak detector on P,N; OTA) --------+--> OUTP/OUTN (LO)
 TEST_EN -> bias (IBIAS mirror) -> cml_div2 x2 -> cml2cmos -> tspc_div2 x2 -> test_buf -> DIVCLK
 REFCLK, RST_N, START, WSEL[3:0], SCK -> counter (SystemVerilog) <- DIVCLK
                                          -> SDO, DONE, COUNT[13:0]
```

## Results

The figures below come from the sign-off run inside the clean-clone CI run of commit da687f5
(`signoff run signoff/anavarlc.toml` over the typical, slow and fast corners). The core,
start-up, loop, stress, sweep and model rows simulate the drawn core through its Magic
extraction, with every other block on the schematic with estimated wire loads. The test-mode
rows hold the whole macro with the extracted core, and the test-path rows are on the schematic.
The model rows come from the Verilog-A model, fitted in the same run to the extracted core.
Worst is the worst value over the corners, samples and the row's `at` values, and Where names
the run that gave it.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| coverage_low, frequency at code 0 | at most 5.15 GHz | 4.892 GHz | fast, first_code 0 (extracted) | met |
| coverage_high, frequency at code 255 | at least 5.85 GHz | 6.364 GHz | fast, first_code 0 (extracted) | met |
| step_min, smallest step, 5 samples | at least 2 MHz | 3.58 MHz | fast, sample 1 (extracted bank wiring) | met |
| step_max, largest step, 5 samples | at most 15 MHz | 14.30 MHz | slow, sample 4 (extracted bank wiring) | met |
| startup, to 600 mV differential | at most 30 ns | 3.14 ns | slow, first_code 255 (extracted) | met |
| bias_startup, gm_bias at 90 % | at most 10 ns | 2.25 ns | slow, first_code 0 (extracted) | met |
| amp_loop_stability, settling after a step | at most 30 ns | 17.5 ns | slow, first_code 255 (extracted) | met |
| phase_noise, Leeson estimate at 1 MHz from 5.5 GHz | at most -110 dBc/Hz | -116.0 dBc/Hz | tt, code 137 (model) | met |
| model_agreement, codes 0, 128 and 255 | within 1.5 % | 0.29 % | tt, code 128 (model against extracted) | met |
| test_count, count error at codes 0 and 255 | within 1 count | 0.83 | tt, code 255 (extracted core) | met |
| main_tt and main, count error at code 128 | within 1 count | -0.06 | tt, code 128 (extracted core) | met |
| power, test mode at typical | at most 15 mW | 9.41 mW | tt, code 0 (extracted core) | met |
| counter_bench, counter_reset | 0 failures, 0 unknowns | 0, 0 | counter bench (Icarus) | met |
| flow_setup_slow, flow_hold_slow | slack at least 0 | 0.255 ns, 0.386 ns | slow library, 5 % derate (routed) | met |
| flow_setup_fast, flow_hold_fast | slack at least 0 | 1.338 ns, 0.134 ns | fast library, 5 % derate (routed) | met |
| flow_routed, routing violations | 0 | 0 | detailed route | met |
| tuning_range (stretch) | at least 30 % | 29.2 % | tt (extracted) | missed, printed only |
| phase_noise_stretch (stretch) | at most -115 dBc/Hz | -116.0 dBc/Hz | tt, code 137 (model) | met, printed only |

The project adds rows of its own for what the design review asks the benches to show.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| stress, peak device voltage from power-up | at most 1.5 V | 1.635 V | tt, first_code 0 (extracted) | missed, open |
| swing_code0, regulated swing at code 0 | 0.7 to 0.9 V | 0.701 V | slow, first_code 0 (extracted) | met |
| swing_code255, regulated swing at code 255 | 0.7 to 0.9 V | 0.946 V | fast, first_code 255 (extracted) | missed, open |
| setpoint, amp_loop against a driven tank, 5 samples | 0.7 to 0.9 V | 0.722 V | slow, sample 2 (schematic) | met |
| bias_alone, gm_bias alone from zero current | at most 10 ns | 1.64 ns | slow (schematic) | met |
| encoder_logic, wrong encoder outputs | 0 | 0 | every corner (schematic) | met |
| divider_ratio at 4.4 and 7.0 GHz, 250 mV | 16 | 16.00 | every corner, and at IBIAS 40 to 60 uA at each (schematic) | met |
| divider_sweep, 4.4 to 7.0 GHz chirp, 5 samples | within 0.5 cycles | 0.044 cycles | slow, 0.55 V, sample 2 (schematic) | met |
| testpath_idle, current with TEST_EN = 0 | at most 1 uA | 0.19 uA | fast (schematic) | met |
| mode_input, divider input capacitance change | within 1 fF | -0.24 fF | fast (schematic) | met |
| bank_states, cells in the wrong state at 64 codes | 0 | 0 | every corner (extracted core, DC) | met |
| phase_noise_total, every term at 1 MHz from 5.5 GHz, an estimate | at most -110 dBc/Hz | -105.8 dBc/Hz | tt, code 137 (model, extracted core) | missed, open |

`signoff/core.toml` signs off the drawn core alone: DRC clean, LVS matched, and the tank with
the coil at code 255 (`tank_f_max`, at least 5.85 GHz, worst 6.333 GHz at fast), with SIGNOFF
PASS. Its planted via fault is caught by LVS. The macro's three planted faults (gm_bias
start-up, counter window, column line) are caught in the same CI run, the column line by the
`bank_states` row.

The model bench also sums every term of the phase noise at the code nearest 5.5 GHz: Leeson's
term for the pair, tank and feeds, and the FM terms of VB, the amplitude loop's reference and the
top source, each from a pushing factor of the extracted core and a density from .noise
(`doc/notes/phase-noise.md`). The project's `phase_noise_total` row holds that sum to -110 dBc/Hz
and is open: the loop's reference and VB leave it near -106 dBc/Hz at typical. `make
phase-noise-edges` gives the same sum at the codes nearest 5.15 and 5.85 GHz (two model runs side
by side, about 11 minutes). The `loop_noise` bench prints the swing noise of the loop's reference
at each corner, with no row.

`make crossings` also judges two rows of `signoff/dev/crossings.toml` outside CI. The test path's
chirp at 0.25 and 0.31 V a side where its CML latches have the least gain (`divider_sweep_low_gain`:
ss with bcs passives at -40 C with 40 and 60 uA and at 85 C with 40 uA, ss with wcs passives at
85 C and 1.08 V, fast with 40 uA) reads 0.066 cycles at worst, and the whole macro at ss with bcs passives and
40 uA (`test_count_ss_bcs`, extracted core) counts within -0.55 and -0.11 at codes 0 and 255
(doc/notes/testpath-crossings.md).

Outside CI, `make loop-margin` measures the amplitude loop's phase margin (at least 73 degrees on
the extracted core against the 60 that the architecture asks for), `make crossings` runs the
crossings of process, passives, supply and temperature, and `make tester-demo` runs the
production test procedure on the model. Their figures are in the design notes and the
production test document.

`signoff/pending` lists every open item with its reason and best figure, and CI prints it.
The datasheet is `doc/datasheet.md`, the production test procedure `doc/tester.md`, and the
design review and its coverage are in `doc/design_review.rst`.

## Using it

Two commands do all the set-up on a fresh machine (Python packages from `requirements.txt`, the
counter built for co-simulation):

    make main     # whole macro at typical, code 128: frequency, count and power (about 15 min)
    make test     # tests of meas/, then signoff run on every configuration in signoff/

`make main` draws and extracts the core first, simulates 143.5 ns of the whole macro on one CPU
(14 to 15 minutes here), prints its figures and leaves the run in `build/signoff/anavarlc`.
`make layout` draws the tank core with Magic from `layout/core.tcl` into `build/layout/core.gds`
(a few seconds), and `make test` builds it first. `make layout-png` redraws the picture in
`doc/img`. `make cv` runs the unit-cell C-V bench at typical, and `make converge` and `make
crossings` run the frequency-step check and the crossing runs, which are not part of CI. The
production test procedure is `doc/tester.md`, and `make tester-demo` runs it once on the
Verilog-A model (not part of CI either). `make model` compiles the model with OpenVAF, and
`make flow` runs the counter through the kit's stock OpenROAD flow (results in `build/flow`). CI runs `.ci/run`, which checks for the
tools (ngspice, OpenVAF, Icarus Verilog, Magic, OpenROAD, Yosys, `signoff`, KLayout's Python
module, the kit and the OpenROAD flow scripts at `$FLOW_HOME`), calls `make test` and prints
`signoff/pending`. On a clean clone with eight cores it took 32.7 minutes and 252 CPU-minutes
for commit da687f5.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches
of `signoff/anavarlc.toml` at the typical, slow and fast corners of the specification and holds
every figure to the locked limits in `signoff/anavarlc.limits.toml`. Every bench simulates the
drawn core through its extraction, and `signoff/core.toml` holds the core's DRC, LVS and one row
on the core alone. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Files

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block; `anavarlc.spice` joins them with the macro's ports |
| layout/ | the tank core's Magic script and the GDS post-processing |
| benches/ | plain ngspice decks |
| meas/ | Python measurements used by the benches' posts |
| rtl/ | the counter and its self-checking testbench |
| model/ | the Verilog-A van der Pol model of the tank |
| flow/ | the counter's OpenROAD flow settings, constraints and timing script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of meas/; cases/ holds inputs written here |
| doc/ | datasheet, production test, design review, design notes, plots |
