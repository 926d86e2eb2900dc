# anavarlc

anavarlc is an 8-bit digitally controlled LC oscillator hard macro on IHP SG13G2 (sg13_lv devices
only), the local oscillator of a 5 GHz radio. A differential 1.0 nH coil drives a tail-less
cross-coupled NMOS pair fed from a PMOS source at the centre tap. An amplitude loop holds the swing
near 0.8 V differential, so the switched PMOS varactor bank keeps a large on/off ratio. The six
code MSBs switch an 8 by 8 array of unit cells in serpentine order through row and column
thermometer lines and a local decoder in every cell, and the two LSBs switch a half and a quarter
cell. The codes must cover 5.15 to 5.85 GHz at every corner. In test mode a CML divider and three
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
 TEST_EN -> bias (IBIAS mirror) -> cml_div2 -> cml2cmos -> tspc_div2 x3 -> test_buf -> DIVCLK
 REFCLK, RST_N, START, WSEL[3:0], SCK -> counter (SystemVerilog) <- DIVCLK
                                          -> SDO, DONE, COUNT[13:0]
```

RESULTS_HERE

## Using it

Two commands do all the set-up on a fresh machine (Python packages from `requirements.txt`, the
counter built for co-simulation):

    make main     # whole macro at typical, code 128: frequency, count and power
    make test     # tests of meas/, then signoff run on every configuration in signoff/

`make cv` runs the unit-cell C-V bench at typical. CI runs `.ci/run`, which installs what the
checks use, calls `make test` and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches
of `signoff/anavarlc.toml` at the typical, slow and fast corners of the specification and holds
every figure to the locked limits in `signoff/anavarlc.limits.toml`. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Files

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block; `anavarlc.spice` joins them with the macro's ports |
| benches/ | plain ngspice decks |
| meas/ | Python measurements used by the benches' posts |
| rtl/ | the counter and its self-checking testbench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of meas/; cases/ holds inputs written here |
| doc/ | datasheet, design review, design notes |
