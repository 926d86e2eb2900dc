# Core layout

The tank core is drawn by `layout/core.tcl`, a Magic script on the kit's device generators, and
`make layout` turns it into `build/layout/core.gds` in a few seconds. The drawn core is
449.7 um by 189.5 um (85,214 um²). It matches `cells/core.spice` with its three bank cells
exactly: LVS in `signoff/core.toml` reports 634 devices and 33 ports matched, and the kit's
KLayout deck finds no violation (density and antenna rules are not run on a block).

![Core layout](../img/core_layout.png)

The picture is made by `make layout-png` (`layout/core_png.py` in KLayout).

## Floorplan

The varactor array fills the lower part. Every unit is one instance of the cell `var_unit`
(52.4 um by 8.8 um), placed 8 by 8 and named as in the schematic, so unit 5 is `Xu5` and row 1
runs from `Xu15` at column 0 to `Xu8` at column 7. Unit 63 sits at row 7, column 0. `Xhalf` and
`Xquarter` have a row of their own under the array, at columns 0 and 7.

Above the array, on one horizontal axis, are the coupling MIMs at the two ends, the fixed MIMs
and the cross-coupled pair in the middle. The top source sits above the pair and the centre tap
MIM above it. The P and N sides mirror each other about the vertical centre line, with three
exceptions. The BP strap runs above the array and the BN strap below it, the pair's P and N
buses sit on neighbouring tracks, and inside a unit the BN line lies 4.5 um to the right of the
BP line. The extraction shows the result (P 62.5 fF and N 62.7 fF, BP 280 fF and BN 261 fF).

| Part | Drawn as |
|---|---|
| XmP, XmN | 4 generator devices of 8 fingers (2 um by 0.13 um), ABBA along x; XmP is the outer pair |
| XmTop | one generator device of 30 fingers (3 um by 0.13 um) |
| XcBankP, XcBankN | cap_cmim 73 um square, bottom plate on the bank spine |
| XcFixP, XcFixN | cap_cmim 10 um square |
| XcCT | cap_cmim 50 um square |
| XrFeedP, XrFeedN | rppd 1 um by 1.65 um, `bar 0`, next to the bank spines |

## Bank cell

The three bank cells come from one procedure. The unit has two varactor fingers of 2.7 um a
side, the half cell one of 2.7 um and the quarter cell one of 1.35 um. Devices sit in one row
with their own guard rings. The source and drain strips go up on Metal4 to local tracks on
Metal3 above the row (K1, K2, K, VDD, VSS) and the gate contacts go down to tracks below it (C,
RF, RP). The varactor strips are strapped on Metal3 through their centre. The gap between the
PMOS and NMOS halves holds the column line and three tie slots.

The control node's decoupling is a 10 um by 6 um cap_cmim (91 fF) to the right of the decoder,
centred between the last decoder device and the next cell's BP line, so its Metal5 bottom plate
stays 30 um from the cell's own BN line and 5.6 um from the next cell's BP line. The bottom plate
is on VSS, tied to the VSS rail by two Via4 tabs at its top edge. The top plate is on K through a
TopMetal1 strap to a stack that rises from the K track beside the plate. The cell keeps the
52.4 um pitch of the earlier cell with MOS decoupling, so the tank floorplan above the array did
not move.

| Track | y (um) | Net |
|---|---|---|
| above | 4.0 | VSS rail |
| above | 3.4 | VDD rail |
| above | 2.8 | K |
| above | 2.2 | K1, K2 |
| below | -2.8 | C |
| below | -3.4 | RF |
| below | -4.0 | RP |

## Wiring

| Net | Layer | Direction |
|---|---|---|
| RF0..RF7, RP0..RP7 | Metal3 | along the rows |
| C0..C7 | Metal4 | down the columns |
| BP, BN | Metal5 | down the columns, then a strap above (BP) or below (BN) the array to a spine at each side |
| P, N | TopMetal2 | from the coupling MIMs through the fixed MIMs to the pair |
| CT | TopMetal2 | from the top source to the centre tap MIM |
| VDD, VSS | Metal3 rails, Metal4 spines | rails along every row, spines at both sides |

Each unit's column input is one `tap` line in the script, and each tank line reaches the pair and
every MIM through its own `tank_via` line. The planted fault `core_tank_via` removes the via at
the pair's P bus, and LVS of `signoff/core.toml` fails on it. Unit 63's inputs are tied with
`dummy_ties` at the top of the script, and the sizes that may still change are variables there.

Magic writes rppd without EXTBlock, so `layout/extblock.py` adds it to the GDS after the script
runs. It covers the resistor poly (its body on PolyRes and its heads on GatPoly) grown by
0.18 um, as the kit's PCell draws it.

