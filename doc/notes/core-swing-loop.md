# Regulated swing across the corners

The regulated differential peak in the whole macro is 0.698 V at slow, code 0, and 0.943 V at
fast, code 255, against the project's window of 0.7 to 0.9 V (rows `swing_code0` and
`swing_code255`, design review W2). The amplitude loop's OTA holds PK against PR only with a
gain of about 15, and the macro asks it for VG between 0.15 and 0.31 V at slow and 0.60 to
0.76 V at fast. Both ends of that range leave their trace in the swing.

## How it was measured

The `amp_setpoint` deck drives the tank through 20 ohm with an amplitude that falls as VG rises.
For these runs the centre of that law was made a parameter `vgc` in a working copy, so the loop
settles at the VG that the macro needs at each corner (0.15, 0.45 and 0.76 V). Nominal devices,
schematic, `signoff sim signoff/anavarlc.toml amp_setpoint --corner C --at vgc=V --samples 0`.
An operating-point probe of the tt runs at 0.45 and 0.76 V gave the loop's pieces: PK moved by
19 mV for 26 mV of drive amplitude (detector gain 0.74) and VG by 0.29 V for 19 mV of PK - PR
(OTA gain 15).

## Attempts

Swing in V, with the VG that the loop settled at in brackets.

| OTA | slow, vgc 0.15 | slow, 0.76 | tt, 0.15 | tt, 0.76 | fast, 0.15 | fast, 0.45 | fast, 0.76 |
|---|---|---|---|---|---|---|---|
| as built | 0.695 (0.19) | 0.809 | 0.695 (0.19) | 0.884 | 0.594 (0.24) | 0.824 | 0.925 |
| 1: inputs l = 1 um, loads l = 2 um | 0.705 (0.19) | 0.802 | 0.658 (0.21) | 0.875 | 0.526 (0.28) | 0.805 | 0.913 |
| 2: as 1, and the power-up pull-down ten times longer | 0.697 (0.19) | 0.768 | 0.651 (0.21) | 0.830 | 0.518 (0.28) | 0.778 | 0.854 |
| 3: as 2, with loads four times wider | 0.704 (0.19) | 0.789 | 0.691 (0.19) | 0.858 | 0.577 (0.24) | 0.805 | 0.891 |

The pull-down alone, ten times longer (rhigh 0.5 x 360 um), gave 0.689 V and 0.786 V at slow
and 0.589 V and 0.887 V at fast for vgc 0.15 and 0.76.

Attempt 2 halves the swing's slope above VG = 0.45 V, so the fast end would come inside the
window. None of the three lets VG go below about 0.19 V at slow: the OTA's output stage runs its
NMOS load out of saturation there, and the loop loses its gain exactly where slow code 0 needs
the top source fully on. The swing at slow, code 0, stays at 0.70 V or just under in every
attempt. Every attempt was taken back, and the OTA is as built.

## What would fix it

The top source must be wide enough that slow code 0 needs VG near the middle of the OTA's range,
about 0.35 V, and the OTA then needs the higher gain of attempt 2. The top source is drawn in
the core, so that is a change of the core's layout and of its extracted figures, which was not
made here. Both rows stay open in `signoff/pending` with these three attempts.
