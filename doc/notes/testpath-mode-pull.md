# Divider input capacitance with TEST_EN at 0 and 1

## What failed

With only the clock devices on the clock gates, the input capacitance per side was 8.42 fF with
TEST_EN = 1 and 6.07 fF with TEST_EN = 0 (div_cin bench, schematic, tt), a difference of 2.35 fF
against the 1 fF that the design review (R6) allows. The clock devices sit at about 0.71 V and
are inverted while the divider runs, and their gates fall to VSS and deplete when it is off.

## Fix

Each clock gate carries a PMOS capacitor (1.2/0.5 um) with source and drain on the TEST_EN
complement and its well on VDD. With TEST_EN = 0 its source and drain are at VDD and the gate is
near VSS, so it is inverted. With TEST_EN = 1 they are at VSS and the gate is near 0.7 V, so no
channel forms. The two capacitors on P and N take equal and opposite currents, so the complement
line carries no current at the tank frequency.

After the fix the difference is -0.11, 0.03 and -0.23 fF at tt, slow and fast, and the input is
8.2 to 9.0 fF (div_cin bench, schematic, 400 mV per side at 5.5 GHz).