## Extracted wiring

The figures below are from `signoff run signoff/core.toml --only drc,lvs,pex` (Magic,
capacitance only). The schematic used to carry estimates of 30 fF on each tank line and 80 fF
on each bank line.

| Net | Wiring (fF) |
|---|---|
| P, N | 62.5, 62.7 |
| BP, BN | 280, 261 |
| CT | 47.5 |
| whole core | 4,502 |

About 127 fF of the BP figure lies between BP and the cells' K nodes (1.9 fF a unit), mostly in
the varactors' own contacts and gate poly. With four 1.35 um fingers a side it was 197 fF, and
the bank lines carried 353 fF (BP) and 333 fF (BN). The decoupling MIMs' bottom plates add
1.6 fF between BP and VSS and 0.6 fF between BN and VSS (the MIMs drawn over cells that still
had four fingers a side), and the TopMetal1 plates of neighbouring rows couple their K nodes by
0.6 fF.

## Sign-off

`signoff run signoff/core.toml` passes: DRC, LVS, extraction, the tank row and the planted fault.
The tank row (`benches/core_tank.sp`) runs the extracted core with the coil at code 255, VG and VB
from bench-side sources at the values that the macro's core bench settles to on the schematic,
and a 1 ps maximum step. It measures 30 cycles from 5 ns on.

| Corner | VG (V) | VB (V) | f code 255 (GHz) | Swing (V) |
|---|---|---|---|---|
| tt | 0.436 | 0.175 | 6.615 | 0.93 |
| slow | 0.239 | 0.034 | 6.608 | 0.92 |
| fast | 0.608 | 0.335 | 6.463 | 0.99 |

These figures come from `signoff run signoff/core.toml -j 1` on the present bank cells. The same
bench at tt on the cells with MOS decoupling and four 1.35 um fingers read 6.471 GHz and 0.92 V
(`signoff sim signoff/core.toml tank --corner tt`), and 6.471 GHz again with the decoupling
MIM alone. The rise with the 2.7 um fingers comes from the lower wiring capacitance of the bank
lines (see Extracted wiring).

The specification's coverage limit is 5.85 GHz. The tank starts from 0.3 V a side held across
the bank through the operating point, because the kit's MIM model has an inner node and `uic`
starts every MIM at 0 V. It reaches the regulated swing within 3 ns. Layout build, DRC, LVS,
extraction and the fault take about 2.5 minutes together on a loaded machine (DRC alone took
124 s), and each tank run about 2 minutes of one CPU. The whole run took 5.9 minutes of wall time
(5.9 CPU minutes) with `-j 1`.

## Failures met

- **Generator pads.** With gate contacts at both ends and Metal2 on the gates, the small decoder
  devices broke Metal1 and Metal2 spacing and minimum area. The gates are now drawn with
  `viagate 0`, the decoder devices' gate contacts are pushed out with `gate_to_polycont`, and our
  own landing pads grow away from the device to meet the minimum area.
- **Wrong edit cell.** `gencell_makecell` leaves another cell loaded, so the second device type
  was placed inside the first generated cell. The script now reloads its own cell after every new
  device.
- **Shifted slots.** The spacing list gave each gap before the device instead of after it, so the
  column line landed on the ring of XnRF. Magic's DRC showed it along every column.
- **Centre tap open.** The stack from the top source's drain bus stopped at TopMetal1, below the
  TopMetal2 line to the centre tap MIM. LVS found the drains on a net of their own.
- **Pair wired as diodes.** The links from the drain buses to the gate buses went to the wrong
  gate bus, so LVS found every pair device with its gate on its own drain.
- **No resistor.** Without EXTBlock, Magic read no rppd from the GDS. The first fix grew EXTBlock
  over the heads only, since the rppd body is on PolyRes (128/0) and not on GatPoly.
- **Bank lines along the rows.** The first cut ran BP and BN on Metal5 along every row, 1.2 um
  apart and over the whole cell. That gave 654 fF on BP, 197 fF of it to BN. Running them down
  the columns over the varactors brought BP to 353 fF and BP to BN to 7 fF.
- **Tank kicked flat.** The first tank bench started P and N at the regulated swing with `uic`.
  The MIMs' inner nodes started at 0 V, the tank collapsed within a nanosecond and the run
  measured a start-up from noise. The bench now holds a kick on the bank through the operating
  point instead.
- **BP shorted to BN.** The end caps of the BN column lines reached the BP strap above the array.
  LVS showed the two varactors of each unit as one device.
